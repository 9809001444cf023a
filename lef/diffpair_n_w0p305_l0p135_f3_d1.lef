VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w0p305_l0p135_f3_d1
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w0p305_l0p135_f3_d1 2.490 1.780 ;
  SIZE 9.400 BY 7.220 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 0.510 -1.120 3.150 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.540 0.510 5.740 3.150 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 4.710 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.100 -1.050 5.300 4.710 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 1.390 -1.560 2.270 ;
        RECT 5.980 1.390 6.180 2.270 ;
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
      RECT -2.180 -1.730 6.860 -1.470 ;
      RECT -2.440 -1.470 -2.180 5.130 ;
      RECT 6.600 -1.470 6.860 5.130 ;
      RECT 2.335 -1.050 2.595 -0.160 ;
      RECT 2.850 -1.050 3.110 -0.160 ;
      RECT 3.365 -1.050 3.625 -0.160 ;
      RECT 0.045 -0.610 0.535 -0.160 ;
      RECT 0.790 -0.610 1.050 -0.160 ;
      RECT 1.305 -0.610 1.565 -0.160 ;
      RECT 1.820 -0.610 2.080 -0.160 ;
      RECT 3.880 -0.610 4.375 -0.160 ;
      RECT 0.045 -0.160 0.255 0.800 ;
      RECT 4.165 -0.160 4.375 1.240 ;
      RECT 0.560 0.025 0.770 0.800 ;
      RECT 1.075 0.025 1.285 1.680 ;
      RECT 1.590 0.025 1.800 0.800 ;
      RECT 2.105 0.025 2.315 1.680 ;
      RECT 2.620 0.025 2.830 1.240 ;
      RECT 3.135 0.025 3.345 1.680 ;
      RECT 3.650 0.025 3.860 1.240 ;
      RECT 1.075 1.980 1.285 3.640 ;
      RECT 2.105 1.980 2.315 3.640 ;
      RECT 3.135 1.980 3.345 3.640 ;
      RECT 2.620 2.420 2.830 3.640 ;
      RECT 3.650 2.420 3.860 3.640 ;
      RECT 4.165 2.420 4.375 3.820 ;
      RECT 0.045 2.860 0.255 3.820 ;
      RECT 0.560 2.860 0.770 3.640 ;
      RECT 1.590 2.860 1.800 3.640 ;
      RECT 0.045 3.820 0.535 4.270 ;
      RECT 0.790 3.820 1.050 4.270 ;
      RECT 1.305 3.820 1.565 4.270 ;
      RECT 1.820 3.820 2.080 4.270 ;
      RECT 2.335 3.820 2.595 4.710 ;
      RECT 2.850 3.820 3.110 4.710 ;
      RECT 3.365 3.820 3.625 4.710 ;
      RECT 3.880 3.820 4.375 4.270 ;
      RECT -2.440 5.130 6.860 5.390 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 4.745 -0.805 ;
      RECT -0.325 -0.565 5.345 -0.365 ;
      RECT -0.325 0.555 5.785 0.755 ;
      RECT -1.365 0.995 4.745 1.195 ;
      RECT -1.805 1.435 6.225 1.635 ;
      RECT -1.805 2.025 6.225 2.225 ;
      RECT -0.325 2.465 5.785 2.665 ;
      RECT -1.365 2.905 4.745 3.105 ;
      RECT -0.925 4.025 4.745 4.225 ;
      RECT -0.325 4.465 5.345 4.665 ;
  END
END diffpair_n_w0p305_l0p135_f3_d1

END LIBRARY
