# Pin A is an L of two rectangles, a leg left of x = 0.545 and a foot right of it, so that the Via1_XY on the track crossing (0.48, 1.68) lands on both and on neither alone. The other two points that pin access finds on A, higher up the leg, hang off it. Pin B is as in kawa_case_access_one_two
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kawa_case_access_corner
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.535 0.545 2.0 ;
        RECT 0.545 1.535 0.80 1.825 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.115 1.545 1.405 ;
        RECT 1.335 1.955 1.545 2.245 ;
    END
  END B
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
END kawa_case_access_corner

END LIBRARY
