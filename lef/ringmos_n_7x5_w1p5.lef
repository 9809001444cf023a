VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ringmos_n_7x5_w1p5
  CLASS BLOCK ;
  ORIGIN 1.740 1.740 ;
  FOREIGN ringmos_n_7x5_w1p5 1.740 1.740 ;
  SIZE 10.480 BY 8.480 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.060 1.000 5.260 1.740 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.180 3.255 2.380 3.995 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.740 1.440 1.940 2.180 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -1.390 -1.390 -0.110 -0.110 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -0.110 -1.390 8.390 -0.110 ;
      RECT -1.390 -0.110 -0.110 5.110 ;
      RECT 7.110 -0.110 8.390 5.110 ;
      RECT 3.615 1.225 3.825 3.130 ;
      RECT 3.105 1.665 3.315 3.130 ;
      RECT 4.125 1.665 4.335 3.130 ;
      RECT 3.335 3.320 3.595 3.770 ;
      RECT 3.845 3.320 4.105 3.770 ;
      RECT -1.390 5.110 8.390 6.390 ;
    LAYER Metal2 ;
      RECT 3.575 1.270 5.305 1.470 ;
      RECT 1.695 1.710 4.375 1.910 ;
      RECT 2.135 3.525 4.120 3.725 ;
  END
END ringmos_n_7x5_w1p5

END LIBRARY
