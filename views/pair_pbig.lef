# pair_pbig, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_pbig
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 36.590 BY 5.430 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.710 3.580 32.880 3.840 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.710 4.040 32.880 4.300 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 18.565 0.670 31.920 0.930 ;
            RECT 4.670 1.130 18.025 1.390 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 4.670 0.670 18.165 0.930 ;
            RECT 18.165 0.670 18.425 1.390 ;
            RECT 18.425 1.130 31.920 1.390 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.750 3.120 33.840 3.380 ;
            RECT 2.750 4.500 33.840 4.760 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 36.410 0.470 ;
            RECT 0.180 0.470 0.470 4.960 ;
            RECT 36.120 0.470 36.410 5.250 ;
            RECT 0.180 4.960 36.120 5.250 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.180 0.180 36.410 0.470 ;
        RECT 0.180 0.470 0.470 4.960 ;
        RECT 1.890 0.470 2.060 1.910 ;
        RECT 34.530 0.470 34.700 1.910 ;
        RECT 36.120 0.470 36.410 5.250 ;
        RECT 4.770 0.715 4.940 1.910 ;
        RECT 8.610 0.715 8.780 1.910 ;
        RECT 12.450 0.715 12.620 1.910 ;
        RECT 16.290 0.715 16.460 1.910 ;
        RECT 17.795 0.715 17.965 1.345 ;
        RECT 17.965 0.715 18.795 0.885 ;
        RECT 20.130 0.715 20.300 1.910 ;
        RECT 23.970 0.715 24.140 1.910 ;
        RECT 27.810 0.715 27.980 1.910 ;
        RECT 31.650 0.715 31.820 1.910 ;
        RECT 0.930 2.170 1.100 4.960 ;
        RECT 1.890 2.170 2.060 4.960 ;
        RECT 2.850 2.170 3.020 4.715 ;
        RECT 3.810 2.170 3.980 4.255 ;
        RECT 4.770 2.170 4.940 4.715 ;
        RECT 5.730 2.170 5.900 4.255 ;
        RECT 6.690 2.170 6.860 4.715 ;
        RECT 7.650 2.170 7.820 4.255 ;
        RECT 8.610 2.170 8.780 4.715 ;
        RECT 9.570 2.170 9.740 4.255 ;
        RECT 10.530 2.170 10.700 4.715 ;
        RECT 11.490 2.170 11.660 4.255 ;
        RECT 12.450 2.170 12.620 4.715 ;
        RECT 13.410 2.170 13.580 4.255 ;
        RECT 14.370 2.170 14.540 4.715 ;
        RECT 15.330 2.170 15.500 4.255 ;
        RECT 16.290 2.170 16.460 4.715 ;
        RECT 17.250 2.170 17.420 4.255 ;
        RECT 18.210 2.170 18.380 4.715 ;
        RECT 19.170 2.170 19.340 4.255 ;
        RECT 20.130 2.170 20.300 4.715 ;
        RECT 21.090 2.170 21.260 4.255 ;
        RECT 22.050 2.170 22.220 4.715 ;
        RECT 23.010 2.170 23.180 4.255 ;
        RECT 23.970 2.170 24.140 4.715 ;
        RECT 24.930 2.170 25.100 4.255 ;
        RECT 25.890 2.170 26.060 4.715 ;
        RECT 26.850 2.170 27.020 4.255 ;
        RECT 27.810 2.170 27.980 4.715 ;
        RECT 28.770 2.170 28.940 4.255 ;
        RECT 29.730 2.170 29.900 4.715 ;
        RECT 30.690 2.170 30.860 4.255 ;
        RECT 31.650 2.170 31.820 4.715 ;
        RECT 32.610 2.170 32.780 4.255 ;
        RECT 33.570 2.170 33.740 4.715 ;
        RECT 34.530 2.170 34.700 4.960 ;
        RECT 35.490 2.170 35.660 4.960 ;
        RECT 0.180 4.960 36.120 5.250 ;
    END
END pair_pbig

END LIBRARY
