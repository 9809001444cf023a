VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w1p2_l0p15_f5_d1
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w1p2_l0p15_f5_d1 2.700 1.990 ;
  SIZE 12.060 BY 9.430 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 1.405 -1.120 4.045 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.780 1.405 7.980 4.045 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 6.500 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.340 -1.050 7.540 6.500 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 2.285 -1.560 3.165 ;
        RECT 8.220 2.285 8.420 3.165 ;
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
      RECT -2.180 -1.730 9.100 -1.470 ;
      RECT -2.440 -1.470 -2.180 6.920 ;
      RECT 8.840 -1.470 9.100 6.920 ;
      RECT 3.465 -1.050 3.725 -0.160 ;
      RECT 3.995 -1.050 4.255 -0.160 ;
      RECT 4.525 -1.050 4.785 -0.160 ;
      RECT 5.055 -1.050 5.315 -0.160 ;
      RECT 5.585 -1.050 5.845 -0.160 ;
      RECT 0.045 -0.610 0.545 -0.160 ;
      RECT 0.815 -0.610 1.075 -0.160 ;
      RECT 1.345 -0.610 1.605 -0.160 ;
      RECT 1.875 -0.610 2.135 -0.160 ;
      RECT 2.405 -0.610 2.665 -0.160 ;
      RECT 2.935 -0.610 3.195 -0.160 ;
      RECT 6.115 -0.610 6.615 -0.160 ;
      RECT 0.045 -0.160 0.255 1.695 ;
      RECT 6.405 -0.160 6.615 2.135 ;
      RECT 0.575 0.130 0.785 1.695 ;
      RECT 1.105 0.130 1.315 2.575 ;
      RECT 1.635 0.130 1.845 1.695 ;
      RECT 2.165 0.130 2.375 2.575 ;
      RECT 2.695 0.130 2.905 1.695 ;
      RECT 3.225 0.130 3.435 2.575 ;
      RECT 3.755 0.130 3.965 2.135 ;
      RECT 4.285 0.130 4.495 2.575 ;
      RECT 4.815 0.130 5.025 2.135 ;
      RECT 5.345 0.130 5.555 2.575 ;
      RECT 5.875 0.130 6.085 2.135 ;
      RECT 1.105 2.875 1.315 5.320 ;
      RECT 2.165 2.875 2.375 5.320 ;
      RECT 3.225 2.875 3.435 5.320 ;
      RECT 4.285 2.875 4.495 5.320 ;
      RECT 5.345 2.875 5.555 5.320 ;
      RECT 3.755 3.315 3.965 5.320 ;
      RECT 4.815 3.315 5.025 5.320 ;
      RECT 5.875 3.315 6.085 5.320 ;
      RECT 6.405 3.315 6.615 5.610 ;
      RECT 0.045 3.755 0.255 5.610 ;
      RECT 0.575 3.755 0.785 5.320 ;
      RECT 1.635 3.755 1.845 5.320 ;
      RECT 2.695 3.755 2.905 5.320 ;
      RECT 0.045 5.610 0.545 6.060 ;
      RECT 0.815 5.610 1.075 6.060 ;
      RECT 1.345 5.610 1.605 6.060 ;
      RECT 1.875 5.610 2.135 6.060 ;
      RECT 2.405 5.610 2.665 6.060 ;
      RECT 2.935 5.610 3.195 6.060 ;
      RECT 3.465 5.610 3.725 6.500 ;
      RECT 3.995 5.610 4.255 6.500 ;
      RECT 4.525 5.610 4.785 6.500 ;
      RECT 5.055 5.610 5.315 6.500 ;
      RECT 5.585 5.610 5.845 6.500 ;
      RECT 6.115 5.610 6.615 6.060 ;
      RECT -2.440 6.920 9.100 7.180 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 6.985 -0.805 ;
      RECT -0.325 -0.565 7.585 -0.365 ;
      RECT -0.325 1.450 8.025 1.650 ;
      RECT -1.365 1.890 6.985 2.090 ;
      RECT -1.805 2.330 8.465 2.530 ;
      RECT -1.805 2.920 8.465 3.120 ;
      RECT -0.325 3.360 8.025 3.560 ;
      RECT -1.365 3.800 6.985 4.000 ;
      RECT -0.925 5.815 6.985 6.015 ;
      RECT -0.325 6.255 7.585 6.455 ;
  END
END diffpair_p_w1p2_l0p15_f5_d1

END LIBRARY
