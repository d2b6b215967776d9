# n_wide5, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO n_wide5
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 5.120 BY 8.250 ;
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.415 6.915 4.345 7.175 ;
        END
    END d
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.375 0.615 2.745 0.875 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.775 7.375 3.705 7.635 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 4.995 0.415 ;
            RECT 0.125 0.415 0.415 7.835 ;
            RECT 4.705 0.415 4.995 7.835 ;
            RECT 0.125 7.835 4.995 8.125 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 4.995 0.415 ;
        RECT 0.125 0.415 0.415 7.835 ;
        RECT 4.705 0.415 4.995 7.835 ;
        RECT 2.475 0.660 2.645 1.395 ;
        RECT 0.875 1.770 1.045 7.590 ;
        RECT 1.515 1.770 1.685 7.130 ;
        RECT 2.155 1.770 2.325 7.590 ;
        RECT 2.795 1.770 2.965 7.130 ;
        RECT 3.435 1.770 3.605 7.590 ;
        RECT 4.075 1.770 4.245 7.130 ;
        RECT 0.125 7.835 4.995 8.125 ;
    END
END n_wide5

END LIBRARY
