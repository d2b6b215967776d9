# pair_n2min, written by arcus-cells build from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_n2min
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 4.800 BY 11.110 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 3.715 4.245 3.975 ;
            RECT 0.555 8.855 4.245 9.115 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 4.175 4.245 4.435 ;
            RECT 0.555 9.315 4.245 9.575 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 1.535 4.245 1.795 ;
            RECT 0.555 6.215 4.245 6.475 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 1.075 4.245 1.335 ;
            RECT 0.555 6.675 4.245 6.935 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.555 3.255 4.245 3.515 ;
            RECT 0.555 4.635 4.245 4.895 ;
            RECT 0.555 8.395 4.245 8.655 ;
            RECT 0.555 9.775 4.245 10.035 ;
        END
    END s
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER met1 ;
            RECT 0.125 0.125 4.675 0.415 ;
            RECT 0.125 0.415 0.415 0.615 ;
            RECT 4.385 0.415 4.675 10.695 ;
            RECT 0.125 0.615 4.385 0.875 ;
            RECT 0.125 0.875 0.415 5.095 ;
            RECT 0.125 5.095 4.385 5.355 ;
            RECT 0.125 5.355 0.415 5.755 ;
            RECT 0.125 5.755 4.385 6.015 ;
            RECT 0.125 6.015 0.415 10.235 ;
            RECT 0.125 10.235 4.385 10.495 ;
            RECT 0.125 10.495 0.415 10.695 ;
            RECT 0.125 10.695 4.675 10.985 ;
        END
    END b
    OBS
        LAYER li1 ;
        RECT 0.125 0.125 4.675 0.415 ;
        RECT 0.125 0.415 0.415 10.695 ;
        RECT 4.385 0.415 4.675 10.695 ;
        RECT 1.115 0.660 1.285 2.315 ;
        RECT 3.515 0.660 3.685 2.315 ;
        RECT 1.595 1.120 1.765 2.315 ;
        RECT 2.075 1.120 2.245 2.315 ;
        RECT 2.555 1.120 2.725 2.315 ;
        RECT 3.035 1.120 3.205 2.315 ;
        RECT 0.875 2.610 1.045 5.310 ;
        RECT 1.355 2.610 1.525 4.390 ;
        RECT 1.835 2.610 2.005 4.850 ;
        RECT 2.315 2.610 2.485 4.390 ;
        RECT 2.795 2.610 2.965 4.850 ;
        RECT 3.275 2.610 3.445 4.390 ;
        RECT 3.755 2.610 3.925 5.310 ;
        RECT 1.115 5.800 1.285 7.455 ;
        RECT 3.515 5.800 3.685 7.455 ;
        RECT 1.595 6.260 1.765 7.455 ;
        RECT 2.075 6.260 2.245 7.455 ;
        RECT 2.555 6.260 2.725 7.455 ;
        RECT 3.035 6.260 3.205 7.455 ;
        RECT 0.875 7.750 1.045 10.450 ;
        RECT 1.355 7.750 1.525 9.530 ;
        RECT 1.835 7.750 2.005 9.990 ;
        RECT 2.315 7.750 2.485 9.530 ;
        RECT 2.795 7.750 2.965 9.990 ;
        RECT 3.275 7.750 3.445 9.530 ;
        RECT 3.755 7.750 3.925 10.450 ;
        RECT 0.125 10.695 4.675 10.985 ;
        LAYER met2 ;
        RECT 0.555 1.045 0.875 6.965 ;
        RECT 2.395 1.505 2.715 6.505 ;
        RECT 1.475 3.225 1.795 10.065 ;
        RECT 1.935 3.685 2.255 9.145 ;
        RECT 1.015 4.145 1.335 9.605 ;
    END
END pair_n2min

END LIBRARY
