VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w0p3_l0p13_f1_d1
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w0p3_l0p13_f1_d1 2.490 1.780 ;
  SIZE 7.320 BY 7.210 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 0.505 -1.120 3.145 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.460 0.505 3.660 3.145 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 4.700 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.020 -1.050 3.220 4.700 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 1.385 -1.560 2.265 ;
        RECT 3.900 1.385 4.100 2.265 ;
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
      RECT -2.440 -1.470 -2.180 5.120 ;
      RECT 4.520 -1.470 4.780 5.120 ;
      RECT 1.295 -1.050 1.555 -0.160 ;
      RECT 0.045 -0.610 0.535 -0.160 ;
      RECT 0.785 -0.610 1.045 -0.160 ;
      RECT 1.805 -0.610 2.295 -0.160 ;
      RECT 0.045 -0.160 0.255 0.795 ;
      RECT 2.085 -0.160 2.295 1.235 ;
      RECT 0.555 0.020 0.765 0.795 ;
      RECT 1.065 0.020 1.275 1.675 ;
      RECT 1.575 0.020 1.785 1.235 ;
      RECT 1.065 1.975 1.275 3.630 ;
      RECT 1.575 2.415 1.785 3.630 ;
      RECT 2.085 2.415 2.295 3.810 ;
      RECT 0.045 2.855 0.255 3.810 ;
      RECT 0.555 2.855 0.765 3.630 ;
      RECT 0.045 3.810 0.535 4.260 ;
      RECT 0.785 3.810 1.045 4.260 ;
      RECT 1.295 3.810 1.555 4.700 ;
      RECT 1.805 3.810 2.295 4.260 ;
      RECT -2.440 5.120 4.780 5.380 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 2.665 -0.805 ;
      RECT -0.325 -0.565 3.265 -0.365 ;
      RECT -0.325 0.550 3.705 0.750 ;
      RECT -1.365 0.990 2.665 1.190 ;
      RECT -1.805 1.430 4.145 1.630 ;
      RECT -1.805 2.020 4.145 2.220 ;
      RECT -0.325 2.460 3.705 2.660 ;
      RECT -1.365 2.900 2.665 3.100 ;
      RECT -0.925 4.015 2.665 4.215 ;
      RECT -0.325 4.455 3.265 4.655 ;
  END
END diffpair_n_w0p3_l0p13_f1_d1

END LIBRARY
