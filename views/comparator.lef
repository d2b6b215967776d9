# comparator, written by designs/comparator/layout.py from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 20.260 BY 34.595 ;
    PIN clk
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met3 ;
            RECT 0.000 6.415 0.600 6.815 ;
        END
    END clk
    PIN inp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 8.770 0.000 9.090 0.600 ;
        END
    END inp
    PIN inn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 11.170 0.000 11.490 0.600 ;
        END
    END inn
    PIN outp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 2.170 33.995 2.490 34.595 ;
        END
    END outp
    PIN outn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 17.770 33.995 18.090 34.595 ;
        END
    END outn
    PIN vdd
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 22.255 20.080 22.545 ;
            RECT 0.180 22.545 0.470 34.125 ;
            RECT 19.790 22.545 20.080 34.415 ;
            RECT 0.180 34.125 19.790 34.415 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.125 20.080 0.415 ;
            RECT 0.180 0.415 0.470 20.465 ;
            RECT 19.790 0.415 20.080 20.465 ;
            RECT 0.180 20.465 20.080 20.755 ;
        END
    END vss
    OBS
        LAYER li1 ;
        RECT 0.180 0.125 20.080 0.415 ;
        RECT 0.180 0.415 0.470 20.465 ;
        RECT 19.790 0.415 20.080 20.465 ;
        RECT 6.490 0.860 6.660 2.515 ;
        RECT 13.600 0.860 13.770 2.515 ;
        RECT 7.675 1.320 7.845 2.515 ;
        RECT 9.255 1.320 9.425 2.515 ;
        RECT 10.835 1.320 11.005 2.515 ;
        RECT 12.415 1.320 12.585 2.515 ;
        RECT 6.095 2.905 6.265 6.040 ;
        RECT 6.885 2.905 7.055 5.580 ;
        RECT 7.675 2.905 7.845 5.120 ;
        RECT 8.465 2.905 8.635 5.580 ;
        RECT 9.255 2.905 9.425 5.120 ;
        RECT 10.045 2.905 10.215 5.580 ;
        RECT 10.835 2.905 11.005 5.120 ;
        RECT 11.625 2.905 11.795 5.580 ;
        RECT 12.415 2.905 12.585 5.120 ;
        RECT 13.205 2.905 13.375 5.580 ;
        RECT 13.995 2.905 14.165 6.040 ;
        RECT 3.245 6.530 3.415 7.265 ;
        RECT 10.045 6.530 10.215 7.265 ;
        RECT 9.825 7.510 9.995 9.460 ;
        RECT 10.265 7.510 10.435 9.000 ;
        RECT 3.025 7.600 3.195 8.960 ;
        RECT 3.465 7.600 3.635 8.500 ;
        RECT 3.245 9.950 3.415 10.685 ;
        RECT 6.490 9.950 6.660 11.605 ;
        RECT 13.600 9.950 13.770 11.605 ;
        RECT 7.675 10.410 7.845 11.605 ;
        RECT 9.255 10.410 9.425 11.605 ;
        RECT 10.835 10.410 11.005 11.605 ;
        RECT 12.415 10.410 12.585 11.605 ;
        RECT 2.805 11.020 2.975 12.380 ;
        RECT 3.245 11.020 3.415 11.920 ;
        RECT 3.685 11.020 3.855 12.380 ;
        RECT 6.095 11.930 6.265 15.680 ;
        RECT 6.885 11.930 7.055 15.220 ;
        RECT 7.675 11.930 7.845 14.760 ;
        RECT 8.465 11.930 8.635 15.220 ;
        RECT 9.255 11.930 9.425 14.760 ;
        RECT 10.045 11.930 10.215 15.220 ;
        RECT 10.835 11.930 11.005 14.760 ;
        RECT 11.625 11.930 11.795 15.220 ;
        RECT 12.415 11.930 12.585 14.760 ;
        RECT 13.205 11.930 13.375 15.220 ;
        RECT 13.995 11.930 14.165 15.680 ;
        RECT 3.245 16.170 3.415 16.905 ;
        RECT 8.350 16.170 8.520 17.365 ;
        RECT 11.740 16.170 11.910 17.365 ;
        RECT 16.845 16.170 17.015 16.905 ;
        RECT 9.010 16.630 9.180 17.365 ;
        RECT 11.080 16.630 11.250 17.365 ;
        RECT 3.025 17.240 3.195 18.600 ;
        RECT 3.465 17.240 3.635 18.140 ;
        RECT 16.625 17.240 16.795 18.140 ;
        RECT 17.065 17.240 17.235 18.600 ;
        RECT 8.130 17.610 8.300 20.020 ;
        RECT 8.570 17.610 8.740 19.560 ;
        RECT 9.010 17.610 9.180 19.100 ;
        RECT 9.450 17.610 9.620 19.560 ;
        RECT 10.640 17.610 10.810 19.560 ;
        RECT 11.080 17.610 11.250 19.100 ;
        RECT 11.520 17.610 11.690 19.560 ;
        RECT 11.960 17.610 12.130 20.020 ;
        RECT 0.180 20.465 20.080 20.755 ;
        RECT 0.180 22.255 20.080 22.545 ;
        RECT 0.180 22.545 0.470 34.125 ;
        RECT 19.790 22.545 20.080 34.415 ;
        RECT 3.245 22.990 3.415 23.725 ;
        RECT 8.130 22.990 8.300 25.400 ;
        RECT 11.960 22.990 12.130 25.400 ;
        RECT 16.845 22.990 17.015 23.725 ;
        RECT 8.570 23.450 8.740 25.400 ;
        RECT 9.450 23.450 9.620 25.400 ;
        RECT 10.640 23.450 10.810 25.400 ;
        RECT 11.520 23.450 11.690 25.400 ;
        RECT 9.010 23.910 9.180 25.400 ;
        RECT 11.080 23.910 11.250 25.400 ;
        RECT 3.025 23.970 3.195 25.920 ;
        RECT 3.465 23.970 3.635 25.460 ;
        RECT 16.625 23.970 16.795 25.460 ;
        RECT 17.065 23.970 17.235 25.920 ;
        RECT 8.350 25.645 8.520 26.840 ;
        RECT 9.010 25.645 9.180 26.380 ;
        RECT 11.080 25.645 11.250 26.380 ;
        RECT 11.740 25.645 11.910 26.840 ;
        RECT 3.245 27.330 3.415 28.065 ;
        RECT 8.825 27.330 8.995 28.065 ;
        RECT 11.265 27.330 11.435 28.065 ;
        RECT 2.805 28.310 2.975 30.260 ;
        RECT 3.245 28.310 3.415 29.800 ;
        RECT 3.685 28.310 3.855 30.260 ;
        RECT 8.605 28.400 8.775 29.760 ;
        RECT 9.045 28.400 9.215 29.300 ;
        RECT 11.045 28.400 11.215 29.300 ;
        RECT 11.485 28.400 11.655 29.760 ;
        RECT 3.245 30.750 3.415 31.485 ;
        RECT 7.825 30.750 7.995 31.485 ;
        RECT 12.265 30.750 12.435 31.485 ;
        RECT 3.025 31.730 3.195 33.680 ;
        RECT 3.465 31.730 3.635 33.220 ;
        RECT 7.605 31.820 7.775 33.180 ;
        RECT 8.045 31.820 8.215 32.720 ;
        RECT 12.045 31.820 12.215 32.720 ;
        RECT 12.485 31.820 12.655 33.180 ;
        RECT 0.180 34.125 19.790 34.415 ;
        LAYER met1 ;
        RECT 5.270 0.110 5.590 0.125 ;
        RECT 14.670 0.110 14.990 0.125 ;
        RECT 5.270 0.415 5.590 0.430 ;
        RECT 14.670 0.415 14.990 0.430 ;
        RECT 5.270 0.815 14.990 1.075 ;
        RECT 7.575 1.275 12.685 1.535 ;
        RECT 7.575 1.735 12.685 1.995 ;
        RECT 6.785 3.985 13.475 4.245 ;
        RECT 7.575 4.445 12.685 4.705 ;
        RECT 7.575 4.905 12.685 5.165 ;
        RECT 0.870 5.365 13.475 5.625 ;
        RECT 5.270 5.825 14.990 6.085 ;
        RECT 1.470 6.485 3.515 6.745 ;
        RECT 4.170 6.485 16.090 6.745 ;
        RECT 0.870 8.285 3.735 8.545 ;
        RECT 0.165 8.745 0.180 9.005 ;
        RECT 0.470 8.745 3.295 9.005 ;
        RECT 9.970 8.785 10.535 9.045 ;
        RECT 5.270 9.245 14.990 9.505 ;
        RECT 3.145 9.905 4.490 10.165 ;
        RECT 5.270 9.905 14.990 10.165 ;
        RECT 7.575 10.365 12.685 10.625 ;
        RECT 7.575 10.825 12.685 11.085 ;
        RECT 1.470 11.705 3.515 11.965 ;
        RECT 0.165 12.165 0.180 12.425 ;
        RECT 0.470 12.165 3.955 12.425 ;
        RECT 6.785 13.625 13.475 13.885 ;
        RECT 7.575 14.085 12.685 14.345 ;
        RECT 7.575 14.545 12.685 14.805 ;
        RECT 6.785 15.005 13.475 15.265 ;
        RECT 5.270 15.465 14.990 15.725 ;
        RECT 3.145 16.125 5.090 16.385 ;
        RECT 5.270 16.125 8.620 16.385 ;
        RECT 11.640 16.125 14.990 16.385 ;
        RECT 15.170 16.125 17.115 16.385 ;
        RECT 9.020 16.555 9.340 18.725 ;
        RECT 8.910 16.585 9.020 16.845 ;
        RECT 10.920 16.585 11.350 16.845 ;
        RECT 2.170 17.925 3.735 18.185 ;
        RECT 16.525 17.925 18.090 18.185 ;
        RECT 0.165 18.385 0.180 18.645 ;
        RECT 0.470 18.385 3.295 18.645 ;
        RECT 16.965 18.385 19.790 18.645 ;
        RECT 20.080 18.385 20.095 18.645 ;
        RECT 9.520 18.405 9.840 19.175 ;
        RECT 9.840 18.405 11.240 18.725 ;
        RECT 8.910 18.885 9.520 19.145 ;
        RECT 10.420 18.885 11.350 19.145 ;
        RECT 7.970 19.345 9.720 19.605 ;
        RECT 10.540 19.345 12.290 19.605 ;
        RECT 5.270 19.805 8.620 20.065 ;
        RECT 11.640 19.805 14.990 20.065 ;
        RECT 4.770 21.345 9.290 21.665 ;
        RECT 10.970 21.345 15.490 21.665 ;
        RECT 3.145 22.945 5.090 23.205 ;
        RECT 5.270 22.945 8.620 23.205 ;
        RECT 11.640 22.945 14.990 23.205 ;
        RECT 15.170 22.945 17.115 23.205 ;
        RECT 5.270 23.405 9.720 23.665 ;
        RECT 10.540 23.405 14.990 23.665 ;
        RECT 10.420 23.835 10.740 24.605 ;
        RECT 8.910 23.865 9.840 24.125 ;
        RECT 10.740 23.865 11.350 24.125 ;
        RECT 9.020 24.285 10.420 24.605 ;
        RECT 10.920 24.285 11.240 26.455 ;
        RECT 2.170 25.245 3.735 25.505 ;
        RECT 16.525 25.245 18.090 25.505 ;
        RECT 0.165 25.705 0.180 25.965 ;
        RECT 0.470 25.705 3.295 25.965 ;
        RECT 16.965 25.705 19.790 25.965 ;
        RECT 20.080 25.705 20.095 25.965 ;
        RECT 8.910 26.165 9.340 26.425 ;
        RECT 11.240 26.165 11.350 26.425 ;
        RECT 5.270 26.625 8.620 26.885 ;
        RECT 11.640 26.625 14.990 26.885 ;
        RECT 3.145 27.285 9.095 27.545 ;
        RECT 11.165 27.285 16.090 27.545 ;
        RECT 8.945 29.085 9.315 29.345 ;
        RECT 10.945 29.085 11.315 29.345 ;
        RECT 5.270 29.545 8.875 29.805 ;
        RECT 11.385 29.545 14.990 29.805 ;
        RECT 1.470 29.585 3.515 29.845 ;
        RECT 0.165 30.045 0.180 30.305 ;
        RECT 0.470 30.045 3.955 30.305 ;
        RECT 1.470 30.705 3.515 30.965 ;
        RECT 4.170 30.705 8.095 30.965 ;
        RECT 12.165 30.705 16.090 30.965 ;
        RECT 7.945 32.505 8.315 32.765 ;
        RECT 11.945 32.505 12.315 32.765 ;
        RECT 5.270 32.965 7.875 33.225 ;
        RECT 12.385 32.965 14.990 33.225 ;
        RECT 0.870 33.005 3.735 33.265 ;
        RECT 0.165 33.465 0.180 33.725 ;
        RECT 0.470 33.465 3.295 33.725 ;
        RECT 5.270 34.110 5.590 34.125 ;
        RECT 14.670 34.110 14.990 34.125 ;
        RECT 5.270 34.415 5.590 34.430 ;
        RECT 14.670 34.415 14.990 34.430 ;
        LAYER met2 ;
        RECT 5.270 0.110 5.590 20.095 ;
        RECT 14.670 0.110 14.990 20.095 ;
        RECT 8.770 0.600 9.090 11.115 ;
        RECT 11.170 0.600 11.490 11.115 ;
        RECT 7.670 3.955 7.990 5.655 ;
        RECT 12.270 3.955 12.590 5.655 ;
        RECT 0.870 5.335 1.190 33.295 ;
        RECT 4.145 6.430 4.515 6.800 ;
        RECT 15.745 6.430 16.115 6.800 ;
        RECT 1.470 6.455 1.790 30.995 ;
        RECT 9.970 8.755 10.290 15.295 ;
        RECT 4.145 9.850 4.515 10.220 ;
        RECT 7.970 14.055 8.290 32.795 ;
        RECT 11.970 14.055 12.290 32.795 ;
        RECT 4.770 16.095 5.090 23.235 ;
        RECT 15.170 16.095 15.490 23.235 ;
        RECT 10.920 16.555 11.240 18.725 ;
        RECT 2.170 17.895 2.490 33.995 ;
        RECT 17.770 17.895 18.090 33.995 ;
        RECT 9.020 18.405 10.420 18.725 ;
        RECT 10.420 18.405 10.740 19.175 ;
        RECT 8.970 18.885 9.290 21.320 ;
        RECT 10.970 18.885 11.290 21.320 ;
        RECT 8.945 21.320 9.315 21.690 ;
        RECT 10.945 21.320 11.315 21.690 ;
        RECT 8.970 21.690 9.290 24.125 ;
        RECT 10.970 21.690 11.290 24.125 ;
        RECT 5.270 22.915 5.590 34.430 ;
        RECT 14.670 22.915 14.990 34.430 ;
        RECT 9.520 23.835 9.840 24.605 ;
        RECT 9.020 24.285 9.340 26.455 ;
        RECT 9.840 24.285 11.240 24.605 ;
        RECT 4.145 27.230 4.515 27.600 ;
        RECT 15.745 27.230 16.115 27.600 ;
        RECT 8.945 29.030 9.315 29.400 ;
        RECT 10.945 29.030 11.315 29.400 ;
        RECT 4.145 30.650 4.515 31.020 ;
        RECT 15.745 30.650 16.115 31.020 ;
        LAYER met3 ;
        RECT 0.600 6.415 4.530 6.815 ;
        RECT 15.730 6.415 16.130 30.635 ;
        RECT 4.130 6.815 4.530 30.635 ;
        RECT 8.930 21.305 9.330 29.415 ;
        RECT 10.930 21.305 11.330 29.415 ;
        RECT 4.130 30.635 16.130 31.035 ;
    END
END comparator

END LIBRARY
