VERSION 5.8 ;
MACRO urf_demo_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.880 BY 3.780 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.335 1.155 0.625 1.365 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.815 1.575 1.105 1.785 ;
        END
    END B
    PIN C
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 2.255 1.155 2.545 1.365 ;
        END
    END C
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.335 2.415 1.105 2.625 ;
                RECT 0.845 2.415 1.005 3.090 ;
        END
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.000 3.560 2.880 4.000 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.000 -0.220 2.880 0.220 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 1.295 0.735 1.585 0.945 ;
            RECT 1.295 2.835 1.585 3.045 ;
        LAYER Via1 ;
            RECT 1.345 0.745 1.535 0.935 ;
            RECT 1.345 2.845 1.535 3.035 ;
        LAYER Metal2 ;
            RECT 1.340 0.695 1.540 3.085 ;
    END
END urf_demo_1
END LIBRARY
