VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO csinv_n10x0p13_p10x0p13_sn0p3x10_sp0p3x10
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN csinv_n10x0p13_p10x0p13_sn0p3x10_sp0p3x10 0.000 0.000 ;
  SIZE 13.640 BY 26.040 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.725 0.580 11.925 25.250 ;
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
        RECT 5.770 10.055 5.970 10.795 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.770 15.035 5.970 15.775 ;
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
      RECT 12.135 0.580 12.395 1.030 ;
      RECT 11.905 1.300 12.115 11.685 ;
      RECT 12.415 1.300 12.625 12.125 ;
      RECT 1.420 10.280 11.200 10.730 ;
      RECT 1.015 10.910 1.225 12.125 ;
      RECT 11.395 10.910 11.605 11.685 ;
      RECT 0.260 12.395 13.380 12.655 ;
      RECT 0.260 13.175 13.380 13.435 ;
      RECT 0.260 13.435 0.520 25.520 ;
      RECT 13.120 13.435 13.380 25.520 ;
      RECT 1.015 13.705 1.225 14.920 ;
      RECT 12.415 13.705 12.625 24.530 ;
      RECT 11.395 14.145 11.605 14.920 ;
      RECT 11.905 14.145 12.115 24.530 ;
      RECT 1.420 15.100 11.200 15.550 ;
      RECT 12.135 24.800 12.395 25.250 ;
      RECT 0.260 25.520 13.380 25.780 ;
    LAYER Metal2 ;
      RECT 11.680 0.625 12.410 0.825 ;
      RECT 5.725 10.325 6.455 10.525 ;
      RECT 11.355 11.440 12.155 11.640 ;
      RECT 0.245 11.880 1.265 12.080 ;
      RECT 12.375 11.880 13.105 12.080 ;
      RECT 0.245 13.750 1.265 13.950 ;
      RECT 12.375 13.750 13.105 13.950 ;
      RECT 11.355 14.190 12.155 14.390 ;
      RECT 5.725 15.305 6.455 15.505 ;
      RECT 11.680 25.005 12.410 25.205 ;
  END
END csinv_n10x0p13_p10x0p13_sn0p3x10_sp0p3x10

END LIBRARY
