VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ringmos_n_30x30_w0p3
  CLASS BLOCK ;
  ORIGIN 0.540 0.540 ;
  FOREIGN ringmos_n_30x30_w0p3 0.540 0.540 ;
  SIZE 31.080 BY 31.080 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.560 13.500 16.760 14.240 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.680 15.755 13.880 16.495 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.240 13.940 13.440 14.680 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.280 -0.280 -0.020 -0.020 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -0.020 -0.280 30.280 -0.020 ;
      RECT -0.280 -0.020 -0.020 30.020 ;
      RECT 30.020 -0.020 30.280 30.020 ;
      RECT 15.115 13.725 15.325 15.630 ;
      RECT 14.605 14.165 14.815 15.630 ;
      RECT 15.625 14.165 15.835 15.630 ;
      RECT 14.835 15.820 15.095 16.270 ;
      RECT 15.345 15.820 15.605 16.270 ;
      RECT -0.280 30.020 30.280 30.280 ;
    LAYER Metal2 ;
      RECT 15.075 13.770 16.805 13.970 ;
      RECT 13.195 14.210 15.875 14.410 ;
      RECT 13.635 16.025 15.620 16.225 ;
  END
END ringmos_n_30x30_w0p3

END LIBRARY
