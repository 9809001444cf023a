VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO csinv_n0p3x0p13_p0p3x0p13_sn0p3x0p13_sp0p3x0p13
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN csinv_n0p3x0p13_p0p3x0p13_sn0p3x0p13_sp0p3x0p13 0.000 0.000 ;
  SIZE 3.770 BY 6.640 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.855 0.580 2.055 5.850 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.990 2.135 3.190 4.295 ;
    END
  END OUT
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.835 0.355 1.035 1.095 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.835 5.335 1.035 6.075 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 6.120 3.770 6.380 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.050 3.770 0.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.050 3.510 0.310 ;
      RECT 0.260 0.310 0.520 2.695 ;
      RECT 3.250 0.310 3.510 2.695 ;
      RECT 1.245 0.580 1.505 1.030 ;
      RECT 2.265 0.580 2.525 1.030 ;
      RECT 1.015 1.210 1.225 2.425 ;
      RECT 1.525 1.210 1.735 1.985 ;
      RECT 2.035 1.210 2.245 1.985 ;
      RECT 2.545 1.210 2.755 2.425 ;
      RECT 0.260 2.695 3.510 2.955 ;
      RECT 0.260 3.475 3.510 3.735 ;
      RECT 0.260 3.735 0.520 6.120 ;
      RECT 3.250 3.735 3.510 6.120 ;
      RECT 1.015 4.005 1.225 5.220 ;
      RECT 2.545 4.005 2.755 5.220 ;
      RECT 1.525 4.445 1.735 5.220 ;
      RECT 2.035 4.445 2.245 5.220 ;
      RECT 1.245 5.400 1.505 5.850 ;
      RECT 2.265 5.400 2.525 5.850 ;
      RECT 0.260 6.120 3.510 6.380 ;
    LAYER Metal2 ;
      RECT 0.790 0.625 1.520 0.825 ;
      RECT 1.810 0.625 2.540 0.825 ;
      RECT 1.485 1.740 2.285 1.940 ;
      RECT 0.245 2.180 1.265 2.380 ;
      RECT 2.505 2.180 3.235 2.380 ;
      RECT 0.245 4.050 1.265 4.250 ;
      RECT 2.505 4.050 3.235 4.250 ;
      RECT 1.485 4.490 2.285 4.690 ;
      RECT 0.790 5.605 1.520 5.805 ;
      RECT 1.810 5.605 2.540 5.805 ;
  END
END csinv_n0p3x0p13_p0p3x0p13_sn0p3x0p13_sp0p3x0p13

END LIBRARY
