# array_nmin, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO array_nmin
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 3.680 BY 4.130 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.655 2.795 2.025 3.055 ;
        END
    END da
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.655 0.615 2.025 0.875 ;
        END
    END ga
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.215 2.335 2.465 2.595 ;
            RECT 1.215 3.255 2.465 3.515 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 3.555 0.415 ;
            RECT 0.125 0.415 0.415 3.715 ;
            RECT 3.265 0.415 3.555 3.715 ;
            RECT 0.125 3.715 3.555 4.005 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 3.555 0.415 ;
        RECT 0.125 0.415 0.415 3.715 ;
        RECT 1.095 0.415 1.265 1.395 ;
        RECT 2.415 0.415 2.585 1.395 ;
        RECT 3.265 0.415 3.555 3.715 ;
        RECT 1.755 0.660 1.925 1.395 ;
        RECT 0.875 1.690 1.045 3.715 ;
        RECT 1.315 1.690 1.485 3.470 ;
        RECT 1.755 1.690 1.925 3.010 ;
        RECT 2.195 1.690 2.365 3.470 ;
        RECT 2.635 1.690 2.805 3.715 ;
        RECT 0.125 3.715 3.555 4.005 ;
    END
END array_nmin

END LIBRARY
