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
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6154 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.485 1.72 2.645 1.98 ;
        RECT 2.645 1.77 4.695 1.93 ;
        RECT 4.695 0.61 4.905 3.125 ;
        RECT 4.905 0.61 4.915 1.21 ;
        RECT 4.905 2.525 4.915 3.125 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 1.755 2.95 1.915 3.56 ;
        RECT 3.595 2.95 3.755 3.56 ;
        RECT 4.245 2.525 4.405 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 1.755 0.22 1.915 0.76 ;
        RECT 3.595 0.22 3.755 0.76 ;
        RECT 4.245 0.22 4.405 1.21 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.245 0.5 1.405 0.99 ;
      RECT 1.245 0.99 2.425 1.15 ;
      RECT 1.245 2.56 2.425 2.72 ;
      RECT 1.245 2.72 1.405 3.21 ;
      RECT 2.265 0.5 2.425 0.99 ;
      RECT 2.265 2.72 2.425 3.21 ;
      RECT 2.775 0.5 2.935 1.15 ;
      RECT 2.775 2.56 2.935 3.21 ;
      RECT 2.935 0.99 3.735 1.15 ;
      RECT 2.935 2.56 3.875 2.72 ;
      RECT 3.735 0.94 3.895 1.2 ;
      RECT 3.875 2.51 4.035 2.77 ;
  END
END c2_1

END LIBRARY
