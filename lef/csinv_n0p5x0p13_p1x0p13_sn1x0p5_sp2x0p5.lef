VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO csinv_n0p5x0p13_p1x0p13_sn1x0p5_sp2x0p5
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN csinv_n0p5x0p13_p1x0p13_sn1x0p5_sp2x0p5 0.000 0.000 ;
  SIZE 4.140 BY 9.040 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.225 1.080 2.425 7.250 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.360 2.835 3.560 4.995 ;
    END
  END OUT
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.020 0.355 1.220 1.095 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.020 7.735 1.220 8.475 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 8.520 4.140 8.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.050 4.140 0.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.050 3.880 0.310 ;
      RECT 0.260 0.310 0.520 3.395 ;
      RECT 3.620 0.310 3.880 3.395 ;
      RECT 1.430 0.580 1.690 1.030 ;
      RECT 2.635 1.080 2.895 1.530 ;
      RECT 1.015 1.220 1.225 3.125 ;
      RECT 1.895 1.220 2.105 2.685 ;
      RECT 2.405 1.810 2.615 2.685 ;
      RECT 2.915 1.810 3.125 3.125 ;
      RECT 0.260 3.395 3.880 3.655 ;
      RECT 0.260 4.175 3.880 4.435 ;
      RECT 0.260 4.435 0.520 8.520 ;
      RECT 3.620 4.435 3.880 8.520 ;
      RECT 1.015 4.705 1.225 7.620 ;
      RECT 2.915 4.705 3.125 6.610 ;
      RECT 1.895 5.145 2.105 7.620 ;
      RECT 2.405 5.145 2.615 6.610 ;
      RECT 2.635 6.800 2.895 7.250 ;
      RECT 1.430 7.800 1.690 8.250 ;
      RECT 0.260 8.520 3.880 8.780 ;
    LAYER Metal2 ;
      RECT 0.975 0.625 1.705 0.825 ;
      RECT 2.180 1.125 2.910 1.325 ;
      RECT 1.855 2.440 2.655 2.640 ;
      RECT 0.245 2.880 1.265 3.080 ;
      RECT 2.875 2.880 3.605 3.080 ;
      RECT 0.245 4.750 1.265 4.950 ;
      RECT 2.875 4.750 3.605 4.950 ;
      RECT 1.855 5.190 2.655 5.390 ;
      RECT 2.180 7.005 2.910 7.205 ;
      RECT 0.975 8.005 1.705 8.205 ;
  END
END csinv_n0p5x0p13_p1x0p13_sn1x0p5_sp2x0p5

END LIBRARY
