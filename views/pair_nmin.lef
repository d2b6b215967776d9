# pair_nmin, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_nmin
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 6.320 BY 5.050 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.655 3.255 4.665 3.515 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.655 3.715 4.665 3.975 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.655 1.075 4.665 1.335 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.655 0.615 4.665 0.875 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.215 2.795 5.105 3.055 ;
            RECT 1.215 4.175 5.105 4.435 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 6.195 0.415 ;
            RECT 0.125 0.415 0.415 4.635 ;
            RECT 5.905 0.415 6.195 4.925 ;
            RECT 0.125 4.635 5.905 4.925 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 6.195 0.415 ;
        RECT 0.125 0.415 0.415 4.635 ;
        RECT 1.095 0.415 1.265 1.855 ;
        RECT 5.055 0.415 5.225 1.855 ;
        RECT 5.905 0.415 6.195 4.925 ;
        RECT 1.755 0.660 1.925 1.855 ;
        RECT 2.635 0.660 2.805 1.855 ;
        RECT 3.515 0.660 3.685 1.855 ;
        RECT 4.395 0.660 4.565 1.855 ;
        RECT 0.875 2.150 1.045 4.635 ;
        RECT 1.315 2.150 1.485 4.390 ;
        RECT 1.755 2.150 1.925 3.930 ;
        RECT 2.195 2.150 2.365 4.390 ;
        RECT 2.635 2.150 2.805 3.930 ;
        RECT 3.075 2.150 3.245 4.390 ;
        RECT 3.515 2.150 3.685 3.930 ;
        RECT 3.955 2.150 4.125 4.390 ;
        RECT 4.395 2.150 4.565 3.930 ;
        RECT 4.835 2.150 5.005 4.390 ;
        RECT 5.275 2.150 5.445 4.635 ;
        RECT 0.125 4.635 5.905 4.925 ;
    END
END pair_nmin

END LIBRARY
