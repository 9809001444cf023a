VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w0p3_l10_f1_d1
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w0p3_l10_f1_d1 2.490 1.780 ;
  SIZE 46.800 BY 7.210 ;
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
        RECT 42.940 0.505 43.140 3.145 ;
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
        RECT 42.500 -1.050 42.700 4.700 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 1.385 -1.560 2.265 ;
        RECT 43.380 1.385 43.580 2.265 ;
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
      RECT -2.180 -1.730 44.260 -1.470 ;
      RECT -2.440 -1.470 -2.180 5.120 ;
      RECT 44.000 -1.470 44.260 5.120 ;
      RECT 21.210 -1.050 30.990 -0.160 ;
      RECT 0.045 -0.610 10.230 -0.160 ;
      RECT 10.830 -0.610 20.610 -0.160 ;
      RECT 31.590 -0.610 41.775 -0.160 ;
      RECT 0.045 -0.160 0.255 0.795 ;
      RECT 41.565 -0.160 41.775 1.235 ;
      RECT 10.425 0.020 10.635 0.795 ;
      RECT 20.805 0.020 21.015 1.675 ;
      RECT 31.185 0.020 31.395 1.235 ;
      RECT 20.805 1.975 21.015 3.630 ;
      RECT 31.185 2.415 31.395 3.630 ;
      RECT 41.565 2.415 41.775 3.810 ;
      RECT 0.045 2.855 0.255 3.810 ;
      RECT 10.425 2.855 10.635 3.630 ;
      RECT 0.045 3.810 10.230 4.260 ;
      RECT 10.830 3.810 20.610 4.260 ;
      RECT 21.210 3.810 30.990 4.700 ;
      RECT 31.590 3.810 41.775 4.260 ;
      RECT -2.440 5.120 44.260 5.380 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 42.145 -0.805 ;
      RECT -0.325 -0.565 42.745 -0.365 ;
      RECT -0.325 0.550 43.185 0.750 ;
      RECT -1.365 0.990 42.145 1.190 ;
      RECT -1.805 1.430 43.625 1.630 ;
      RECT -1.805 2.020 43.625 2.220 ;
      RECT -0.325 2.460 43.185 2.660 ;
      RECT -1.365 2.900 42.145 3.100 ;
      RECT -0.925 4.015 42.145 4.215 ;
      RECT -0.325 4.455 42.745 4.655 ;
  END
END diffpair_n_w0p3_l10_f1_d1

END LIBRARY
