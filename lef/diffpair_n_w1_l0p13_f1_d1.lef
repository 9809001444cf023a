VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w1_l0p13_f1_d1
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w1_l0p13_f1_d1 2.490 1.780 ;
  SIZE 7.320 BY 8.610 ;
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
        RECT 3.460 1.205 3.660 3.845 ;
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
        RECT 3.020 -1.050 3.220 6.100 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 2.085 -1.560 2.965 ;
        RECT 3.900 2.085 4.100 2.965 ;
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
      RECT -2.180 -1.730 4.780 -1.470 ;
      RECT -2.440 -1.470 -2.180 6.520 ;
      RECT 4.520 -1.470 4.780 6.520 ;
      RECT 1.295 -1.050 1.555 -0.160 ;
      RECT 0.045 -0.610 0.535 -0.160 ;
      RECT 0.785 -0.610 1.045 -0.160 ;
      RECT 1.805 -0.610 2.295 -0.160 ;
      RECT 0.045 -0.160 0.255 1.495 ;
      RECT 2.085 -0.160 2.295 1.935 ;
      RECT 0.555 0.030 0.765 1.495 ;
      RECT 1.065 0.030 1.275 2.375 ;
      RECT 1.575 0.030 1.785 1.935 ;
      RECT 1.065 2.675 1.275 5.020 ;
      RECT 1.575 3.115 1.785 5.020 ;
      RECT 2.085 3.115 2.295 5.210 ;
      RECT 0.045 3.555 0.255 5.210 ;
      RECT 0.555 3.555 0.765 5.020 ;
      RECT 0.045 5.210 0.535 5.660 ;
      RECT 0.785 5.210 1.045 5.660 ;
      RECT 1.295 5.210 1.555 6.100 ;
      RECT 1.805 5.210 2.295 5.660 ;
      RECT -2.440 6.520 4.780 6.780 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 2.665 -0.805 ;
      RECT -0.325 -0.565 3.265 -0.365 ;
      RECT -0.325 1.250 3.705 1.450 ;
      RECT -1.365 1.690 2.665 1.890 ;
      RECT -1.805 2.130 4.145 2.330 ;
      RECT -1.805 2.720 4.145 2.920 ;
      RECT -0.325 3.160 3.705 3.360 ;
      RECT -1.365 3.600 2.665 3.800 ;
      RECT -0.925 5.415 2.665 5.615 ;
      RECT -0.325 5.855 3.265 6.055 ;
  END
END diffpair_n_w1_l0p13_f1_d1

END LIBRARY
