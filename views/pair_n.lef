# pair_n, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_n
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 14.820 BY 5.630 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.355 3.835 11.465 4.095 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.355 4.295 11.465 4.555 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 7.680 0.615 11.465 0.875 ;
            RECT 3.355 1.075 7.140 1.335 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.355 0.615 7.280 0.875 ;
            RECT 7.280 0.615 7.540 1.335 ;
            RECT 7.540 1.075 11.465 1.335 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.065 3.375 12.755 3.635 ;
            RECT 2.065 4.755 12.755 5.015 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 14.695 0.415 ;
            RECT 0.125 0.415 0.415 5.215 ;
            RECT 14.405 0.415 14.695 5.505 ;
            RECT 0.125 5.215 14.405 5.505 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 14.695 0.415 ;
        RECT 0.125 0.415 0.415 5.215 ;
        RECT 1.520 0.415 1.690 1.855 ;
        RECT 13.130 0.415 13.300 1.855 ;
        RECT 14.405 0.415 14.695 5.505 ;
        RECT 3.455 0.660 3.625 1.855 ;
        RECT 6.035 0.660 6.205 1.855 ;
        RECT 6.910 0.660 7.080 1.290 ;
        RECT 7.080 0.660 7.910 0.830 ;
        RECT 8.615 0.660 8.785 1.855 ;
        RECT 11.195 0.660 11.365 1.855 ;
        RECT 0.875 2.100 1.045 5.215 ;
        RECT 2.165 2.100 2.335 4.970 ;
        RECT 3.455 2.100 3.625 4.510 ;
        RECT 4.745 2.100 4.915 4.970 ;
        RECT 6.035 2.100 6.205 4.510 ;
        RECT 7.325 2.100 7.495 4.970 ;
        RECT 8.615 2.100 8.785 4.510 ;
        RECT 9.905 2.100 10.075 4.970 ;
        RECT 11.195 2.100 11.365 4.510 ;
        RECT 12.485 2.100 12.655 4.970 ;
        RECT 13.775 2.100 13.945 5.215 ;
        RECT 0.125 5.215 14.405 5.505 ;
    END
END pair_n

END LIBRARY
