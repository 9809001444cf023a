VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO csinv_n0p3x0p13_p10x3_sn4x0p13_sp0p3x1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN csinv_n0p3x0p13_p10x3_sn4x0p13_sp0p3x1 0.000 0.000 ;
  SIZE 7.510 BY 20.040 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.160 4.280 4.360 19.250 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.730 5.835 6.930 7.995 ;
    END
  END OUT
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.270 0.355 1.470 1.095 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.270 9.035 1.470 9.775 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 19.520 7.510 19.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.050 7.510 0.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.050 7.250 0.310 ;
      RECT 0.260 0.310 0.520 6.395 ;
      RECT 6.990 0.310 7.250 6.395 ;
      RECT 1.680 0.580 1.940 1.030 ;
      RECT 1.450 1.360 1.660 6.125 ;
      RECT 1.960 1.360 2.170 5.685 ;
      RECT 4.570 4.280 4.830 4.730 ;
      RECT 4.340 4.910 4.550 5.685 ;
      RECT 4.850 4.910 5.060 6.125 ;
      RECT 0.260 6.395 7.250 6.655 ;
      RECT 0.260 7.175 7.250 7.435 ;
      RECT 0.260 7.435 0.520 19.520 ;
      RECT 6.990 7.435 7.250 19.520 ;
      RECT 1.015 7.705 1.225 8.920 ;
      RECT 6.285 7.705 6.495 18.530 ;
      RECT 2.395 8.145 2.605 8.920 ;
      RECT 2.905 8.145 3.115 18.530 ;
      RECT 1.340 9.100 2.280 9.550 ;
      RECT 3.380 18.800 6.020 19.250 ;
      RECT 0.260 19.520 7.250 19.780 ;
    LAYER Metal2 ;
      RECT 1.225 0.625 1.955 0.825 ;
      RECT 4.115 4.325 4.845 4.525 ;
      RECT 1.920 5.440 4.590 5.640 ;
      RECT 0.245 5.880 1.700 6.080 ;
      RECT 4.810 5.880 6.975 6.080 ;
      RECT 0.245 7.750 1.265 7.950 ;
      RECT 6.245 7.750 6.975 7.950 ;
      RECT 2.355 8.190 3.155 8.390 ;
      RECT 1.225 9.305 1.955 9.505 ;
      RECT 4.115 19.005 4.845 19.205 ;
  END
END csinv_n0p3x0p13_p10x3_sn4x0p13_sp0p3x1

END LIBRARY
