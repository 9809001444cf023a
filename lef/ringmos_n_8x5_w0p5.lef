VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ringmos_n_8x5_w0p5
  CLASS BLOCK ;
  ORIGIN 0.740 0.740 ;
  FOREIGN ringmos_n_8x5_w0p5 0.740 0.740 ;
  SIZE 9.480 BY 6.480 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.560 1.000 5.760 1.740 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.680 3.255 2.880 3.995 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.240 1.440 2.440 2.180 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.380 -0.380 -0.120 -0.120 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -0.120 -0.380 8.380 -0.120 ;
      RECT -0.380 -0.120 -0.120 5.120 ;
      RECT 8.120 -0.120 8.380 5.120 ;
      RECT 4.115 1.225 4.325 3.130 ;
      RECT 3.605 1.665 3.815 3.130 ;
      RECT 4.625 1.665 4.835 3.130 ;
      RECT 3.835 3.320 4.095 3.770 ;
      RECT 4.345 3.320 4.605 3.770 ;
      RECT -0.380 5.120 8.380 5.380 ;
    LAYER Metal2 ;
      RECT 4.075 1.270 5.805 1.470 ;
      RECT 2.195 1.710 4.875 1.910 ;
      RECT 2.635 3.525 4.620 3.725 ;
  END
END ringmos_n_8x5_w0p5

END LIBRARY
