VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w1p6_l0p35_f3_d3
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w1p6_l0p35_f3_d3 2.490 1.780 ;
  SIZE 14.040 BY 9.810 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 1.805 -1.120 4.445 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.180 1.805 10.380 4.445 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 7.300 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.740 -1.050 9.940 7.300 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 2.685 -1.560 3.565 ;
        RECT 10.620 2.685 10.820 3.565 ;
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
      RECT -2.180 -1.730 11.500 -1.470 ;
      RECT -2.440 -1.470 -2.180 7.720 ;
      RECT 11.240 -1.470 11.500 7.720 ;
      RECT 4.765 -1.050 5.025 -0.160 ;
      RECT 5.495 -1.050 5.755 -0.160 ;
      RECT 6.225 -1.050 6.485 -0.160 ;
      RECT 0.045 -0.610 2.105 -0.160 ;
      RECT 2.575 -0.610 2.835 -0.160 ;
      RECT 3.305 -0.610 3.565 -0.160 ;
      RECT 4.035 -0.610 4.295 -0.160 ;
      RECT 6.955 -0.610 9.015 -0.160 ;
      RECT 0.045 -0.160 1.715 0.260 ;
      RECT 7.345 -0.160 9.015 0.260 ;
      RECT 2.235 0.160 2.445 2.095 ;
      RECT 2.965 0.160 3.175 2.975 ;
      RECT 3.695 0.160 3.905 2.095 ;
      RECT 4.425 0.160 4.635 2.975 ;
      RECT 5.155 0.160 5.365 2.535 ;
      RECT 5.885 0.160 6.095 2.975 ;
      RECT 6.615 0.160 6.825 2.535 ;
      RECT 0.045 0.260 0.255 2.095 ;
      RECT 0.775 0.260 0.985 2.095 ;
      RECT 1.505 0.260 1.715 2.095 ;
      RECT 7.345 0.260 7.555 2.535 ;
      RECT 8.075 0.260 8.285 2.535 ;
      RECT 8.805 0.260 9.015 2.535 ;
      RECT 2.965 3.275 3.175 6.090 ;
      RECT 4.425 3.275 4.635 6.090 ;
      RECT 5.885 3.275 6.095 6.090 ;
      RECT 5.155 3.715 5.365 6.090 ;
      RECT 6.615 3.715 6.825 6.090 ;
      RECT 7.345 3.715 7.555 5.990 ;
      RECT 8.075 3.715 8.285 5.990 ;
      RECT 8.805 3.715 9.015 5.990 ;
      RECT 0.045 4.155 0.255 5.990 ;
      RECT 0.775 4.155 0.985 5.990 ;
      RECT 1.505 4.155 1.715 5.990 ;
      RECT 2.235 4.155 2.445 6.090 ;
      RECT 3.695 4.155 3.905 6.090 ;
      RECT 0.045 5.990 1.715 6.410 ;
      RECT 7.345 5.990 9.015 6.410 ;
      RECT 0.045 6.410 2.105 6.860 ;
      RECT 2.575 6.410 2.835 6.860 ;
      RECT 3.305 6.410 3.565 6.860 ;
      RECT 4.035 6.410 4.295 6.860 ;
      RECT 4.765 6.410 5.025 7.300 ;
      RECT 5.495 6.410 5.755 7.300 ;
      RECT 6.225 6.410 6.485 7.300 ;
      RECT 6.955 6.410 9.015 6.860 ;
      RECT -2.440 7.720 11.500 7.980 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 9.385 -0.805 ;
      RECT -0.325 -0.565 9.985 -0.365 ;
      RECT -0.325 1.850 10.425 2.050 ;
      RECT -1.365 2.290 9.385 2.490 ;
      RECT -1.805 2.730 10.865 2.930 ;
      RECT -1.805 3.320 10.865 3.520 ;
      RECT -0.325 3.760 10.425 3.960 ;
      RECT -1.365 4.200 9.385 4.400 ;
      RECT -0.925 6.615 9.385 6.815 ;
      RECT -0.325 7.055 9.985 7.255 ;
  END
END diffpair_n_w1p6_l0p35_f3_d3

END LIBRARY
