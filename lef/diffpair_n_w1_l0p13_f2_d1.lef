VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w1_l0p13_f2_d1
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w1_l0p13_f2_d1 2.490 1.780 ;
  SIZE 8.340 BY 8.610 ;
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
        RECT 4.480 1.205 4.680 3.845 ;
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
        RECT 4.040 -1.050 4.240 6.100 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 2.085 -1.560 2.965 ;
        RECT 4.920 2.085 5.120 2.965 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -2.440 -1.730 -2.180 -1.470 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -2.180 -1.730 5.800 -1.470 ;
      RECT -2.440 -1.470 -2.180 6.520 ;
      RECT 5.540 -1.470 5.800 6.520 ;
      RECT 1.805 -1.050 2.065 -0.160 ;
      RECT 2.315 -1.050 2.575 -0.160 ;
      RECT 0.045 -0.610 0.535 -0.160 ;
      RECT 0.785 -0.610 1.045 -0.160 ;
      RECT 1.295 -0.610 1.555 -0.160 ;
      RECT 2.825 -0.610 3.315 -0.160 ;
      RECT 0.045 -0.160 0.255 2.375 ;
      RECT 3.105 -0.160 3.315 2.375 ;
      RECT 0.555 0.030 0.765 2.375 ;
      RECT 1.065 0.030 1.275 1.495 ;
      RECT 1.575 0.030 1.785 2.375 ;
      RECT 2.085 0.030 2.295 1.935 ;
      RECT 2.595 0.030 2.805 2.375 ;
      RECT 0.045 2.675 0.255 5.210 ;
      RECT 0.555 2.675 0.765 5.020 ;
      RECT 1.575 2.675 1.785 5.020 ;
      RECT 2.595 2.675 2.805 5.020 ;
      RECT 3.105 2.675 3.315 5.210 ;
      RECT 2.085 3.115 2.295 5.020 ;
      RECT 1.065 3.555 1.275 5.020 ;
      RECT 0.045 5.210 0.535 5.660 ;
      RECT 0.785 5.210 1.045 5.660 ;
      RECT 1.295 5.210 1.555 5.660 ;
      RECT 1.805 5.210 2.065 6.100 ;
      RECT 2.315 5.210 2.575 6.100 ;
      RECT 2.825 5.210 3.315 5.660 ;
      RECT -2.440 6.520 5.800 6.780 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 3.685 -0.805 ;
      RECT -0.325 -0.565 4.285 -0.365 ;
      RECT -0.325 1.250 4.725 1.450 ;
      RECT -1.365 1.690 3.685 1.890 ;
      RECT -1.805 2.130 5.165 2.330 ;
      RECT -1.805 2.720 5.165 2.920 ;
      RECT -0.325 3.160 4.725 3.360 ;
      RECT -1.365 3.600 3.685 3.800 ;
      RECT -0.925 5.415 3.685 5.615 ;
      RECT -0.325 5.855 4.285 6.055 ;
  END
END diffpair_n_w1_l0p13_f2_d1

END LIBRARY
