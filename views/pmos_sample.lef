# pmos_sample, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pmos_sample
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 3.610 BY 4.360 ;
    PIN d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.620 2.970 1.990 3.230 ;
        END
    END d
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 1.620 0.670 1.990 0.930 ;
        END
    END g
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.830 3.430 2.780 3.690 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.180 0.180 3.430 0.470 ;
            RECT 0.180 0.470 0.470 3.890 ;
            RECT 3.140 0.470 3.430 3.890 ;
            RECT 0.180 3.890 3.430 4.180 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.180 0.180 3.430 0.470 ;
        RECT 0.180 0.470 0.470 3.890 ;
        RECT 3.140 0.470 3.430 3.890 ;
        RECT 1.720 0.715 1.890 1.450 ;
        RECT 0.930 1.695 1.100 3.645 ;
        RECT 1.720 1.695 1.890 3.185 ;
        RECT 2.510 1.695 2.680 3.645 ;
        RECT 0.180 3.890 3.430 4.180 ;
    END
END pmos_sample

END LIBRARY
