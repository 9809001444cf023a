VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ringmos_n_5p5x4p5_w0p7
  CLASS BLOCK ;
  ORIGIN 0.940 0.940 ;
  FOREIGN ringmos_n_5p5x4p5_w0p7 0.940 0.940 ;
  SIZE 7.380 BY 6.380 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.310 0.750 4.510 1.490 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.430 3.005 1.630 3.745 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.990 1.190 1.190 1.930 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.650 -0.650 -0.050 -0.050 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -0.050 -0.650 6.150 -0.050 ;
      RECT -0.650 -0.050 -0.050 4.550 ;
      RECT 5.550 -0.050 6.150 4.550 ;
      RECT 2.865 0.975 3.075 2.880 ;
      RECT 2.355 1.415 2.565 2.880 ;
      RECT 3.375 1.415 3.585 2.880 ;
      RECT 2.585 3.070 2.845 3.520 ;
      RECT 3.095 3.070 3.355 3.520 ;
      RECT -0.650 4.550 6.150 5.150 ;
    LAYER Metal2 ;
      RECT 2.825 1.020 4.555 1.220 ;
      RECT 0.945 1.460 3.625 1.660 ;
      RECT 1.385 3.275 3.370 3.475 ;
  END
END ringmos_n_5p5x4p5_w0p7

END LIBRARY
