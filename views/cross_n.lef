# cross_n, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_n
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 5.750 BY 4.250 ;
    PIN d1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.665 0.615 4.095 0.875 ;
            RECT 2.265 2.435 2.585 3.205 ;
            RECT 2.585 2.435 3.985 2.755 ;
            RECT 1.655 2.915 2.265 3.175 ;
        END
    END d1
    PIN d2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.765 0.585 2.085 2.755 ;
            RECT 1.655 0.615 1.765 0.875 ;
            RECT 3.165 2.915 4.095 3.175 ;
        END
    END d2
    PIN s1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.215 3.375 2.465 3.635 ;
        END
    END s1
    PIN s2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.285 3.375 4.535 3.635 ;
        END
    END s2
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 5.625 0.415 ;
            RECT 0.125 0.415 0.415 3.835 ;
            RECT 5.335 0.415 5.625 4.125 ;
            RECT 0.125 3.835 5.335 4.125 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 5.625 0.415 ;
        RECT 0.125 0.415 0.415 3.835 ;
        RECT 1.095 0.415 1.265 1.395 ;
        RECT 4.485 0.415 4.655 1.395 ;
        RECT 5.335 0.415 5.625 4.125 ;
        RECT 1.755 0.660 1.925 1.395 ;
        RECT 3.825 0.660 3.995 1.395 ;
        RECT 0.875 1.640 1.045 3.835 ;
        RECT 1.315 1.640 1.485 3.590 ;
        RECT 1.755 1.640 1.925 3.130 ;
        RECT 2.195 1.640 2.365 3.590 ;
        RECT 3.385 1.640 3.555 3.590 ;
        RECT 3.825 1.640 3.995 3.130 ;
        RECT 4.265 1.640 4.435 3.590 ;
        RECT 4.705 1.640 4.875 3.835 ;
        RECT 0.125 3.835 5.335 4.125 ;
        LAYER met2 ;
        RECT 3.665 0.585 3.985 2.755 ;
        RECT 1.765 2.435 3.165 2.755 ;
        RECT 3.165 2.435 3.485 3.205 ;
    END
END cross_n

END LIBRARY
