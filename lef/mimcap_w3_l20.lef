VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO mimcap_w3_l20
  CLASS BLOCK ;
  ORIGIN 0.600 0.600 ;
  FOREIGN mimcap_w3_l20 0.600 0.600 ;
  SIZE 4.200 BY 21.200 ;
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -0.100 -0.100 3.100 20.100 ;
    END
  END PLUS
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT -0.600 -0.600 3.600 -0.300 ;
    END
  END MINUS
  OBS
    LAYER Metal5 ;
      RECT -0.600 -0.300 3.600 20.600 ;
  END
END mimcap_w3_l20

END LIBRARY
