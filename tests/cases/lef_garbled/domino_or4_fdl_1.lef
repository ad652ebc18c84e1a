# The LEF of domino_or4_fdl_1 cut off in the middle of a rectangle of pin B, as a failed write would leave it.
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO domino_or4_fdl_1 
    CLASS CORE  ;
    FOREIGN domino_or4_fdl_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.32 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN Z 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.995 2.415 1.285 2.625 ; 
                RECT 1.14 2.415 1.395 2.625 ; 
                RECT 1.25 2.415 1.54 2.625 ; 
                RECT 3.33 2.82 3.54 3.28 ; 
                RECT 3.625 1.155 4.09 1.365 ; 
                RECT 3.8 1.155 4.09 1.365 ; 
                RECT 3.84 0.5 4.05 0.96 ; 
                RECT 3.84 0.96 4.05 1.26 ; 
        END 
    END Z 
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.745 1.575 1.285 1.785 ; 
                RECT 0.995 1.575 1.285 1.785 ; 
        END 
    END A 
    PIN B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.225 1.99