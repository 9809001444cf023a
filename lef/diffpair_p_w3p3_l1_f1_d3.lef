VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w3p3_l1_f1_d3
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w3p3_l1_f1_d3 2.700 1.990 ;
  SIZE 16.740 BY 13.630 ;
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
        RECT 12.460 3.505 12.660 6.145 ;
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
        RECT 12.020 -1.050 12.220 10.700 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 4.385 -1.560 5.265 ;
        RECT 12.900 4.385 13.100 5.265 ;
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
      RECT -2.180 -1.730 13.780 -1.470 ;
      RECT -2.440 -1.470 -2.180 11.120 ;
      RECT 13.520 -1.470 13.780 11.120 ;
      RECT 5.890 -1.050 6.830 -0.160 ;
      RECT 0.045 -0.610 4.070 -0.160 ;
      RECT 4.510 -0.610 5.450 -0.160 ;
      RECT 7.270 -0.610 11.295 -0.160 ;
      RECT 0.045 -0.160 3.015 0.260 ;
      RECT 8.325 -0.160 11.295 0.260 ;
      RECT 4.185 0.160 4.395 3.795 ;
      RECT 5.565 0.160 5.775 4.675 ;
      RECT 6.945 0.160 7.155 4.235 ;
      RECT 0.045 0.260 0.255 3.795 ;
      RECT 1.425 0.260 1.635 3.795 ;
      RECT 2.805 0.260 3.015 3.795 ;
      RECT 8.325 0.260 8.535 4.235 ;
      RECT 9.705 0.260 9.915 4.235 ;
      RECT 11.085 0.260 11.295 4.235 ;
      RECT 5.565 4.975 5.775 9.490 ;
      RECT 6.945 5.415 7.155 9.490 ;
      RECT 8.325 5.415 8.535 9.390 ;
      RECT 9.705 5.415 9.915 9.390 ;
      RECT 11.085 5.415 11.295 9.390 ;
      RECT 0.045 5.855 0.255 9.390 ;
      RECT 1.425 5.855 1.635 9.390 ;
      RECT 2.805 5.855 3.015 9.390 ;
      RECT 4.185 5.855 4.395 9.490 ;
      RECT 0.045 9.390 3.015 9.810 ;
      RECT 8.325 9.390 11.295 9.810 ;
      RECT 0.045 9.810 4.070 10.260 ;
      RECT 4.510 9.810 5.450 10.260 ;
      RECT 5.890 9.810 6.830 10.700 ;
      RECT 7.270 9.810 11.295 10.260 ;
      RECT -2.440 11.120 13.780 11.380 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 11.665 -0.805 ;
      RECT -0.325 -0.565 12.265 -0.365 ;
      RECT -0.325 3.550 12.705 3.750 ;
      RECT -1.365 3.990 11.665 4.190 ;
      RECT -1.805 4.430 13.145 4.630 ;
      RECT -1.805 5.020 13.145 5.220 ;
      RECT -0.325 5.460 12.705 5.660 ;
      RECT -1.365 5.900 11.665 6.100 ;
      RECT -0.925 10.015 11.665 10.215 ;
      RECT -0.325 10.455 12.265 10.655 ;
  END
END diffpair_p_w3p3_l1_f1_d3

END LIBRARY
