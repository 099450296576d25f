# Written by bagel-geo from the cell's stick diagram; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bagel_mux2pg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bagel_mux2pg_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.625 0.78 1.785 2.97 ;
        RECT 1.625 0.915 2.255 1.205 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.375 0.78 3.535 2.97 ;
        RECT 2.905 0.915 3.535 1.205 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.67 3.18 2.305 3.34 ;
        RECT 0.67 0.44 3.115 0.6 ;
        RECT 0.3 1.22 0.93 1.51 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.565 0.78 2.725 2.97 ;
        RECT 2.095 1.385 2.725 1.675 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 2.71 0.46 3.78 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 0 0.46 1.04 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 1.065 1.765 1.325 1.925 ;
        RECT 1.065 1.765 1.325 1.925 ;
        RECT 1.115 0.78 1.275 2.97 ;
  END
END bagel_mux2pg_1

END LIBRARY
