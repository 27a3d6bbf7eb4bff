# Stand-in for the tests of nipla/study/comparison.py, not a drawn cell.
VERSION 5.7 ;

MACRO tplat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 19.2 BY 3.78 ;
  SITE CoreSite ;
END tplat_1

END LIBRARY
