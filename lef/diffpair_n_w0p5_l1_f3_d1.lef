VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w0p5_l1_f3_d1
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w0p5_l1_f3_d1 2.490 1.780 ;
  SIZE 16.320 BY 7.610 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 0.705 -1.120 3.345 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.460 0.705 12.660 3.345 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 5.100 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.020 -1.050 12.220 5.100 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 1.585 -1.560 2.465 ;
        RECT 12.900 1.585 13.100 2.465 ;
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
      RECT -2.180 -1.730 13.780 -1.470 ;
      RECT -2.440 -1.470 -2.180 5.520 ;
      RECT 13.520 -1.470 13.780 5.520 ;
      RECT 5.890 -1.050 6.830 -0.160 ;
      RECT 7.270 -1.050 8.210 -0.160 ;
      RECT 8.650 -1.050 9.590 -0.160 ;
      RECT 0.045 -0.610 1.310 -0.160 ;
      RECT 1.750 -0.610 2.690 -0.160 ;
      RECT 3.130 -0.610 4.070 -0.160 ;
      RECT 4.510 -0.610 5.450 -0.160 ;
      RECT 10.030 -0.610 11.295 -0.160 ;
      RECT 0.045 -0.160 0.255 0.995 ;
      RECT 11.085 -0.160 11.295 1.435 ;
      RECT 1.425 0.120 1.635 0.995 ;
      RECT 2.805 0.120 3.015 1.875 ;
      RECT 4.185 0.120 4.395 0.995 ;
      RECT 5.565 0.120 5.775 1.875 ;
      RECT 6.945 0.120 7.155 1.435 ;
      RECT 8.325 0.120 8.535 1.875 ;
      RECT 9.705 0.120 9.915 1.435 ;
      RECT 2.805 2.175 3.015 3.930 ;
      RECT 5.565 2.175 5.775 3.930 ;
      RECT 8.325 2.175 8.535 3.930 ;
      RECT 6.945 2.615 7.155 3.930 ;
      RECT 9.705 2.615 9.915 3.930 ;
      RECT 11.085 2.615 11.295 4.210 ;
      RECT 0.045 3.055 0.255 4.210 ;
      RECT 1.425 3.055 1.635 3.930 ;
      RECT 4.185 3.055 4.395 3.930 ;
      RECT 0.045 4.210 1.310 4.660 ;
      RECT 1.750 4.210 2.690 4.660 ;
      RECT 3.130 4.210 4.070 4.660 ;
      RECT 4.510 4.210 5.450 4.660 ;
      RECT 5.890 4.210 6.830 5.100 ;
      RECT 7.270 4.210 8.210 5.100 ;
      RECT 8.650 4.210 9.590 5.100 ;
      RECT 10.030 4.210 11.295 4.660 ;
      RECT -2.440 5.520 13.780 5.780 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 11.665 -0.805 ;
      RECT -0.325 -0.565 12.265 -0.365 ;
      RECT -0.325 0.750 12.705 0.950 ;
      RECT -1.365 1.190 11.665 1.390 ;
      RECT -1.805 1.630 13.145 1.830 ;
      RECT -1.805 2.220 13.145 2.420 ;
      RECT -0.325 2.660 12.705 2.860 ;
      RECT -1.365 3.100 11.665 3.300 ;
      RECT -0.925 4.415 11.665 4.615 ;
      RECT -0.325 4.855 12.265 5.055 ;
  END
END diffpair_n_w0p5_l1_f3_d1

END LIBRARY
