# p_odd, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO p_odd
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 3.930 BY 4.055 ;
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.305 2.665 2.625 2.925 ;
        END
    END d
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.780 0.670 2.150 0.930 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.830 3.125 3.100 3.385 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 3.750 0.470 ;
            RECT 0.180 0.470 0.470 3.585 ;
            RECT 3.460 0.470 3.750 3.875 ;
            RECT 0.180 3.585 3.460 3.875 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.180 0.180 3.750 0.470 ;
        RECT 0.180 0.470 0.470 3.585 ;
        RECT 3.460 0.470 3.750 3.875 ;
        RECT 1.880 0.715 2.050 1.450 ;
        RECT 0.930 1.710 1.100 3.340 ;
        RECT 1.405 1.710 1.575 2.880 ;
        RECT 1.880 1.710 2.050 3.340 ;
        RECT 2.355 1.710 2.525 2.880 ;
        RECT 2.830 1.710 3.000 3.340 ;
        RECT 0.180 3.585 3.460 3.875 ;
    END
END p_odd

END LIBRARY
