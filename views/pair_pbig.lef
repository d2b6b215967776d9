# pair_pbig, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_pbig
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 36.590 BY 4.970 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.710 3.120 32.880 3.380 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 7.550 3.580 29.040 3.840 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 4.670 1.130 31.920 1.390 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 10.430 0.670 26.160 0.930 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.750 4.040 33.840 4.300 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 36.410 0.470 ;
            RECT 0.180 0.470 0.470 4.500 ;
            RECT 36.120 0.470 36.410 4.790 ;
            RECT 0.180 4.500 36.120 4.790 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.180 0.180 36.410 0.470 ;
        RECT 0.180 0.470 0.470 4.500 ;
        RECT 1.890 0.470 2.060 1.910 ;
        RECT 34.530 0.470 34.700 1.910 ;
        RECT 36.120 0.470 36.410 4.790 ;
        RECT 10.530 0.715 10.700 1.910 ;
        RECT 25.890 0.715 26.060 1.910 ;
        RECT 4.770 1.175 4.940 1.910 ;
        RECT 18.210 1.175 18.380 1.910 ;
        RECT 31.650 1.175 31.820 1.910 ;
        RECT 0.930 2.170 1.100 4.500 ;
        RECT 1.890 2.170 2.060 4.500 ;
        RECT 2.850 2.170 3.020 4.255 ;
        RECT 3.810 2.170 3.980 3.335 ;
        RECT 4.770 2.170 4.940 4.255 ;
        RECT 5.730 2.170 5.900 3.335 ;
        RECT 6.690 2.170 6.860 4.255 ;
        RECT 7.650 2.170 7.820 3.795 ;
        RECT 8.610 2.170 8.780 4.255 ;
        RECT 9.570 2.170 9.740 3.795 ;
        RECT 10.530 2.170 10.700 4.255 ;
        RECT 11.490 2.170 11.660 3.795 ;
        RECT 12.450 2.170 12.620 4.255 ;
        RECT 13.410 2.170 13.580 3.795 ;
        RECT 14.370 2.170 14.540 4.255 ;
        RECT 15.330 2.170 15.500 3.335 ;
        RECT 16.290 2.170 16.460 4.255 ;
        RECT 17.250 2.170 17.420 3.335 ;
        RECT 18.210 2.170 18.380 4.255 ;
        RECT 19.170 2.170 19.340 3.335 ;
        RECT 20.130 2.170 20.300 4.255 ;
        RECT 21.090 2.170 21.260 3.335 ;
        RECT 22.050 2.170 22.220 4.255 ;
        RECT 23.010 2.170 23.180 3.795 ;
        RECT 23.970 2.170 24.140 4.255 ;
        RECT 24.930 2.170 25.100 3.795 ;
        RECT 25.890 2.170 26.060 4.255 ;
        RECT 26.850 2.170 27.020 3.795 ;
        RECT 27.810 2.170 27.980 4.255 ;
        RECT 28.770 2.170 28.940 3.795 ;
        RECT 29.730 2.170 29.900 4.255 ;
        RECT 30.690 2.170 30.860 3.335 ;
        RECT 31.650 2.170 31.820 4.255 ;
        RECT 32.610 2.170 32.780 3.335 ;
        RECT 33.570 2.170 33.740 4.255 ;
        RECT 34.530 2.170 34.700 4.500 ;
        RECT 35.490 2.170 35.660 4.500 ;
        RECT 0.180 4.500 36.120 4.790 ;
    END
END pair_pbig

END LIBRARY
