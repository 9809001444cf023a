VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ringmos_p_9x6_w0p5
  CLASS BLOCK ;
  ORIGIN 0.530 0.530 ;
  FOREIGN ringmos_p_9x6_w0p5 0.530 0.530 ;
  SIZE 10.060 BY 7.060 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.060 1.500 6.260 2.240 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.180 3.755 3.380 4.495 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.740 1.940 2.940 2.680 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.380 -0.380 -0.120 -0.120 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.120 -0.380 9.380 -0.120 ;
      RECT -0.380 -0.120 -0.120 6.120 ;
      RECT 9.120 -0.120 9.380 6.120 ;
      RECT 4.615 1.725 4.825 3.630 ;
      RECT 4.105 2.165 4.315 3.630 ;
      RECT 5.125 2.165 5.335 3.630 ;
      RECT 4.335 3.820 4.595 4.270 ;
      RECT 4.845 3.820 5.105 4.270 ;
      RECT -0.380 6.120 9.380 6.380 ;
    LAYER Metal2 ;
      RECT 4.575 1.770 6.305 1.970 ;
      RECT 2.695 2.210 5.375 2.410 ;
      RECT 3.135 4.025 5.120 4.225 ;
  END
END ringmos_p_9x6_w0p5

END LIBRARY
