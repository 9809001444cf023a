VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO csinv_n0p3x10_p0p3x10_sn10x0p13_sp10x0p13
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN csinv_n0p3x10_p0p3x10_sn10x0p13_sp10x0p13 0.000 0.000 ;
  SIZE 13.640 BY 26.040 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.790 10.280 6.990 15.550 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.860 11.835 13.060 13.995 ;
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
        RECT 0.835 24.735 1.035 25.475 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 25.520 13.640 25.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.050 13.640 0.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.050 13.380 0.310 ;
      RECT 0.260 0.310 0.520 12.395 ;
      RECT 13.120 0.310 13.380 12.395 ;
      RECT 1.245 0.580 1.505 1.030 ;
      RECT 1.015 1.300 1.225 12.125 ;
      RECT 1.525 1.300 1.735 11.685 ;
      RECT 2.440 10.280 12.220 10.730 ;
      RECT 2.035 10.910 2.245 11.685 ;
      RECT 12.415 10.910 12.625 12.125 ;
      RECT 0.260 12.395 13.380 12.655 ;
      RECT 0.260 13.175 13.380 13.435 ;
      RECT 0.260 13.435 0.520 25.520 ;
      RECT 13.120 13.435 13.380 25.520 ;
      RECT 1.015 13.705 1.225 24.530 ;
      RECT 12.415 13.705 12.625 14.920 ;
      RECT 1.525 14.145 1.735 24.530 ;
      RECT 2.035 14.145 2.245 14.920 ;
      RECT 2.440 15.100 12.220 15.550 ;
      RECT 1.245 24.800 1.505 25.250 ;
      RECT 0.260 25.520 13.380 25.780 ;
    LAYER Metal2 ;
      RECT 0.790 0.625 1.520 0.825 ;
      RECT 6.745 10.325 7.475 10.525 ;
      RECT 1.485 11.440 2.285 11.640 ;
      RECT 0.245 11.880 1.265 12.080 ;
      RECT 12.375 11.880 13.105 12.080 ;
      RECT 0.245 13.750 1.265 13.950 ;
      RECT 12.375 13.750 13.105 13.950 ;
      RECT 1.485 14.190 2.285 14.390 ;
      RECT 6.745 15.305 7.475 15.505 ;
      RECT 0.790 25.005 1.520 25.205 ;
  END
END csinv_n0p3x10_p0p3x10_sn10x0p13_sp10x0p13

END LIBRARY
