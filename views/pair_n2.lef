# pair_n2, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_n2
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 9.660 BY 12.270 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 4.295 9.105 4.555 ;
            RECT 0.555 10.015 9.105 10.275 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 4.755 9.105 5.015 ;
            RECT 0.555 10.475 9.105 10.735 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 1.535 9.105 1.795 ;
            RECT 0.555 6.795 9.105 7.055 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 1.075 9.105 1.335 ;
            RECT 0.555 7.255 9.105 7.515 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 3.835 9.105 4.095 ;
            RECT 0.555 5.215 9.105 5.475 ;
            RECT 0.555 9.555 9.105 9.815 ;
            RECT 0.555 10.935 9.105 11.195 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 9.535 0.415 ;
            RECT 0.125 0.415 0.415 0.615 ;
            RECT 9.245 0.415 9.535 11.855 ;
            RECT 0.125 0.615 9.245 0.875 ;
            RECT 0.125 0.875 0.415 5.675 ;
            RECT 0.125 5.675 9.245 5.935 ;
            RECT 0.125 5.935 0.415 6.335 ;
            RECT 0.125 6.335 9.245 6.595 ;
            RECT 0.125 6.595 0.415 11.395 ;
            RECT 0.125 11.395 9.245 11.655 ;
            RECT 0.125 11.655 0.415 11.855 ;
            RECT 0.125 11.855 9.535 12.145 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 9.535 0.415 ;
        RECT 0.125 0.415 0.415 11.855 ;
        RECT 9.245 0.415 9.535 11.855 ;
        RECT 1.520 0.660 1.690 2.315 ;
        RECT 7.970 0.660 8.140 2.315 ;
        RECT 2.810 1.120 2.980 2.315 ;
        RECT 4.100 1.120 4.270 2.315 ;
        RECT 5.390 1.120 5.560 2.315 ;
        RECT 6.680 1.120 6.850 2.315 ;
        RECT 0.875 2.560 1.045 5.890 ;
        RECT 2.165 2.560 2.335 4.970 ;
        RECT 3.455 2.560 3.625 5.430 ;
        RECT 4.745 2.560 4.915 4.970 ;
        RECT 6.035 2.560 6.205 5.430 ;
        RECT 7.325 2.560 7.495 4.970 ;
        RECT 8.615 2.560 8.785 5.890 ;
        RECT 1.520 6.380 1.690 8.035 ;
        RECT 7.970 6.380 8.140 8.035 ;
        RECT 2.810 6.840 2.980 8.035 ;
        RECT 4.100 6.840 4.270 8.035 ;
        RECT 5.390 6.840 5.560 8.035 ;
        RECT 6.680 6.840 6.850 8.035 ;
        RECT 0.875 8.280 1.045 11.610 ;
        RECT 2.165 8.280 2.335 10.690 ;
        RECT 3.455 8.280 3.625 11.150 ;
        RECT 4.745 8.280 4.915 10.690 ;
        RECT 6.035 8.280 6.205 11.150 ;
        RECT 7.325 8.280 7.495 10.690 ;
        RECT 8.615 8.280 8.785 11.610 ;
        RECT 0.125 11.855 9.535 12.145 ;
        LAYER met2 ;
        RECT 0.555 1.045 0.875 7.545 ;
        RECT 2.395 1.505 2.715 7.085 ;
        RECT 1.475 3.805 1.795 11.225 ;
        RECT 1.935 4.265 2.255 10.305 ;
        RECT 1.015 4.725 1.335 10.765 ;
    END
END pair_n2

END LIBRARY
