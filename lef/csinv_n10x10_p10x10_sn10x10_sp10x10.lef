VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO csinv_n10x10_p10x10_sn10x10_sp10x10
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN csinv_n10x10_p10x10_sn10x10_sp10x10 0.000 0.000 ;
  SIZE 23.510 BY 26.040 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.660 0.580 16.860 25.250 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.730 11.835 22.930 13.995 ;
    END
  END OUT
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.770 0.355 5.970 1.095 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.770 24.735 5.970 25.475 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 25.520 23.510 25.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.050 23.510 0.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.050 23.250 0.310 ;
      RECT 0.260 0.310 0.520 12.395 ;
      RECT 22.990 0.310 23.250 12.395 ;
      RECT 1.420 0.580 11.200 1.030 ;
      RECT 12.310 0.580 22.090 1.030 ;
      RECT 1.015 1.300 1.225 12.125 ;
      RECT 11.395 1.300 11.605 11.685 ;
      RECT 11.905 1.300 12.115 11.685 ;
      RECT 22.285 1.300 22.495 12.125 ;
      RECT 0.260 12.395 23.250 12.655 ;
      RECT 0.260 13.175 23.250 13.435 ;
      RECT 0.260 13.435 0.520 25.520 ;
      RECT 22.990 13.435 23.250 25.520 ;
      RECT 1.015 13.705 1.225 24.530 ;
      RECT 22.285 13.705 22.495 24.530 ;
      RECT 11.395 14.145 11.605 24.530 ;
      RECT 11.905 14.145 12.115 24.530 ;
      RECT 1.420 24.800 11.200 25.250 ;
      RECT 12.310 24.800 22.090 25.250 ;
      RECT 0.260 25.520 23.250 25.780 ;
    LAYER Metal2 ;
      RECT 5.725 0.625 6.455 0.825 ;
      RECT 16.615 0.625 17.345 0.825 ;
      RECT 11.355 11.440 12.155 11.640 ;
      RECT 0.245 11.880 1.265 12.080 ;
      RECT 22.245 11.880 22.975 12.080 ;
      RECT 0.245 13.750 1.265 13.950 ;
      RECT 22.245 13.750 22.975 13.950 ;
      RECT 11.355 14.190 12.155 14.390 ;
      RECT 5.725 25.005 6.455 25.205 ;
      RECT 16.615 25.005 17.345 25.205 ;
  END
END csinv_n10x10_p10x10_sn10x10_sp10x10

END LIBRARY
