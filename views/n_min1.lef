# n_min1, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO n_min1
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 2.360 BY 3.670 ;
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.215 2.335 1.585 2.595 ;
        END
    END d
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.995 0.615 1.365 0.875 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.775 2.795 1.145 3.055 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 2.235 0.415 ;
            RECT 0.125 0.415 0.415 3.255 ;
            RECT 1.945 0.415 2.235 3.255 ;
            RECT 0.125 3.255 2.235 3.545 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 2.235 0.415 ;
        RECT 0.125 0.415 0.415 3.255 ;
        RECT 1.945 0.415 2.235 3.255 ;
        RECT 1.095 0.660 1.265 1.395 ;
        RECT 0.875 1.690 1.045 3.010 ;
        RECT 1.315 1.690 1.485 2.550 ;
        RECT 0.125 3.255 2.235 3.545 ;
    END
END n_min1

END LIBRARY
