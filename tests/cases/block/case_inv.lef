# A one-pin cell for the streaming tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_inv 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.800 0.825 4.200 ;
    END
  END A
END case_inv

END LIBRARY
