# pair_nodd, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_nodd
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 13.750 BY 6.015 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 4.155 4.220 9.595 4.480 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 4.155 4.680 9.595 4.940 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 7.145 0.615 9.595 0.875 ;
            RECT 4.155 1.075 6.605 1.335 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 4.155 0.615 6.745 0.875 ;
            RECT 6.745 0.615 7.005 1.335 ;
            RECT 7.005 1.075 9.595 1.335 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.310 3.760 10.440 4.020 ;
            RECT 3.310 5.140 10.440 5.400 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 13.625 0.415 ;
            RECT 0.125 0.415 0.415 5.600 ;
            RECT 13.335 0.415 13.625 5.890 ;
            RECT 0.125 5.600 13.335 5.890 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 13.625 0.415 ;
        RECT 0.125 0.415 0.415 5.600 ;
        RECT 2.140 0.415 2.310 1.855 ;
        RECT 11.435 0.415 11.605 1.855 ;
        RECT 13.335 0.415 13.625 5.890 ;
        RECT 4.255 0.660 4.425 1.855 ;
        RECT 5.945 0.660 6.115 1.855 ;
        RECT 6.375 0.660 6.545 1.290 ;
        RECT 6.545 0.660 7.375 0.830 ;
        RECT 7.635 0.660 7.805 1.855 ;
        RECT 9.325 0.660 9.495 1.855 ;
        RECT 0.875 2.120 1.045 5.600 ;
        RECT 1.720 2.120 1.890 5.600 ;
        RECT 2.565 2.120 2.735 5.600 ;
        RECT 3.410 2.120 3.580 5.355 ;
        RECT 4.255 2.120 4.425 4.895 ;
        RECT 5.100 2.120 5.270 5.355 ;
        RECT 5.945 2.120 6.115 4.895 ;
        RECT 6.790 2.120 6.960 5.355 ;
        RECT 7.635 2.120 7.805 4.895 ;
        RECT 8.480 2.120 8.650 5.355 ;
        RECT 9.325 2.120 9.495 4.895 ;
        RECT 10.170 2.120 10.340 5.355 ;
        RECT 11.015 2.120 11.185 5.600 ;
        RECT 11.860 2.120 12.030 5.600 ;
        RECT 12.705 2.120 12.875 5.600 ;
        RECT 0.125 5.600 13.335 5.890 ;
    END
END pair_nodd

END LIBRARY
