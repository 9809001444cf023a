VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b4_u1p24_f2_s0p35_c0
  CLASS BLOCK ;
  ORIGIN 5.400 5.400 ;
  FOREIGN capbank_b4_u1p24_f2_s0p35_c0 5.400 5.400 ;
  SIZE 24.200 BY 15.480 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -0.100 -0.100 13.500 4.780 ;
    END
  END TOP
  PIN SW0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.595 1.770 -1.395 2.510 ;
    END
  END SW0
  PIN SW1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.035 1.330 -1.835 2.070 ;
    END
  END SW1
  PIN SW2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.475 0.890 -2.275 1.630 ;
    END
  END SW2
  PIN SW3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.915 4.330 -2.715 5.070 ;
    END
  END SW3
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.775 -0.815 -0.515 -0.555 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.515 -0.815 14.175 -0.555 ;
      RECT -0.775 -0.555 -0.515 -0.035 ;
      RECT 13.915 -0.555 14.175 -0.035 ;
      RECT -0.775 -0.035 14.175 0.245 ;
      RECT -0.775 0.245 -0.515 3.405 ;
      RECT 0.260 0.245 0.470 0.750 ;
      RECT 2.100 0.245 2.310 0.750 ;
      RECT 5.540 0.245 5.750 0.750 ;
      RECT 12.420 0.245 12.630 0.750 ;
      RECT 13.915 0.245 14.175 3.405 ;
      RECT 0.745 0.425 1.005 0.775 ;
      RECT 2.585 0.425 2.845 0.775 ;
      RECT 6.025 0.425 6.285 0.775 ;
      RECT 12.905 0.425 13.165 0.775 ;
      RECT 0.490 0.955 0.750 1.405 ;
      RECT 2.330 0.955 2.590 1.405 ;
      RECT 5.770 0.955 6.030 1.845 ;
      RECT 12.650 0.955 12.910 2.285 ;
      RECT -0.775 3.405 14.175 3.685 ;
      RECT -0.775 3.685 -0.515 5.365 ;
      RECT 0.260 3.685 0.470 4.190 ;
      RECT 2.100 3.685 2.310 4.190 ;
      RECT 3.940 3.685 4.150 4.190 ;
      RECT 5.780 3.685 5.990 4.190 ;
      RECT 13.915 3.685 14.175 5.365 ;
      RECT 0.745 3.865 1.005 4.215 ;
      RECT 2.585 3.865 2.845 4.215 ;
      RECT 4.425 3.865 4.685 4.215 ;
      RECT 6.265 3.865 6.525 4.215 ;
      RECT 0.490 4.395 0.750 4.845 ;
      RECT 2.330 4.395 2.590 4.845 ;
      RECT 4.170 4.395 4.430 4.845 ;
      RECT 6.010 4.395 6.270 4.845 ;
      RECT 5.630 5.345 5.930 5.365 ;
      RECT -0.775 5.365 14.175 5.625 ;
      RECT 5.630 5.625 5.930 9.495 ;
    LAYER Metal2 ;
      RECT 8.980 0.005 9.700 0.205 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 2.525 0.430 2.905 0.810 ;
      RECT 5.965 0.430 6.345 0.810 ;
      RECT 12.845 0.430 13.225 0.810 ;
      RECT -2.520 1.160 2.605 1.360 ;
      RECT -2.080 1.600 6.045 1.800 ;
      RECT -1.640 2.040 12.925 2.240 ;
      RECT 0.685 3.870 1.065 4.250 ;
      RECT 2.525 3.870 2.905 4.250 ;
      RECT 4.365 3.870 4.745 4.250 ;
      RECT 6.205 3.870 6.585 4.250 ;
      RECT -2.960 4.600 6.285 4.800 ;
      RECT 5.590 9.160 5.970 9.540 ;
    LAYER Metal3 ;
      RECT 8.980 0.005 9.700 0.205 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 2.525 0.430 2.905 0.810 ;
      RECT 5.965 0.430 6.345 0.810 ;
      RECT 12.845 0.430 13.225 0.810 ;
      RECT 0.685 3.870 1.065 4.250 ;
      RECT 2.525 3.870 2.905 4.250 ;
      RECT 4.365 3.870 4.745 4.250 ;
      RECT 6.205 3.870 6.585 4.250 ;
      RECT 5.590 9.160 5.970 9.540 ;
    LAYER Metal4 ;
      RECT 8.980 0.005 9.700 0.205 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 2.525 0.430 2.905 0.810 ;
      RECT 5.965 0.430 6.345 0.810 ;
      RECT 12.845 0.430 13.225 0.810 ;
      RECT 0.685 3.870 1.065 4.250 ;
      RECT 2.525 3.870 2.905 4.250 ;
      RECT 4.365 3.870 4.745 4.250 ;
      RECT 6.205 3.870 6.585 4.250 ;
      RECT 5.590 9.160 5.970 9.540 ;
    LAYER Metal5 ;
      RECT -4.680 -4.980 -2.240 9.660 ;
      RECT -2.240 -4.980 8.840 -2.240 ;
      RECT 15.640 -4.980 18.080 9.660 ;
      RECT 11.560 -4.140 14.000 1.840 ;
      RECT -4.980 -2.560 -4.680 7.240 ;
      RECT 18.080 -2.560 18.380 7.240 ;
      RECT -0.600 -0.600 3.680 1.840 ;
      RECT 4.680 -0.600 7.120 1.840 ;
      RECT 8.120 -0.600 10.560 1.840 ;
      RECT -0.600 2.840 7.360 5.280 ;
      RECT -2.240 6.920 15.640 9.660 ;
    LAYER TopMetal1 ;
      RECT -5.400 -5.400 18.800 -1.740 ;
      RECT -5.400 -1.740 -1.740 6.420 ;
      RECT 15.140 -1.740 18.800 6.420 ;
      RECT -5.400 6.420 18.800 10.080 ;
  END
END capbank_b4_u1p24_f2_s0p35_c0

END LIBRARY
