# mirror_n, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_n
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 17.400 BY 5.170 ;
    PIN dref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.355 3.375 14.045 3.635 ;
        END
    END dref
    PIN dout
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.355 3.835 14.045 4.095 ;
        END
    END dout
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.355 0.615 14.045 0.875 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.065 2.915 15.335 3.175 ;
            RECT 2.065 4.295 15.335 4.555 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 17.275 0.415 ;
            RECT 0.125 0.415 0.415 4.755 ;
            RECT 16.985 0.415 17.275 5.045 ;
            RECT 0.125 4.755 16.985 5.045 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 17.275 0.415 ;
        RECT 0.125 0.415 0.415 4.755 ;
        RECT 1.520 0.415 1.690 1.395 ;
        RECT 15.710 0.415 15.880 1.395 ;
        RECT 16.985 0.415 17.275 5.045 ;
        RECT 3.455 0.660 3.625 1.395 ;
        RECT 6.035 0.660 6.205 1.395 ;
        RECT 8.615 0.660 8.785 1.395 ;
        RECT 11.195 0.660 11.365 1.395 ;
        RECT 13.775 0.660 13.945 1.395 ;
        RECT 0.875 1.640 1.045 4.755 ;
        RECT 2.165 1.640 2.335 4.510 ;
        RECT 3.455 1.640 3.625 4.050 ;
        RECT 4.745 1.640 4.915 4.510 ;
        RECT 6.035 1.640 6.205 4.050 ;
        RECT 7.325 1.640 7.495 4.510 ;
        RECT 8.615 1.640 8.785 4.050 ;
        RECT 9.905 1.640 10.075 4.510 ;
        RECT 11.195 1.640 11.365 4.050 ;
        RECT 12.485 1.640 12.655 4.510 ;
        RECT 13.775 1.640 13.945 4.050 ;
        RECT 15.065 1.640 15.235 4.510 ;
        RECT 16.355 1.640 16.525 4.755 ;
        RECT 0.125 4.755 16.985 5.045 ;
    END
END mirror_n

END LIBRARY
