VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO csinv_n0p3x0p13_p0p6x0p13_sn0p6x2_sp1p5x2
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN csinv_n0p3x0p13_p0p6x0p13_sn0p6x2_sp1p5x2 0.000 0.000 ;
  SIZE 5.640 BY 8.140 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.725 0.880 3.925 6.450 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.860 2.435 5.060 4.595 ;
    END
  END OUT
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.770 0.355 1.970 1.095 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.770 6.835 1.970 7.575 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 7.620 5.640 7.880 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.050 5.640 0.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.050 5.380 0.310 ;
      RECT 0.260 0.310 0.520 2.995 ;
      RECT 5.120 0.310 5.380 2.995 ;
      RECT 1.330 0.580 3.290 1.030 ;
      RECT 4.135 0.880 4.395 1.330 ;
      RECT 1.015 1.360 1.225 2.725 ;
      RECT 3.395 1.360 3.605 2.285 ;
      RECT 3.905 1.510 4.115 2.285 ;
      RECT 4.415 1.510 4.625 2.725 ;
      RECT 0.260 2.995 5.380 3.255 ;
      RECT 0.260 3.775 5.380 4.035 ;
      RECT 0.260 4.035 0.520 7.620 ;
      RECT 5.120 4.035 5.380 7.620 ;
      RECT 1.015 4.305 1.225 6.630 ;
      RECT 4.415 4.305 4.625 5.670 ;
      RECT 3.395 4.745 3.605 6.630 ;
      RECT 3.905 4.745 4.115 5.670 ;
      RECT 4.135 6.000 4.395 6.450 ;
      RECT 1.330 6.900 3.290 7.350 ;
      RECT 0.260 7.620 5.380 7.880 ;
    LAYER Metal2 ;
      RECT 1.725 0.625 2.455 0.825 ;
      RECT 3.680 0.925 4.410 1.125 ;
      RECT 3.355 2.040 4.155 2.240 ;
      RECT 0.245 2.480 1.265 2.680 ;
      RECT 4.375 2.480 5.105 2.680 ;
      RECT 0.245 4.350 1.265 4.550 ;
      RECT 4.375 4.350 5.105 4.550 ;
      RECT 3.355 4.790 4.155 4.990 ;
      RECT 3.680 6.205 4.410 6.405 ;
      RECT 1.725 7.105 2.455 7.305 ;
  END
END csinv_n0p3x0p13_p0p6x0p13_sn0p6x2_sp1p5x2

END LIBRARY
