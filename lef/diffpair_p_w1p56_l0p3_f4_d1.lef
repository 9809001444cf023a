VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w1p56_l0p3_f4_d1
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w1p56_l0p3_f4_d1 2.700 1.990 ;
  SIZE 12.500 BY 10.150 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 1.765 -1.120 4.405 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.220 1.765 8.420 4.405 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 7.220 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.780 -1.050 7.980 7.220 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 2.645 -1.560 3.525 ;
        RECT 8.660 2.645 8.860 3.525 ;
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
      RECT -2.180 -1.730 9.540 -1.470 ;
      RECT -2.440 -1.470 -2.180 7.640 ;
      RECT 9.280 -1.470 9.540 7.640 ;
      RECT 3.760 -1.050 4.020 -0.160 ;
      RECT 4.440 -1.050 4.700 -0.160 ;
      RECT 5.120 -1.050 5.380 -0.160 ;
      RECT 5.800 -1.050 6.060 -0.160 ;
      RECT 0.045 -0.610 0.620 -0.160 ;
      RECT 1.040 -0.610 1.300 -0.160 ;
      RECT 1.720 -0.610 1.980 -0.160 ;
      RECT 2.400 -0.610 2.660 -0.160 ;
      RECT 3.080 -0.610 3.340 -0.160 ;
      RECT 6.480 -0.610 7.055 -0.160 ;
      RECT 0.045 -0.160 0.255 2.935 ;
      RECT 6.845 -0.160 7.055 2.935 ;
      RECT 0.725 0.140 0.935 2.935 ;
      RECT 1.405 0.140 1.615 2.055 ;
      RECT 2.085 0.140 2.295 2.935 ;
      RECT 2.765 0.140 2.975 2.055 ;
      RECT 3.445 0.140 3.655 2.935 ;
      RECT 4.125 0.140 4.335 2.495 ;
      RECT 4.805 0.140 5.015 2.935 ;
      RECT 5.485 0.140 5.695 2.495 ;
      RECT 6.165 0.140 6.375 2.935 ;
      RECT 0.045 3.235 0.255 6.330 ;
      RECT 0.725 3.235 0.935 6.030 ;
      RECT 2.085 3.235 2.295 6.030 ;
      RECT 3.445 3.235 3.655 6.030 ;
      RECT 4.805 3.235 5.015 6.030 ;
      RECT 6.165 3.235 6.375 6.030 ;
      RECT 6.845 3.235 7.055 6.330 ;
      RECT 4.125 3.675 4.335 6.030 ;
      RECT 5.485 3.675 5.695 6.030 ;
      RECT 1.405 4.115 1.615 6.030 ;
      RECT 2.765 4.115 2.975 6.030 ;
      RECT 0.045 6.330 0.620 6.780 ;
      RECT 1.040 6.330 1.300 6.780 ;
      RECT 1.720 6.330 1.980 6.780 ;
      RECT 2.400 6.330 2.660 6.780 ;
      RECT 3.080 6.330 3.340 6.780 ;
      RECT 3.760 6.330 4.020 7.220 ;
      RECT 4.440 6.330 4.700 7.220 ;
      RECT 5.120 6.330 5.380 7.220 ;
      RECT 5.800 6.330 6.060 7.220 ;
      RECT 6.480 6.330 7.055 6.780 ;
      RECT -2.440 7.640 9.540 7.900 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 7.425 -0.805 ;
      RECT -0.325 -0.565 8.025 -0.365 ;
      RECT -0.325 1.810 8.465 2.010 ;
      RECT -1.365 2.250 7.425 2.450 ;
      RECT -1.805 2.690 8.905 2.890 ;
      RECT -1.805 3.280 8.905 3.480 ;
      RECT -0.325 3.720 8.465 3.920 ;
      RECT -1.365 4.160 7.425 4.360 ;
      RECT -0.925 6.535 7.425 6.735 ;
      RECT -0.325 6.975 8.025 7.175 ;
  END
END diffpair_p_w1p56_l0p3_f4_d1

END LIBRARY
