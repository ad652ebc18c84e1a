# A three-pin cell whose inputs A and B are stretches of the two channel levels over the same columns,
# 0.42 um apart, and whose output Z is one strap. Each pin alone has access points, but the vias of A
# and B cannot both be placed.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pin_probe_stacked
    CLASS CORE ;
    FOREIGN pin_probe_stacked 0 0 ;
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
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.1 1.995 0.645 2.205 ;
        END
    END B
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
END pin_probe_stacked
END LIBRARY
