# ---------------------------------------------------------------------------
# case_size.lef
# A macro of three sites, for the Liberty area
# ---------------------------------------------------------------------------
VERSION 5.7 ;
MACRO case_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END case_inv
END LIBRARY
