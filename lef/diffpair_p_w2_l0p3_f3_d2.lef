VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w2_l0p3_f3_d2
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w2_l0p3_f3_d2 2.700 1.990 ;
  SIZE 12.500 BY 11.030 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 2.205 -1.120 4.845 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.220 2.205 8.420 4.845 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 8.100 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.780 -1.050 7.980 8.100 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 3.085 -1.560 3.965 ;
        RECT 8.660 3.085 8.860 3.965 ;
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
      RECT -2.440 -1.470 -2.180 8.520 ;
      RECT 9.280 -1.470 9.540 8.520 ;
      RECT 3.760 -1.050 4.020 -0.160 ;
      RECT 4.440 -1.050 4.700 -0.160 ;
      RECT 5.120 -1.050 5.380 -0.160 ;
      RECT 0.045 -0.610 1.300 -0.160 ;
      RECT 1.720 -0.610 1.980 -0.160 ;
      RECT 2.400 -0.610 2.660 -0.160 ;
      RECT 3.080 -0.610 3.340 -0.160 ;
      RECT 5.800 -0.610 7.055 -0.160 ;
      RECT 0.045 -0.160 0.935 0.120 ;
      RECT 6.165 -0.160 7.055 0.120 ;
      RECT 1.405 0.020 1.615 2.495 ;
      RECT 2.085 0.020 2.295 3.375 ;
      RECT 2.765 0.020 2.975 2.495 ;
      RECT 3.445 0.020 3.655 3.375 ;
      RECT 4.125 0.020 4.335 2.935 ;
      RECT 4.805 0.020 5.015 3.375 ;
      RECT 5.485 0.020 5.695 2.935 ;
      RECT 0.045 0.120 0.255 2.495 ;
      RECT 0.725 0.120 0.935 2.495 ;
      RECT 6.165 0.120 6.375 2.935 ;
      RECT 6.845 0.120 7.055 2.935 ;
      RECT 2.085 3.675 2.295 7.030 ;
      RECT 3.445 3.675 3.655 7.030 ;
      RECT 4.805 3.675 5.015 7.030 ;
      RECT 4.125 4.115 4.335 7.030 ;
      RECT 5.485 4.115 5.695 7.030 ;
      RECT 6.165 4.115 6.375 6.930 ;
      RECT 6.845 4.115 7.055 6.930 ;
      RECT 0.045 4.555 0.255 6.930 ;
      RECT 0.725 4.555 0.935 6.930 ;
      RECT 1.405 4.555 1.615 7.030 ;
      RECT 2.765 4.555 2.975 7.030 ;
      RECT 0.045 6.930 0.935 7.210 ;
      RECT 6.165 6.930 7.055 7.210 ;
      RECT 0.045 7.210 1.300 7.660 ;
      RECT 1.720 7.210 1.980 7.660 ;
      RECT 2.400 7.210 2.660 7.660 ;
      RECT 3.080 7.210 3.340 7.660 ;
      RECT 3.760 7.210 4.020 8.100 ;
      RECT 4.440 7.210 4.700 8.100 ;
      RECT 5.120 7.210 5.380 8.100 ;
      RECT 5.800 7.210 7.055 7.660 ;
      RECT -2.440 8.520 9.540 8.780 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 7.425 -0.805 ;
      RECT -0.325 -0.565 8.025 -0.365 ;
      RECT -0.325 2.250 8.465 2.450 ;
      RECT -1.365 2.690 7.425 2.890 ;
      RECT -1.805 3.130 8.905 3.330 ;
      RECT -1.805 3.720 8.905 3.920 ;
      RECT -0.325 4.160 8.465 4.360 ;
      RECT -1.365 4.600 7.425 4.800 ;
      RECT -0.925 7.415 7.425 7.615 ;
      RECT -0.325 7.855 8.025 8.055 ;
  END
END diffpair_p_w2_l0p3_f3_d2

END LIBRARY
