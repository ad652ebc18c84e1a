VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO domino_or4_fdl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN domino_or4_fdl_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5234 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.505 1.575 5.56 1.785 ;
        RECT 5.27 0.44 5.56 0.6 ;
        RECT 5.31 0.5 5.52 0.96 ;
        RECT 5.31 0.96 5.52 1.68 ;
        RECT 5.31 2.39 5.52 3 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.17 1.995 1.225 2.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.445 1.995 2.245 2.205 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.72 1.995 3.265 2.205 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.485 1.995 4.03 2.205 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.425 1.575 4.285 1.785 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 0.21 2.82 0.42 3.78 ;
        RECT 4.8 2.39 5.01 3.78 ;
        RECT 5.82 2.39 6.03 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.21 0 0.42 1.39 ;
        RECT 4.29 0 4.5 1.39 ;
        RECT 5.82 0 6.03 0.96 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.68 0.44 4.03 0.6 ;
      RECT 0.68 3.18 4.54 3.34 ;
      RECT 0.72 0.52 0.93 0.78 ;
      RECT 0.72 0.78 0.93 1.39 ;
      RECT 0.72 2.82 0.93 3.28 ;
      RECT 1.19 3.155 1.48 3.365 ;
      RECT 1.23 0.78 1.44 1.39 ;
      RECT 1.74 0.52 1.95 0.78 ;
      RECT 1.74 0.78 1.95 1.39 ;
      RECT 2.76 0.52 2.97 0.78 ;
      RECT 2.76 0.78 2.97 1.39 ;
      RECT 3.23 3.155 3.52 3.365 ;
      RECT 3.27 0.78 3.48 1.39 ;
      RECT 3.78 0.52 3.99 0.78 ;
      RECT 3.78 0.78 3.99 1.39 ;
      RECT 4.25 1.995 5.815 2.205 ;
      RECT 4.29 2.1 4.5 3.02 ;
      RECT 4.29 3.02 4.5 3.28 ;
    LAYER Metal2 ;
      RECT 1.19 0.985 1.48 1.185 ;
      RECT 1.19 3.16 1.48 3.36 ;
      RECT 1.235 1.085 1.435 3.26 ;
      RECT 3.23 0.985 3.52 1.185 ;
      RECT 3.23 3.16 3.52 3.36 ;
      RECT 3.275 1.085 3.475 3.26 ;
      RECT 5.27 1.58 5.56 1.78 ;
      RECT 5.27 2.595 5.56 2.795 ;
      RECT 5.315 1.68 5.515 2.695 ;
  END
END domino_or4_fdl_1

END LIBRARY
