VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w3p3_l0p13_f5_d1
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w3p3_l0p13_f5_d1 2.490 1.780 ;
  SIZE 11.400 BY 13.210 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 3.505 -1.120 6.145 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.540 3.505 7.740 6.145 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 10.700 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.100 -1.050 7.300 10.700 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 4.385 -1.560 5.265 ;
        RECT 7.980 4.385 8.180 5.265 ;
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
      RECT -2.180 -1.730 8.860 -1.470 ;
      RECT -2.440 -1.470 -2.180 11.120 ;
      RECT 8.600 -1.470 8.860 11.120 ;
      RECT 3.335 -1.050 3.595 -0.160 ;
      RECT 3.845 -1.050 4.105 -0.160 ;
      RECT 4.355 -1.050 4.615 -0.160 ;
      RECT 4.865 -1.050 5.125 -0.160 ;
      RECT 5.375 -1.050 5.635 -0.160 ;
      RECT 0.045 -0.610 0.535 -0.160 ;
      RECT 0.785 -0.610 1.045 -0.160 ;
      RECT 1.295 -0.610 1.555 -0.160 ;
      RECT 1.805 -0.610 2.065 -0.160 ;
      RECT 2.315 -0.610 2.575 -0.160 ;
      RECT 2.825 -0.610 3.085 -0.160 ;
      RECT 5.885 -0.610 6.375 -0.160 ;
      RECT 0.045 -0.160 0.255 3.795 ;
      RECT 6.165 -0.160 6.375 4.235 ;
      RECT 0.555 0.160 0.765 3.795 ;
      RECT 1.065 0.160 1.275 4.675 ;
      RECT 1.575 0.160 1.785 3.795 ;
      RECT 2.085 0.160 2.295 4.675 ;
      RECT 2.595 0.160 2.805 3.795 ;
      RECT 3.105 0.160 3.315 4.675 ;
      RECT 3.615 0.160 3.825 4.235 ;
      RECT 4.125 0.160 4.335 4.675 ;
      RECT 4.635 0.160 4.845 4.235 ;
      RECT 5.145 0.160 5.355 4.675 ;
      RECT 5.655 0.160 5.865 4.235 ;
      RECT 1.065 4.975 1.275 9.490 ;
      RECT 2.085 4.975 2.295 9.490 ;
      RECT 3.105 4.975 3.315 9.490 ;
      RECT 4.125 4.975 4.335 9.490 ;
      RECT 5.145 4.975 5.355 9.490 ;
      RECT 3.615 5.415 3.825 9.490 ;
      RECT 4.635 5.415 4.845 9.490 ;
      RECT 5.655 5.415 5.865 9.490 ;
      RECT 6.165 5.415 6.375 9.810 ;
      RECT 0.045 5.855 0.255 9.810 ;
      RECT 0.555 5.855 0.765 9.490 ;
      RECT 1.575 5.855 1.785 9.490 ;
      RECT 2.595 5.855 2.805 9.490 ;
      RECT 0.045 9.810 0.535 10.260 ;
      RECT 0.785 9.810 1.045 10.260 ;
      RECT 1.295 9.810 1.555 10.260 ;
      RECT 1.805 9.810 2.065 10.260 ;
      RECT 2.315 9.810 2.575 10.260 ;
      RECT 2.825 9.810 3.085 10.260 ;
      RECT 3.335 9.810 3.595 10.700 ;
      RECT 3.845 9.810 4.105 10.700 ;
      RECT 4.355 9.810 4.615 10.700 ;
      RECT 4.865 9.810 5.125 10.700 ;
      RECT 5.375 9.810 5.635 10.700 ;
      RECT 5.885 9.810 6.375 10.260 ;
      RECT -2.440 11.120 8.860 11.380 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 6.745 -0.805 ;
      RECT -0.325 -0.565 7.345 -0.365 ;
      RECT -0.325 3.550 7.785 3.750 ;
      RECT -1.365 3.990 6.745 4.190 ;
      RECT -1.805 4.430 8.225 4.630 ;
      RECT -1.805 5.020 8.225 5.220 ;
      RECT -0.325 5.460 7.785 5.660 ;
      RECT -1.365 5.900 6.745 6.100 ;
      RECT -0.925 10.015 6.745 10.215 ;
      RECT -0.325 10.455 7.345 10.655 ;
  END
END diffpair_n_w3p3_l0p13_f5_d1

END LIBRARY
