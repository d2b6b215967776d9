# cross_nmin, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_nmin
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 5.750 BY 3.670 ;
    PIN d1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.725 0.615 4.525 0.875 ;
            RECT 2.265 1.875 2.585 2.625 ;
            RECT 2.585 1.875 3.985 2.195 ;
            RECT 1.655 2.335 2.265 2.595 ;
        END
    END d1
    PIN d2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.225 0.585 1.545 1.875 ;
            RECT 1.545 0.615 2.025 0.875 ;
            RECT 1.225 1.875 2.085 2.195 ;
            RECT 3.165 2.335 4.095 2.595 ;
        END
    END d2
    PIN s1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.215 2.795 2.465 3.055 ;
        END
    END s1
    PIN s2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.285 2.795 4.535 3.055 ;
        END
    END s2
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 5.625 0.415 ;
            RECT 0.125 0.415 0.415 3.255 ;
            RECT 5.335 0.415 5.625 3.545 ;
            RECT 0.125 3.255 5.335 3.545 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 5.625 0.415 ;
        RECT 0.125 0.415 0.415 3.255 ;
        RECT 1.095 0.415 1.265 1.395 ;
        RECT 4.485 0.415 4.655 1.395 ;
        RECT 5.335 0.415 5.625 3.545 ;
        RECT 1.755 0.660 1.925 1.395 ;
        RECT 3.825 0.660 3.995 1.395 ;
        RECT 0.875 1.690 1.045 3.255 ;
        RECT 1.315 1.690 1.485 3.010 ;
        RECT 1.755 1.690 1.925 2.550 ;
        RECT 2.195 1.690 2.365 3.010 ;
        RECT 3.385 1.690 3.555 3.010 ;
        RECT 3.825 1.690 3.995 2.550 ;
        RECT 4.265 1.690 4.435 3.010 ;
        RECT 4.705 1.690 4.875 3.255 ;
        RECT 0.125 3.255 5.335 3.545 ;
        LAYER met2 ;
        RECT 4.205 0.585 4.525 1.875 ;
        RECT 1.765 1.875 3.165 2.195 ;
        RECT 3.165 1.875 3.485 2.625 ;
        RECT 3.665 1.875 4.525 2.195 ;
    END
END cross_nmin

END LIBRARY
