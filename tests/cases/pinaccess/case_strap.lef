# ---------------------------------------------------------------------------
# case_strap.lef
# Pin P as a strap hemmed in at minimum spacing
# ---------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_strap
  CLASS CORE ;
  FOREIGN case_strap ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 0.500 0.730 2.000 ;
    END
  END P
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.230 0.500 0.390 2.000 ;
      RECT 0.910 0.500 1.070 2.000 ;
  END
END case_strap
END LIBRARY
