# Stand-in for the tests of nipla/study/comparison.py, not a drawn cell.
VERSION 5.7 ;

MACRO maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 3.2 1.0 3.4 2.0 ;
    END
  END X
END maj3_1

END LIBRARY
