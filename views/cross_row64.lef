# cross_row64, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_row64
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 31.270 BY 3.670 ;
    PIN d1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 16.965 0.615 23.015 0.875 ;
            RECT 15.025 1.875 16.745 2.195 ;
            RECT 15.025 2.195 15.345 2.625 ;
            RECT 2.095 2.335 15.025 2.595 ;
        END
    END d1
    PIN d2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 13.985 0.585 14.305 1.875 ;
            RECT 8.255 0.615 13.985 0.875 ;
            RECT 13.985 1.875 14.845 2.195 ;
            RECT 15.925 2.335 29.175 2.595 ;
        END
    END d2
    PIN s1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.655 2.795 15.225 3.055 ;
        END
    END s1
    PIN s2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 16.045 2.795 29.615 3.055 ;
        END
    END s2
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 31.145 0.415 ;
            RECT 0.125 0.415 0.415 3.255 ;
            RECT 30.855 0.415 31.145 3.545 ;
            RECT 0.125 3.255 30.855 3.545 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 31.145 0.415 ;
        RECT 0.125 0.415 0.415 3.255 ;
        RECT 1.315 0.415 1.485 1.395 ;
        RECT 29.785 0.415 29.955 1.395 ;
        RECT 30.855 0.415 31.145 3.545 ;
        RECT 8.355 0.660 8.525 1.395 ;
        RECT 22.745 0.660 22.915 1.395 ;
        RECT 0.875 1.690 1.045 3.255 ;
        RECT 1.315 1.690 1.485 3.255 ;
        RECT 1.755 1.690 1.925 3.010 ;
        RECT 2.195 1.690 2.365 2.550 ;
        RECT 2.635 1.690 2.805 3.010 ;
        RECT 3.075 1.690 3.245 2.550 ;
        RECT 3.515 1.690 3.685 3.010 ;
        RECT 3.955 1.690 4.125 2.550 ;
        RECT 4.395 1.690 4.565 3.010 ;
        RECT 4.835 1.690 5.005 2.550 ;
        RECT 5.275 1.690 5.445 3.010 ;
        RECT 5.715 1.690 5.885 2.550 ;
        RECT 6.155 1.690 6.325 3.010 ;
        RECT 6.595 1.690 6.765 2.550 ;
        RECT 7.035 1.690 7.205 3.010 ;
        RECT 7.475 1.690 7.645 2.550 ;
        RECT 7.915 1.690 8.085 3.010 ;
        RECT 8.355 1.690 8.525 2.550 ;
        RECT 8.795 1.690 8.965 3.010 ;
        RECT 9.235 1.690 9.405 2.550 ;
        RECT 9.675 1.690 9.845 3.010 ;
        RECT 10.115 1.690 10.285 2.550 ;
        RECT 10.555 1.690 10.725 3.010 ;
        RECT 10.995 1.690 11.165 2.550 ;
        RECT 11.435 1.690 11.605 3.010 ;
        RECT 11.875 1.690 12.045 2.550 ;
        RECT 12.315 1.690 12.485 3.010 ;
        RECT 12.755 1.690 12.925 2.550 ;
        RECT 13.195 1.690 13.365 3.010 ;
        RECT 13.635 1.690 13.805 2.550 ;
        RECT 14.075 1.690 14.245 3.010 ;
        RECT 14.515 1.690 14.685 2.550 ;
        RECT 14.955 1.690 15.125 3.010 ;
        RECT 16.145 1.690 16.315 3.010 ;
        RECT 16.585 1.690 16.755 2.550 ;
        RECT 17.025 1.690 17.195 3.010 ;
        RECT 17.465 1.690 17.635 2.550 ;
        RECT 17.905 1.690 18.075 3.010 ;
        RECT 18.345 1.690 18.515 2.550 ;
        RECT 18.785 1.690 18.955 3.010 ;
        RECT 19.225 1.690 19.395 2.550 ;
        RECT 19.665 1.690 19.835 3.010 ;
        RECT 20.105 1.690 20.275 2.550 ;
        RECT 20.545 1.690 20.715 3.010 ;
        RECT 20.985 1.690 21.155 2.550 ;
        RECT 21.425 1.690 21.595 3.010 ;
        RECT 21.865 1.690 22.035 2.550 ;
        RECT 22.305 1.690 22.475 3.010 ;
        RECT 22.745 1.690 22.915 2.550 ;
        RECT 23.185 1.690 23.355 3.010 ;
        RECT 23.625 1.690 23.795 2.550 ;
        RECT 24.065 1.690 24.235 3.010 ;
        RECT 24.505 1.690 24.675 2.550 ;
        RECT 24.945 1.690 25.115 3.010 ;
        RECT 25.385 1.690 25.555 2.550 ;
        RECT 25.825 1.690 25.995 3.010 ;
        RECT 26.265 1.690 26.435 2.550 ;
        RECT 26.705 1.690 26.875 3.010 ;
        RECT 27.145 1.690 27.315 2.550 ;
        RECT 27.585 1.690 27.755 3.010 ;
        RECT 28.025 1.690 28.195 2.550 ;
        RECT 28.465 1.690 28.635 3.010 ;
        RECT 28.905 1.690 29.075 2.550 ;
        RECT 29.345 1.690 29.515 3.010 ;
        RECT 29.785 1.690 29.955 3.255 ;
        RECT 30.225 1.690 30.395 3.255 ;
        RECT 0.125 3.255 30.855 3.545 ;
        LAYER met2 ;
        RECT 16.965 0.585 17.285 1.875 ;
        RECT 14.525 1.875 15.925 2.195 ;
        RECT 15.925 1.875 16.245 2.625 ;
        RECT 16.425 1.875 17.285 2.195 ;
    END
END cross_row64

END LIBRARY
