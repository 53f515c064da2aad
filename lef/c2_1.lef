# written by python -m plmuller.views c2_1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO c2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN c2_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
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
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6154 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.57 1.72 2.73 1.98 ;
        RECT 2.73 1.77 4.695 1.93 ;
        RECT 4.695 0.61 4.905 3.125 ;
        RECT 4.905 0.61 5 1.21 ;
        RECT 4.905 2.525 5 3.125 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 1.755 2.95 2.085 3.225 ;
        RECT 1.84 3.225 2 3.56 ;
        RECT 3.595 2.95 3.925 3.225 ;
        RECT 3.68 3.225 3.84 3.56 ;
        RECT 4.33 2.525 4.49 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 1.755 0.485 2.085 0.76 ;
        RECT 1.84 0.22 2 0.485 ;
        RECT 3.595 0.485 3.925 0.76 ;
        RECT 3.68 0.22 3.84 0.485 ;
        RECT 4.33 0.22 4.49 1.21 ;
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
      RECT 2.265 0.485 2.595 0.76 ;
      RECT 2.265 2.95 2.595 3.225 ;
      RECT 2.35 0.76 2.51 0.99 ;
      RECT 2.35 2.72 2.51 2.95 ;
      RECT 2.775 0.485 3.105 0.76 ;
      RECT 2.775 2.95 3.105 3.225 ;
      RECT 2.86 0.76 3.02 0.99 ;
      RECT 2.86 0.99 3.98 1.15 ;
      RECT 2.86 2.56 4.12 2.72 ;
      RECT 2.86 2.72 3.02 2.95 ;
      RECT 3.82 0.94 3.98 0.99 ;
      RECT 3.82 1.15 3.98 1.2 ;
      RECT 3.96 2.51 4.12 2.56 ;
      RECT 3.96 2.72 4.12 2.77 ;
  END
END c2_1

END LIBRARY
