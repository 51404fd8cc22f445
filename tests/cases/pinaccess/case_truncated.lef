# ---------------------------------------------------------------------------
# case_truncated.lef
# The pad case cut off inside pin P
# ---------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_truncated
  CLASS CORE ;
  FOREIGN case_truncated ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 0.500 0.730 2.180 ;
