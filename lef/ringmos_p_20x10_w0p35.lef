VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ringmos_p_20x10_w0p35
  CLASS BLOCK ;
  ORIGIN 0.380 0.380 ;
  FOREIGN ringmos_p_20x10_w0p35 0.380 0.380 ;
  SIZE 20.760 BY 10.760 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.560 3.500 11.760 4.240 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.680 5.755 8.880 6.495 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.240 3.940 8.440 4.680 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.305 -0.305 -0.045 -0.045 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.045 -0.305 20.305 -0.045 ;
      RECT -0.305 -0.045 -0.045 10.045 ;
      RECT 20.045 -0.045 20.305 10.045 ;
      RECT 10.115 3.725 10.325 5.630 ;
      RECT 9.605 4.165 9.815 5.630 ;
      RECT 10.625 4.165 10.835 5.630 ;
      RECT 9.835 5.820 10.095 6.270 ;
      RECT 10.345 5.820 10.605 6.270 ;
      RECT -0.305 10.045 20.305 10.305 ;
    LAYER Metal2 ;
      RECT 10.075 3.770 11.805 3.970 ;
      RECT 8.195 4.210 10.875 4.410 ;
      RECT 8.635 6.025 10.620 6.225 ;
  END
END ringmos_p_20x10_w0p35

END LIBRARY
