VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ringmos_p_6x4_w0p3
  CLASS BLOCK ;
  ORIGIN 0.330 0.330 ;
  FOREIGN ringmos_p_6x4_w0p3 0.330 0.330 ;
  SIZE 6.660 BY 4.660 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.560 0.500 4.760 1.240 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.680 2.755 1.880 3.495 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.240 0.940 1.440 1.680 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.280 -0.280 -0.020 -0.020 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.020 -0.280 6.280 -0.020 ;
      RECT -0.280 -0.020 -0.020 4.020 ;
      RECT 6.020 -0.020 6.280 4.020 ;
      RECT 3.115 0.725 3.325 2.630 ;
      RECT 2.605 1.165 2.815 2.630 ;
      RECT 3.625 1.165 3.835 2.630 ;
      RECT 2.835 2.820 3.095 3.270 ;
      RECT 3.345 2.820 3.605 3.270 ;
      RECT -0.280 4.020 6.280 4.280 ;
    LAYER Metal2 ;
      RECT 3.075 0.770 4.805 0.970 ;
      RECT 1.195 1.210 3.875 1.410 ;
      RECT 1.635 3.025 3.620 3.225 ;
  END
END ringmos_p_6x4_w0p3

END LIBRARY
