# nmos_sample, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nmos_sample
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 3.500 BY 4.250 ;
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.565 2.915 1.935 3.175 ;
        END
    END d
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.565 0.615 1.935 0.875 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.775 3.375 2.725 3.635 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 3.375 0.415 ;
            RECT 0.125 0.415 0.415 3.835 ;
            RECT 3.085 0.415 3.375 3.835 ;
            RECT 0.125 3.835 3.375 4.125 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 3.375 0.415 ;
        RECT 0.125 0.415 0.415 3.835 ;
        RECT 3.085 0.415 3.375 3.835 ;
        RECT 1.665 0.660 1.835 1.395 ;
        RECT 0.875 1.640 1.045 3.590 ;
        RECT 1.665 1.640 1.835 3.130 ;
        RECT 2.455 1.640 2.625 3.590 ;
        RECT 0.125 3.835 3.375 4.125 ;
    END
END nmos_sample

END LIBRARY
