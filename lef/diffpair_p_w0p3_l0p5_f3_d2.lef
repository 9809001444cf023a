VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w0p3_l0p5_f3_d2
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w0p3_l0p5_f3_d2 2.700 1.990 ;
  SIZE 14.500 BY 7.630 ;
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
        RECT 10.220 0.505 10.420 3.145 ;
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
        RECT 9.780 -1.050 9.980 4.700 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 1.385 -1.560 2.265 ;
        RECT 10.660 1.385 10.860 2.265 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -2.440 -1.730 -2.180 -1.470 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -2.180 -1.730 11.540 -1.470 ;
      RECT -2.440 -1.470 -2.180 5.120 ;
      RECT 11.280 -1.470 11.540 5.120 ;
      RECT 4.860 -1.050 5.120 -0.160 ;
      RECT 5.740 -1.050 6.000 -0.160 ;
      RECT 6.620 -1.050 6.880 -0.160 ;
      RECT 0.045 -0.610 1.600 -0.160 ;
      RECT 2.220 -0.610 2.480 -0.160 ;
      RECT 3.100 -0.610 3.360 -0.160 ;
      RECT 3.980 -0.610 4.240 -0.160 ;
      RECT 7.500 -0.610 9.055 -0.160 ;
      RECT 0.045 -0.160 1.135 0.120 ;
      RECT 7.965 -0.160 9.055 0.120 ;
      RECT 1.805 0.020 2.015 0.795 ;
      RECT 2.685 0.020 2.895 1.675 ;
      RECT 3.565 0.020 3.775 0.795 ;
      RECT 4.445 0.020 4.655 1.675 ;
      RECT 5.325 0.020 5.535 1.235 ;
      RECT 6.205 0.020 6.415 1.675 ;
      RECT 7.085 0.020 7.295 1.235 ;
      RECT 0.045 0.120 0.255 0.795 ;
      RECT 0.925 0.120 1.135 0.795 ;
      RECT 7.965 0.120 8.175 1.235 ;
      RECT 8.845 0.120 9.055 1.235 ;
      RECT 2.685 1.975 2.895 3.630 ;
      RECT 4.445 1.975 4.655 3.630 ;
      RECT 6.205 1.975 6.415 3.630 ;
      RECT 5.325 2.415 5.535 3.630 ;
      RECT 7.085 2.415 7.295 3.630 ;
      RECT 7.965 2.415 8.175 3.530 ;
      RECT 8.845 2.415 9.055 3.530 ;
      RECT 0.045 2.855 0.255 3.530 ;
      RECT 0.925 2.855 1.135 3.530 ;
      RECT 1.805 2.855 2.015 3.630 ;
      RECT 3.565 2.855 3.775 3.630 ;
      RECT 0.045 3.530 1.135 3.810 ;
      RECT 7.965 3.530 9.055 3.810 ;
      RECT 0.045 3.810 1.600 4.260 ;
      RECT 2.220 3.810 2.480 4.260 ;
      RECT 3.100 3.810 3.360 4.260 ;
      RECT 3.980 3.810 4.240 4.260 ;
      RECT 4.860 3.810 5.120 4.700 ;
      RECT 5.740 3.810 6.000 4.700 ;
      RECT 6.620 3.810 6.880 4.700 ;
      RECT 7.500 3.810 9.055 4.260 ;
      RECT -2.440 5.120 11.540 5.380 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 9.425 -0.805 ;
      RECT -0.325 -0.565 10.025 -0.365 ;
      RECT -0.325 0.550 10.465 0.750 ;
      RECT -1.365 0.990 9.425 1.190 ;
      RECT -1.805 1.430 10.905 1.630 ;
      RECT -1.805 2.020 10.905 2.220 ;
      RECT -0.325 2.460 10.465 2.660 ;
      RECT -1.365 2.900 9.425 3.100 ;
      RECT -0.925 4.015 9.425 4.215 ;
      RECT -0.325 4.455 10.025 4.655 ;
  END
END diffpair_p_w0p3_l0p5_f3_d2

END LIBRARY
