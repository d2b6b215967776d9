# cross_pwide, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_pwide
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 10.960 BY 8.360 ;
    PIN d1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 6.270 0.670 7.550 0.930 ;
            RECT 4.870 4.490 6.590 4.810 ;
            RECT 4.870 4.810 5.190 7.260 ;
            RECT 2.765 6.970 4.870 7.230 ;
        END
    END d1
    PIN d2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 4.370 0.640 4.690 4.810 ;
            RECT 3.410 0.670 4.370 0.930 ;
            RECT 5.770 6.970 8.195 7.230 ;
        END
    END d2
    PIN s1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.120 7.430 5.070 7.690 ;
        END
    END s1
    PIN s2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 5.890 7.430 8.840 7.690 ;
        END
    END s2
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 10.780 0.470 ;
            RECT 0.180 0.470 0.470 7.890 ;
            RECT 10.490 0.470 10.780 8.180 ;
            RECT 0.180 7.890 10.490 8.180 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.180 0.180 10.780 0.470 ;
        RECT 0.180 0.470 0.470 7.890 ;
        RECT 1.575 0.470 1.745 1.450 ;
        RECT 9.215 0.470 9.385 1.450 ;
        RECT 10.490 0.470 10.780 8.180 ;
        RECT 3.510 0.715 3.680 1.450 ;
        RECT 7.280 0.715 7.450 1.450 ;
        RECT 0.930 1.825 1.100 7.890 ;
        RECT 1.575 1.825 1.745 7.890 ;
        RECT 2.220 1.825 2.390 7.645 ;
        RECT 2.865 1.825 3.035 7.185 ;
        RECT 3.510 1.825 3.680 7.645 ;
        RECT 4.155 1.825 4.325 7.185 ;
        RECT 4.800 1.825 4.970 7.645 ;
        RECT 5.990 1.825 6.160 7.645 ;
        RECT 6.635 1.825 6.805 7.185 ;
        RECT 7.280 1.825 7.450 7.645 ;
        RECT 7.925 1.825 8.095 7.185 ;
        RECT 8.570 1.825 8.740 7.645 ;
        RECT 9.215 1.825 9.385 7.890 ;
        RECT 9.860 1.825 10.030 7.890 ;
        RECT 0.180 7.890 10.490 8.180 ;
        LAYER met2 ;
        RECT 6.270 0.640 6.590 4.810 ;
        RECT 4.370 4.490 6.090 4.810 ;
        RECT 5.770 4.810 6.090 7.260 ;
    END
END cross_pwide

END LIBRARY
