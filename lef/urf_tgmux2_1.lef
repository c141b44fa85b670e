VERSION 5.8 ; 
MACRO urf_tgmux2_1
    CLASS CORE  ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.360 BY 3.780 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.820 1.070 0.980 2.205 ; 
                RECT 1.840 1.995 2.000 2.410 ; 
                RECT 0.820 1.995 2.000 2.205 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.820 2.805 0.980 3.065 ; 
                RECT 1.840 0.730 2.000 1.330 ; 
                RECT 0.820 2.835 2.545 3.045 ; 
                RECT 1.775 1.120 2.065 1.330 ; 
                RECT 1.775 2.835 2.065 3.045 ; 
                RECT 1.775 1.120 2.065 1.330 ; 
            LAYER Metal2 ;
                RECT 1.820 1.080 2.020 3.085 ; 
        END 
    END A1 
    PIN S 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.725 1.510 2.885 1.785 ; 
                RECT 2.725 1.575 3.105 1.785 ; 
        END 
    END S 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.330 0.630 1.490 1.230 ; 
                RECT 1.330 2.395 1.490 2.655 ; 
                RECT 0.335 2.415 1.490 2.625 ; 
                RECT 0.815 0.680 1.490 0.890 ; 
                RECT 0.815 2.415 1.105 2.625 ; 
                RECT 0.815 0.680 1.105 0.890 ; 
            LAYER Metal2 ;
                RECT 0.860 0.640 1.060 2.665 ; 
        END 
    END Y 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 3.560 3.360 4.000 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.220 3.360 0.220 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 3.020 2.290 3.180 3.780 ; 
            RECT 3.020 0.000 3.180 1.230 ; 
            RECT 2.350 0.730 2.510 1.670 ; 
            RECT 2.350 1.510 2.510 2.410 ; 
            RECT 1.190 1.510 1.350 1.770 ; 
            RECT 1.190 1.510 2.510 1.670 ; 
    END 
END urf_tgmux2_1 
END LIBRARY 

