VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ringmos_n_10x4p5_w1
  CLASS BLOCK ;
  ORIGIN 1.240 1.240 ;
  FOREIGN ringmos_n_10x4p5_w1 1.240 1.240 ;
  SIZE 12.480 BY 6.980 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.560 0.750 6.760 1.490 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.680 3.005 3.880 3.745 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.240 1.190 3.440 1.930 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.970 -0.970 -0.030 -0.030 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -0.030 -0.970 10.970 -0.030 ;
      RECT -0.970 -0.030 -0.030 4.530 ;
      RECT 10.030 -0.030 10.970 4.530 ;
      RECT 5.115 0.975 5.325 2.880 ;
      RECT 4.605 1.415 4.815 2.880 ;
      RECT 5.625 1.415 5.835 2.880 ;
      RECT 4.835 3.070 5.095 3.520 ;
      RECT 5.345 3.070 5.605 3.520 ;
      RECT -0.970 4.530 10.970 5.470 ;
    LAYER Metal2 ;
      RECT 5.075 1.020 6.805 1.220 ;
      RECT 3.195 1.460 5.875 1.660 ;
      RECT 3.635 3.275 5.620 3.475 ;
  END
END ringmos_n_10x4p5_w1

END LIBRARY
