# Two macros for tests/compare.test
VERSION 5.7 ;
MACRO case_narrow
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END case_narrow
MACRO case_wide
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
END case_wide
MACRO case_sizeless
  CLASS CORE ;
END case_sizeless
END LIBRARY
