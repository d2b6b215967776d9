# mirror_p, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_p
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 25.250 BY 5.740 ;
    PIN dref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.410 3.430 21.840 3.690 ;
        END
    END dref
    PIN dout1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.410 3.890 21.840 4.150 ;
        END
    END dout1
    PIN dout2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.410 4.350 21.840 4.610 ;
        END
    END dout2
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.410 0.670 21.840 0.930 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.120 2.970 23.130 3.230 ;
            RECT 2.120 4.810 23.130 5.070 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 25.070 0.470 ;
            RECT 0.180 0.470 0.470 5.270 ;
            RECT 24.780 0.470 25.070 5.560 ;
            RECT 0.180 5.270 24.780 5.560 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.180 0.180 25.070 0.470 ;
        RECT 0.180 0.470 0.470 5.270 ;
        RECT 1.575 0.470 1.745 1.450 ;
        RECT 23.505 0.470 23.675 1.450 ;
        RECT 24.780 0.470 25.070 5.560 ;
        RECT 3.510 0.715 3.680 1.450 ;
        RECT 6.090 0.715 6.260 1.450 ;
        RECT 8.670 0.715 8.840 1.450 ;
        RECT 11.250 0.715 11.420 1.450 ;
        RECT 13.830 0.715 14.000 1.450 ;
        RECT 16.410 0.715 16.580 1.450 ;
        RECT 18.990 0.715 19.160 1.450 ;
        RECT 21.570 0.715 21.740 1.450 ;
        RECT 0.930 1.695 1.100 5.270 ;
        RECT 2.220 1.695 2.390 5.025 ;
        RECT 3.510 1.695 3.680 4.565 ;
        RECT 4.800 1.695 4.970 5.025 ;
        RECT 6.090 1.695 6.260 4.565 ;
        RECT 7.380 1.695 7.550 5.025 ;
        RECT 8.670 1.695 8.840 4.565 ;
        RECT 9.960 1.695 10.130 5.025 ;
        RECT 11.250 1.695 11.420 4.565 ;
        RECT 12.540 1.695 12.710 5.025 ;
        RECT 13.830 1.695 14.000 4.565 ;
        RECT 15.120 1.695 15.290 5.025 ;
        RECT 16.410 1.695 16.580 4.565 ;
        RECT 17.700 1.695 17.870 5.025 ;
        RECT 18.990 1.695 19.160 4.565 ;
        RECT 20.280 1.695 20.450 5.025 ;
        RECT 21.570 1.695 21.740 4.565 ;
        RECT 22.860 1.695 23.030 5.025 ;
        RECT 24.150 1.695 24.320 5.270 ;
        RECT 0.180 5.270 24.780 5.560 ;
    END
END mirror_p

END LIBRARY
