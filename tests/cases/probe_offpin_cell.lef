VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Pin A is an L of two rectangles that meet at x = 0.60.
MACRO kawa_case_pin
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kawa_case_pin 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 0.8 0.6 1.9 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.6 1.6 1.4 1.9 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.5 0.4 1.7 1.2 ;
      LAYER Metal2 ;
        RECT 1.5 0.4 1.7 3 ;
    END
  END Y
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
    LAYER Metal1 ;
      RECT 0.8 2.4 1.4 2.6 ;
  END
END kawa_case_pin

END LIBRARY
