# array_p3, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO array_p3
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 8.680 BY 6.355 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.255 4.045 6.425 4.305 ;
        END
    END da
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.255 1.590 6.425 1.850 ;
        END
    END ga
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.255 4.505 6.425 4.765 ;
        END
    END db
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.255 1.130 6.425 1.390 ;
        END
    END gb
    PIN dc
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.255 4.965 6.425 5.225 ;
        END
    END dc
    PIN gc
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.255 0.670 6.425 0.930 ;
        END
    END gc
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.780 3.585 6.900 3.845 ;
            RECT 1.780 5.425 6.900 5.685 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 8.500 0.470 ;
            RECT 0.180 0.470 0.470 5.885 ;
            RECT 8.210 0.470 8.500 6.175 ;
            RECT 0.180 5.885 8.210 6.175 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.180 0.180 8.500 0.470 ;
        RECT 0.180 0.470 0.470 5.885 ;
        RECT 1.405 0.470 1.575 2.370 ;
        RECT 7.105 0.470 7.275 2.370 ;
        RECT 8.210 0.470 8.500 6.175 ;
        RECT 2.355 0.715 2.525 2.370 ;
        RECT 3.305 0.715 3.475 2.370 ;
        RECT 4.255 0.715 4.425 2.370 ;
        RECT 5.205 0.715 5.375 2.370 ;
        RECT 6.155 0.715 6.325 2.370 ;
        RECT 0.930 2.630 1.100 5.885 ;
        RECT 1.405 2.630 1.575 5.885 ;
        RECT 1.880 2.630 2.050 5.640 ;
        RECT 2.355 2.630 2.525 5.180 ;
        RECT 2.830 2.630 3.000 5.640 ;
        RECT 3.305 2.630 3.475 5.180 ;
        RECT 3.780 2.630 3.950 5.640 ;
        RECT 4.255 2.630 4.425 5.180 ;
        RECT 4.730 2.630 4.900 5.640 ;
        RECT 5.205 2.630 5.375 5.180 ;
        RECT 5.680 2.630 5.850 5.640 ;
        RECT 6.155 2.630 6.325 5.180 ;
        RECT 6.630 2.630 6.800 5.640 ;
        RECT 7.105 2.630 7.275 5.885 ;
        RECT 7.580 2.630 7.750 5.885 ;
        RECT 0.180 5.885 8.210 6.175 ;
    END
END array_p3

END LIBRARY
