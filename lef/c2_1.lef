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
        RECT 0.375 1.09 0.585 2.03 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.09 1.065 2.03 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 0.56 4.43 3.28 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.23 2.21 0.39 3.56 ;
        RECT 2.74 3.02 2.9 3.56 ;
        RECT 3.76 2.68 3.92 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.23 0.22 0.39 0.91 ;
        RECT 2.74 0.22 2.9 0.76 ;
        RECT 3.76 0.22 3.92 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.05 0.65 1.56 0.91 ;
      RECT 1.05 2.21 1.56 3.15 ;
      RECT 1.56 0.5 1.72 3.28 ;
      RECT 1.72 1.47 2.91 1.63 ;
      RECT 1.9 0.94 2.06 1.2 ;
      RECT 2.06 0.99 3.25 1.15 ;
      RECT 2.91 1.42 3.07 1.68 ;
      RECT 3.25 0.5 3.41 3.28 ;
  END
END c2_1

END LIBRARY
