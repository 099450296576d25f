# Written by bagel-geo from the cell's stick diagram; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bagel_xor2tf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bagel_xor2tf_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.76 3.18 2.02 3.34 ;
        RECT 1.81 2.71 1.97 3.34 ;
        RECT 1.81 3.18 3.115 3.34 ;
        RECT 0.4 1.22 1.03 1.51 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.225 1.405 3.485 1.565 ;
        RECT 3.225 1.405 3.485 1.565 ;
        RECT 3.275 0.78 3.435 2.97 ;
        RECT 1.81 1.54 2.47 1.83 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.65 0.78 2.81 2.97 ;
        RECT 1.81 2.01 2.81 2.3 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.71 0.56 3.78 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 0 0.56 1.04 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 1.25 1.2 1.51 1.36 ;
        RECT 1.25 1.2 1.51 1.36 ;
        RECT 1.3 0.78 1.46 2.97 ;
        RECT 1.76 1.2 2.02 1.36 ;
        RECT 1.81 0.44 1.97 1.36 ;
        RECT 1.81 0.44 3.115 0.6 ;
  END
END bagel_xor2tf_1

END LIBRARY
