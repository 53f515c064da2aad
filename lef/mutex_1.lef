# written by python -m plmuller.views mutex_1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mutex_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mutex_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1092 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 1.115 4.905 2.245 ;
        RECT 4.905 1.55 5.21 1.81 ;
    END
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1092 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.56 1.55 5.655 1.81 ;
        RECT 5.655 1.115 5.865 2.245 ;
    END
  END R2
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6154 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.735 0.61 2.025 1.405 ;
        RECT 1.735 1.405 1.895 3.125 ;
    END
  END G1
  PIN G2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6154 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.755 0.61 2.985 1.405 ;
        RECT 2.755 1.405 2.915 3.125 ;
    END
  END G2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.63 2.95 0.96 3.225 ;
        RECT 0.715 3.225 0.875 3.56 ;
        RECT 2.245 2.525 2.405 3.56 ;
        RECT 4.2 2.96 4.53 3.235 ;
        RECT 4.285 3.235 4.445 3.56 ;
        RECT 5.22 2.96 5.55 3.235 ;
        RECT 5.305 3.235 5.465 3.56 ;
        RECT 6.24 2.96 6.57 3.235 ;
        RECT 6.325 3.235 6.485 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.63 0.485 0.96 0.76 ;
        RECT 0.715 0.22 0.875 0.485 ;
        RECT 2.245 0.22 2.405 1.21 ;
        RECT 3.69 0.485 4.02 0.76 ;
        RECT 3.775 0.22 3.935 0.485 ;
        RECT 5.22 0.545 5.55 0.82 ;
        RECT 5.305 0.22 5.465 0.545 ;
        RECT 6.75 0.485 7.08 0.76 ;
        RECT 6.835 0.22 6.995 0.485 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.12 0.485 0.45 0.76 ;
      RECT 0.12 2.95 0.45 3.225 ;
      RECT 0.205 0.76 0.365 1.655 ;
      RECT 0.205 1.655 0.49 1.945 ;
      RECT 0.205 1.945 0.365 2.95 ;
      RECT 0.55 1.155 0.865 1.445 ;
      RECT 0.725 2.455 1.04 2.745 ;
      RECT 1.14 0.485 1.47 0.76 ;
      RECT 1.14 2.95 1.47 3.225 ;
      RECT 1.225 0.76 1.385 1.42 ;
      RECT 1.225 1.42 1.525 1.68 ;
      RECT 1.225 1.68 1.385 2.95 ;
      RECT 2.255 1.655 2.57 1.945 ;
      RECT 3.18 0.485 3.51 0.76 ;
      RECT 3.18 3.02 3.51 3.295 ;
      RECT 3.24 1.155 3.45 1.445 ;
      RECT 3.265 0.76 3.425 1.155 ;
      RECT 3.265 1.445 3.425 3.02 ;
      RECT 3.61 1.575 3.925 1.865 ;
      RECT 3.69 3.02 4.02 3.295 ;
      RECT 3.775 2.54 4.955 2.7 ;
      RECT 3.775 2.7 3.935 3.02 ;
      RECT 4.2 0.545 4.53 0.82 ;
      RECT 4.26 1.985 4.47 2.275 ;
      RECT 4.285 0.82 4.445 1.985 ;
      RECT 4.285 2.275 4.445 2.54 ;
      RECT 4.71 0.545 5.04 0.82 ;
      RECT 4.71 2.96 5.04 3.235 ;
      RECT 4.795 2.7 4.955 2.96 ;
      RECT 5.73 0.545 6.06 0.82 ;
      RECT 5.73 2.96 6.06 3.235 ;
      RECT 5.815 2.54 6.995 2.7 ;
      RECT 5.815 2.7 5.975 2.96 ;
      RECT 6.24 0.545 6.57 0.82 ;
      RECT 6.3 1.575 6.51 1.865 ;
      RECT 6.325 0.82 6.485 1.575 ;
      RECT 6.325 1.865 6.485 2.54 ;
      RECT 6.75 3.02 7.08 3.295 ;
      RECT 6.835 2.7 6.995 3.02 ;
      RECT 6.845 1.985 7.16 2.275 ;
      RECT 7.19 2.455 7.505 2.745 ;
      RECT 7.26 0.485 7.59 0.76 ;
      RECT 7.26 3.02 7.59 3.295 ;
      RECT 7.345 0.76 7.505 2.455 ;
      RECT 7.345 2.745 7.505 3.02 ;
    LAYER Metal2 ;
      RECT 0.24 1.7 2.61 1.9 ;
      RECT 0.51 1.2 3.49 1.4 ;
      RECT 0.79 2.5 7.44 2.7 ;
      RECT 3.57 1.62 6.55 1.82 ;
      RECT 4.22 2.03 7.2 2.23 ;
  END
END mutex_1

END LIBRARY
