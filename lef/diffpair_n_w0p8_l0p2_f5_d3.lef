VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w0p8_l0p2_f5_d3
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w0p8_l0p2_f5_d3 2.490 1.780 ;
  SIZE 14.560 BY 8.210 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 1.005 -1.120 3.645 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.700 1.005 10.900 3.645 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 5.700 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.260 -1.050 10.460 5.700 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 1.885 -1.560 2.765 ;
        RECT 11.140 1.885 11.340 2.765 ;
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
      RECT -2.180 -1.730 12.020 -1.470 ;
      RECT -2.440 -1.470 -2.180 6.120 ;
      RECT 11.760 -1.470 12.020 6.120 ;
      RECT 4.950 -1.050 5.210 -0.160 ;
      RECT 5.530 -1.050 5.790 -0.160 ;
      RECT 6.110 -1.050 6.370 -0.160 ;
      RECT 6.690 -1.050 6.950 -0.160 ;
      RECT 7.270 -1.050 7.530 -0.160 ;
      RECT 0.045 -0.610 1.730 -0.160 ;
      RECT 2.050 -0.610 2.310 -0.160 ;
      RECT 2.630 -0.610 2.890 -0.160 ;
      RECT 3.210 -0.610 3.470 -0.160 ;
      RECT 3.790 -0.610 4.050 -0.160 ;
      RECT 4.370 -0.610 4.630 -0.160 ;
      RECT 7.850 -0.610 9.535 -0.160 ;
      RECT 0.045 -0.160 1.415 0.200 ;
      RECT 8.165 -0.160 9.535 0.200 ;
      RECT 1.785 0.100 1.995 1.295 ;
      RECT 2.365 0.100 2.575 2.175 ;
      RECT 2.945 0.100 3.155 1.295 ;
      RECT 3.525 0.100 3.735 2.175 ;
      RECT 4.105 0.100 4.315 1.295 ;
      RECT 4.685 0.100 4.895 2.175 ;
      RECT 5.265 0.100 5.475 1.735 ;
      RECT 5.845 0.100 6.055 2.175 ;
      RECT 6.425 0.100 6.635 1.735 ;
      RECT 7.005 0.100 7.215 2.175 ;
      RECT 7.585 0.100 7.795 1.735 ;
      RECT 0.045 0.200 0.255 1.295 ;
      RECT 0.625 0.200 0.835 1.295 ;
      RECT 1.205 0.200 1.415 1.295 ;
      RECT 8.165 0.200 8.375 1.735 ;
      RECT 8.745 0.200 8.955 1.735 ;
      RECT 9.325 0.200 9.535 1.735 ;
      RECT 2.365 2.475 2.575 4.550 ;
      RECT 3.525 2.475 3.735 4.550 ;
      RECT 4.685 2.475 4.895 4.550 ;
      RECT 5.845 2.475 6.055 4.550 ;
      RECT 7.005 2.475 7.215 4.550 ;
      RECT 5.265 2.915 5.475 4.550 ;
      RECT 6.425 2.915 6.635 4.550 ;
      RECT 7.585 2.915 7.795 4.550 ;
      RECT 8.165 2.915 8.375 4.450 ;
      RECT 8.745 2.915 8.955 4.450 ;
      RECT 9.325 2.915 9.535 4.450 ;
      RECT 0.045 3.355 0.255 4.450 ;
      RECT 0.625 3.355 0.835 4.450 ;
      RECT 1.205 3.355 1.415 4.450 ;
      RECT 1.785 3.355 1.995 4.550 ;
      RECT 2.945 3.355 3.155 4.550 ;
      RECT 4.105 3.355 4.315 4.550 ;
      RECT 0.045 4.450 1.415 4.810 ;
      RECT 8.165 4.450 9.535 4.810 ;
      RECT 0.045 4.810 1.730 5.260 ;
      RECT 2.050 4.810 2.310 5.260 ;
      RECT 2.630 4.810 2.890 5.260 ;
      RECT 3.210 4.810 3.470 5.260 ;
      RECT 3.790 4.810 4.050 5.260 ;
      RECT 4.370 4.810 4.630 5.260 ;
      RECT 4.950 4.810 5.210 5.700 ;
      RECT 5.530 4.810 5.790 5.700 ;
      RECT 6.110 4.810 6.370 5.700 ;
      RECT 6.690 4.810 6.950 5.700 ;
      RECT 7.270 4.810 7.530 5.700 ;
      RECT 7.850 4.810 9.535 5.260 ;
      RECT -2.440 6.120 12.020 6.380 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 9.905 -0.805 ;
      RECT -0.325 -0.565 10.505 -0.365 ;
      RECT -0.325 1.050 10.945 1.250 ;
      RECT -1.365 1.490 9.905 1.690 ;
      RECT -1.805 1.930 11.385 2.130 ;
      RECT -1.805 2.520 11.385 2.720 ;
      RECT -0.325 2.960 10.945 3.160 ;
      RECT -1.365 3.400 9.905 3.600 ;
      RECT -0.925 5.015 9.905 5.215 ;
      RECT -0.325 5.455 10.505 5.655 ;
  END
END diffpair_n_w0p8_l0p2_f5_d3

END LIBRARY
