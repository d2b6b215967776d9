# comparator, written by designs/comparator/layout.py from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 11.660 BY 32.730 ;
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
            RECT 1.270 32.130 1.590 32.730 ;
        END
    END outp
    PIN outn
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 10.070 32.130 10.390 32.730 ;
        END
    END outn
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 11.480 0.470 ;
            RECT 0.180 0.470 0.470 3.590 ;
            RECT 11.190 0.470 11.480 3.880 ;
            RECT 0.180 3.590 11.190 3.880 ;
            RECT 0.180 25.190 11.480 25.480 ;
            RECT 0.180 25.480 0.470 32.260 ;
            RECT 11.190 25.480 11.480 32.550 ;
            RECT 0.180 32.260 11.190 32.550 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER met1 ;
            RECT 0.180 4.260 11.480 4.550 ;
            RECT 0.180 4.550 0.470 24.200 ;
            RECT 11.190 4.550 11.480 24.200 ;
            RECT 0.180 24.200 11.480 24.490 ;
        END
    END vss
    OBS
        LAYER li1 ;
        RECT 0.000 0.000 11.660 32.730 ;
        LAYER met1 ;
        RECT 0.750 0.750 10.910 0.770 ;
        RECT 0.165 0.770 0.180 1.030 ;
        RECT 0.470 0.770 11.190 1.030 ;
        RECT 11.480 0.770 11.495 1.030 ;
        RECT 0.750 1.030 10.910 3.310 ;
        RECT 0.165 2.875 0.180 3.195 ;
        RECT 0.470 2.875 0.485 3.195 ;
        RECT 11.175 2.875 11.190 3.195 ;
        RECT 11.480 2.875 11.495 3.195 ;
        RECT 3.990 3.575 4.310 3.590 ;
        RECT 7.350 3.575 7.670 3.590 ;
        RECT 3.990 3.880 4.310 3.895 ;
        RECT 7.350 3.880 7.670 3.895 ;
        RECT 0.770 4.245 1.090 4.260 ;
        RECT 10.570 4.245 10.890 4.260 ;
        RECT 0.770 4.550 1.090 4.565 ;
        RECT 10.570 4.550 10.890 4.565 ;
        RECT 0.750 4.830 10.910 23.920 ;
        RECT 3.070 24.680 4.990 24.770 ;
        RECT 6.670 24.680 8.590 25.000 ;
        RECT 0.000 24.770 6.670 24.910 ;
        RECT 8.590 24.770 11.660 24.910 ;
        RECT 3.070 24.910 4.990 25.000 ;
        RECT 4.130 25.175 4.450 25.190 ;
        RECT 7.210 25.175 7.530 25.190 ;
        RECT 4.130 25.480 4.450 25.495 ;
        RECT 7.210 25.480 7.530 25.495 ;
        RECT 0.750 25.760 10.910 31.980 ;
        RECT 0.165 25.875 0.180 26.195 ;
        RECT 0.470 25.875 0.485 26.195 ;
        RECT 11.175 25.875 11.190 26.195 ;
        RECT 11.480 25.875 11.495 26.195 ;
        RECT 0.770 32.245 1.090 32.260 ;
        RECT 3.230 32.245 3.550 32.260 ;
        RECT 5.110 32.245 5.430 32.260 ;
        RECT 6.230 32.245 6.550 32.260 ;
        RECT 8.110 32.245 8.430 32.260 ;
        RECT 10.570 32.245 10.890 32.260 ;
        RECT 0.770 32.550 1.090 32.565 ;
        RECT 3.230 32.550 3.550 32.565 ;
        RECT 5.110 32.550 5.430 32.565 ;
        RECT 6.230 32.550 6.550 32.565 ;
        RECT 8.110 32.550 8.430 32.565 ;
        RECT 10.570 32.550 10.890 32.565 ;
        LAYER met2 ;
        RECT 0.000 0.000 4.190 0.880 ;
        RECT 5.070 0.000 6.590 0.880 ;
        RECT 7.470 0.000 10.570 31.850 ;
        RECT 10.570 0.000 10.670 32.565 ;
        RECT 10.670 0.000 11.660 32.730 ;
        RECT 4.470 0.600 4.790 0.880 ;
        RECT 6.870 0.600 7.190 0.880 ;
        RECT 0.000 0.880 7.470 31.850 ;
        RECT 0.000 31.850 1.090 32.565 ;
        RECT 1.270 31.850 1.590 32.130 ;
        RECT 1.870 31.850 9.790 32.730 ;
        RECT 10.070 31.850 10.390 32.130 ;
        RECT 0.000 32.565 0.990 32.730 ;
        LAYER met3 ;
        RECT 0.000 0.000 5.230 1.000 ;
        RECT 6.430 0.000 11.660 32.730 ;
        RECT 5.630 0.600 6.030 1.000 ;
        RECT 0.000 1.000 6.430 32.730 ;
        LAYER met4 ;
        RECT 0.000 0.000 11.660 32.730 ;
    END
END comparator

END LIBRARY
