# The committed LEF of domino_or4_fdl_1 in its old form, whose MACRO line ends in a semicolon that OpenROAD refuses.
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO domino_or4_fdl_1 ; 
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
                RECT 1.225 1.995 1.795 2.205 ; 
                RECT 1.505 1.995 1.795 2.205 ; 
        END 
    END B 
    PIN C 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.015 1.995 2.305 2.205 ; 
                RECT 2.015 1.995 2.615 2.205 ; 
        END 
    END C 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.185 2.415 2.815 2.625 ; 
                RECT 2.525 2.415 2.815 2.625 ; 
        END 
    END D 
    PIN CLK 
        DIRECTION INPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.265 2.415 0.775 2.625 ; 
                RECT 0.485 1.995 0.775 2.205 ; 
                RECT 0.485 2.415 0.775 2.625 ; 
                RECT 0.525 2.1 0.735 2.52 ; 
                RECT 0.63 1.995 0.885 2.205 ; 
                RECT 0.74 1.995 1.03 2.205 ; 
                RECT 1.76 1.575 2.05 1.785 ; 
                RECT 1.905 1.575 2.16 1.785 ; 
                RECT 2.015 1.575 2.305 1.785 ; 
                RECT 2.16 1.575 2.415 1.785 ; 
                RECT 2.27 1.575 2.56 1.785 ; 
                RECT 2.415 1.575 2.67 1.785 ; 
                RECT 2.525 1.575 2.815 1.785 ; 
                RECT 2.67 1.575 2.925 1.785 ; 
                RECT 2.78 1.155 3.07 1.365 ; 
                RECT 2.78 1.575 3.07 1.785 ; 
                RECT 2.82 1.26 3.03 1.68 ; 
                RECT 2.925 1.155 3.18 1.365 ; 
                RECT 3.035 1.155 3.325 1.365 ; 
        END 
    END CLK 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.56 4.32 4 ; 
                RECT 0.27 2.82 0.48 3.78 ; 
                RECT 1.29 3.02 1.5 3.78 ; 
                RECT 2.82 2.82 3.03 3.78 ; 
                RECT 3.84 2.82 4.05 3.78 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 4.32 0.22 ; 
                RECT 0.27 0 0.48 0.96 ; 
                RECT 3.33 0 3.54 0.96 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.23 1.155 0.52 1.365 ; 
            RECT 0.23 1.575 0.52 1.785 ; 
            RECT 0.27 1.26 0.48 1.68 ; 
            RECT 0.375 1.155 0.63 1.365 ; 
            RECT 0.485 1.155 0.775 1.365 ; 
            RECT 0.63 1.155 0.885 1.365 ; 
            RECT 0.74 1.155 1.03 1.365 ; 
            RECT 0.78 2.82 0.99 3.28 ; 
            RECT 0.885 1.155 1.14 1.365 ; 
            RECT 0.995 1.155 1.285 1.365 ; 
            RECT 1.14 1.155 1.395 1.365 ; 
            RECT 1.25 1.155 1.54 1.365 ; 
            RECT 1.29 0.5 1.5 0.96 ; 
            RECT 1.29 0.96 1.5 1.26 ; 
            RECT 1.395 1.155 1.65 1.365 ; 
            RECT 1.505 1.155 1.795 1.365 ; 
            RECT 1.65 1.155 1.905 1.365 ; 
            RECT 1.76 1.155 2.05 1.365 ; 
            RECT 1.905 1.155 2.16 1.365 ; 
            RECT 2.015 1.155 2.305 1.365 ; 
            RECT 2.16 1.155 2.415 1.365 ; 
            RECT 2.27 1.155 2.56 1.365 ; 
            RECT 2.31 0.5 2.52 0.96 ; 
            RECT 2.31 0.96 2.52 1.26 ; 
            RECT 3.035 1.995 3.325 2.205 ; 
            RECT 3.18 1.995 3.435 2.205 ; 
            RECT 3.29 1.575 3.58 1.785 ; 
            RECT 3.29 1.995 3.58 2.205 ; 
            RECT 3.33 1.68 3.54 2.1 ; 
            RECT 3.435 1.575 3.69 1.785 ; 
            RECT 3.545 1.575 3.835 1.785 ; 
            RECT 0.78 0.5 0.99 0.96 ; 
            RECT 1.8 0.5 2.01 0.96 ; 
            RECT 2.82 0.5 3.03 0.96 ; 
        LAYER Metal2 ;
            RECT 0.23 1.535 0.52 1.825 ; 
            RECT 0.23 1.825 0.52 1.955 ; 
            RECT 0.23 1.955 0.52 2.245 ; 
            RECT 0.23 2.245 0.52 2.375 ; 
            RECT 0.23 2.375 0.52 2.665 ; 
            RECT 0.23 2.99 0.52 3.28 ; 
            RECT 0.275 1.68 0.475 2.1 ; 
            RECT 0.275 2.1 0.475 2.52 ; 
            RECT 0.275 2.52 0.475 3.135 ; 
            RECT 0.375 3.035 0.63 3.235 ; 
            RECT 0.485 2.99 0.775 3.28 ; 
            RECT 0.63 3.035 0.885 3.235 ; 
            RECT 0.74 0.5 1.03 0.79 ; 
            RECT 0.74 1.115 1.03 1.405 ; 
            RECT 0.74 1.405 1.03 1.535 ; 
            RECT 0.74 1.535 1.03 1.825 ; 
            RECT 0.74 1.825 1.03 1.955 ; 
            RECT 0.74 1.955 1.03 2.245 ; 
            RECT 0.74 2.99 1.03 3.28 ; 
            RECT 0.785 1.26 0.985 1.68 ; 
            RECT 0.785 1.68 0.985 2.1 ; 
            RECT 0.885 0.545 1.14 0.745 ; 
            RECT 0.885 1.16 1.14 1.36 ; 
            RECT 0.925 1.255 1.245 1.64 ; 
            RECT 0.995 0.5 1.285 0.79 ; 
            RECT 0.995 1.115 1.285 1.405 ; 
            RECT 1.14 0.545 1.395 0.745 ; 
            RECT 1.14 1.16 1.395 1.36 ; 
            RECT 1.25 0.5 1.54 0.79 ; 
            RECT 1.25 1.115 1.54 1.405 ; 
            RECT 1.25 2.375 1.54 2.665 ; 
            RECT 1.25 2.99 1.54 3.28 ; 
            RECT 1.295 2.52 1.495 3.135 ; 
            RECT 1.395 0.545 1.65 0.745 ; 
            RECT 1.395 1.16 1.65 1.36 ; 
            RECT 1.395 3.035 1.65 3.235 ; 
            RECT 1.505 0.5 1.795 0.79 ; 
            RECT 1.505 1.115 1.795 1.405 ; 
            RECT 1.505 2.99 1.795 3.28 ; 
            RECT 1.545 1.255 1.865 1.64 ; 
            RECT 1.65 0.545 1.905 0.745 ; 
            RECT 1.65 1.16 1.905 1.36 ; 
            RECT 1.65 3.035 1.905 3.235 ; 
            RECT 1.76 0.5 2.05 0.79 ; 
            RECT 1.76 1.115 2.05 1.405 ; 
            RECT 1.76 1.405 2.05 1.535 ; 
            RECT 1.76 1.535 2.05 1.825 ; 
            RECT 1.76 2.99 2.05 3.28 ; 
            RECT 1.805 1.26 2.005 1.68 ; 
            RECT 1.905 0.545 2.16 0.745 ; 
            RECT 1.905 3.035 2.16 3.235 ; 
            RECT 2.015 0.5 2.305 0.79 ; 
            RECT 2.015 2.99 2.305 3.28 ; 
            RECT 2.16 0.545 2.415 0.745 ; 
            RECT 2.16 3.035 2.415 3.235 ; 
            RECT 2.27 0.5 2.56 0.79 ; 
            RECT 2.27 1.115 2.56 1.405 ; 
            RECT 2.27 1.405 2.56 1.535 ; 
            RECT 2.27 1.535 2.56 1.825 ; 
            RECT 2.27 2.99 2.56 3.28 ; 
            RECT 2.315 1.26 2.515 1.68 ; 
            RECT 2.415 0.545 2.67 0.745 ; 
            RECT 2.415 1.58 2.67 1.78 ; 
            RECT 2.415 3.035 2.67 3.235 ; 
            RECT 2.455 1.3 2.775 1.685 ; 
            RECT 2.525 0.5 2.815 0.79 ; 
            RECT 2.525 1.535 2.815 1.825 ; 
            RECT 2.525 2.99 2.815 3.28 ; 
            RECT 2.565 1.675 2.885 2.06 ; 
            RECT 2.67 0.545 2.925 0.745 ; 
            RECT 2.67 1.58 2.925 1.78 ; 
            RECT 2.67 3.035 2.925 3.235 ; 
            RECT 2.71 1.72 3.03 2.105 ; 
            RECT 2.78 0.5 3.07 0.79 ; 
            RECT 2.78 1.535 3.07 1.825 ; 
            RECT 2.78 1.955 3.07 2.245 ; 
            RECT 2.78 2.99 3.07 3.28 ; 
            RECT 2.82 1.675 3.14 2.06 ; 
            RECT 2.825 1.68 3.025 2.1 ; 
            RECT 2.925 2 3.18 2.2 ; 
            RECT 2.925 3.035 3.18 3.235 ; 
            RECT 3.035 1.955 3.325 2.245 ; 
            RECT 3.035 2.99 3.325 3.28 ; 
            RECT 3.18 3.035 3.435 3.235 ; 
            RECT 3.29 2.99 3.58 3.28 ; 
            RECT 3.435 3.035 3.69 3.235 ; 
            RECT 3.545 1.115 3.835 1.405 ; 
            RECT 3.545 1.405 3.835 1.535 ; 
            RECT 3.545 1.535 3.835 1.825 ; 
            RECT 3.545 1.825 3.835 1.955 ; 
            RECT 3.545 1.955 3.835 2.245 ; 
            RECT 3.545 2.245 3.835 2.375 ; 
            RECT 3.545 2.375 3.835 2.665 ; 
            RECT 3.545 2.99 3.835 3.28 ; 
            RECT 3.59 1.26 3.79 1.68 ; 
            RECT 3.59 1.68 3.79 2.1 ; 
            RECT 3.59 2.1 3.79 2.52 ; 
            RECT 3.59 2.52 3.79 3.135 ; 
            RECT 3.685 1.43 3.905 1.785 ; 
            RECT 3.69 1.16 3.945 1.36 ; 
            RECT 3.69 1.36 3.835 1.535 ; 
            RECT 3.8 1.115 4.09 1.405 ; 
            RECT 3.8 1.405 3.835 1.535 ; 
            RECT 3.8 1.405 3.905 1.43 ; 
    END 
END domino_or4_fdl_1 
END LIBRARY 

