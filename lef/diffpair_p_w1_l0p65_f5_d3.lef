VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w1_l0p65_f5_d3
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w1_l0p65_f5_d3 2.700 1.990 ;
  SIZE 22.180 BY 9.030 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 1.205 -1.120 3.845 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.900 1.205 18.100 3.845 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 6.100 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.460 -1.050 17.660 6.100 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 2.085 -1.560 2.965 ;
        RECT 18.340 2.085 18.540 2.965 ;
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
      RECT -2.180 -1.730 19.220 -1.470 ;
      RECT -2.440 -1.470 -2.180 6.520 ;
      RECT 18.960 -1.470 19.220 6.520 ;
      RECT 8.605 -1.050 9.205 -0.160 ;
      RECT 9.635 -1.050 10.235 -0.160 ;
      RECT 10.665 -1.050 11.265 -0.160 ;
      RECT 11.695 -1.050 12.295 -0.160 ;
      RECT 12.725 -1.050 13.325 -0.160 ;
      RECT 0.045 -0.610 3.025 -0.160 ;
      RECT 3.455 -0.610 4.055 -0.160 ;
      RECT 4.485 -0.610 5.085 -0.160 ;
      RECT 5.515 -0.610 6.115 -0.160 ;
      RECT 6.545 -0.610 7.145 -0.160 ;
      RECT 7.575 -0.610 8.175 -0.160 ;
      RECT 13.755 -0.610 16.735 -0.160 ;
      RECT 0.045 -0.160 2.315 0.130 ;
      RECT 14.465 -0.160 16.735 0.130 ;
      RECT 3.135 0.030 3.345 1.495 ;
      RECT 4.165 0.030 4.375 2.375 ;
      RECT 5.195 0.030 5.405 1.495 ;
      RECT 6.225 0.030 6.435 2.375 ;
      RECT 7.255 0.030 7.465 1.495 ;
      RECT 8.285 0.030 8.495 2.375 ;
      RECT 9.315 0.030 9.525 1.935 ;
      RECT 10.345 0.030 10.555 2.375 ;
      RECT 11.375 0.030 11.585 1.935 ;
      RECT 12.405 0.030 12.615 2.375 ;
      RECT 13.435 0.030 13.645 1.935 ;
      RECT 0.045 0.130 0.255 1.495 ;
      RECT 1.075 0.130 1.285 1.495 ;
      RECT 2.105 0.130 2.315 1.495 ;
      RECT 14.465 0.130 14.675 1.935 ;
      RECT 15.495 0.130 15.705 1.935 ;
      RECT 16.525 0.130 16.735 1.935 ;
      RECT 4.165 2.675 4.375 5.020 ;
      RECT 6.225 2.675 6.435 5.020 ;
      RECT 8.285 2.675 8.495 5.020 ;
      RECT 10.345 2.675 10.555 5.020 ;
      RECT 12.405 2.675 12.615 5.020 ;
      RECT 9.315 3.115 9.525 5.020 ;
      RECT 11.375 3.115 11.585 5.020 ;
      RECT 13.435 3.115 13.645 5.020 ;
      RECT 14.465 3.115 14.675 4.920 ;
      RECT 15.495 3.115 15.705 4.920 ;
      RECT 16.525 3.115 16.735 4.920 ;
      RECT 0.045 3.555 0.255 4.920 ;
      RECT 1.075 3.555 1.285 4.920 ;
      RECT 2.105 3.555 2.315 4.920 ;
      RECT 3.135 3.555 3.345 5.020 ;
      RECT 5.195 3.555 5.405 5.020 ;
      RECT 7.255 3.555 7.465 5.020 ;
      RECT 0.045 4.920 2.315 5.210 ;
      RECT 14.465 4.920 16.735 5.210 ;
      RECT 0.045 5.210 3.025 5.660 ;
      RECT 3.455 5.210 4.055 5.660 ;
      RECT 4.485 5.210 5.085 5.660 ;
      RECT 5.515 5.210 6.115 5.660 ;
      RECT 6.545 5.210 7.145 5.660 ;
      RECT 7.575 5.210 8.175 5.660 ;
      RECT 8.605 5.210 9.205 6.100 ;
      RECT 9.635 5.210 10.235 6.100 ;
      RECT 10.665 5.210 11.265 6.100 ;
      RECT 11.695 5.210 12.295 6.100 ;
      RECT 12.725 5.210 13.325 6.100 ;
      RECT 13.755 5.210 16.735 5.660 ;
      RECT -2.440 6.520 19.220 6.780 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 17.105 -0.805 ;
      RECT -0.325 -0.565 17.705 -0.365 ;
      RECT -0.325 1.250 18.145 1.450 ;
      RECT -1.365 1.690 17.105 1.890 ;
      RECT -1.805 2.130 18.585 2.330 ;
      RECT -1.805 2.720 18.585 2.920 ;
      RECT -0.325 3.160 18.145 3.360 ;
      RECT -1.365 3.600 17.105 3.800 ;
      RECT -0.925 5.415 17.105 5.615 ;
      RECT -0.325 5.855 17.705 6.055 ;
  END
END diffpair_p_w1_l0p65_f5_d3

END LIBRARY
