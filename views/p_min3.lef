# p_min3, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO p_min3
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 3.350 BY 3.780 ;
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.270 2.390 2.520 2.650 ;
        END
    END d
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.490 0.670 1.860 0.930 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.830 2.850 2.080 3.110 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 3.170 0.470 ;
            RECT 0.180 0.470 0.470 3.310 ;
            RECT 2.880 0.470 3.170 3.310 ;
            RECT 0.180 3.310 3.170 3.600 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.180 0.180 3.170 0.470 ;
        RECT 0.180 0.470 0.470 3.310 ;
        RECT 2.880 0.470 3.170 3.310 ;
        RECT 1.590 0.715 1.760 1.450 ;
        RECT 0.930 1.745 1.100 3.065 ;
        RECT 1.370 1.745 1.540 2.605 ;
        RECT 1.810 1.745 1.980 3.065 ;
        RECT 2.250 1.745 2.420 2.605 ;
        RECT 0.180 3.310 3.170 3.600 ;
    END
END p_min3

END LIBRARY
