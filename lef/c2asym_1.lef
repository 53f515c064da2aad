# written by python -m plmuller.views c2asym_1
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO c2asym_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN c2asym_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.99 0.585 2.79 ;
        RECT 0.585 2.16 1.585 2.32 ;
        RECT 1.585 2.11 1.745 2.37 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.4 1.065 1.98 ;
        RECT 1.065 1.38 2.52 1.54 ;
        RECT 2.52 1.33 2.68 1.59 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6154 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.06 1.72 2.22 1.98 ;
        RECT 2.22 1.77 3.735 1.93 ;
        RECT 3.735 0.61 3.945 3.125 ;
        RECT 3.945 0.61 4.04 1.21 ;
        RECT 3.945 2.525 4.04 3.125 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 1.245 3.02 1.575 3.295 ;
        RECT 1.33 3.295 1.49 3.56 ;
        RECT 2.775 3.02 3.105 3.295 ;
        RECT 2.86 3.295 3.02 3.56 ;
        RECT 3.37 2.525 3.53 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 2.775 0.485 3.105 0.76 ;
        RECT 2.86 0.22 3.02 0.485 ;
        RECT 3.37 0.22 3.53 1.21 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.245 0.485 1.575 0.76 ;
      RECT 1.755 0.485 2.085 0.76 ;
      RECT 1.755 3.02 2.085 3.295 ;
      RECT 1.84 0.76 2 0.99 ;
      RECT 1.84 0.99 3.16 1.15 ;
      RECT 2.265 0.485 2.595 0.76 ;
      RECT 2.265 3.02 2.595 3.295 ;
      RECT 2.35 2.63 3.16 2.79 ;
      RECT 2.35 2.79 2.51 3.02 ;
      RECT 3 0.94 3.16 0.99 ;
      RECT 3 1.15 3.16 1.2 ;
      RECT 3 2.58 3.16 2.63 ;
      RECT 3 2.79 3.16 2.84 ;
    LAYER Metal2 ;
      RECT 1.265 0.525 2.575 0.725 ;
  END
END c2asym_1

END LIBRARY
