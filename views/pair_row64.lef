# pair_row64, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_row64
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 30.080 BY 5.050 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.975 3.255 27.105 3.515 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.975 3.715 27.105 3.975 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 15.310 0.615 24.465 0.875 ;
            RECT 5.615 1.075 14.770 1.335 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 5.615 0.615 14.910 0.875 ;
            RECT 14.910 0.615 15.170 1.335 ;
            RECT 15.170 1.075 24.465 1.335 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 2.535 2.795 27.545 3.055 ;
            RECT 2.535 4.175 27.545 4.435 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 29.955 0.415 ;
            RECT 0.125 0.415 0.415 4.635 ;
            RECT 29.665 0.415 29.955 4.925 ;
            RECT 0.125 4.635 29.665 4.925 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 29.955 0.415 ;
        RECT 0.125 0.415 0.415 4.635 ;
        RECT 1.755 0.415 1.925 1.855 ;
        RECT 28.155 0.415 28.325 1.855 ;
        RECT 29.665 0.415 29.955 4.925 ;
        RECT 5.715 0.660 5.885 1.855 ;
        RECT 11.875 0.660 12.045 1.855 ;
        RECT 14.540 0.660 14.710 1.290 ;
        RECT 14.710 0.660 15.540 0.830 ;
        RECT 18.035 0.660 18.205 1.855 ;
        RECT 24.195 0.660 24.365 1.855 ;
        RECT 0.875 2.150 1.045 4.635 ;
        RECT 1.315 2.150 1.485 4.635 ;
        RECT 1.755 2.150 1.925 4.635 ;
        RECT 2.195 2.150 2.365 4.635 ;
        RECT 2.635 2.150 2.805 4.390 ;
        RECT 3.075 2.150 3.245 3.930 ;
        RECT 3.515 2.150 3.685 4.390 ;
        RECT 3.955 2.150 4.125 3.930 ;
        RECT 4.395 2.150 4.565 4.390 ;
        RECT 4.835 2.150 5.005 3.930 ;
        RECT 5.275 2.150 5.445 4.390 ;
        RECT 5.715 2.150 5.885 3.930 ;
        RECT 6.155 2.150 6.325 4.390 ;
        RECT 6.595 2.150 6.765 3.930 ;
        RECT 7.035 2.150 7.205 4.390 ;
        RECT 7.475 2.150 7.645 3.930 ;
        RECT 7.915 2.150 8.085 4.390 ;
        RECT 8.355 2.150 8.525 3.930 ;
        RECT 8.795 2.150 8.965 4.390 ;
        RECT 9.235 2.150 9.405 3.930 ;
        RECT 9.675 2.150 9.845 4.390 ;
        RECT 10.115 2.150 10.285 3.930 ;
        RECT 10.555 2.150 10.725 4.390 ;
        RECT 10.995 2.150 11.165 3.930 ;
        RECT 11.435 2.150 11.605 4.390 ;
        RECT 11.875 2.150 12.045 3.930 ;
        RECT 12.315 2.150 12.485 4.390 ;
        RECT 12.755 2.150 12.925 3.930 ;
        RECT 13.195 2.150 13.365 4.390 ;
        RECT 13.635 2.150 13.805 3.930 ;
        RECT 14.075 2.150 14.245 4.390 ;
        RECT 14.515 2.150 14.685 3.930 ;
        RECT 14.955 2.150 15.125 4.390 ;
        RECT 15.395 2.150 15.565 3.930 ;
        RECT 15.835 2.150 16.005 4.390 ;
        RECT 16.275 2.150 16.445 3.930 ;
        RECT 16.715 2.150 16.885 4.390 ;
        RECT 17.155 2.150 17.325 3.930 ;
        RECT 17.595 2.150 17.765 4.390 ;
        RECT 18.035 2.150 18.205 3.930 ;
        RECT 18.475 2.150 18.645 4.390 ;
        RECT 18.915 2.150 19.085 3.930 ;
        RECT 19.355 2.150 19.525 4.390 ;
        RECT 19.795 2.150 19.965 3.930 ;
        RECT 20.235 2.150 20.405 4.390 ;
        RECT 20.675 2.150 20.845 3.930 ;
        RECT 21.115 2.150 21.285 4.390 ;
        RECT 21.555 2.150 21.725 3.930 ;
        RECT 21.995 2.150 22.165 4.390 ;
        RECT 22.435 2.150 22.605 3.930 ;
        RECT 22.875 2.150 23.045 4.390 ;
        RECT 23.315 2.150 23.485 3.930 ;
        RECT 23.755 2.150 23.925 4.390 ;
        RECT 24.195 2.150 24.365 3.930 ;
        RECT 24.635 2.150 24.805 4.390 ;
        RECT 25.075 2.150 25.245 3.930 ;
        RECT 25.515 2.150 25.685 4.390 ;
        RECT 25.955 2.150 26.125 3.930 ;
        RECT 26.395 2.150 26.565 4.390 ;
        RECT 26.835 2.150 27.005 3.930 ;
        RECT 27.275 2.150 27.445 4.390 ;
        RECT 27.715 2.150 27.885 4.635 ;
        RECT 28.155 2.150 28.325 4.635 ;
        RECT 28.595 2.150 28.765 4.635 ;
        RECT 29.035 2.150 29.205 4.635 ;
        RECT 0.125 4.635 29.665 4.925 ;
    END
END pair_row64

END LIBRARY
