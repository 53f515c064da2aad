# written by python -m plmuller.views c2r_1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO c2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN c2r_1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.99 0.585 2.72 ;
        RECT 0.585 2.16 1.5 2.32 ;
        RECT 1.5 2.11 1.66 2.37 ;
        RECT 1.66 2.16 3.425 2.32 ;
        RECT 3.425 2.11 3.585 2.37 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.4 1.065 1.98 ;
        RECT 1.065 1.38 2.01 1.54 ;
        RECT 2.01 1.33 2.17 1.59 ;
        RECT 2.17 1.38 2.945 1.54 ;
        RECT 2.945 1.33 3.105 1.59 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 0.66 6.345 3.22 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.485 1.72 2.645 1.98 ;
        RECT 2.645 1.77 5.655 1.93 ;
        RECT 5.655 0.66 5.865 3.22 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 1.755 2.95 1.915 3.56 ;
        RECT 3.595 2.95 3.755 3.56 ;
        RECT 5.19 2.28 5.35 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 4.105 0.22 4.265 0.76 ;
        RECT 5.19 0.22 5.35 1.26 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.245 0.5 1.405 0.99 ;
      RECT 1.245 0.99 2.425 1.15 ;
      RECT 1.245 2.56 2.425 2.72 ;
      RECT 1.245 2.72 1.405 3.21 ;
      RECT 1.62 0.525 2.05 0.735 ;
      RECT 1.755 0.5 1.915 0.525 ;
      RECT 1.755 0.735 1.915 0.76 ;
      RECT 2.265 0.5 2.425 0.99 ;
      RECT 2.265 2.72 2.425 3.21 ;
      RECT 2.775 0.5 2.935 1.15 ;
      RECT 2.775 2.56 4.83 2.72 ;
      RECT 2.775 2.72 2.935 3.21 ;
      RECT 2.935 0.99 4.82 1.15 ;
      RECT 3.46 0.525 3.89 0.735 ;
      RECT 3.595 0.5 3.755 0.525 ;
      RECT 3.595 0.735 3.755 0.76 ;
      RECT 3.85 1.33 4.01 1.59 ;
      RECT 4.01 1.38 4.225 1.54 ;
      RECT 4.105 2.72 4.265 3.21 ;
      RECT 4.225 1.355 4.36 1.565 ;
      RECT 4.36 1.33 4.52 1.59 ;
      RECT 4.48 0.525 4.91 0.735 ;
      RECT 4.52 1.355 4.655 1.565 ;
      RECT 4.615 0.5 4.775 0.525 ;
      RECT 4.615 0.735 4.775 0.76 ;
      RECT 4.67 2.51 4.83 2.56 ;
      RECT 4.67 2.72 4.83 2.77 ;
      RECT 4.82 0.94 4.98 1.2 ;
    LAYER Metal2 ;
      RECT 1.69 0.53 4.84 0.73 ;
      RECT 4.295 1.36 6.385 1.56 ;
  END
END c2r_1

END LIBRARY
