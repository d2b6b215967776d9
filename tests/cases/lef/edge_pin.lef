VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edge_pin
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 2.000 BY 2.000 ;
    PIN a
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER met2 ;
            RECT 0.930 0.000 1.070 0.400 ;
        END
    END a
    OBS
        LAYER met2 ;
        RECT 0.000 0.000 0.650 0.680 ;
        RECT 1.350 0.000 2.000 0.680 ;
        RECT 0.000 0.680 2.000 2.000 ;
    END
END edge_pin

END LIBRARY
