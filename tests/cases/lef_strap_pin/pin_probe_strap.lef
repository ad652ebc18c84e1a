# A two-pin cell whose output Z is one strap, as the generator draws it over a 0.93 um NMOS finger
# in a contact column: 0.21 um wide from y = 0.50 to 1.39 um. A is a stretch of a channel level one column
# long, far enough from Z that their access vias never meet.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pin_probe_strap
    CLASS CORE ;
    FOREIGN pin_probe_strap 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.1 1.575 0.645 1.785 ;
        END
    END A
    PIN Z
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.425 0.5 1.635 1.39 ;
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
END pin_probe_strap
END LIBRARY
