VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w0p45_l1_f5_d2
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w0p45_l1_f5_d2 2.490 1.780 ;
  SIZE 24.600 BY 7.510 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 0.655 -1.120 3.295 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.740 0.655 20.940 3.295 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 5.000 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.300 -1.050 20.500 5.000 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 1.535 -1.560 2.415 ;
        RECT 21.180 1.535 21.380 2.415 ;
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
      RECT -2.180 -1.730 22.060 -1.470 ;
      RECT -2.440 -1.470 -2.180 5.420 ;
      RECT 21.800 -1.470 22.060 5.420 ;
      RECT 10.030 -1.050 10.970 -0.160 ;
      RECT 11.410 -1.050 12.350 -0.160 ;
      RECT 12.790 -1.050 13.730 -0.160 ;
      RECT 14.170 -1.050 15.110 -0.160 ;
      RECT 15.550 -1.050 16.490 -0.160 ;
      RECT 0.045 -0.610 2.690 -0.160 ;
      RECT 3.130 -0.610 4.070 -0.160 ;
      RECT 4.510 -0.610 5.450 -0.160 ;
      RECT 5.890 -0.610 6.830 -0.160 ;
      RECT 7.270 -0.610 8.210 -0.160 ;
      RECT 8.650 -0.610 9.590 -0.160 ;
      RECT 16.930 -0.610 19.575 -0.160 ;
      RECT 0.045 -0.160 1.635 0.195 ;
      RECT 17.985 -0.160 19.575 0.195 ;
      RECT 2.805 0.095 3.015 0.945 ;
      RECT 4.185 0.095 4.395 1.825 ;
      RECT 5.565 0.095 5.775 0.945 ;
      RECT 6.945 0.095 7.155 1.825 ;
      RECT 8.325 0.095 8.535 0.945 ;
      RECT 9.705 0.095 9.915 1.825 ;
      RECT 11.085 0.095 11.295 1.385 ;
      RECT 12.465 0.095 12.675 1.825 ;
      RECT 13.845 0.095 14.055 1.385 ;
      RECT 15.225 0.095 15.435 1.825 ;
      RECT 16.605 0.095 16.815 1.385 ;
      RECT 0.045 0.195 0.255 0.945 ;
      RECT 1.425 0.195 1.635 0.945 ;
      RECT 17.985 0.195 18.195 1.385 ;
      RECT 19.365 0.195 19.575 1.385 ;
      RECT 4.185 2.125 4.395 3.855 ;
      RECT 6.945 2.125 7.155 3.855 ;
      RECT 9.705 2.125 9.915 3.855 ;
      RECT 12.465 2.125 12.675 3.855 ;
      RECT 15.225 2.125 15.435 3.855 ;
      RECT 11.085 2.565 11.295 3.855 ;
      RECT 13.845 2.565 14.055 3.855 ;
      RECT 16.605 2.565 16.815 3.855 ;
      RECT 17.985 2.565 18.195 3.755 ;
      RECT 19.365 2.565 19.575 3.755 ;
      RECT 0.045 3.005 0.255 3.755 ;
      RECT 1.425 3.005 1.635 3.755 ;
      RECT 2.805 3.005 3.015 3.855 ;
      RECT 5.565 3.005 5.775 3.855 ;
      RECT 8.325 3.005 8.535 3.855 ;
      RECT 0.045 3.755 1.635 4.110 ;
      RECT 17.985 3.755 19.575 4.110 ;
      RECT 0.045 4.110 2.690 4.560 ;
      RECT 3.130 4.110 4.070 4.560 ;
      RECT 4.510 4.110 5.450 4.560 ;
      RECT 5.890 4.110 6.830 4.560 ;
      RECT 7.270 4.110 8.210 4.560 ;
      RECT 8.650 4.110 9.590 4.560 ;
      RECT 10.030 4.110 10.970 5.000 ;
      RECT 11.410 4.110 12.350 5.000 ;
      RECT 12.790 4.110 13.730 5.000 ;
      RECT 14.170 4.110 15.110 5.000 ;
      RECT 15.550 4.110 16.490 5.000 ;
      RECT 16.930 4.110 19.575 4.560 ;
      RECT -2.440 5.420 22.060 5.680 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 19.945 -0.805 ;
      RECT -0.325 -0.565 20.545 -0.365 ;
      RECT -0.325 0.700 20.985 0.900 ;
      RECT -1.365 1.140 19.945 1.340 ;
      RECT -1.805 1.580 21.425 1.780 ;
      RECT -1.805 2.170 21.425 2.370 ;
      RECT -0.325 2.610 20.985 2.810 ;
      RECT -1.365 3.050 19.945 3.250 ;
      RECT -0.925 4.315 19.945 4.515 ;
      RECT -0.325 4.755 20.545 4.955 ;
  END
END diffpair_n_w0p45_l1_f5_d2

END LIBRARY
