VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO csinv_n0p305x0p135_p0p615x0p185_sn0p605x0p505_sp1p255x0p495
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN csinv_n0p305x0p135_p0p615x0p185_sn0p605x0p505_sp1p255x0p495 0.000 0.000 ;
  SIZE 4.195 BY 7.900 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.250 0.880 2.450 6.470 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.415 2.440 3.615 4.600 ;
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
        RECT 1.020 6.595 1.220 7.335 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 7.380 4.195 7.640 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.050 4.195 0.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.050 3.935 0.310 ;
      RECT 0.260 0.310 0.520 3.000 ;
      RECT 3.675 0.310 3.935 3.000 ;
      RECT 1.435 0.580 1.695 1.030 ;
      RECT 2.660 0.880 2.920 1.330 ;
      RECT 1.015 1.360 1.225 2.730 ;
      RECT 1.900 1.360 2.110 2.290 ;
      RECT 2.430 1.510 2.640 2.290 ;
      RECT 2.945 1.510 3.155 2.730 ;
      RECT 0.260 3.000 3.935 3.260 ;
      RECT 0.260 3.780 3.935 4.040 ;
      RECT 0.260 4.040 0.520 7.380 ;
      RECT 3.675 4.040 3.935 7.380 ;
      RECT 1.020 4.310 1.230 6.345 ;
      RECT 2.970 4.310 3.180 5.685 ;
      RECT 1.895 4.750 2.105 6.345 ;
      RECT 2.405 4.750 2.615 5.685 ;
      RECT 2.660 6.020 2.920 6.470 ;
      RECT 1.435 6.660 1.695 7.110 ;
      RECT 0.260 7.380 3.935 7.640 ;
    LAYER Metal2 ;
      RECT 0.975 0.625 1.705 0.825 ;
      RECT 2.205 0.925 2.935 1.125 ;
      RECT 1.860 2.045 2.680 2.245 ;
      RECT 0.245 2.485 1.265 2.685 ;
      RECT 2.905 2.485 3.660 2.685 ;
      RECT 0.245 4.355 1.270 4.555 ;
      RECT 2.930 4.355 3.660 4.555 ;
      RECT 1.855 4.795 2.655 4.995 ;
      RECT 2.205 6.225 2.935 6.425 ;
      RECT 0.975 6.865 1.705 7.065 ;
  END
END csinv_n0p305x0p135_p0p615x0p185_sn0p605x0p505_sp1p255x0p495

END LIBRARY
