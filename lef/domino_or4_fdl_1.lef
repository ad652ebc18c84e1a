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
    PORT
      LAYER Metal1 ;
        RECT 3.02 1.995 3.31 2.205 ;
        RECT 3.165 1.995 3.42 2.205 ;
        RECT 3.275 1.995 3.565 2.205 ;
        RECT 3.42 1.995 3.675 2.205 ;
        RECT 3.53 1.995 3.82 2.205 ;
        RECT 3.625 1.155 4.055 1.365 ;
        RECT 3.625 1.155 4.075 1.365 ;
        RECT 3.675 1.995 3.93 2.205 ;
        RECT 3.785 1.155 4.075 1.365 ;
        RECT 3.785 1.575 4.075 1.785 ;
        RECT 3.785 1.995 4.075 2.205 ;
        RECT 3.825 0.5 4.035 0.96 ;
        RECT 3.825 0.96 4.035 1.26 ;
        RECT 3.825 1.26 4.035 1.68 ;
        RECT 3.825 1.68 4.035 2.1 ;
        RECT 3.825 2.82 4.035 3.28 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.265 2.415 0.695 2.625 ;
        RECT 0.265 2.415 0.76 2.625 ;
        RECT 0.47 2.415 0.76 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.575 1.175 1.785 ;
        RECT 0.745 1.575 1.27 1.785 ;
        RECT 0.98 1.575 1.27 1.785 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.225 2.415 1.655 2.625 ;
        RECT 1.225 2.415 1.78 2.625 ;
        RECT 1.49 2.415 1.78 2.625 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 1.575 2.135 1.785 ;
        RECT 1.705 1.575 2.29 1.785 ;
        RECT 2 1.575 2.29 1.785 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 2.185 1.995 2.615 2.205 ;
        RECT 2.185 1.995 2.8 2.205 ;
        RECT 2.51 1.575 2.8 1.785 ;
        RECT 2.51 1.995 2.8 2.205 ;
        RECT 2.55 1.68 2.76 2.1 ;
        RECT 2.655 1.575 2.91 1.785 ;
        RECT 2.765 1.155 3.055 1.365 ;
        RECT 2.765 1.575 3.055 1.785 ;
        RECT 2.805 1.26 3.015 1.68 ;
        RECT 2.91 1.155 3.165 1.365 ;
        RECT 3.02 1.155 3.31 1.365 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 2.295 2.82 2.505 3.78 ;
        RECT 3.315 2.82 3.525 3.78 ;
        RECT 4.335 2.82 4.545 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 2.805 0 3.015 0.96 ;
        RECT 4.335 0 4.545 0.96 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.725 1.155 1.015 1.365 ;
      RECT 0.765 0.5 0.975 0.96 ;
      RECT 0.765 0.96 0.975 1.26 ;
      RECT 0.87 1.155 1.125 1.365 ;
      RECT 0.98 1.155 1.27 1.365 ;
      RECT 1.125 1.155 1.38 1.365 ;
      RECT 1.235 1.155 1.525 1.365 ;
      RECT 1.38 1.155 1.635 1.365 ;
      RECT 1.49 1.155 1.78 1.365 ;
      RECT 1.635 1.155 1.89 1.365 ;
      RECT 1.745 1.155 2.035 1.365 ;
      RECT 1.785 0.5 1.995 0.96 ;
      RECT 1.785 0.96 1.995 1.26 ;
      RECT 1.89 1.155 2.145 1.365 ;
      RECT 2 1.155 2.29 1.365 ;
      RECT 2.145 1.155 2.4 1.365 ;
      RECT 2.255 1.155 2.545 1.365 ;
      RECT 2.765 2.415 3.055 2.625 ;
      RECT 2.805 2.52 3.015 2.82 ;
      RECT 2.805 2.82 3.015 3.28 ;
      RECT 2.91 2.415 3.165 2.625 ;
      RECT 3.02 2.415 3.31 2.625 ;
      RECT 3.165 2.415 3.42 2.625 ;
      RECT 3.275 2.415 3.565 2.625 ;
      RECT 3.42 2.415 3.675 2.625 ;
      RECT 3.53 2.415 3.82 2.625 ;
      RECT 3.675 2.415 3.93 2.625 ;
      RECT 3.785 2.415 4.075 2.625 ;
      RECT 3.93 2.415 4.185 2.625 ;
      RECT 4.04 2.415 4.33 2.625 ;
      RECT 0.255 0.5 0.465 0.96 ;
      RECT 1.275 0.5 1.485 0.96 ;
      RECT 2.295 0.5 2.505 0.96 ;
      RECT 3.315 0.5 3.525 0.96 ;
    LAYER Metal2 ;
      RECT 0.215 0.5 0.505 0.79 ;
      RECT 0.36 0.545 0.615 0.745 ;
      RECT 0.47 0.5 0.76 0.79 ;
      RECT 0.615 0.545 0.87 0.745 ;
      RECT 0.725 0.5 1.015 0.79 ;
      RECT 0.87 0.545 1.125 0.745 ;
      RECT 0.98 0.5 1.27 0.79 ;
      RECT 1.125 0.545 1.38 0.745 ;
      RECT 1.235 0.5 1.525 0.79 ;
      RECT 1.38 0.545 1.635 0.745 ;
      RECT 1.49 0.5 1.78 0.79 ;
      RECT 1.635 0.545 1.89 0.745 ;
      RECT 1.745 0.5 2.035 0.79 ;
      RECT 1.89 0.545 2.145 0.745 ;
      RECT 2 0.5 2.29 0.79 ;
      RECT 2.145 0.545 2.4 0.745 ;
      RECT 2.255 0.5 2.545 0.79 ;
      RECT 2.255 1.115 2.545 1.405 ;
      RECT 2.4 0.545 2.655 0.745 ;
      RECT 2.4 1.16 2.655 1.36 ;
      RECT 2.51 0.5 2.8 0.79 ;
      RECT 2.51 1.115 2.8 1.405 ;
      RECT 2.55 1.255 2.87 1.64 ;
      RECT 2.655 0.545 2.91 0.745 ;
      RECT 2.655 1.16 2.91 1.36 ;
      RECT 2.765 0.5 3.055 0.79 ;
      RECT 2.765 1.115 3.055 1.405 ;
      RECT 2.765 1.405 3.055 1.535 ;
      RECT 2.765 1.535 3.055 1.825 ;
      RECT 2.765 1.825 3.055 1.955 ;
      RECT 2.765 1.955 3.055 2.245 ;
      RECT 2.765 2.245 3.055 2.375 ;
      RECT 2.765 2.375 3.055 2.665 ;
      RECT 2.81 1.26 3.01 1.68 ;
      RECT 2.81 1.68 3.01 2.1 ;
      RECT 2.81 2.1 3.01 2.52 ;
      RECT 2.91 0.545 3.165 0.745 ;
      RECT 3.02 0.5 3.31 0.79 ;
      RECT 3.165 0.545 3.42 0.745 ;
      RECT 3.275 0.5 3.565 0.79 ;
      RECT 3.785 1.955 4.075 2.245 ;
      RECT 3.785 2.245 4.075 2.375 ;
      RECT 3.785 2.375 4.075 2.665 ;
      RECT 3.785 2.99 4.075 3.28 ;
      RECT 3.83 2.1 4.03 2.52 ;
      RECT 3.83 2.52 4.03 3.135 ;
  END
END domino_or4_fdl_1

END LIBRARY
