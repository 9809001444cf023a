VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO csinv_n5x0p13_p5x0p13_sn5x0p5_sp5x0p5
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN csinv_n5x0p13_p5x0p13_sn5x0p5_sp5x0p5 0.000 0.000 ;
  SIZE 4.140 BY 16.040 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.225 0.580 2.425 15.250 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.360 6.835 3.560 8.995 ;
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
        RECT 1.020 14.735 1.220 15.475 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 15.520 4.140 15.780 ;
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
      RECT 0.260 0.310 0.520 7.395 ;
      RECT 3.620 0.310 3.880 7.395 ;
      RECT 1.430 0.580 1.690 1.030 ;
      RECT 2.635 0.580 2.895 1.030 ;
      RECT 1.015 1.350 1.225 7.125 ;
      RECT 1.895 1.350 2.105 6.685 ;
      RECT 2.405 1.350 2.615 6.685 ;
      RECT 2.915 1.350 3.125 7.125 ;
      RECT 0.260 7.395 3.880 7.655 ;
      RECT 0.260 8.175 3.880 8.435 ;
      RECT 0.260 8.435 0.520 15.520 ;
      RECT 3.620 8.435 3.880 15.520 ;
      RECT 1.015 8.705 1.225 14.480 ;
      RECT 2.915 8.705 3.125 14.480 ;
      RECT 1.895 9.145 2.105 14.480 ;
      RECT 2.405 9.145 2.615 14.480 ;
      RECT 1.430 14.800 1.690 15.250 ;
      RECT 2.635 14.800 2.895 15.250 ;
      RECT 0.260 15.520 3.880 15.780 ;
    LAYER Metal2 ;
      RECT 0.975 0.625 1.705 0.825 ;
      RECT 2.180 0.625 2.910 0.825 ;
      RECT 1.855 6.440 2.655 6.640 ;
      RECT 0.245 6.880 1.265 7.080 ;
      RECT 2.875 6.880 3.605 7.080 ;
      RECT 0.245 8.750 1.265 8.950 ;
      RECT 2.875 8.750 3.605 8.950 ;
      RECT 1.855 9.190 2.655 9.390 ;
      RECT 0.975 15.005 1.705 15.205 ;
      RECT 2.180 15.005 2.910 15.205 ;
  END
END csinv_n5x0p13_p5x0p13_sn5x0p5_sp5x0p5

END LIBRARY
