VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w1p5_l0p13_f1_d1
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w1p5_l0p13_f1_d1 2.700 1.990 ;
  SIZE 7.740 BY 10.030 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 1.705 -1.120 4.345 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.460 1.705 3.660 4.345 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 7.100 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.020 -1.050 3.220 7.100 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 2.585 -1.560 3.465 ;
        RECT 3.900 2.585 4.100 3.465 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -2.440 -1.730 -2.180 -1.470 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -2.180 -1.730 4.780 -1.470 ;
      RECT -2.440 -1.470 -2.180 7.520 ;
      RECT 4.520 -1.470 4.780 7.520 ;
      RECT 1.295 -1.050 1.555 -0.160 ;
      RECT 0.045 -0.610 0.535 -0.160 ;
      RECT 0.785 -0.610 1.045 -0.160 ;
      RECT 1.805 -0.610 2.295 -0.160 ;
      RECT 0.045 -0.160 0.255 1.995 ;
      RECT 2.085 -0.160 2.295 2.435 ;
      RECT 0.555 0.110 0.765 1.995 ;
      RECT 1.065 0.110 1.275 2.875 ;
      RECT 1.575 0.110 1.785 2.435 ;
      RECT 1.065 3.175 1.275 5.940 ;
      RECT 1.575 3.615 1.785 5.940 ;
      RECT 2.085 3.615 2.295 6.210 ;
      RECT 0.045 4.055 0.255 6.210 ;
      RECT 0.555 4.055 0.765 5.940 ;
      RECT 0.045 6.210 0.535 6.660 ;
      RECT 0.785 6.210 1.045 6.660 ;
      RECT 1.295 6.210 1.555 7.100 ;
      RECT 1.805 6.210 2.295 6.660 ;
      RECT -2.440 7.520 4.780 7.780 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 2.665 -0.805 ;
      RECT -0.325 -0.565 3.265 -0.365 ;
      RECT -0.325 1.750 3.705 1.950 ;
      RECT -1.365 2.190 2.665 2.390 ;
      RECT -1.805 2.630 4.145 2.830 ;
      RECT -1.805 3.220 4.145 3.420 ;
      RECT -0.325 3.660 3.705 3.860 ;
      RECT -1.365 4.100 2.665 4.300 ;
      RECT -0.925 6.415 2.665 6.615 ;
      RECT -0.325 6.855 3.265 7.055 ;
  END
END diffpair_p_w1p5_l0p13_f1_d1

END LIBRARY
