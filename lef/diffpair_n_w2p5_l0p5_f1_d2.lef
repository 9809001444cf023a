VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w2p5_l0p5_f1_d2
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w2p5_l0p5_f1_d2 2.490 1.780 ;
  SIZE 10.560 BY 11.610 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 2.705 -1.120 5.345 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.700 2.705 6.900 5.345 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 9.100 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.260 -1.050 6.460 9.100 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 3.585 -1.560 4.465 ;
        RECT 7.140 3.585 7.340 4.465 ;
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
      RECT -2.180 -1.730 8.020 -1.470 ;
      RECT -2.440 -1.470 -2.180 9.520 ;
      RECT 7.760 -1.470 8.020 9.520 ;
      RECT 3.100 -1.050 3.360 -0.160 ;
      RECT 0.045 -0.610 1.600 -0.160 ;
      RECT 2.220 -0.610 2.480 -0.160 ;
      RECT 3.980 -0.610 5.535 -0.160 ;
      RECT 0.045 -0.160 1.135 0.200 ;
      RECT 4.445 -0.160 5.535 0.200 ;
      RECT 1.805 0.100 2.015 2.995 ;
      RECT 2.685 0.100 2.895 3.875 ;
      RECT 3.565 0.100 3.775 3.435 ;
      RECT 0.045 0.200 0.255 2.995 ;
      RECT 0.925 0.200 1.135 2.995 ;
      RECT 4.445 0.200 4.655 3.435 ;
      RECT 5.325 0.200 5.535 3.435 ;
      RECT 2.685 4.175 2.895 7.950 ;
      RECT 3.565 4.615 3.775 7.950 ;
      RECT 4.445 4.615 4.655 7.850 ;
      RECT 5.325 4.615 5.535 7.850 ;
      RECT 0.045 5.055 0.255 7.850 ;
      RECT 0.925 5.055 1.135 7.850 ;
      RECT 1.805 5.055 2.015 7.950 ;
      RECT 0.045 7.850 1.135 8.210 ;
      RECT 4.445 7.850 5.535 8.210 ;
      RECT 0.045 8.210 1.600 8.660 ;
      RECT 2.220 8.210 2.480 8.660 ;
      RECT 3.100 8.210 3.360 9.100 ;
      RECT 3.980 8.210 5.535 8.660 ;
      RECT -2.440 9.520 8.020 9.780 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 5.905 -0.805 ;
      RECT -0.325 -0.565 6.505 -0.365 ;
      RECT -0.325 2.750 6.945 2.950 ;
      RECT -1.365 3.190 5.905 3.390 ;
      RECT -1.805 3.630 7.385 3.830 ;
      RECT -1.805 4.220 7.385 4.420 ;
      RECT -0.325 4.660 6.945 4.860 ;
      RECT -1.365 5.100 5.905 5.300 ;
      RECT -0.925 8.415 5.905 8.615 ;
      RECT -0.325 8.855 6.505 9.055 ;
  END
END diffpair_n_w2p5_l0p5_f1_d2

END LIBRARY
