# Stand-in for the tests of nipla/study/comparison.py, not a drawn cell.
VERSION 5.7 ;

MACRO pl_lat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SITE CoreSite ;
END pl_lat_1

END LIBRARY
