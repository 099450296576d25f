# Written by bagel-geo from the cell's stick diagram; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bagel_fa14_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bagel_fa14_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.08 0.78 4.24 2.97 ;
        RECT 4.08 1.69 5.19 1.98 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.37 0.78 5.53 2.97 ;
        RECT 4.42 1.22 5.53 1.51 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.785 2.11 3.045 2.27 ;
        RECT 2.785 2.11 3.045 2.27 ;
        RECT 2.835 0.78 2.995 2.97 ;
        RECT 1.42 1.56 2.05 1.85 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.23 0.78 2.39 2.97 ;
        RECT 1.42 2.03 2.39 2.32 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.485 0.78 3.645 2.97 ;
        RECT 3.23 2.16 3.9 2.45 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.23 2.61 0.39 3.78 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.91 0 1.07 1.04 ;
        RECT 0 -0.22 5.76 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.18 1.615 0.44 1.775 ;
        RECT 0.23 0.78 0.39 1.775 ;
        RECT 0.86 1.22 1.12 1.38 ;
        RECT 0.91 1.22 1.07 2.87 ;
        RECT 1.37 0.44 1.63 0.6 ;
        RECT 1.37 3.18 1.63 3.34 ;
        RECT 1.42 0.44 1.58 1.04 ;
        RECT 1.42 2.71 1.58 3.34 ;
        RECT 4.725 0.44 4.885 1.04 ;
        RECT 4.725 2.71 4.885 3.34 ;
        RECT 1.42 3.18 4.885 3.34 ;
        RECT 1.42 0.44 4.885 0.6 ;
  END
END bagel_fa14_1

END LIBRARY
