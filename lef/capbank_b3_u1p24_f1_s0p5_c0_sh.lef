VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b3_u1p24_f1_s0p5_c0_sh
  CLASS BLOCK ;
  ORIGIN 6.340 6.340 ;
  FOREIGN capbank_b3_u1p24_f1_s0p5_c0_sh 6.340 6.340 ;
  SIZE 23.280 BY 17.040 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -1.040 -1.040 11.640 5.400 ;
    END
  END TOP
  PIN SW0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.595 1.405 -1.395 2.145 ;
    END
  END SW0
  PIN SW1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.035 0.965 -1.835 1.705 ;
    END
  END SW1
  PIN SW2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.475 4.085 -2.275 4.825 ;
    END
  END SW2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.775 -0.890 -0.515 -0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.515 -0.890 11.375 -0.630 ;
      RECT -0.775 -0.630 -0.515 -0.110 ;
      RECT 11.115 -0.630 11.375 -0.110 ;
      RECT -0.775 -0.110 11.375 0.170 ;
      RECT -0.775 0.170 -0.515 3.010 ;
      RECT 0.260 0.170 0.470 0.750 ;
      RECT 3.380 0.170 3.590 0.750 ;
      RECT 6.500 0.170 6.710 0.750 ;
      RECT 11.115 0.170 11.375 3.010 ;
      RECT 0.745 0.350 1.005 0.850 ;
      RECT 3.865 0.350 4.125 0.850 ;
      RECT 6.985 0.350 7.245 0.850 ;
      RECT 0.490 1.030 0.750 1.480 ;
      RECT 3.610 1.030 3.870 1.480 ;
      RECT 6.730 1.030 6.990 1.920 ;
      RECT -0.775 3.010 11.375 3.290 ;
      RECT -0.775 3.290 -0.515 5.120 ;
      RECT 0.260 3.290 0.470 3.870 ;
      RECT 3.380 3.290 3.590 3.870 ;
      RECT 6.500 3.290 6.710 3.870 ;
      RECT 9.620 3.290 9.830 3.870 ;
      RECT 11.115 3.290 11.375 5.120 ;
      RECT 0.745 3.470 1.005 3.970 ;
      RECT 3.865 3.470 4.125 3.970 ;
      RECT 6.985 3.470 7.245 3.970 ;
      RECT 10.105 3.470 10.365 3.970 ;
      RECT 0.490 4.150 0.750 4.600 ;
      RECT 3.610 4.150 3.870 4.600 ;
      RECT 6.730 4.150 6.990 4.600 ;
      RECT 9.850 4.150 10.110 4.600 ;
      RECT 5.150 5.100 5.450 5.120 ;
      RECT -0.775 5.120 11.375 5.380 ;
      RECT 5.150 5.380 5.450 10.115 ;
    LAYER Metal2 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 8.060 -0.070 8.780 0.130 ;
      RECT 9.620 -0.070 10.340 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 3.805 0.430 4.185 0.810 ;
      RECT 6.925 0.430 7.305 0.810 ;
      RECT -2.080 1.235 3.885 1.435 ;
      RECT -1.640 1.675 7.005 1.875 ;
      RECT 1.820 3.050 2.540 3.250 ;
      RECT 8.060 3.050 8.780 3.250 ;
      RECT 0.685 3.550 1.065 3.930 ;
      RECT 3.805 3.550 4.185 3.930 ;
      RECT 6.925 3.550 7.305 3.930 ;
      RECT 10.045 3.550 10.425 3.930 ;
      RECT -2.520 4.355 10.125 4.555 ;
      RECT 5.110 9.780 5.490 10.160 ;
    LAYER Metal3 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 8.060 -0.070 8.780 0.130 ;
      RECT 9.620 -0.070 10.340 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 3.805 0.430 4.185 0.810 ;
      RECT 6.925 0.430 7.305 0.810 ;
      RECT 1.820 3.050 2.540 3.250 ;
      RECT 8.060 3.050 8.780 3.250 ;
      RECT 0.685 3.550 1.065 3.930 ;
      RECT 3.805 3.550 4.185 3.930 ;
      RECT 6.925 3.550 7.305 3.930 ;
      RECT 10.045 3.550 10.425 3.930 ;
      RECT 5.110 9.780 5.490 10.160 ;
    LAYER Metal4 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 8.060 -0.070 8.780 0.130 ;
      RECT 9.620 -0.070 10.340 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 3.805 0.430 4.185 0.810 ;
      RECT 6.925 0.430 7.305 0.810 ;
      RECT 1.820 3.050 2.540 3.250 ;
      RECT 8.060 3.050 8.780 3.250 ;
      RECT 0.685 3.550 1.065 3.930 ;
      RECT 3.805 3.550 4.185 3.930 ;
      RECT 6.925 3.550 7.305 3.930 ;
      RECT 10.045 3.550 10.425 3.930 ;
      RECT 5.110 9.780 5.490 10.160 ;
    LAYER Metal5 ;
      RECT -5.620 -5.920 16.220 -3.640 ;
      RECT -5.920 -3.640 16.520 -3.180 ;
      RECT -5.920 -3.180 -3.180 7.540 ;
      RECT 13.780 -3.180 16.520 7.540 ;
      RECT -1.040 -1.040 11.640 -0.840 ;
      RECT -1.040 -0.840 -0.840 2.080 ;
      RECT 2.080 -0.840 2.280 2.080 ;
      RECT 5.200 -0.840 5.400 2.080 ;
      RECT 8.320 -0.840 11.640 2.080 ;
      RECT -0.600 -0.600 1.840 1.840 ;
      RECT 2.520 -0.600 4.960 1.840 ;
      RECT 5.640 -0.600 8.080 1.840 ;
      RECT -1.040 2.080 11.640 2.280 ;
      RECT -1.040 2.280 -0.840 5.200 ;
      RECT 2.080 2.280 2.280 5.200 ;
      RECT 5.200 2.280 5.400 5.200 ;
      RECT 8.320 2.280 8.520 5.200 ;
      RECT 11.440 2.280 11.640 5.200 ;
      RECT -0.600 2.520 1.840 4.960 ;
      RECT 2.520 2.520 4.960 4.960 ;
      RECT 5.640 2.520 8.080 4.960 ;
      RECT 8.760 2.520 11.200 4.960 ;
      RECT -1.040 5.200 11.640 5.400 ;
      RECT -5.920 7.540 16.520 8.000 ;
      RECT -5.620 8.000 16.220 10.280 ;
    LAYER TopMetal1 ;
      RECT -6.340 -6.340 16.940 -2.680 ;
      RECT -6.340 -2.680 -2.680 7.040 ;
      RECT 13.280 -2.680 16.940 7.040 ;
      RECT -6.340 7.040 16.940 10.700 ;
  END
END capbank_b3_u1p24_f1_s0p5_c0_sh

END LIBRARY
