VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w2_l0p3_f3_d1
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w2_l0p3_f3_d1 2.490 1.780 ;
  SIZE 10.720 BY 10.610 ;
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
        RECT 6.860 2.205 7.060 4.845 ;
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
        RECT 6.420 -1.050 6.620 8.100 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 3.085 -1.560 3.965 ;
        RECT 7.300 3.085 7.500 3.965 ;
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
      RECT -2.180 -1.730 8.180 -1.470 ;
      RECT -2.440 -1.470 -2.180 8.520 ;
      RECT 7.920 -1.470 8.180 8.520 ;
      RECT 3.080 -1.050 3.340 -0.160 ;
      RECT 3.760 -1.050 4.020 -0.160 ;
      RECT 4.440 -1.050 4.700 -0.160 ;
      RECT 0.045 -0.610 0.620 -0.160 ;
      RECT 1.040 -0.610 1.300 -0.160 ;
      RECT 1.720 -0.610 1.980 -0.160 ;
      RECT 2.400 -0.610 2.660 -0.160 ;
      RECT 5.120 -0.610 5.695 -0.160 ;
      RECT 0.045 -0.160 0.255 2.495 ;
      RECT 5.485 -0.160 5.695 2.935 ;
      RECT 0.725 0.020 0.935 2.495 ;
      RECT 1.405 0.020 1.615 3.375 ;
      RECT 2.085 0.020 2.295 2.495 ;
      RECT 2.765 0.020 2.975 3.375 ;
      RECT 3.445 0.020 3.655 2.935 ;
      RECT 4.125 0.020 4.335 3.375 ;
      RECT 4.805 0.020 5.015 2.935 ;
      RECT 1.405 3.675 1.615 7.030 ;
      RECT 2.765 3.675 2.975 7.030 ;
      RECT 4.125 3.675 4.335 7.030 ;
      RECT 3.445 4.115 3.655 7.030 ;
      RECT 4.805 4.115 5.015 7.030 ;
      RECT 5.485 4.115 5.695 7.210 ;
      RECT 0.045 4.555 0.255 7.210 ;
      RECT 0.725 4.555 0.935 7.030 ;
      RECT 2.085 4.555 2.295 7.030 ;
      RECT 0.045 7.210 0.620 7.660 ;
      RECT 1.040 7.210 1.300 7.660 ;
      RECT 1.720 7.210 1.980 7.660 ;
      RECT 2.400 7.210 2.660 7.660 ;
      RECT 3.080 7.210 3.340 8.100 ;
      RECT 3.760 7.210 4.020 8.100 ;
      RECT 4.440 7.210 4.700 8.100 ;
      RECT 5.120 7.210 5.695 7.660 ;
      RECT -2.440 8.520 8.180 8.780 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 6.065 -0.805 ;
      RECT -0.325 -0.565 6.665 -0.365 ;
      RECT -0.325 2.250 7.105 2.450 ;
      RECT -1.365 2.690 6.065 2.890 ;
      RECT -1.805 3.130 7.545 3.330 ;
      RECT -1.805 3.720 7.545 3.920 ;
      RECT -0.325 4.160 7.105 4.360 ;
      RECT -1.365 4.600 6.065 4.800 ;
      RECT -0.925 7.415 6.065 7.615 ;
      RECT -0.325 7.855 6.665 8.055 ;
  END
END diffpair_n_w2_l0p3_f3_d1

END LIBRARY
