# pair_p, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_p
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 9.770 BY 14.380 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.610 5.350 9.160 5.610 ;
            RECT 0.610 12.070 9.160 12.330 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.610 5.810 9.160 6.070 ;
            RECT 0.610 12.530 9.160 12.790 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.610 1.590 9.160 1.850 ;
            RECT 0.610 7.850 9.160 8.110 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.610 1.130 9.160 1.390 ;
            RECT 0.610 8.310 9.160 8.570 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.610 4.890 9.160 5.150 ;
            RECT 0.610 6.270 9.160 6.530 ;
            RECT 0.610 11.610 9.160 11.870 ;
            RECT 0.610 12.990 9.160 13.250 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 9.590 0.470 ;
            RECT 0.180 0.470 0.470 0.670 ;
            RECT 9.300 0.470 9.590 13.910 ;
            RECT 0.180 0.670 9.300 0.930 ;
            RECT 0.180 0.930 0.470 6.730 ;
            RECT 0.180 6.730 9.300 6.990 ;
            RECT 0.180 6.990 0.470 7.390 ;
            RECT 0.180 7.390 9.300 7.650 ;
            RECT 0.180 7.650 0.470 13.450 ;
            RECT 0.180 13.450 9.300 13.710 ;
            RECT 0.180 13.710 0.470 13.910 ;
            RECT 0.180 13.910 9.590 14.200 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.180 0.180 9.590 0.470 ;
        RECT 0.180 0.470 0.470 13.910 ;
        RECT 9.300 0.470 9.590 13.910 ;
        RECT 1.575 0.715 1.745 2.370 ;
        RECT 8.025 0.715 8.195 2.370 ;
        RECT 2.865 1.175 3.035 2.370 ;
        RECT 4.155 1.175 4.325 2.370 ;
        RECT 5.445 1.175 5.615 2.370 ;
        RECT 6.735 1.175 6.905 2.370 ;
        RECT 0.930 2.605 1.100 6.945 ;
        RECT 2.220 2.605 2.390 6.025 ;
        RECT 3.510 2.605 3.680 6.485 ;
        RECT 4.800 2.605 4.970 6.025 ;
        RECT 6.090 2.605 6.260 6.485 ;
        RECT 7.380 2.605 7.550 6.025 ;
        RECT 8.670 2.605 8.840 6.945 ;
        RECT 1.575 7.435 1.745 9.090 ;
        RECT 8.025 7.435 8.195 9.090 ;
        RECT 2.865 7.895 3.035 9.090 ;
        RECT 4.155 7.895 4.325 9.090 ;
        RECT 5.445 7.895 5.615 9.090 ;
        RECT 6.735 7.895 6.905 9.090 ;
        RECT 0.930 9.325 1.100 13.665 ;
        RECT 2.220 9.325 2.390 12.745 ;
        RECT 3.510 9.325 3.680 13.205 ;
        RECT 4.800 9.325 4.970 12.745 ;
        RECT 6.090 9.325 6.260 13.205 ;
        RECT 7.380 9.325 7.550 12.745 ;
        RECT 8.670 9.325 8.840 13.665 ;
        RECT 0.180 13.910 9.590 14.200 ;
        LAYER met2 ;
        RECT 0.610 1.100 0.930 8.600 ;
        RECT 2.450 1.560 2.770 8.140 ;
        RECT 1.530 4.860 1.850 13.280 ;
        RECT 1.990 5.320 2.310 12.360 ;
        RECT 1.070 5.780 1.390 12.820 ;
    END
END pair_p

END LIBRARY
