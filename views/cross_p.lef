# cross_p, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_p
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 5.860 BY 4.360 ;
    PIN d1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.720 0.670 4.150 0.930 ;
            RECT 2.320 2.490 2.640 3.260 ;
            RECT 2.640 2.490 4.040 2.810 ;
            RECT 1.710 2.970 2.320 3.230 ;
        END
    END d1
    PIN d2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.820 0.640 2.140 2.810 ;
            RECT 1.710 0.670 1.820 0.930 ;
            RECT 3.220 2.970 4.150 3.230 ;
        END
    END d2
    PIN s1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.270 3.430 2.520 3.690 ;
        END
    END s1
    PIN s2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.340 3.430 4.590 3.690 ;
        END
    END s2
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 5.680 0.470 ;
            RECT 0.180 0.470 0.470 3.890 ;
            RECT 5.390 0.470 5.680 4.180 ;
            RECT 0.180 3.890 5.390 4.180 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.180 0.180 5.680 0.470 ;
        RECT 0.180 0.470 0.470 3.890 ;
        RECT 1.150 0.470 1.320 1.450 ;
        RECT 4.540 0.470 4.710 1.450 ;
        RECT 5.390 0.470 5.680 4.180 ;
        RECT 1.810 0.715 1.980 1.450 ;
        RECT 3.880 0.715 4.050 1.450 ;
        RECT 0.930 1.695 1.100 3.890 ;
        RECT 1.370 1.695 1.540 3.645 ;
        RECT 1.810 1.695 1.980 3.185 ;
        RECT 2.250 1.695 2.420 3.645 ;
        RECT 3.440 1.695 3.610 3.645 ;
        RECT 3.880 1.695 4.050 3.185 ;
        RECT 4.320 1.695 4.490 3.645 ;
        RECT 4.760 1.695 4.930 3.890 ;
        RECT 0.180 3.890 5.390 4.180 ;
        LAYER met2 ;
        RECT 3.720 0.640 4.040 2.810 ;
        RECT 1.820 2.490 3.220 2.810 ;
        RECT 3.220 2.490 3.540 3.260 ;
    END
END cross_p

END LIBRARY
