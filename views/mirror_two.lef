# mirror_two, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_two
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 9.660 BY 11.350 ;
    PIN dref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 3.835 9.105 4.095 ;
            RECT 0.555 9.095 9.105 9.355 ;
        END
    END dref
    PIN dout
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 4.295 9.105 4.555 ;
            RECT 0.555 9.555 9.105 9.815 ;
        END
    END dout
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 1.075 9.105 1.335 ;
            RECT 0.555 6.335 9.105 6.595 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 3.375 9.105 3.635 ;
            RECT 0.555 4.755 9.105 5.015 ;
            RECT 0.555 8.635 9.105 8.895 ;
            RECT 0.555 10.015 9.105 10.275 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 9.535 0.415 ;
            RECT 0.125 0.415 0.415 0.615 ;
            RECT 9.245 0.415 9.535 10.935 ;
            RECT 0.125 0.615 9.245 0.875 ;
            RECT 0.125 0.875 0.415 5.215 ;
            RECT 0.125 5.215 9.245 5.475 ;
            RECT 0.125 5.475 0.415 5.875 ;
            RECT 0.125 5.875 9.245 6.135 ;
            RECT 0.125 6.135 0.415 10.475 ;
            RECT 0.125 10.475 9.245 10.735 ;
            RECT 0.125 10.735 0.415 10.935 ;
            RECT 0.125 10.935 9.535 11.225 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 9.535 0.415 ;
        RECT 0.125 0.415 0.415 10.935 ;
        RECT 9.245 0.415 9.535 10.935 ;
        RECT 1.520 0.660 1.690 1.855 ;
        RECT 7.970 0.660 8.140 1.855 ;
        RECT 3.455 1.120 3.625 1.855 ;
        RECT 6.035 1.120 6.205 1.855 ;
        RECT 0.875 2.100 1.045 5.430 ;
        RECT 2.165 2.100 2.335 4.970 ;
        RECT 3.455 2.100 3.625 4.510 ;
        RECT 4.745 2.100 4.915 4.970 ;
        RECT 6.035 2.100 6.205 4.510 ;
        RECT 7.325 2.100 7.495 4.970 ;
        RECT 8.615 2.100 8.785 5.430 ;
        RECT 1.520 5.920 1.690 7.115 ;
        RECT 7.970 5.920 8.140 7.115 ;
        RECT 3.455 6.380 3.625 7.115 ;
        RECT 6.035 6.380 6.205 7.115 ;
        RECT 0.875 7.360 1.045 10.690 ;
        RECT 2.165 7.360 2.335 10.230 ;
        RECT 3.455 7.360 3.625 9.770 ;
        RECT 4.745 7.360 4.915 10.230 ;
        RECT 6.035 7.360 6.205 9.770 ;
        RECT 7.325 7.360 7.495 10.230 ;
        RECT 8.615 7.360 8.785 10.690 ;
        RECT 0.125 10.935 9.535 11.225 ;
        LAYER met2 ;
        RECT 0.555 1.045 0.875 6.625 ;
        RECT 1.475 3.345 1.795 10.305 ;
        RECT 1.935 3.805 2.255 9.385 ;
        RECT 1.015 4.265 1.335 9.845 ;
    END
END mirror_two

END LIBRARY
