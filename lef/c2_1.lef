# written by python -m plmuller.views c2_1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO c2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN c2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.99 0.585 2.79 ;
        RECT 0.585 2.16 1.5 2.32 ;
        RECT 1.5 2.11 1.66 2.37 ;
        RECT 1.66 2.16 3.425 2.32 ;
        RECT 3.425 2.11 3.585 2.37 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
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
    PORT
      LAYER Metal1 ;
        RECT 2.485 1.72 2.645 1.98 ;
        RECT 2.645 1.77 4.215 1.93 ;
        RECT 4.105 0.5 4.215 0.76 ;
        RECT 4.105 3.02 4.215 3.28 ;
        RECT 4.215 0.5 4.425 3.28 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 1.755 3.02 1.915 3.56 ;
        RECT 3.595 3.02 3.755 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1.755 0.22 1.915 0.76 ;
        RECT 3.595 0.22 3.755 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.245 0.5 1.405 0.99 ;
      RECT 1.245 0.99 2.425 1.15 ;
      RECT 1.245 2.63 2.425 2.79 ;
      RECT 1.245 2.79 1.405 3.28 ;
      RECT 2.265 0.5 2.425 0.99 ;
      RECT 2.265 2.79 2.425 3.28 ;
      RECT 2.775 0.5 2.935 1.15 ;
      RECT 2.775 2.63 2.935 3.28 ;
      RECT 2.935 0.99 3.875 1.15 ;
      RECT 2.935 2.63 3.875 2.79 ;
      RECT 3.875 0.94 4.035 1.2 ;
      RECT 3.875 2.58 4.035 2.84 ;
  END
END c2_1

END LIBRARY
