# comparator, written by designs/comparator/layout.py from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 23.060 BY 34.545 ;
    PIN clk
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER met3 ;
            RECT 0.000 6.365 0.600 6.765 ;
        END
    END clk
    PIN inp
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 10.170 0.000 10.490 0.600 ;
        END
    END inp
    PIN inn
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 12.570 0.000 12.890 0.600 ;
        END
    END inn
    PIN outp
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 3.570 33.945 3.890 34.545 ;
        END
    END outp
    PIN outn
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 19.170 33.945 19.490 34.545 ;
        END
    END outn
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER met1 ;
            RECT 0.180 22.205 22.880 22.495 ;
            RECT 0.180 22.495 0.470 34.075 ;
            RECT 22.590 22.495 22.880 34.365 ;
            RECT 0.180 34.075 22.590 34.365 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.125 22.880 0.415 ;
            RECT 0.180 0.415 0.470 20.415 ;
            RECT 22.590 0.415 22.880 20.705 ;
            RECT 0.180 20.415 22.590 20.705 ;
        END
    END vss
    OBS
        LAYER li1 ;
        RECT 0.180 0.125 22.880 0.415 ;
        RECT 0.180 0.415 0.470 20.415 ;
        RECT 22.590 0.415 22.880 20.705 ;
        RECT 7.890 0.860 8.060 2.515 ;
        RECT 15.000 0.860 15.170 2.515 ;
        RECT 9.075 1.320 9.245 2.515 ;
        RECT 10.655 1.320 10.825 2.515 ;
        RECT 12.235 1.320 12.405 2.515 ;
        RECT 13.815 1.320 13.985 2.515 ;
        RECT 7.495 2.880 7.665 5.990 ;
        RECT 8.285 2.880 8.455 5.530 ;
        RECT 9.075 2.880 9.245 5.070 ;
        RECT 9.865 2.880 10.035 5.530 ;
        RECT 10.655 2.880 10.825 5.070 ;
        RECT 11.445 2.880 11.615 5.530 ;
        RECT 12.235 2.880 12.405 5.070 ;
        RECT 13.025 2.880 13.195 5.530 ;
        RECT 13.815 2.880 13.985 5.070 ;
        RECT 14.605 2.880 14.775 5.530 ;
        RECT 15.395 2.880 15.565 5.990 ;
        RECT 4.645 6.480 4.815 7.215 ;
        RECT 11.445 6.480 11.615 7.215 ;
        RECT 11.225 7.460 11.395 9.410 ;
        RECT 11.665 7.460 11.835 8.950 ;
        RECT 4.425 7.550 4.595 8.910 ;
        RECT 4.865 7.550 5.035 8.450 ;
        RECT 4.645 9.900 4.815 10.635 ;
        RECT 7.890 9.900 8.060 11.555 ;
        RECT 15.000 9.900 15.170 11.555 ;
        RECT 9.075 10.360 9.245 11.555 ;
        RECT 10.655 10.360 10.825 11.555 ;
        RECT 12.235 10.360 12.405 11.555 ;
        RECT 13.815 10.360 13.985 11.555 ;
        RECT 3.985 10.970 4.155 12.330 ;
        RECT 4.425 10.970 4.595 11.870 ;
        RECT 4.865 10.970 5.035 12.330 ;
        RECT 5.305 10.970 5.475 11.870 ;
        RECT 7.495 11.880 7.665 15.630 ;
        RECT 8.285 11.880 8.455 15.170 ;
        RECT 9.075 11.880 9.245 14.710 ;
        RECT 9.865 11.880 10.035 15.170 ;
        RECT 10.655 11.880 10.825 14.710 ;
        RECT 11.445 11.880 11.615 15.170 ;
        RECT 12.235 11.880 12.405 14.710 ;
        RECT 13.025 11.880 13.195 15.170 ;
        RECT 13.815 11.880 13.985 14.710 ;
        RECT 14.605 11.880 14.775 15.170 ;
        RECT 15.395 11.880 15.565 15.630 ;
        RECT 4.645 16.120 4.815 16.855 ;
        RECT 9.750 16.120 9.920 17.315 ;
        RECT 13.140 16.120 13.310 17.315 ;
        RECT 18.245 16.120 18.415 16.855 ;
        RECT 10.410 16.580 10.580 17.315 ;
        RECT 12.480 16.580 12.650 17.315 ;
        RECT 4.425 17.190 4.595 18.550 ;
        RECT 4.865 17.190 5.035 18.090 ;
        RECT 18.025 17.190 18.195 18.090 ;
        RECT 18.465 17.190 18.635 18.550 ;
        RECT 9.530 17.560 9.700 19.970 ;
        RECT 9.970 17.560 10.140 19.510 ;
        RECT 10.410 17.560 10.580 19.050 ;
        RECT 10.850 17.560 11.020 19.510 ;
        RECT 12.040 17.560 12.210 19.510 ;
        RECT 12.480 17.560 12.650 19.050 ;
        RECT 12.920 17.560 13.090 19.510 ;
        RECT 13.360 17.560 13.530 19.970 ;
        RECT 0.180 20.415 22.590 20.705 ;
        RECT 0.180 22.205 22.880 22.495 ;
        RECT 0.180 22.495 0.470 34.075 ;
        RECT 22.590 22.495 22.880 34.365 ;
        RECT 4.645 22.940 4.815 23.675 ;
        RECT 9.530 22.940 9.700 25.350 ;
        RECT 13.360 22.940 13.530 25.350 ;
        RECT 18.245 22.940 18.415 23.675 ;
        RECT 9.970 23.400 10.140 25.350 ;
        RECT 10.850 23.400 11.020 25.350 ;
        RECT 12.040 23.400 12.210 25.350 ;
        RECT 12.920 23.400 13.090 25.350 ;
        RECT 10.410 23.860 10.580 25.350 ;
        RECT 12.480 23.860 12.650 25.350 ;
        RECT 4.425 23.920 4.595 25.870 ;
        RECT 4.865 23.920 5.035 25.410 ;
        RECT 18.025 23.920 18.195 25.410 ;
        RECT 18.465 23.920 18.635 25.870 ;
        RECT 9.750 25.595 9.920 26.790 ;
        RECT 10.410 25.595 10.580 26.330 ;
        RECT 12.480 25.595 12.650 26.330 ;
        RECT 13.140 25.595 13.310 26.790 ;
        RECT 4.645 27.280 4.815 28.015 ;
        RECT 10.225 27.280 10.395 28.015 ;
        RECT 12.665 27.280 12.835 28.015 ;
        RECT 3.985 28.260 4.155 30.210 ;
        RECT 4.425 28.260 4.595 29.750 ;
        RECT 4.865 28.260 5.035 30.210 ;
        RECT 5.305 28.260 5.475 29.750 ;
        RECT 10.005 28.350 10.175 29.710 ;
        RECT 10.445 28.350 10.615 29.250 ;
        RECT 12.445 28.350 12.615 29.250 ;
        RECT 12.885 28.350 13.055 29.710 ;
        RECT 4.645 30.700 4.815 31.435 ;
        RECT 9.225 30.700 9.395 31.435 ;
        RECT 13.665 30.700 13.835 31.435 ;
        RECT 4.425 31.680 4.595 33.630 ;
        RECT 4.865 31.680 5.035 33.170 ;
        RECT 9.005 31.770 9.175 33.130 ;
        RECT 9.445 31.770 9.615 32.670 ;
        RECT 13.445 31.770 13.615 32.670 ;
        RECT 13.885 31.770 14.055 33.130 ;
        RECT 0.180 34.075 22.590 34.365 ;
        LAYER met1 ;
        RECT 6.670 0.110 6.990 0.125 ;
        RECT 16.070 0.110 16.390 0.125 ;
        RECT 6.670 0.415 6.990 0.430 ;
        RECT 16.070 0.415 16.390 0.430 ;
        RECT 6.670 0.815 16.390 1.075 ;
        RECT 8.975 1.275 14.085 1.535 ;
        RECT 8.975 1.735 14.085 1.995 ;
        RECT 8.185 3.935 14.875 4.195 ;
        RECT 8.975 4.395 14.085 4.655 ;
        RECT 8.975 4.855 14.085 5.115 ;
        RECT 0.870 5.315 14.875 5.575 ;
        RECT 6.670 5.775 16.390 6.035 ;
        RECT 2.870 6.435 4.915 6.695 ;
        RECT 5.570 6.435 17.490 6.695 ;
        RECT 0.870 8.235 5.135 8.495 ;
        RECT 0.165 8.695 0.180 8.955 ;
        RECT 0.470 8.695 4.695 8.955 ;
        RECT 11.370 8.735 11.935 8.995 ;
        RECT 6.670 9.195 16.390 9.455 ;
        RECT 4.545 9.855 5.890 10.115 ;
        RECT 6.670 9.855 16.390 10.115 ;
        RECT 8.975 10.315 14.085 10.575 ;
        RECT 8.975 10.775 14.085 11.035 ;
        RECT 2.870 11.655 5.575 11.915 ;
        RECT 0.165 12.115 0.180 12.375 ;
        RECT 0.470 12.115 5.135 12.375 ;
        RECT 8.185 13.575 14.875 13.835 ;
        RECT 8.975 14.035 14.085 14.295 ;
        RECT 8.975 14.495 14.085 14.755 ;
        RECT 8.185 14.955 14.875 15.215 ;
        RECT 6.670 15.415 16.390 15.675 ;
        RECT 4.545 16.075 6.490 16.335 ;
        RECT 6.670 16.075 10.020 16.335 ;
        RECT 13.040 16.075 16.390 16.335 ;
        RECT 16.570 16.075 18.515 16.335 ;
        RECT 10.420 16.505 10.740 18.675 ;
        RECT 10.310 16.535 10.420 16.795 ;
        RECT 12.320 16.535 12.750 16.795 ;
        RECT 3.570 17.875 5.135 18.135 ;
        RECT 17.925 17.875 19.490 18.135 ;
        RECT 0.165 18.335 0.180 18.595 ;
        RECT 0.470 18.335 4.695 18.595 ;
        RECT 18.365 18.335 22.590 18.595 ;
        RECT 22.880 18.335 22.895 18.595 ;
        RECT 10.920 18.355 11.240 19.125 ;
        RECT 11.240 18.355 12.640 18.675 ;
        RECT 10.310 18.835 10.920 19.095 ;
        RECT 11.820 18.835 12.750 19.095 ;
        RECT 9.370 19.295 11.120 19.555 ;
        RECT 11.940 19.295 13.690 19.555 ;
        RECT 6.670 19.755 10.020 20.015 ;
        RECT 13.040 19.755 16.390 20.015 ;
        RECT 6.170 21.295 10.690 21.615 ;
        RECT 12.370 21.295 16.890 21.615 ;
        RECT 4.545 22.895 6.490 23.155 ;
        RECT 6.670 22.895 10.020 23.155 ;
        RECT 13.040 22.895 16.390 23.155 ;
        RECT 16.570 22.895 18.515 23.155 ;
        RECT 6.670 23.355 11.120 23.615 ;
        RECT 11.940 23.355 16.390 23.615 ;
        RECT 11.820 23.785 12.140 24.555 ;
        RECT 10.310 23.815 11.240 24.075 ;
        RECT 12.140 23.815 12.750 24.075 ;
        RECT 10.420 24.235 11.820 24.555 ;
        RECT 12.320 24.235 12.640 26.405 ;
        RECT 3.570 25.195 5.135 25.455 ;
        RECT 17.925 25.195 19.490 25.455 ;
        RECT 0.165 25.655 0.180 25.915 ;
        RECT 0.470 25.655 4.695 25.915 ;
        RECT 18.365 25.655 22.590 25.915 ;
        RECT 22.880 25.655 22.895 25.915 ;
        RECT 10.310 26.115 10.740 26.375 ;
        RECT 12.640 26.115 12.750 26.375 ;
        RECT 6.670 26.575 10.020 26.835 ;
        RECT 13.040 26.575 16.390 26.835 ;
        RECT 4.545 27.235 10.495 27.495 ;
        RECT 12.565 27.235 17.490 27.495 ;
        RECT 10.345 29.035 10.715 29.295 ;
        RECT 12.345 29.035 12.715 29.295 ;
        RECT 6.670 29.495 10.275 29.755 ;
        RECT 12.785 29.495 16.390 29.755 ;
        RECT 2.870 29.535 5.575 29.795 ;
        RECT 0.165 29.995 0.180 30.255 ;
        RECT 0.470 29.995 5.135 30.255 ;
        RECT 2.870 30.655 4.915 30.915 ;
        RECT 5.570 30.655 9.495 30.915 ;
        RECT 13.565 30.655 17.490 30.915 ;
        RECT 9.345 32.455 9.715 32.715 ;
        RECT 13.345 32.455 13.715 32.715 ;
        RECT 6.670 32.915 9.275 33.175 ;
        RECT 13.785 32.915 16.390 33.175 ;
        RECT 0.870 32.955 5.135 33.215 ;
        RECT 0.165 33.415 0.180 33.675 ;
        RECT 0.470 33.415 4.695 33.675 ;
        RECT 6.670 34.060 6.990 34.075 ;
        RECT 16.070 34.060 16.390 34.075 ;
        RECT 6.670 34.365 6.990 34.380 ;
        RECT 16.070 34.365 16.390 34.380 ;
        LAYER met2 ;
        RECT 6.670 0.110 6.990 20.045 ;
        RECT 16.070 0.110 16.390 20.045 ;
        RECT 10.170 0.600 10.490 11.065 ;
        RECT 12.570 0.600 12.890 11.065 ;
        RECT 9.070 3.905 9.390 5.605 ;
        RECT 13.670 3.905 13.990 5.605 ;
        RECT 0.870 5.285 1.190 33.245 ;
        RECT 5.545 6.380 5.915 6.750 ;
        RECT 17.145 6.380 17.515 6.750 ;
        RECT 2.870 6.405 3.190 30.945 ;
        RECT 11.370 8.705 11.690 15.245 ;
        RECT 5.545 9.800 5.915 10.170 ;
        RECT 9.370 14.005 9.690 32.745 ;
        RECT 13.370 14.005 13.690 32.745 ;
        RECT 6.170 16.045 6.490 23.185 ;
        RECT 16.570 16.045 16.890 23.185 ;
        RECT 12.320 16.505 12.640 18.675 ;
        RECT 3.570 17.845 3.890 33.945 ;
        RECT 19.170 17.845 19.490 33.945 ;
        RECT 10.420 18.355 11.820 18.675 ;
        RECT 11.820 18.355 12.140 19.125 ;
        RECT 10.370 18.835 10.690 21.270 ;
        RECT 12.370 18.835 12.690 21.270 ;
        RECT 10.345 21.270 10.715 21.640 ;
        RECT 12.345 21.270 12.715 21.640 ;
        RECT 10.370 21.640 10.690 24.075 ;
        RECT 12.370 21.640 12.690 24.075 ;
        RECT 6.670 22.865 6.990 34.380 ;
        RECT 16.070 22.865 16.390 34.380 ;
        RECT 10.920 23.785 11.240 24.555 ;
        RECT 10.420 24.235 10.740 26.405 ;
        RECT 11.240 24.235 12.640 24.555 ;
        RECT 5.545 27.180 5.915 27.550 ;
        RECT 17.145 27.180 17.515 27.550 ;
        RECT 10.345 28.980 10.715 29.350 ;
        RECT 12.345 28.980 12.715 29.350 ;
        RECT 5.545 30.600 5.915 30.970 ;
        RECT 17.145 30.600 17.515 30.970 ;
        LAYER met3 ;
        RECT 0.600 6.365 5.930 6.765 ;
        RECT 17.130 6.365 17.530 30.585 ;
        RECT 5.530 6.765 5.930 30.585 ;
        RECT 10.330 21.255 10.730 29.365 ;
        RECT 12.330 21.255 12.730 29.365 ;
        RECT 5.530 30.585 17.530 30.985 ;
        LAYER met4 ;
        RECT 0.000 0.000 23.060 34.545 ;
    END
END comparator

END LIBRARY
