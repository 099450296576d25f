# Pin probe with a narrow pin

# Pin A is a 0.16 um Metal1 square. The Metal2 obstruction starts 0.16 um to
# its right, so a via to Metal2 must sit at the left edge of the pin or beyond.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pinprobe_narrow
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pinprobe_narrow 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.81 1.04 1.97 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 1.2 0.5 1.92 3.28 ;
  END
END pinprobe_narrow

END LIBRARY
