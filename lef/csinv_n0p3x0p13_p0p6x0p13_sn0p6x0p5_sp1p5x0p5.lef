VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5 0.000 0.000 ;
  SIZE 4.140 BY 8.140 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.225 0.880 2.425 6.450 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.360 2.435 3.560 4.595 ;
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
        RECT 1.020 6.835 1.220 7.575 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 7.620 4.140 7.880 ;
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
      RECT 0.260 0.310 0.520 2.995 ;
      RECT 3.620 0.310 3.880 2.995 ;
      RECT 1.430 0.580 1.690 1.030 ;
      RECT 2.635 0.880 2.895 1.330 ;
      RECT 1.015 1.360 1.225 2.725 ;
      RECT 1.895 1.360 2.105 2.285 ;
      RECT 2.405 1.510 2.615 2.285 ;
      RECT 2.915 1.510 3.125 2.725 ;
      RECT 0.260 2.995 3.880 3.255 ;
      RECT 0.260 3.775 3.880 4.035 ;
      RECT 0.260 4.035 0.520 7.620 ;
      RECT 3.620 4.035 3.880 7.620 ;
      RECT 1.015 4.305 1.225 6.630 ;
      RECT 2.915 4.305 3.125 5.670 ;
      RECT 1.895 4.745 2.105 6.630 ;
      RECT 2.405 4.745 2.615 5.670 ;
      RECT 2.635 6.000 2.895 6.450 ;
      RECT 1.430 6.900 1.690 7.350 ;
      RECT 0.260 7.620 3.880 7.880 ;
    LAYER Metal2 ;
      RECT 0.975 0.625 1.705 0.825 ;
      RECT 2.180 0.925 2.910 1.125 ;
      RECT 1.855 2.040 2.655 2.240 ;
      RECT 0.245 2.480 1.265 2.680 ;
      RECT 2.875 2.480 3.605 2.680 ;
      RECT 0.245 4.350 1.265 4.550 ;
      RECT 2.875 4.350 3.605 4.550 ;
      RECT 1.855 4.790 2.655 4.990 ;
      RECT 2.180 6.205 2.910 6.405 ;
      RECT 0.975 7.105 1.705 7.305 ;
  END
END csinv_n0p3x0p13_p0p6x0p13_sn0p6x0p5_sp1p5x0p5

END LIBRARY
