VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO mimcap_w11p5_l11p5
  CLASS BLOCK ;
  ORIGIN 0.600 0.600 ;
  FOREIGN mimcap_w11p5_l11p5 0.600 0.600 ;
  SIZE 12.700 BY 12.700 ;
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -0.100 -0.100 11.600 11.600 ;
    END
  END PLUS
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT -0.600 -0.600 12.100 -0.300 ;
    END
  END MINUS
  OBS
    LAYER Metal5 ;
      RECT -0.600 -0.300 12.100 12.100 ;
  END
END mimcap_w11p5_l11p5

END LIBRARY
