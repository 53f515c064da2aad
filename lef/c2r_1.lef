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
        RECT 0.585 2.16 1.585 2.32 ;
        RECT 1.585 2.11 1.745 2.37 ;
        RECT 1.745 2.16 3.51 2.32 ;
        RECT 3.51 2.11 3.67 2.37 ;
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
        RECT 1.065 1.38 2.095 1.54 ;
        RECT 2.095 1.33 2.255 1.59 ;
        RECT 2.255 1.38 3.03 1.54 ;
        RECT 3.03 1.33 3.19 1.59 ;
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
        RECT 2.57 1.72 2.73 1.98 ;
        RECT 2.73 1.77 5.655 1.93 ;
        RECT 5.655 0.66 5.865 3.22 ;
        RECT 5.865 0.66 5.945 1.26 ;
        RECT 5.865 2.28 5.945 3.22 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 1.755 2.95 2.085 3.225 ;
        RECT 1.84 3.225 2 3.56 ;
        RECT 3.595 2.95 3.925 3.225 ;
        RECT 3.68 3.225 3.84 3.56 ;
        RECT 5.275 2.28 5.435 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 4.105 0.485 4.435 0.76 ;
        RECT 4.19 0.22 4.35 0.485 ;
        RECT 5.275 0.22 5.435 1.26 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.245 0.485 1.575 0.76 ;
      RECT 1.245 2.95 1.575 3.225 ;
      RECT 1.33 0.76 1.49 0.99 ;
      RECT 1.33 0.99 2.51 1.15 ;
      RECT 1.33 2.56 2.51 2.72 ;
      RECT 1.33 2.72 1.49 2.95 ;
      RECT 1.755 0.485 2.085 0.76 ;
      RECT 2.265 0.485 2.595 0.76 ;
      RECT 2.265 2.95 2.595 3.225 ;
      RECT 2.35 0.76 2.51 0.99 ;
      RECT 2.35 2.72 2.51 2.95 ;
      RECT 2.775 0.485 3.105 0.76 ;
      RECT 2.775 2.95 3.105 3.225 ;
      RECT 2.86 0.76 3.02 0.99 ;
      RECT 2.86 0.99 5.065 1.15 ;
      RECT 2.86 2.56 4.915 2.72 ;
      RECT 2.86 2.72 3.02 2.95 ;
      RECT 3.595 0.485 3.925 0.76 ;
      RECT 3.935 1.33 4.095 1.59 ;
      RECT 4.095 1.38 4.31 1.54 ;
      RECT 4.105 2.95 4.435 3.225 ;
      RECT 4.19 2.72 4.35 2.95 ;
      RECT 4.31 1.355 4.445 1.565 ;
      RECT 4.445 1.33 4.605 1.59 ;
      RECT 4.605 1.355 4.74 1.565 ;
      RECT 4.615 0.485 4.945 0.76 ;
      RECT 4.755 2.51 4.915 2.56 ;
      RECT 4.755 2.72 4.915 2.77 ;
      RECT 4.905 0.94 5.065 0.99 ;
      RECT 4.905 1.15 5.065 1.2 ;
    LAYER Metal2 ;
      RECT 1.775 0.525 4.925 0.725 ;
      RECT 4.38 1.36 6.385 1.56 ;
  END
END c2r_1

END LIBRARY
