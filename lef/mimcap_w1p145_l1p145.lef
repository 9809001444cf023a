VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO mimcap_w1p145_l1p145
  CLASS BLOCK ;
  ORIGIN 0.600 0.600 ;
  FOREIGN mimcap_w1p145_l1p145 0.600 0.600 ;
  SIZE 2.345 BY 2.345 ;
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -0.250 -0.250 1.395 1.395 ;
    END
  END PLUS
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT -0.600 -0.600 1.745 -0.300 ;
    END
  END MINUS
  OBS
    LAYER Metal5 ;
      RECT -0.600 -0.300 1.745 1.745 ;
  END
END mimcap_w1p145_l1p145

END LIBRARY
