# pair_row64two, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_row64two
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 30.080 BY 11.110 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 3.715 29.525 3.975 ;
            RECT 0.555 8.855 29.525 9.115 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 4.175 29.525 4.435 ;
            RECT 0.555 9.315 29.525 9.575 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 1.535 29.525 1.795 ;
            RECT 0.555 6.215 29.525 6.475 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 1.075 29.525 1.335 ;
            RECT 0.555 6.675 29.525 6.935 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 3.255 29.525 3.515 ;
            RECT 0.555 4.635 29.525 4.895 ;
            RECT 0.555 8.395 29.525 8.655 ;
            RECT 0.555 9.775 29.525 10.035 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 29.955 0.415 ;
            RECT 0.125 0.415 0.415 0.615 ;
            RECT 29.665 0.415 29.955 10.985 ;
            RECT 0.125 0.615 29.665 0.875 ;
            RECT 0.125 0.875 0.415 5.095 ;
            RECT 0.125 5.095 29.665 5.355 ;
            RECT 0.125 5.355 0.415 5.755 ;
            RECT 0.125 5.755 29.665 6.015 ;
            RECT 0.125 6.015 0.415 10.235 ;
            RECT 0.125 10.235 29.665 10.495 ;
            RECT 0.125 10.495 0.415 10.695 ;
            RECT 0.125 10.695 29.665 10.985 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 29.955 0.415 ;
        RECT 0.125 0.415 0.415 10.695 ;
        RECT 29.665 0.415 29.955 10.985 ;
        RECT 1.315 0.660 1.485 2.315 ;
        RECT 28.595 0.660 28.765 2.315 ;
        RECT 5.055 1.120 5.225 2.315 ;
        RECT 11.655 1.120 11.825 2.315 ;
        RECT 18.255 1.120 18.425 2.315 ;
        RECT 24.855 1.120 25.025 2.315 ;
        RECT 0.875 2.610 1.045 5.310 ;
        RECT 1.315 2.610 1.485 5.310 ;
        RECT 1.755 2.610 1.925 4.390 ;
        RECT 2.195 2.610 2.365 4.850 ;
        RECT 2.635 2.610 2.805 4.390 ;
        RECT 3.075 2.610 3.245 4.850 ;
        RECT 3.515 2.610 3.685 4.390 ;
        RECT 3.955 2.610 4.125 4.850 ;
        RECT 4.395 2.610 4.565 4.390 ;
        RECT 4.835 2.610 5.005 4.850 ;
        RECT 5.275 2.610 5.445 4.390 ;
        RECT 5.715 2.610 5.885 4.850 ;
        RECT 6.155 2.610 6.325 4.390 ;
        RECT 6.595 2.610 6.765 4.850 ;
        RECT 7.035 2.610 7.205 4.390 ;
        RECT 7.475 2.610 7.645 4.850 ;
        RECT 7.915 2.610 8.085 4.390 ;
        RECT 8.355 2.610 8.525 4.850 ;
        RECT 8.795 2.610 8.965 4.390 ;
        RECT 9.235 2.610 9.405 4.850 ;
        RECT 9.675 2.610 9.845 4.390 ;
        RECT 10.115 2.610 10.285 4.850 ;
        RECT 10.555 2.610 10.725 4.390 ;
        RECT 10.995 2.610 11.165 4.850 ;
        RECT 11.435 2.610 11.605 4.390 ;
        RECT 11.875 2.610 12.045 4.850 ;
        RECT 12.315 2.610 12.485 4.390 ;
        RECT 12.755 2.610 12.925 4.850 ;
        RECT 13.195 2.610 13.365 4.390 ;
        RECT 13.635 2.610 13.805 4.850 ;
        RECT 14.075 2.610 14.245 4.390 ;
        RECT 14.515 2.610 14.685 4.850 ;
        RECT 14.955 2.610 15.125 4.390 ;
        RECT 15.395 2.610 15.565 4.850 ;
        RECT 15.835 2.610 16.005 4.390 ;
        RECT 16.275 2.610 16.445 4.850 ;
        RECT 16.715 2.610 16.885 4.390 ;
        RECT 17.155 2.610 17.325 4.850 ;
        RECT 17.595 2.610 17.765 4.390 ;
        RECT 18.035 2.610 18.205 4.850 ;
        RECT 18.475 2.610 18.645 4.390 ;
        RECT 18.915 2.610 19.085 4.850 ;
        RECT 19.355 2.610 19.525 4.390 ;
        RECT 19.795 2.610 19.965 4.850 ;
        RECT 20.235 2.610 20.405 4.390 ;
        RECT 20.675 2.610 20.845 4.850 ;
        RECT 21.115 2.610 21.285 4.390 ;
        RECT 21.555 2.610 21.725 4.850 ;
        RECT 21.995 2.610 22.165 4.390 ;
        RECT 22.435 2.610 22.605 4.850 ;
        RECT 22.875 2.610 23.045 4.390 ;
        RECT 23.315 2.610 23.485 4.850 ;
        RECT 23.755 2.610 23.925 4.390 ;
        RECT 24.195 2.610 24.365 4.850 ;
        RECT 24.635 2.610 24.805 4.390 ;
        RECT 25.075 2.610 25.245 4.850 ;
        RECT 25.515 2.610 25.685 4.390 ;
        RECT 25.955 2.610 26.125 4.850 ;
        RECT 26.395 2.610 26.565 4.390 ;
        RECT 26.835 2.610 27.005 4.850 ;
        RECT 27.275 2.610 27.445 4.390 ;
        RECT 27.715 2.610 27.885 4.850 ;
        RECT 28.155 2.610 28.325 4.390 ;
        RECT 28.595 2.610 28.765 5.310 ;
        RECT 29.035 2.610 29.205 5.310 ;
        RECT 1.315 5.800 1.485 7.455 ;
        RECT 28.595 5.800 28.765 7.455 ;
        RECT 5.055 6.260 5.225 7.455 ;
        RECT 11.655 6.260 11.825 7.455 ;
        RECT 18.255 6.260 18.425 7.455 ;
        RECT 24.855 6.260 25.025 7.455 ;
        RECT 0.875 7.750 1.045 10.450 ;
        RECT 1.315 7.750 1.485 10.450 ;
        RECT 1.755 7.750 1.925 9.530 ;
        RECT 2.195 7.750 2.365 9.990 ;
        RECT 2.635 7.750 2.805 9.530 ;
        RECT 3.075 7.750 3.245 9.990 ;
        RECT 3.515 7.750 3.685 9.530 ;
        RECT 3.955 7.750 4.125 9.990 ;
        RECT 4.395 7.750 4.565 9.530 ;
        RECT 4.835 7.750 5.005 9.990 ;
        RECT 5.275 7.750 5.445 9.530 ;
        RECT 5.715 7.750 5.885 9.990 ;
        RECT 6.155 7.750 6.325 9.530 ;
        RECT 6.595 7.750 6.765 9.990 ;
        RECT 7.035 7.750 7.205 9.530 ;
        RECT 7.475 7.750 7.645 9.990 ;
        RECT 7.915 7.750 8.085 9.530 ;
        RECT 8.355 7.750 8.525 9.990 ;
        RECT 8.795 7.750 8.965 9.530 ;
        RECT 9.235 7.750 9.405 9.990 ;
        RECT 9.675 7.750 9.845 9.530 ;
        RECT 10.115 7.750 10.285 9.990 ;
        RECT 10.555 7.750 10.725 9.530 ;
        RECT 10.995 7.750 11.165 9.990 ;
        RECT 11.435 7.750 11.605 9.530 ;
        RECT 11.875 7.750 12.045 9.990 ;
        RECT 12.315 7.750 12.485 9.530 ;
        RECT 12.755 7.750 12.925 9.990 ;
        RECT 13.195 7.750 13.365 9.530 ;
        RECT 13.635 7.750 13.805 9.990 ;
        RECT 14.075 7.750 14.245 9.530 ;
        RECT 14.515 7.750 14.685 9.990 ;
        RECT 14.955 7.750 15.125 9.530 ;
        RECT 15.395 7.750 15.565 9.990 ;
        RECT 15.835 7.750 16.005 9.530 ;
        RECT 16.275 7.750 16.445 9.990 ;
        RECT 16.715 7.750 16.885 9.530 ;
        RECT 17.155 7.750 17.325 9.990 ;
        RECT 17.595 7.750 17.765 9.530 ;
        RECT 18.035 7.750 18.205 9.990 ;
        RECT 18.475 7.750 18.645 9.530 ;
        RECT 18.915 7.750 19.085 9.990 ;
        RECT 19.355 7.750 19.525 9.530 ;
        RECT 19.795 7.750 19.965 9.990 ;
        RECT 20.235 7.750 20.405 9.530 ;
        RECT 20.675 7.750 20.845 9.990 ;
        RECT 21.115 7.750 21.285 9.530 ;
        RECT 21.555 7.750 21.725 9.990 ;
        RECT 21.995 7.750 22.165 9.530 ;
        RECT 22.435 7.750 22.605 9.990 ;
        RECT 22.875 7.750 23.045 9.530 ;
        RECT 23.315 7.750 23.485 9.990 ;
        RECT 23.755 7.750 23.925 9.530 ;
        RECT 24.195 7.750 24.365 9.990 ;
        RECT 24.635 7.750 24.805 9.530 ;
        RECT 25.075 7.750 25.245 9.990 ;
        RECT 25.515 7.750 25.685 9.530 ;
        RECT 25.955 7.750 26.125 9.990 ;
        RECT 26.395 7.750 26.565 9.530 ;
        RECT 26.835 7.750 27.005 9.990 ;
        RECT 27.275 7.750 27.445 9.530 ;
        RECT 27.715 7.750 27.885 9.990 ;
        RECT 28.155 7.750 28.325 9.530 ;
        RECT 28.595 7.750 28.765 10.450 ;
        RECT 29.035 7.750 29.205 10.450 ;
        RECT 0.125 10.695 29.665 10.985 ;
        LAYER met2 ;
        RECT 0.555 1.045 0.875 6.965 ;
        RECT 2.395 1.505 2.715 6.505 ;
        RECT 1.475 3.225 1.795 10.065 ;
        RECT 1.935 3.685 2.255 9.145 ;
        RECT 1.015 4.145 1.335 9.605 ;
    END
END pair_row64two

END LIBRARY
