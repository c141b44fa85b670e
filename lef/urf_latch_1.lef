VERSION 5.8 ; 
MACRO urf_latch_1
    CLASS CORE  ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.880 BY 3.780 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.335 0.790 0.495 2.625 ; 
                RECT 0.335 2.415 0.495 2.950 ; 
                RECT 0.335 2.415 0.625 2.625 ; 
        END 
    END D 
    PIN WL 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.815 1.165 0.975 2.205 ; 
                RECT 1.240 1.955 1.400 2.215 ; 
                RECT 0.815 1.995 1.400 2.205 ; 
        END 
    END WL 
    PIN WLB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.370 1.155 1.530 1.420 ; 
                RECT 1.370 1.155 2.065 1.365 ; 
        END 
    END WLB 
    PIN QN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.530 0.790 2.690 1.785 ; 
                RECT 2.530 1.575 2.690 2.950 ; 
                RECT 1.880 1.555 2.040 1.815 ; 
                RECT 1.880 1.575 2.690 1.785 ; 
        END 
    END QN 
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
            RECT 2.020 2.970 2.180 3.780 ; 
            RECT 2.020 0.000 2.180 0.890 ; 
            RECT 1.200 0.705 1.360 0.975 ; 
            RECT 1.200 2.420 1.360 2.950 ; 
            RECT 2.160 2.320 2.320 2.580 ; 
            RECT 1.200 2.420 2.320 2.580 ; 
            RECT 1.200 0.765 1.585 0.975 ; 
            RECT 1.295 2.395 1.585 2.605 ; 
            RECT 1.295 0.765 1.585 0.975 ; 
        LAYER Metal2 ;
            RECT 1.340 0.725 1.540 2.645 ; 
    END 
END urf_latch_1 
END LIBRARY 

