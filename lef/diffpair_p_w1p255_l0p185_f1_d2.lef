VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w1p255_l0p185_f1_d2
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w1p255_l0p185_f1_d2 2.700 1.990 ;
  SIZE 9.090 BY 9.540 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 1.460 -1.120 4.100 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.810 1.460 5.010 4.100 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 6.610 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.370 -1.050 4.570 6.610 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 2.340 -1.560 3.220 ;
        RECT 5.250 2.340 5.450 3.220 ;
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
      RECT -2.180 -1.730 6.130 -1.470 ;
      RECT -2.440 -1.470 -2.180 7.030 ;
      RECT 5.870 -1.470 6.130 7.030 ;
      RECT 1.995 -1.050 2.255 -0.160 ;
      RECT 0.045 -0.610 1.125 -0.160 ;
      RECT 1.430 -0.610 1.690 -0.160 ;
      RECT 2.560 -0.610 3.645 -0.160 ;
      RECT 0.045 -0.160 0.820 0.260 ;
      RECT 2.870 -0.160 3.645 0.260 ;
      RECT 1.175 0.160 1.385 1.750 ;
      RECT 1.740 0.160 1.950 2.630 ;
      RECT 2.305 0.160 2.515 2.190 ;
      RECT 0.045 0.260 0.255 1.750 ;
      RECT 0.610 0.260 0.820 1.750 ;
      RECT 2.870 0.260 3.080 2.190 ;
      RECT 3.435 0.260 3.645 2.190 ;
      RECT 1.740 2.930 1.950 5.400 ;
      RECT 2.305 3.370 2.515 5.400 ;
      RECT 2.870 3.370 3.080 5.300 ;
      RECT 3.435 3.370 3.645 5.300 ;
      RECT 0.045 3.810 0.255 5.300 ;
      RECT 0.610 3.810 0.820 5.300 ;
      RECT 1.175 3.810 1.385 5.400 ;
      RECT 0.045 5.300 0.820 5.720 ;
      RECT 2.870 5.300 3.645 5.720 ;
      RECT 0.045 5.720 1.125 6.170 ;
      RECT 1.430 5.720 1.690 6.170 ;
      RECT 1.995 5.720 2.255 6.610 ;
      RECT 2.560 5.720 3.645 6.170 ;
      RECT -2.440 7.030 6.130 7.290 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 4.015 -0.805 ;
      RECT -0.325 -0.565 4.615 -0.365 ;
      RECT -0.325 1.505 5.055 1.705 ;
      RECT -1.365 1.945 4.015 2.145 ;
      RECT -1.805 2.385 5.495 2.585 ;
      RECT -1.805 2.975 5.495 3.175 ;
      RECT -0.325 3.415 5.055 3.615 ;
      RECT -1.365 3.855 4.015 4.055 ;
      RECT -0.925 5.925 4.015 6.125 ;
      RECT -0.325 6.365 4.615 6.565 ;
  END
END diffpair_p_w1p255_l0p185_f1_d2

END LIBRARY
