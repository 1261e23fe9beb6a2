VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO imsep_case_garbled
  CLASS CORE ;
  SIZE 0.960 BY 7.560
  SITE imsep_dh ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 ;
    END
  END VDD
END imsep_case_garbled

END LIBRARY
