# mirror_nmin, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_nmin
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 5.440 BY 4.590 ;
    PIN dref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.655 2.795 3.785 3.055 ;
        END
    END dref
    PIN dout
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.655 3.255 3.785 3.515 ;
        END
    END dout
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.655 0.615 3.785 0.875 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.215 2.335 4.225 2.595 ;
            RECT 1.215 3.715 4.225 3.975 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 5.315 0.415 ;
            RECT 0.125 0.415 0.415 4.175 ;
            RECT 5.025 0.415 5.315 4.465 ;
            RECT 0.125 4.175 5.025 4.465 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 5.315 0.415 ;
        RECT 0.125 0.415 0.415 4.175 ;
        RECT 1.095 0.415 1.265 1.395 ;
        RECT 4.175 0.415 4.345 1.395 ;
        RECT 5.025 0.415 5.315 4.465 ;
        RECT 1.755 0.660 1.925 1.395 ;
        RECT 2.635 0.660 2.805 1.395 ;
        RECT 3.515 0.660 3.685 1.395 ;
        RECT 0.875 1.690 1.045 4.175 ;
        RECT 1.315 1.690 1.485 3.930 ;
        RECT 1.755 1.690 1.925 3.470 ;
        RECT 2.195 1.690 2.365 3.930 ;
        RECT 2.635 1.690 2.805 3.470 ;
        RECT 3.075 1.690 3.245 3.930 ;
        RECT 3.515 1.690 3.685 3.470 ;
        RECT 3.955 1.690 4.125 3.930 ;
        RECT 4.395 1.690 4.565 4.175 ;
        RECT 0.125 4.175 5.025 4.465 ;
    END
END mirror_nmin

END LIBRARY
