VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ringmos_p_12x8_w0p4
  CLASS BLOCK ;
  ORIGIN 0.430 0.430 ;
  FOREIGN ringmos_p_12x8_w0p4 0.430 0.430 ;
  SIZE 12.860 BY 8.860 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.560 2.500 7.760 3.240 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.680 4.755 4.880 5.495 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.240 2.940 4.440 3.680 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.330 -0.330 -0.070 -0.070 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.070 -0.330 12.330 -0.070 ;
      RECT -0.330 -0.070 -0.070 8.070 ;
      RECT 12.070 -0.070 12.330 8.070 ;
      RECT 6.115 2.725 6.325 4.630 ;
      RECT 5.605 3.165 5.815 4.630 ;
      RECT 6.625 3.165 6.835 4.630 ;
      RECT 5.835 4.820 6.095 5.270 ;
      RECT 6.345 4.820 6.605 5.270 ;
      RECT -0.330 8.070 12.330 8.330 ;
    LAYER Metal2 ;
      RECT 6.075 2.770 7.805 2.970 ;
      RECT 4.195 3.210 6.875 3.410 ;
      RECT 4.635 5.025 6.620 5.225 ;
  END
END ringmos_p_12x8_w0p4

END LIBRARY
