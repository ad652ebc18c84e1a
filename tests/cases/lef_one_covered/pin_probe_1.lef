# The open three-pin cell with a Metal2 obstruction over pin A alone.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pin_probe_1
    CLASS CORE ;
    FOREIGN pin_probe_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.38 1.48 0.58 2.3 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.86 1.48 1.06 2.3 ;
        END
    END B
    PIN Z
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.34 1.48 1.54 2.3 ;
        END
    END Z
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 1.92 4 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 1.92 0.22 ;
        END
    END VSS
    OBS
        LAYER Metal2 ;
            RECT 0.33 1.2 0.63 2.58 ;
    END
END pin_probe_1
END LIBRARY
