# comparator, written by designs/comparator/layout.py from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 11.660 BY 33.960 ;
    PIN clk
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER met3 ;
            RECT 5.630 0.000 6.030 0.600 ;
        END
    END clk
    PIN inp
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 4.470 0.000 4.790 0.600 ;
        END
    END inp
    PIN inn
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 6.870 0.000 7.190 0.600 ;
        END
    END inn
    PIN outp
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 1.270 33.360 1.590 33.960 ;
        END
    END outp
    PIN outn
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 10.070 33.360 10.390 33.960 ;
        END
    END outn
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 11.480 0.470 ;
            RECT 0.180 0.470 0.470 4.090 ;
            RECT 11.190 0.470 11.480 4.380 ;
            RECT 0.180 4.090 11.190 4.380 ;
            RECT 0.180 25.840 11.480 26.130 ;
            RECT 0.180 26.130 0.470 33.490 ;
            RECT 11.190 26.130 11.480 33.780 ;
            RECT 0.180 33.490 11.190 33.780 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER met1 ;
            RECT 0.180 4.760 11.480 5.050 ;
            RECT 0.180 5.050 0.470 24.850 ;
            RECT 11.190 5.050 11.480 24.850 ;
            RECT 0.180 24.850 11.480 25.140 ;
        END
    END vss
    OBS
        LAYER li1 ;
        RECT 0.000 0.000 11.660 33.960 ;
        LAYER met1 ;
        RECT 0.750 0.750 10.910 0.770 ;
        RECT 0.165 0.770 0.180 1.030 ;
        RECT 0.470 0.770 11.190 1.030 ;
        RECT 11.480 0.770 11.495 1.030 ;
        RECT 0.750 1.030 10.910 3.810 ;
        RECT 0.165 3.375 0.180 3.695 ;
        RECT 0.470 3.375 0.485 3.695 ;
        RECT 11.175 3.375 11.190 3.695 ;
        RECT 11.480 3.375 11.495 3.695 ;
        RECT 3.990 4.075 4.310 4.090 ;
        RECT 7.350 4.075 7.670 4.090 ;
        RECT 3.990 4.380 4.310 4.395 ;
        RECT 7.350 4.380 7.670 4.395 ;
        RECT 0.770 4.745 1.090 4.760 ;
        RECT 10.570 4.745 10.890 4.760 ;
        RECT 0.770 5.050 1.090 5.065 ;
        RECT 10.570 5.050 10.890 5.065 ;
        RECT 0.750 5.330 10.910 24.570 ;
        RECT 3.070 25.330 4.990 25.420 ;
        RECT 6.670 25.330 8.590 25.650 ;
        RECT 0.000 25.420 6.670 25.560 ;
        RECT 8.590 25.420 11.660 25.560 ;
        RECT 3.070 25.560 4.990 25.650 ;
        RECT 4.130 25.825 4.450 25.840 ;
        RECT 7.210 25.825 7.530 25.840 ;
        RECT 4.130 26.130 4.450 26.145 ;
        RECT 7.210 26.130 7.530 26.145 ;
        RECT 0.750 26.410 10.910 33.210 ;
        RECT 0.165 26.525 0.180 26.845 ;
        RECT 0.470 26.525 0.485 26.845 ;
        RECT 11.175 26.525 11.190 26.845 ;
        RECT 11.480 26.525 11.495 26.845 ;
        RECT 0.770 33.475 1.090 33.490 ;
        RECT 3.230 33.475 3.550 33.490 ;
        RECT 5.110 33.475 5.430 33.490 ;
        RECT 6.230 33.475 6.550 33.490 ;
        RECT 8.110 33.475 8.430 33.490 ;
        RECT 10.570 33.475 10.890 33.490 ;
        RECT 0.770 33.780 1.090 33.795 ;
        RECT 3.230 33.780 3.550 33.795 ;
        RECT 5.110 33.780 5.430 33.795 ;
        RECT 6.230 33.780 6.550 33.795 ;
        RECT 8.110 33.780 8.430 33.795 ;
        RECT 10.570 33.780 10.890 33.795 ;
        LAYER met2 ;
        RECT 0.000 0.000 4.190 0.880 ;
        RECT 5.070 0.000 6.590 0.880 ;
        RECT 7.470 0.000 10.570 33.080 ;
        RECT 10.570 0.000 10.670 33.795 ;
        RECT 10.670 0.000 11.660 33.960 ;
        RECT 4.470 0.600 4.790 0.880 ;
        RECT 6.870 0.600 7.190 0.880 ;
        RECT 0.000 0.880 7.470 33.080 ;
        RECT 0.000 33.080 1.090 33.795 ;
        RECT 1.270 33.080 1.590 33.360 ;
        RECT 1.870 33.080 9.790 33.960 ;
        RECT 10.070 33.080 10.390 33.360 ;
        RECT 0.000 33.795 0.990 33.960 ;
        LAYER met3 ;
        RECT 0.000 0.000 5.230 1.000 ;
        RECT 6.430 0.000 11.660 33.960 ;
        RECT 5.630 0.600 6.030 1.000 ;
        RECT 0.000 1.000 6.430 33.960 ;
        LAYER met4 ;
        RECT 0.000 0.000 11.660 33.960 ;
    END
END comparator

END LIBRARY
