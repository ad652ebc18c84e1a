VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO domino_or4_fdl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN domino_or4_fdl_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5234 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.01 1.575 4.3 1.785 ;
        RECT 4.155 1.575 4.41 1.785 ;
        RECT 4.265 1.575 4.555 1.785 ;
        RECT 4.41 1.575 4.665 1.785 ;
        RECT 4.52 1.575 4.81 1.785 ;
        RECT 4.585 1.575 5.065 1.785 ;
        RECT 4.775 0.415 5.065 0.625 ;
        RECT 4.775 3.155 5.065 3.365 ;
        RECT 4.815 0.5 5.025 0.96 ;
        RECT 4.815 0.96 5.025 1.68 ;
        RECT 4.815 2.39 5.025 3 ;
        RECT 4.815 3 5.025 3.26 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.575 1.24 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.225 1.995 1.75 2.205 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 1.575 2.26 1.785 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.48 1.575 3.095 1.785 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.665 1.995 3.28 2.205 ;
        RECT 3.135 1.995 3.39 2.205 ;
        RECT 3.245 1.995 3.535 2.205 ;
        RECT 3.39 1.995 3.645 2.205 ;
        RECT 3.5 1.995 3.79 2.205 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 3.285 2.82 3.495 3.78 ;
        RECT 4.305 2.39 4.515 3.78 ;
        RECT 5.325 2.39 5.535 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 3.285 0 3.495 1.39 ;
        RECT 5.325 0 5.535 0.96 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.185 0.415 0.475 0.625 ;
      RECT 0.185 3.155 0.475 3.365 ;
      RECT 0.33 0.44 0.585 0.6 ;
      RECT 0.33 3.18 0.585 3.34 ;
      RECT 0.44 0.44 0.73 0.6 ;
      RECT 0.44 3.18 0.73 3.34 ;
      RECT 0.585 0.44 0.84 0.6 ;
      RECT 0.585 3.18 0.84 3.34 ;
      RECT 0.695 0.44 0.985 0.6 ;
      RECT 0.695 3.18 0.985 3.34 ;
      RECT 0.735 0.78 0.945 1.39 ;
      RECT 0.84 0.44 1.095 0.6 ;
      RECT 0.84 3.18 1.095 3.34 ;
      RECT 0.95 0.44 1.24 0.6 ;
      RECT 0.95 3.18 1.24 3.34 ;
      RECT 1.095 0.44 1.35 0.6 ;
      RECT 1.095 3.18 1.35 3.34 ;
      RECT 1.205 0.44 1.495 0.6 ;
      RECT 1.205 3.18 1.495 3.34 ;
      RECT 1.245 0.52 1.455 0.78 ;
      RECT 1.245 0.78 1.455 1.39 ;
      RECT 1.35 0.44 1.605 0.6 ;
      RECT 1.35 3.18 1.605 3.34 ;
      RECT 1.46 0.44 1.75 0.6 ;
      RECT 1.46 3.18 1.75 3.34 ;
      RECT 1.605 0.44 1.86 0.6 ;
      RECT 1.605 3.18 1.86 3.34 ;
      RECT 1.715 0.44 2.005 0.6 ;
      RECT 1.715 3.18 2.005 3.34 ;
      RECT 1.755 0.78 1.965 1.39 ;
      RECT 1.86 0.44 2.115 0.6 ;
      RECT 1.86 3.18 2.115 3.34 ;
      RECT 1.97 0.44 2.26 0.6 ;
      RECT 1.97 3.18 2.26 3.34 ;
      RECT 2.115 0.44 2.37 0.6 ;
      RECT 2.115 3.18 2.37 3.34 ;
      RECT 2.225 0.44 2.515 0.6 ;
      RECT 2.225 3.18 2.515 3.34 ;
      RECT 2.265 0.52 2.475 0.78 ;
      RECT 2.265 0.78 2.475 1.39 ;
      RECT 2.37 3.18 2.625 3.34 ;
      RECT 2.48 3.18 2.77 3.34 ;
      RECT 2.625 3.18 2.88 3.34 ;
      RECT 2.735 3.155 3.025 3.365 ;
      RECT 2.775 0.78 2.985 1.39 ;
      RECT 3.755 3.155 4.045 3.365 ;
      RECT 3.795 0.78 4.005 1.39 ;
      RECT 3.795 2.82 4.005 3.28 ;
      RECT 4.01 1.995 4.3 2.205 ;
      RECT 4.155 1.995 4.41 2.205 ;
      RECT 4.265 1.995 4.555 2.205 ;
      RECT 4.41 1.995 4.665 2.205 ;
      RECT 4.52 1.995 4.81 2.205 ;
      RECT 4.665 1.995 4.92 2.205 ;
      RECT 4.775 1.995 5.065 2.205 ;
      RECT 4.92 1.995 5.175 2.205 ;
      RECT 5.03 1.995 5.32 2.205 ;
    LAYER Metal2 ;
      RECT 0.185 0.375 0.475 0.665 ;
      RECT 0.185 0.665 0.475 0.805 ;
      RECT 0.185 0.805 0.475 1.095 ;
      RECT 0.185 1.535 0.475 1.825 ;
      RECT 0.185 1.825 0.475 1.955 ;
      RECT 0.185 1.955 0.475 2.245 ;
      RECT 0.185 2.685 0.475 2.975 ;
      RECT 0.185 2.975 0.475 3.115 ;
      RECT 0.185 3.115 0.475 3.405 ;
      RECT 0.23 0.52 0.43 0.95 ;
      RECT 0.23 0.95 0.43 1.68 ;
      RECT 0.23 1.68 0.43 2.1 ;
      RECT 0.23 2.1 0.43 2.83 ;
      RECT 0.23 2.83 0.43 3.26 ;
      RECT 0.695 0.805 0.985 1.095 ;
      RECT 0.84 0.85 1.095 1.05 ;
      RECT 0.95 0.805 1.24 1.095 ;
      RECT 1.095 0.85 1.35 1.05 ;
      RECT 1.205 0.805 1.495 1.095 ;
      RECT 1.35 0.85 1.605 1.05 ;
      RECT 1.46 0.805 1.75 1.095 ;
      RECT 1.605 0.85 1.86 1.05 ;
      RECT 1.715 0.805 2.005 1.095 ;
      RECT 1.86 0.85 2.115 1.05 ;
      RECT 1.97 0.805 2.26 1.095 ;
      RECT 2.115 0.85 2.37 1.05 ;
      RECT 2.225 0.805 2.515 1.095 ;
      RECT 2.37 0.85 2.625 1.05 ;
      RECT 2.48 0.805 2.77 1.095 ;
      RECT 2.625 0.85 2.88 1.05 ;
      RECT 2.735 0.805 3.025 1.095 ;
      RECT 2.735 3.115 3.025 3.405 ;
      RECT 2.88 0.85 3.135 1.05 ;
      RECT 2.88 3.16 3.135 3.36 ;
      RECT 2.99 0.805 3.28 1.095 ;
      RECT 2.99 3.115 3.28 3.405 ;
      RECT 3.135 0.85 3.39 1.05 ;
      RECT 3.135 3.16 3.39 3.36 ;
      RECT 3.245 0.805 3.535 1.095 ;
      RECT 3.245 3.115 3.535 3.405 ;
      RECT 3.39 0.85 3.645 1.05 ;
      RECT 3.39 3.16 3.645 3.36 ;
      RECT 3.43 2.975 3.79 3.22 ;
      RECT 3.5 0.805 3.79 1.095 ;
      RECT 3.5 3.115 3.79 3.405 ;
      RECT 3.54 3.01 3.86 3.265 ;
      RECT 3.645 0.85 3.9 1.05 ;
      RECT 3.645 3.16 3.9 3.36 ;
      RECT 3.685 2.725 3.905 3.08 ;
      RECT 3.755 0.805 4.045 1.095 ;
      RECT 3.755 1.955 4.045 2.245 ;
      RECT 3.755 2.685 4.045 2.975 ;
      RECT 3.755 2.975 3.9 3.16 ;
      RECT 3.755 2.975 4.045 3.115 ;
      RECT 3.755 3.115 4.045 3.405 ;
      RECT 3.8 2.1 4 2.83 ;
      RECT 3.8 2.83 4 3.26 ;
      RECT 3.9 2 4.155 2.2 ;
      RECT 4.01 1.955 4.3 2.245 ;
      RECT 4.775 0.375 5.065 0.665 ;
      RECT 4.775 0.665 5.065 0.805 ;
      RECT 4.775 0.805 5.065 1.095 ;
      RECT 4.775 3.115 5.065 3.405 ;
      RECT 4.82 0.52 5.02 0.95 ;
      RECT 4.92 0.85 5.175 1.05 ;
      RECT 4.92 3.16 5.175 3.36 ;
      RECT 4.96 0.7 5.28 0.955 ;
      RECT 5.03 0.805 5.32 1.095 ;
      RECT 5.03 3.115 5.32 3.405 ;
      RECT 5.07 3.01 5.39 3.265 ;
      RECT 5.175 0.85 5.43 1.05 ;
      RECT 5.175 3.16 5.43 3.36 ;
      RECT 5.285 0.805 5.575 1.095 ;
      RECT 5.285 1.535 5.575 1.825 ;
      RECT 5.285 1.825 5.575 1.955 ;
      RECT 5.285 1.955 5.575 2.245 ;
      RECT 5.285 2.685 5.575 2.975 ;
      RECT 5.285 2.975 5.575 3.115 ;
      RECT 5.285 3.115 5.575 3.405 ;
      RECT 5.33 0.95 5.53 1.68 ;
      RECT 5.33 1.68 5.53 2.1 ;
      RECT 5.33 2.1 5.53 2.83 ;
      RECT 5.33 2.83 5.53 3.26 ;
  END
END domino_or4_fdl_1

END LIBRARY
