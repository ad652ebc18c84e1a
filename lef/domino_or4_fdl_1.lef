VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO domino_or4_fdl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN domino_or4_fdl_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5234 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 2.415 4.585 2.625 ;
        RECT 3.825 2.39 4.035 3 ;
        RECT 4.295 1.155 4.585 1.365 ;
        RECT 4.335 0.5 4.545 1.365 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.49 1.995 1.78 2.205 ;
        RECT 1.49 2.415 1.78 2.625 ;
        RECT 1.53 2.1 1.74 2.52 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2 1.995 2.29 2.205 ;
        RECT 2 2.415 2.29 2.625 ;
        RECT 2.04 2.1 2.25 2.52 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 1.575 2.8 1.785 ;
        RECT 2.51 1.995 2.8 2.205 ;
        RECT 2.55 1.68 2.76 2.1 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.02 1.575 3.31 1.785 ;
        RECT 3.02 1.995 3.31 2.205 ;
        RECT 3.06 1.68 3.27 2.1 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 1.575 0.76 1.785 ;
        RECT 0.47 1.995 1.27 2.205 ;
        RECT 0.51 1.68 0.72 2.1 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.255 2.415 0.465 3.78 ;
        RECT 2.805 3.02 3.015 3.78 ;
        RECT 3.315 2.805 3.525 3.78 ;
        RECT 4.335 2.805 4.545 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.765 0 0.975 0.975 ;
        RECT 3.825 0 4.035 0.96 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.215 1.155 1.525 1.365 ;
      RECT 0.255 0.78 0.465 1.39 ;
      RECT 0.725 2.415 1.27 2.625 ;
      RECT 0.725 3.18 2.545 3.34 ;
      RECT 0.765 2.415 0.975 3.28 ;
      RECT 0.98 1.575 2.035 1.785 ;
      RECT 1.235 0.44 3.565 0.6 ;
      RECT 1.275 0.5 1.485 1.39 ;
      RECT 1.745 1.155 3.82 1.365 ;
      RECT 1.785 0.78 1.995 1.39 ;
      RECT 1.785 1.26 1.995 1.68 ;
      RECT 2.295 0.5 2.505 0.975 ;
      RECT 2.295 3.02 2.505 3.28 ;
      RECT 2.805 0.78 3.015 1.39 ;
      RECT 3.315 0.5 3.525 0.975 ;
      RECT 3.53 1.995 4.33 2.205 ;
      RECT 3.57 1.26 3.78 1.68 ;
      RECT 3.57 1.68 3.78 2.1 ;
    LAYER Metal2 ;
      RECT 0.98 1.58 1.27 1.78 ;
      RECT 0.98 2.42 1.27 2.62 ;
      RECT 1.025 1.68 1.225 2.52 ;
      RECT 4.295 1.16 4.585 1.36 ;
      RECT 4.295 2.42 4.585 2.62 ;
      RECT 4.34 1.26 4.54 2.52 ;
  END
END domino_or4_fdl_1

END LIBRARY
