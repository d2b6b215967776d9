# pair_nodd, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_nodd
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 13.750 BY 5.555 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 4.155 3.760 9.595 4.020 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 5.845 4.220 7.905 4.480 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 4.155 1.075 9.595 1.335 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 6.690 0.615 7.060 0.875 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 3.310 4.680 10.440 4.940 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 13.625 0.415 ;
            RECT 0.125 0.415 0.415 5.140 ;
            RECT 13.335 0.415 13.625 5.430 ;
            RECT 0.125 5.140 13.335 5.430 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 13.625 0.415 ;
        RECT 0.125 0.415 0.415 5.140 ;
        RECT 2.140 0.415 2.310 1.855 ;
        RECT 11.435 0.415 11.605 1.855 ;
        RECT 13.335 0.415 13.625 5.430 ;
        RECT 6.790 0.660 6.960 1.855 ;
        RECT 4.255 1.120 4.425 1.855 ;
        RECT 9.325 1.120 9.495 1.855 ;
        RECT 0.875 2.120 1.045 5.140 ;
        RECT 1.720 2.120 1.890 5.140 ;
        RECT 2.565 2.120 2.735 5.140 ;
        RECT 3.410 2.120 3.580 4.895 ;
        RECT 4.255 2.120 4.425 3.975 ;
        RECT 5.100 2.120 5.270 4.895 ;
        RECT 5.945 2.120 6.115 4.435 ;
        RECT 6.790 2.120 6.960 4.895 ;
        RECT 7.635 2.120 7.805 4.435 ;
        RECT 8.480 2.120 8.650 4.895 ;
        RECT 9.325 2.120 9.495 3.975 ;
        RECT 10.170 2.120 10.340 4.895 ;
        RECT 11.015 2.120 11.185 5.140 ;
        RECT 11.860 2.120 12.030 5.140 ;
        RECT 12.705 2.120 12.875 5.140 ;
        RECT 0.125 5.140 13.335 5.430 ;
    END
END pair_nodd

END LIBRARY
