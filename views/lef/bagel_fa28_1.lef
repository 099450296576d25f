# Written by bagel-geo from the cell's stick diagram; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bagel_fa28_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bagel_fa28_1 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.525 1.2 7.785 1.38 ;
        RECT 1.22 1.22 7.785 1.38 ;
        RECT 7.155 1.135 7.785 1.425 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.67 2.03 7.205 2.19 ;
        RECT 1.27 1.56 1.93 1.85 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.15 1.56 6.625 1.85 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.205 0.78 0.365 2.995 ;
        RECT 0.205 0.915 0.835 1.205 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.75 0.78 8.91 2.995 ;
        RECT 8.28 0.915 8.91 1.205 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.015 2.735 1.175 3.78 ;
        RECT 3.61 2.735 3.77 3.78 ;
        RECT 4.63 2.735 4.79 3.78 ;
        RECT 5.65 2.735 5.81 3.78 ;
        RECT 7.94 2.735 8.1 3.78 ;
        RECT 0 3.56 9.12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.015 0 1.175 1.04 ;
        RECT 3.61 0 3.77 1.04 ;
        RECT 4.63 0 4.79 1.04 ;
        RECT 5.65 0 5.81 1.04 ;
        RECT 7.94 0 8.1 1.04 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 2.455 0.78 2.615 1.04 ;
        RECT 2.455 2.37 2.615 2.995 ;
        RECT 3.1 0.78 3.26 1.04 ;
        RECT 3.1 2.735 3.26 2.995 ;
        RECT 4.12 0.78 4.28 1.04 ;
        RECT 4.12 2.735 4.28 2.995 ;
        RECT 5.14 0.78 5.3 1.04 ;
        RECT 5.14 2.735 5.3 2.995 ;
        RECT 6.16 0.78 6.32 1.04 ;
        RECT 6.16 2.735 6.32 2.995 ;
        RECT 6.74 0.78 6.9 1.04 ;
        RECT 6.74 2.37 6.9 2.995 ;
        RECT 2.98 2.76 3.38 2.97 ;
        RECT 4 2.76 4.4 2.97 ;
        RECT 2.98 0.805 3.38 1.015 ;
        RECT 4 0.805 4.4 1.015 ;
        RECT 5.02 2.76 5.42 2.97 ;
        RECT 6.04 2.76 6.44 2.97 ;
        RECT 5.02 0.805 5.42 1.015 ;
        RECT 6.04 0.805 6.44 1.015 ;
        RECT 2.335 2.76 2.735 2.97 ;
        RECT 2.335 0.805 2.735 1.015 ;
        RECT 6.62 2.76 7.02 2.97 ;
        RECT 6.62 0.805 7.02 1.015 ;
        RECT 0.625 2.37 2.615 2.53 ;
        RECT 2.795 2.37 8.49 2.53 ;
    LAYER Via1 ;
        RECT 3.085 2.77 3.275 2.96 ;
        RECT 4.105 2.77 4.295 2.96 ;
        RECT 3.085 0.815 3.275 1.005 ;
        RECT 4.105 0.815 4.295 1.005 ;
        RECT 5.125 2.77 5.315 2.96 ;
        RECT 6.145 2.77 6.335 2.96 ;
        RECT 5.125 0.815 5.315 1.005 ;
        RECT 6.145 0.815 6.335 1.005 ;
        RECT 2.44 2.77 2.63 2.96 ;
        RECT 2.44 0.815 2.63 1.005 ;
        RECT 6.725 2.77 6.915 2.96 ;
        RECT 6.725 0.815 6.915 1.005 ;
    LAYER Metal2 ;
        RECT 3.035 2.72 4.345 3.01 ;
        RECT 3.035 0.765 4.345 1.055 ;
        RECT 5.075 2.72 6.385 3.01 ;
        RECT 5.075 0.765 6.385 1.055 ;
        RECT 2.39 0.765 2.68 3.01 ;
        RECT 6.675 0.765 6.965 3.01 ;
  END
END bagel_fa28_1

END LIBRARY
