VERSION 5.8 ; 
MACRO urf_nand4_1
    CLASS CORE  ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.880 BY 3.780 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.755 1.550 0.915 1.815 ; 
                RECT 0.715 1.575 1.105 1.785 ; 
        END 
    END A 
    PIN B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.285 1.435 1.445 1.815 ; 
                RECT 1.285 1.575 1.585 1.785 ; 
        END 
    END B 
    PIN C 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.770 1.445 1.930 1.815 ; 
                RECT 1.765 1.575 2.075 1.785 ; 
        END 
    END C 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.285 1.545 2.445 1.815 ; 
                RECT 2.255 1.575 2.640 1.785 ; 
        END 
    END D 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.335 0.730 0.495 2.205 ; 
                RECT 0.910 1.995 1.070 3.090 ; 
                RECT 1.935 1.995 2.095 3.090 ; 
                RECT 0.335 1.995 2.095 2.205 ; 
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
            RECT 0.335 2.630 0.495 3.780 ; 
            RECT 1.420 2.630 1.580 3.780 ; 
            RECT 2.540 2.290 2.700 3.780 ; 
            RECT 2.540 0.000 2.700 1.230 ; 
    END 
END urf_nand4_1 
END LIBRARY 

