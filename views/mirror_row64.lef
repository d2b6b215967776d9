# mirror_row64, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_row64
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 30.080 BY 4.590 ;
    PIN dref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.095 2.795 27.985 3.055 ;
        END
    END dref
    PIN dout
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.095 3.255 27.985 3.515 ;
        END
    END dout
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 4.295 0.615 25.785 0.875 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.655 2.335 28.425 2.595 ;
            RECT 1.655 3.715 28.425 3.975 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 29.955 0.415 ;
            RECT 0.125 0.415 0.415 4.175 ;
            RECT 29.665 0.415 29.955 4.465 ;
            RECT 0.125 4.175 29.665 4.465 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 29.955 0.415 ;
        RECT 0.125 0.415 0.415 4.175 ;
        RECT 1.315 0.415 1.485 1.395 ;
        RECT 28.595 0.415 28.765 1.395 ;
        RECT 29.665 0.415 29.955 4.465 ;
        RECT 4.395 0.660 4.565 1.395 ;
        RECT 9.675 0.660 9.845 1.395 ;
        RECT 14.955 0.660 15.125 1.395 ;
        RECT 20.235 0.660 20.405 1.395 ;
        RECT 25.515 0.660 25.685 1.395 ;
        RECT 0.875 1.690 1.045 4.175 ;
        RECT 1.315 1.690 1.485 4.175 ;
        RECT 1.755 1.690 1.925 3.930 ;
        RECT 2.195 1.690 2.365 3.470 ;
        RECT 2.635 1.690 2.805 3.930 ;
        RECT 3.075 1.690 3.245 3.470 ;
        RECT 3.515 1.690 3.685 3.930 ;
        RECT 3.955 1.690 4.125 3.470 ;
        RECT 4.395 1.690 4.565 3.930 ;
        RECT 4.835 1.690 5.005 3.470 ;
        RECT 5.275 1.690 5.445 3.930 ;
        RECT 5.715 1.690 5.885 3.470 ;
        RECT 6.155 1.690 6.325 3.930 ;
        RECT 6.595 1.690 6.765 3.470 ;
        RECT 7.035 1.690 7.205 3.930 ;
        RECT 7.475 1.690 7.645 3.470 ;
        RECT 7.915 1.690 8.085 3.930 ;
        RECT 8.355 1.690 8.525 3.470 ;
        RECT 8.795 1.690 8.965 3.930 ;
        RECT 9.235 1.690 9.405 3.470 ;
        RECT 9.675 1.690 9.845 3.930 ;
        RECT 10.115 1.690 10.285 3.470 ;
        RECT 10.555 1.690 10.725 3.930 ;
        RECT 10.995 1.690 11.165 3.470 ;
        RECT 11.435 1.690 11.605 3.930 ;
        RECT 11.875 1.690 12.045 3.470 ;
        RECT 12.315 1.690 12.485 3.930 ;
        RECT 12.755 1.690 12.925 3.470 ;
        RECT 13.195 1.690 13.365 3.930 ;
        RECT 13.635 1.690 13.805 3.470 ;
        RECT 14.075 1.690 14.245 3.930 ;
        RECT 14.515 1.690 14.685 3.470 ;
        RECT 14.955 1.690 15.125 3.930 ;
        RECT 15.395 1.690 15.565 3.470 ;
        RECT 15.835 1.690 16.005 3.930 ;
        RECT 16.275 1.690 16.445 3.470 ;
        RECT 16.715 1.690 16.885 3.930 ;
        RECT 17.155 1.690 17.325 3.470 ;
        RECT 17.595 1.690 17.765 3.930 ;
        RECT 18.035 1.690 18.205 3.470 ;
        RECT 18.475 1.690 18.645 3.930 ;
        RECT 18.915 1.690 19.085 3.470 ;
        RECT 19.355 1.690 19.525 3.930 ;
        RECT 19.795 1.690 19.965 3.470 ;
        RECT 20.235 1.690 20.405 3.930 ;
        RECT 20.675 1.690 20.845 3.470 ;
        RECT 21.115 1.690 21.285 3.930 ;
        RECT 21.555 1.690 21.725 3.470 ;
        RECT 21.995 1.690 22.165 3.930 ;
        RECT 22.435 1.690 22.605 3.470 ;
        RECT 22.875 1.690 23.045 3.930 ;
        RECT 23.315 1.690 23.485 3.470 ;
        RECT 23.755 1.690 23.925 3.930 ;
        RECT 24.195 1.690 24.365 3.470 ;
        RECT 24.635 1.690 24.805 3.930 ;
        RECT 25.075 1.690 25.245 3.470 ;
        RECT 25.515 1.690 25.685 3.930 ;
        RECT 25.955 1.690 26.125 3.470 ;
        RECT 26.395 1.690 26.565 3.930 ;
        RECT 26.835 1.690 27.005 3.470 ;
        RECT 27.275 1.690 27.445 3.930 ;
        RECT 27.715 1.690 27.885 3.470 ;
        RECT 28.155 1.690 28.325 3.930 ;
        RECT 28.595 1.690 28.765 4.175 ;
        RECT 29.035 1.690 29.205 4.175 ;
        RECT 0.125 4.175 29.665 4.465 ;
    END
END mirror_row64

END LIBRARY
