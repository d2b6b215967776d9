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
        RECT 0.180 0.180 11.480 0.470 ;
        RECT 0.180 0.470 0.470 4.090 ;
        RECT 11.190 0.470 11.480 4.380 ;
        RECT 1.925 0.815 2.095 2.175 ;
        RECT 3.845 0.815 4.015 1.550 ;
        RECT 7.645 0.815 7.815 1.550 ;
        RECT 9.565 0.815 9.735 2.175 ;
        RECT 2.365 1.275 2.535 2.175 ;
        RECT 9.125 1.275 9.295 2.175 ;
        RECT 3.625 1.795 3.795 3.285 ;
        RECT 4.065 1.795 4.235 3.745 ;
        RECT 7.425 1.795 7.595 3.745 ;
        RECT 7.865 1.795 8.035 3.285 ;
        RECT 2.145 2.510 2.315 3.245 ;
        RECT 9.345 2.510 9.515 3.245 ;
        RECT 0.180 4.090 11.190 4.380 ;
        RECT 0.180 4.760 11.480 5.050 ;
        RECT 0.180 5.050 0.470 24.850 ;
        RECT 11.190 5.050 11.480 24.850 ;
        RECT 2.190 5.395 2.360 7.050 ;
        RECT 9.300 5.395 9.470 7.050 ;
        RECT 3.375 5.855 3.545 7.050 ;
        RECT 4.955 5.855 5.125 7.050 ;
        RECT 6.535 5.855 6.705 7.050 ;
        RECT 8.115 5.855 8.285 7.050 ;
        RECT 1.795 7.315 1.965 10.325 ;
        RECT 2.585 7.315 2.755 9.865 ;
        RECT 3.375 7.315 3.545 9.405 ;
        RECT 4.165 7.315 4.335 9.865 ;
        RECT 4.955 7.315 5.125 9.405 ;
        RECT 5.745 7.315 5.915 9.865 ;
        RECT 6.535 7.315 6.705 9.405 ;
        RECT 7.325 7.315 7.495 9.865 ;
        RECT 8.115 7.315 8.285 9.405 ;
        RECT 8.905 7.315 9.075 9.865 ;
        RECT 9.695 7.315 9.865 10.325 ;
        RECT 1.925 10.715 2.095 12.035 ;
        RECT 3.845 10.715 4.015 11.450 ;
        RECT 5.745 10.715 5.915 11.450 ;
        RECT 7.645 10.715 7.815 11.450 ;
        RECT 9.565 10.715 9.735 12.035 ;
        RECT 2.365 11.175 2.535 12.035 ;
        RECT 9.125 11.175 9.295 12.035 ;
        RECT 5.525 11.775 5.695 14.145 ;
        RECT 5.965 11.775 6.135 13.685 ;
        RECT 3.625 11.785 3.795 13.145 ;
        RECT 4.065 11.785 4.235 12.685 ;
        RECT 7.425 11.785 7.595 12.685 ;
        RECT 7.865 11.785 8.035 13.145 ;
        RECT 2.145 12.330 2.315 13.065 ;
        RECT 9.345 12.330 9.515 13.065 ;
        RECT 2.190 14.535 2.360 16.190 ;
        RECT 9.300 14.535 9.470 16.190 ;
        RECT 3.375 14.995 3.545 16.190 ;
        RECT 4.955 14.995 5.125 16.190 ;
        RECT 6.535 14.995 6.705 16.190 ;
        RECT 8.115 14.995 8.285 16.190 ;
        RECT 1.795 16.515 1.965 20.265 ;
        RECT 2.585 16.515 2.755 19.805 ;
        RECT 3.375 16.515 3.545 19.345 ;
        RECT 4.165 16.515 4.335 19.805 ;
        RECT 4.955 16.515 5.125 19.345 ;
        RECT 5.745 16.515 5.915 19.805 ;
        RECT 6.535 16.515 6.705 19.345 ;
        RECT 7.325 16.515 7.495 19.805 ;
        RECT 8.115 16.515 8.285 19.345 ;
        RECT 8.905 16.515 9.075 19.805 ;
        RECT 9.695 16.515 9.865 20.265 ;
        RECT 2.075 20.655 2.245 22.015 ;
        RECT 4.050 20.655 4.220 21.850 ;
        RECT 7.440 20.655 7.610 21.850 ;
        RECT 9.415 20.655 9.585 22.015 ;
        RECT 2.515 21.115 2.685 22.015 ;
        RECT 4.710 21.115 4.880 21.850 ;
        RECT 6.780 21.115 6.950 21.850 ;
        RECT 8.975 21.115 9.145 22.015 ;
        RECT 3.830 22.095 4.000 24.505 ;
        RECT 4.270 22.095 4.440 24.045 ;
        RECT 4.710 22.095 4.880 23.585 ;
        RECT 5.150 22.095 5.320 24.045 ;
        RECT 6.340 22.095 6.510 24.045 ;
        RECT 6.780 22.095 6.950 23.585 ;
        RECT 7.220 22.095 7.390 24.045 ;
        RECT 7.660 22.095 7.830 24.505 ;
        RECT 2.295 22.350 2.465 23.085 ;
        RECT 9.195 22.350 9.365 23.085 ;
        RECT 0.180 24.850 11.480 25.140 ;
        RECT 0.180 25.840 11.480 26.130 ;
        RECT 0.180 26.130 0.470 33.490 ;
        RECT 11.190 26.130 11.480 33.780 ;
        RECT 2.295 26.475 2.465 27.210 ;
        RECT 3.830 26.475 4.000 28.885 ;
        RECT 7.660 26.475 7.830 28.885 ;
        RECT 9.195 26.475 9.365 27.210 ;
        RECT 4.270 26.935 4.440 28.885 ;
        RECT 5.150 26.935 5.320 28.885 ;
        RECT 6.340 26.935 6.510 28.885 ;
        RECT 7.220 26.935 7.390 28.885 ;
        RECT 4.710 27.395 4.880 28.885 ;
        RECT 6.780 27.395 6.950 28.885 ;
        RECT 2.075 27.455 2.245 29.405 ;
        RECT 2.515 27.455 2.685 28.945 ;
        RECT 8.975 27.455 9.145 28.945 ;
        RECT 9.415 27.455 9.585 29.405 ;
        RECT 4.050 29.130 4.220 30.325 ;
        RECT 4.710 29.130 4.880 29.865 ;
        RECT 6.780 29.130 6.950 29.865 ;
        RECT 7.440 29.130 7.610 30.325 ;
        RECT 3.525 30.715 3.695 31.450 ;
        RECT 4.965 30.715 5.135 31.450 ;
        RECT 6.525 30.715 6.695 31.450 ;
        RECT 7.965 30.715 8.135 31.450 ;
        RECT 3.305 31.785 3.475 33.145 ;
        RECT 3.745 31.785 3.915 32.685 ;
        RECT 4.745 31.785 4.915 32.685 ;
        RECT 5.185 31.785 5.355 33.145 ;
        RECT 6.305 31.785 6.475 33.145 ;
        RECT 6.745 31.785 6.915 32.685 ;
        RECT 7.745 31.785 7.915 32.685 ;
        RECT 8.185 31.785 8.355 33.145 ;
        RECT 0.180 33.490 11.190 33.780 ;
        LAYER met1 ;
        RECT 0.165 0.770 0.180 1.030 ;
        RECT 0.470 0.770 2.195 1.030 ;
        RECT 3.745 0.770 7.915 1.030 ;
        RECT 9.465 0.770 11.190 1.030 ;
        RECT 11.480 0.770 11.495 1.030 ;
        RECT 2.265 1.230 3.690 1.490 ;
        RECT 7.970 1.230 9.395 1.490 ;
        RECT 2.045 3.030 2.415 3.330 ;
        RECT 9.245 3.030 9.615 3.330 ;
        RECT 2.415 3.070 3.895 3.330 ;
        RECT 7.765 3.070 9.245 3.330 ;
        RECT 0.165 3.375 0.180 3.695 ;
        RECT 0.470 3.375 0.485 3.695 ;
        RECT 11.175 3.375 11.190 3.695 ;
        RECT 11.480 3.375 11.495 3.695 ;
        RECT 3.965 3.530 4.335 3.790 ;
        RECT 7.325 3.530 7.695 3.790 ;
        RECT 3.990 4.075 4.310 4.090 ;
        RECT 7.350 4.075 7.670 4.090 ;
        RECT 3.990 4.380 4.310 4.395 ;
        RECT 7.350 4.380 7.670 4.395 ;
        RECT 0.770 4.745 1.090 4.760 ;
        RECT 10.570 4.745 10.890 4.760 ;
        RECT 0.770 5.050 1.090 5.065 ;
        RECT 10.570 5.050 10.890 5.065 ;
        RECT 0.770 5.350 10.890 5.610 ;
        RECT 3.275 5.810 8.385 6.070 ;
        RECT 3.275 6.270 8.385 6.530 ;
        RECT 2.485 8.270 9.175 8.530 ;
        RECT 3.275 8.730 8.385 8.990 ;
        RECT 3.275 9.190 8.385 9.450 ;
        RECT 2.485 9.650 9.175 9.910 ;
        RECT 0.770 10.110 10.890 10.370 ;
        RECT 0.770 10.670 2.195 10.930 ;
        RECT 2.870 10.670 8.790 10.930 ;
        RECT 9.465 10.670 10.890 10.930 ;
        RECT 2.265 11.130 3.690 11.390 ;
        RECT 7.970 11.130 9.395 11.390 ;
        RECT 2.045 12.470 9.245 12.730 ;
        RECT 9.245 12.470 9.615 13.110 ;
        RECT 2.045 12.730 2.415 13.110 ;
        RECT 3.525 12.930 3.895 13.190 ;
        RECT 7.765 12.930 8.135 13.190 ;
        RECT 5.670 13.470 6.235 13.730 ;
        RECT 0.770 13.930 10.890 14.190 ;
        RECT 0.770 14.490 10.890 14.750 ;
        RECT 3.275 14.950 8.385 15.210 ;
        RECT 3.275 15.410 8.385 15.670 ;
        RECT 2.485 18.210 9.175 18.470 ;
        RECT 3.275 18.670 8.385 18.930 ;
        RECT 3.275 19.130 8.385 19.390 ;
        RECT 2.485 19.590 9.175 19.850 ;
        RECT 0.770 20.050 10.890 20.310 ;
        RECT 0.770 20.610 4.320 20.870 ;
        RECT 7.340 20.610 10.890 20.870 ;
        RECT 4.720 21.040 5.040 23.210 ;
        RECT 1.270 21.070 2.785 21.330 ;
        RECT 4.610 21.070 4.720 21.330 ;
        RECT 6.620 21.070 7.050 21.330 ;
        RECT 8.875 21.070 10.390 21.330 ;
        RECT 2.195 22.870 3.390 23.130 ;
        RECT 8.270 22.870 9.465 23.130 ;
        RECT 5.220 22.890 5.540 23.660 ;
        RECT 5.540 22.890 6.940 23.210 ;
        RECT 4.610 23.370 5.220 23.630 ;
        RECT 6.120 23.370 7.050 23.630 ;
        RECT 3.670 23.830 5.420 24.090 ;
        RECT 6.240 23.830 7.990 24.090 ;
        RECT 0.770 24.290 4.320 24.550 ;
        RECT 7.340 24.290 10.890 24.550 ;
        RECT 3.070 25.330 4.990 25.650 ;
        RECT 6.670 25.330 8.590 25.650 ;
        RECT 4.130 25.825 4.450 25.840 ;
        RECT 7.210 25.825 7.530 25.840 ;
        RECT 4.130 26.130 4.450 26.145 ;
        RECT 7.210 26.130 7.530 26.145 ;
        RECT 2.195 26.430 3.390 26.690 ;
        RECT 3.730 26.430 4.450 26.690 ;
        RECT 7.210 26.430 7.930 26.690 ;
        RECT 8.270 26.430 9.465 26.690 ;
        RECT 0.165 26.525 0.180 26.845 ;
        RECT 0.470 26.525 0.485 26.845 ;
        RECT 11.175 26.525 11.190 26.845 ;
        RECT 11.480 26.525 11.495 26.845 ;
        RECT 0.770 26.890 5.420 27.150 ;
        RECT 6.240 26.890 10.890 27.150 ;
        RECT 6.120 27.320 6.440 28.090 ;
        RECT 4.610 27.350 5.540 27.610 ;
        RECT 6.440 27.350 7.050 27.610 ;
        RECT 4.720 27.770 6.120 28.090 ;
        RECT 6.620 27.770 6.940 29.940 ;
        RECT 1.270 28.730 2.785 28.990 ;
        RECT 8.875 28.730 10.390 28.990 ;
        RECT 0.770 29.190 2.345 29.450 ;
        RECT 9.315 29.190 10.890 29.450 ;
        RECT 4.610 29.650 5.040 29.910 ;
        RECT 6.940 29.650 7.050 29.910 ;
        RECT 0.770 30.110 4.320 30.370 ;
        RECT 7.340 30.110 10.890 30.370 ;
        RECT 2.870 30.670 5.235 30.930 ;
        RECT 6.425 30.670 8.790 30.930 ;
        RECT 3.645 32.470 4.015 32.730 ;
        RECT 4.645 32.470 5.015 32.730 ;
        RECT 6.645 32.470 7.015 32.730 ;
        RECT 7.645 32.470 8.015 32.730 ;
        RECT 3.205 32.930 3.575 33.190 ;
        RECT 5.085 32.930 5.455 33.190 ;
        RECT 6.205 32.930 6.575 33.190 ;
        RECT 8.085 32.930 8.455 33.190 ;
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
        RECT 4.470 0.600 4.790 15.700 ;
        RECT 6.870 0.600 7.190 15.700 ;
        RECT 5.645 0.715 6.015 1.085 ;
        RECT 3.370 1.200 3.690 11.420 ;
        RECT 7.970 1.200 8.290 11.420 ;
        RECT 2.070 3.040 2.390 12.760 ;
        RECT 9.270 3.040 9.590 12.760 ;
        RECT 0.140 3.350 0.510 3.720 ;
        RECT 11.150 3.350 11.520 3.720 ;
        RECT 3.990 3.500 4.310 4.395 ;
        RECT 7.350 3.500 7.670 4.395 ;
        RECT 0.770 4.745 1.090 24.580 ;
        RECT 10.570 4.745 10.890 24.580 ;
        RECT 2.845 10.615 3.215 10.985 ;
        RECT 5.645 10.615 6.015 10.985 ;
        RECT 8.445 10.615 8.815 10.985 ;
        RECT 3.550 12.900 3.870 14.220 ;
        RECT 7.790 12.900 8.110 14.220 ;
        RECT 5.670 13.440 5.990 19.880 ;
        RECT 3.670 18.640 3.990 32.760 ;
        RECT 7.670 18.640 7.990 32.760 ;
        RECT 1.270 21.040 1.590 33.360 ;
        RECT 6.620 21.040 6.940 23.210 ;
        RECT 10.070 21.040 10.390 33.360 ;
        RECT 3.070 22.840 3.390 26.720 ;
        RECT 8.270 22.840 8.590 26.720 ;
        RECT 4.720 22.890 6.120 23.210 ;
        RECT 6.120 22.890 6.440 23.660 ;
        RECT 4.670 23.370 4.990 25.305 ;
        RECT 6.670 23.370 6.990 25.305 ;
        RECT 4.645 25.305 5.015 25.675 ;
        RECT 6.645 25.305 7.015 25.675 ;
        RECT 4.670 25.675 4.990 27.610 ;
        RECT 6.670 25.675 6.990 27.610 ;
        RECT 4.130 25.825 4.450 26.720 ;
        RECT 7.210 25.825 7.530 26.720 ;
        RECT 0.140 26.500 0.510 26.870 ;
        RECT 11.150 26.500 11.520 26.870 ;
        RECT 0.770 26.860 1.090 33.795 ;
        RECT 10.570 26.860 10.890 33.795 ;
        RECT 5.220 27.320 5.540 28.090 ;
        RECT 4.720 27.770 5.040 29.940 ;
        RECT 5.540 27.770 6.940 28.090 ;
        RECT 2.845 30.615 3.215 30.985 ;
        RECT 8.445 30.615 8.815 30.985 ;
        RECT 4.645 32.415 5.015 32.785 ;
        RECT 6.645 32.415 7.015 32.785 ;
        RECT 3.230 32.900 3.550 33.795 ;
        RECT 5.110 32.900 5.430 33.795 ;
        RECT 6.230 32.900 6.550 33.795 ;
        RECT 8.110 32.900 8.430 33.795 ;
        LAYER met3 ;
        RECT 5.630 0.600 6.030 11.000 ;
        RECT 0.125 3.335 0.525 26.885 ;
        RECT 11.135 3.335 11.535 26.885 ;
        RECT 2.830 10.600 3.230 31.000 ;
        RECT 8.430 10.600 8.830 31.000 ;
        RECT 4.630 25.290 5.030 32.800 ;
        RECT 6.630 25.290 7.030 32.800 ;
        LAYER met4 ;
        RECT 0.000 0.000 11.660 33.960 ;
    END
END comparator

END LIBRARY
