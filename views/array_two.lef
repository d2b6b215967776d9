# array_two, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO array_two
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 6.770 BY 11.380 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.610 3.850 6.160 4.110 ;
            RECT 0.610 9.070 6.160 9.330 ;
        END
    END da
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.610 1.590 6.160 1.850 ;
            RECT 0.610 6.810 6.160 7.070 ;
        END
    END ga
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.610 4.310 6.160 4.570 ;
            RECT 0.610 9.530 6.160 9.790 ;
        END
    END db
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.610 1.130 6.160 1.390 ;
            RECT 0.610 6.350 6.160 6.610 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.610 3.390 6.160 3.650 ;
            RECT 0.610 4.770 6.160 5.030 ;
            RECT 0.610 8.610 6.160 8.870 ;
            RECT 0.610 9.990 6.160 10.250 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 6.590 0.470 ;
            RECT 0.180 0.470 0.470 0.670 ;
            RECT 6.300 0.470 6.590 10.910 ;
            RECT 0.180 0.670 6.300 0.930 ;
            RECT 0.180 0.930 0.470 5.230 ;
            RECT 0.180 5.230 6.300 5.490 ;
            RECT 0.180 5.490 0.470 5.890 ;
            RECT 0.180 5.890 6.300 6.150 ;
            RECT 0.180 6.150 0.470 10.450 ;
            RECT 0.180 10.450 6.300 10.710 ;
            RECT 0.180 10.710 0.470 10.910 ;
            RECT 0.180 10.910 6.590 11.200 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.180 0.180 6.590 0.470 ;
        RECT 0.180 0.470 0.470 10.910 ;
        RECT 6.300 0.470 6.590 10.910 ;
        RECT 1.325 0.715 1.495 2.370 ;
        RECT 5.275 0.715 5.445 2.370 ;
        RECT 2.510 1.175 2.680 2.370 ;
        RECT 4.090 1.175 4.260 2.370 ;
        RECT 0.930 2.705 1.100 5.445 ;
        RECT 1.720 2.705 1.890 4.985 ;
        RECT 2.510 2.705 2.680 4.525 ;
        RECT 3.300 2.705 3.470 4.985 ;
        RECT 4.090 2.705 4.260 4.525 ;
        RECT 4.880 2.705 5.050 4.985 ;
        RECT 5.670 2.705 5.840 5.445 ;
        RECT 1.325 5.935 1.495 7.590 ;
        RECT 5.275 5.935 5.445 7.590 ;
        RECT 2.510 6.395 2.680 7.590 ;
        RECT 4.090 6.395 4.260 7.590 ;
        RECT 0.930 7.925 1.100 10.665 ;
        RECT 1.720 7.925 1.890 10.205 ;
        RECT 2.510 7.925 2.680 9.745 ;
        RECT 3.300 7.925 3.470 10.205 ;
        RECT 4.090 7.925 4.260 9.745 ;
        RECT 4.880 7.925 5.050 10.205 ;
        RECT 5.670 7.925 5.840 10.665 ;
        RECT 0.180 10.910 6.590 11.200 ;
        LAYER met2 ;
        RECT 0.610 1.100 0.930 6.640 ;
        RECT 2.450 1.560 2.770 7.100 ;
        RECT 1.530 3.360 1.850 10.280 ;
        RECT 1.990 3.820 2.310 9.360 ;
        RECT 1.070 4.280 1.390 9.820 ;
    END
END array_two

END LIBRARY
