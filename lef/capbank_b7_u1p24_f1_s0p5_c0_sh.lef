VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b7_u1p24_f1_s0p5_c0_sh
  CLASS BLOCK ;
  ORIGIN 6.340 6.340 ;
  FOREIGN capbank_b7_u1p24_f1_s0p5_c0_sh 6.340 6.340 ;
  SIZE 60.720 BY 35.760 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -1.040 -1.040 49.080 24.120 ;
    END
  END TOP
  PIN SW0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.595 2.285 -1.395 3.025 ;
    END
  END SW0
  PIN SW1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.035 1.845 -1.835 2.585 ;
    END
  END SW1
  PIN SW2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.475 1.405 -2.275 2.145 ;
    END
  END SW2
  PIN SW3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.915 0.965 -2.715 1.705 ;
    END
  END SW3
  PIN SW4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.355 4.085 -3.155 4.825 ;
    END
  END SW4
  PIN SW5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.795 7.430 -3.595 10.840 ;
    END
  END SW5
  PIN SW6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -4.235 13.670 -4.035 23.320 ;
    END
  END SW6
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
      RECT -0.515 -0.890 48.815 -0.630 ;
      RECT -0.775 -0.630 -0.515 -0.110 ;
      RECT 48.555 -0.630 48.815 -0.110 ;
      RECT -0.775 -0.110 48.815 0.170 ;
      RECT -0.775 0.170 -0.515 3.010 ;
      RECT 0.260 0.170 0.470 0.750 ;
      RECT 3.380 0.170 3.590 0.750 ;
      RECT 6.500 0.170 6.710 0.750 ;
      RECT 9.620 0.170 9.830 0.750 ;
      RECT 12.740 0.170 12.950 0.750 ;
      RECT 15.860 0.170 16.070 0.750 ;
      RECT 18.980 0.170 19.190 0.750 ;
      RECT 22.100 0.170 22.310 0.750 ;
      RECT 25.220 0.170 25.430 0.750 ;
      RECT 28.340 0.170 28.550 0.750 ;
      RECT 31.460 0.170 31.670 0.750 ;
      RECT 34.580 0.170 34.790 0.750 ;
      RECT 37.700 0.170 37.910 0.750 ;
      RECT 40.820 0.170 41.030 0.750 ;
      RECT 43.940 0.170 44.150 0.750 ;
      RECT 48.555 0.170 48.815 3.010 ;
      RECT 0.745 0.350 1.005 0.850 ;
      RECT 3.865 0.350 4.125 0.850 ;
      RECT 6.985 0.350 7.245 0.850 ;
      RECT 10.105 0.350 10.365 0.850 ;
      RECT 13.225 0.350 13.485 0.850 ;
      RECT 16.345 0.350 16.605 0.850 ;
      RECT 19.465 0.350 19.725 0.850 ;
      RECT 22.585 0.350 22.845 0.850 ;
      RECT 25.705 0.350 25.965 0.850 ;
      RECT 28.825 0.350 29.085 0.850 ;
      RECT 31.945 0.350 32.205 0.850 ;
      RECT 35.065 0.350 35.325 0.850 ;
      RECT 38.185 0.350 38.445 0.850 ;
      RECT 41.305 0.350 41.565 0.850 ;
      RECT 44.425 0.350 44.685 0.850 ;
      RECT 0.490 1.030 0.750 1.480 ;
      RECT 3.610 1.030 3.870 1.480 ;
      RECT 6.730 1.030 6.990 1.480 ;
      RECT 9.850 1.030 10.110 1.480 ;
      RECT 12.970 1.030 13.230 1.480 ;
      RECT 16.090 1.030 16.350 1.480 ;
      RECT 19.210 1.030 19.470 1.480 ;
      RECT 22.330 1.030 22.590 1.480 ;
      RECT 25.450 1.030 25.710 1.920 ;
      RECT 28.570 1.030 28.830 1.920 ;
      RECT 31.690 1.030 31.950 1.920 ;
      RECT 34.810 1.030 35.070 1.920 ;
      RECT 37.930 1.030 38.190 2.360 ;
      RECT 41.050 1.030 41.310 2.360 ;
      RECT 44.170 1.030 44.430 2.800 ;
      RECT -0.775 3.010 48.815 3.290 ;
      RECT -0.775 3.290 -0.515 6.130 ;
      RECT 0.260 3.290 0.470 3.870 ;
      RECT 3.380 3.290 3.590 3.870 ;
      RECT 6.500 3.290 6.710 3.870 ;
      RECT 9.620 3.290 9.830 3.870 ;
      RECT 12.740 3.290 12.950 3.870 ;
      RECT 15.860 3.290 16.070 3.870 ;
      RECT 18.980 3.290 19.190 3.870 ;
      RECT 22.100 3.290 22.310 3.870 ;
      RECT 25.220 3.290 25.430 3.870 ;
      RECT 28.340 3.290 28.550 3.870 ;
      RECT 31.460 3.290 31.670 3.870 ;
      RECT 34.580 3.290 34.790 3.870 ;
      RECT 37.700 3.290 37.910 3.870 ;
      RECT 40.820 3.290 41.030 3.870 ;
      RECT 43.940 3.290 44.150 3.870 ;
      RECT 47.060 3.290 47.270 3.870 ;
      RECT 48.555 3.290 48.815 6.130 ;
      RECT 0.745 3.470 1.005 3.970 ;
      RECT 3.865 3.470 4.125 3.970 ;
      RECT 6.985 3.470 7.245 3.970 ;
      RECT 10.105 3.470 10.365 3.970 ;
      RECT 13.225 3.470 13.485 3.970 ;
      RECT 16.345 3.470 16.605 3.970 ;
      RECT 19.465 3.470 19.725 3.970 ;
      RECT 22.585 3.470 22.845 3.970 ;
      RECT 25.705 3.470 25.965 3.970 ;
      RECT 28.825 3.470 29.085 3.970 ;
      RECT 31.945 3.470 32.205 3.970 ;
      RECT 35.065 3.470 35.325 3.970 ;
      RECT 38.185 3.470 38.445 3.970 ;
      RECT 41.305 3.470 41.565 3.970 ;
      RECT 44.425 3.470 44.685 3.970 ;
      RECT 47.545 3.470 47.805 3.970 ;
      RECT 0.490 4.150 0.750 4.600 ;
      RECT 3.610 4.150 3.870 4.600 ;
      RECT 6.730 4.150 6.990 4.600 ;
      RECT 9.850 4.150 10.110 4.600 ;
      RECT 12.970 4.150 13.230 4.600 ;
      RECT 16.090 4.150 16.350 4.600 ;
      RECT 19.210 4.150 19.470 4.600 ;
      RECT 22.330 4.150 22.590 4.600 ;
      RECT 25.450 4.150 25.710 4.600 ;
      RECT 28.570 4.150 28.830 4.600 ;
      RECT 31.690 4.150 31.950 4.600 ;
      RECT 34.810 4.150 35.070 4.600 ;
      RECT 37.930 4.150 38.190 4.600 ;
      RECT 41.050 4.150 41.310 4.600 ;
      RECT 44.170 4.150 44.430 4.600 ;
      RECT 47.290 4.150 47.550 4.600 ;
      RECT -0.775 6.130 48.815 6.410 ;
      RECT -0.775 6.410 -0.515 9.250 ;
      RECT 0.260 6.410 0.470 6.990 ;
      RECT 3.380 6.410 3.590 6.990 ;
      RECT 6.500 6.410 6.710 6.990 ;
      RECT 9.620 6.410 9.830 6.990 ;
      RECT 12.740 6.410 12.950 6.990 ;
      RECT 15.860 6.410 16.070 6.990 ;
      RECT 18.980 6.410 19.190 6.990 ;
      RECT 22.100 6.410 22.310 6.990 ;
      RECT 25.220 6.410 25.430 6.990 ;
      RECT 28.340 6.410 28.550 6.990 ;
      RECT 31.460 6.410 31.670 6.990 ;
      RECT 34.580 6.410 34.790 6.990 ;
      RECT 37.700 6.410 37.910 6.990 ;
      RECT 40.820 6.410 41.030 6.990 ;
      RECT 43.940 6.410 44.150 6.990 ;
      RECT 47.060 6.410 47.270 6.990 ;
      RECT 48.555 6.410 48.815 9.250 ;
      RECT 0.745 6.590 1.005 7.090 ;
      RECT 3.865 6.590 4.125 7.090 ;
      RECT 6.985 6.590 7.245 7.090 ;
      RECT 10.105 6.590 10.365 7.090 ;
      RECT 13.225 6.590 13.485 7.090 ;
      RECT 16.345 6.590 16.605 7.090 ;
      RECT 19.465 6.590 19.725 7.090 ;
      RECT 22.585 6.590 22.845 7.090 ;
      RECT 25.705 6.590 25.965 7.090 ;
      RECT 28.825 6.590 29.085 7.090 ;
      RECT 31.945 6.590 32.205 7.090 ;
      RECT 35.065 6.590 35.325 7.090 ;
      RECT 38.185 6.590 38.445 7.090 ;
      RECT 41.305 6.590 41.565 7.090 ;
      RECT 44.425 6.590 44.685 7.090 ;
      RECT 47.545 6.590 47.805 7.090 ;
      RECT 0.490 7.270 0.750 7.720 ;
      RECT 3.610 7.270 3.870 7.720 ;
      RECT 6.730 7.270 6.990 7.720 ;
      RECT 9.850 7.270 10.110 7.720 ;
      RECT 12.970 7.270 13.230 7.720 ;
      RECT 16.090 7.270 16.350 7.720 ;
      RECT 19.210 7.270 19.470 7.720 ;
      RECT 22.330 7.270 22.590 7.720 ;
      RECT 25.450 7.270 25.710 7.720 ;
      RECT 28.570 7.270 28.830 7.720 ;
      RECT 31.690 7.270 31.950 7.720 ;
      RECT 34.810 7.270 35.070 7.720 ;
      RECT 37.930 7.270 38.190 7.720 ;
      RECT 41.050 7.270 41.310 7.720 ;
      RECT 44.170 7.270 44.430 7.720 ;
      RECT 47.290 7.270 47.550 7.720 ;
      RECT -0.775 9.250 48.815 9.530 ;
      RECT -0.775 9.530 -0.515 12.370 ;
      RECT 0.260 9.530 0.470 10.110 ;
      RECT 3.380 9.530 3.590 10.110 ;
      RECT 6.500 9.530 6.710 10.110 ;
      RECT 9.620 9.530 9.830 10.110 ;
      RECT 12.740 9.530 12.950 10.110 ;
      RECT 15.860 9.530 16.070 10.110 ;
      RECT 18.980 9.530 19.190 10.110 ;
      RECT 22.100 9.530 22.310 10.110 ;
      RECT 25.220 9.530 25.430 10.110 ;
      RECT 28.340 9.530 28.550 10.110 ;
      RECT 31.460 9.530 31.670 10.110 ;
      RECT 34.580 9.530 34.790 10.110 ;
      RECT 37.700 9.530 37.910 10.110 ;
      RECT 40.820 9.530 41.030 10.110 ;
      RECT 43.940 9.530 44.150 10.110 ;
      RECT 47.060 9.530 47.270 10.110 ;
      RECT 48.555 9.530 48.815 12.370 ;
      RECT 0.745 9.710 1.005 10.210 ;
      RECT 3.865 9.710 4.125 10.210 ;
      RECT 6.985 9.710 7.245 10.210 ;
      RECT 10.105 9.710 10.365 10.210 ;
      RECT 13.225 9.710 13.485 10.210 ;
      RECT 16.345 9.710 16.605 10.210 ;
      RECT 19.465 9.710 19.725 10.210 ;
      RECT 22.585 9.710 22.845 10.210 ;
      RECT 25.705 9.710 25.965 10.210 ;
      RECT 28.825 9.710 29.085 10.210 ;
      RECT 31.945 9.710 32.205 10.210 ;
      RECT 35.065 9.710 35.325 10.210 ;
      RECT 38.185 9.710 38.445 10.210 ;
      RECT 41.305 9.710 41.565 10.210 ;
      RECT 44.425 9.710 44.685 10.210 ;
      RECT 47.545 9.710 47.805 10.210 ;
      RECT 0.490 10.390 0.750 10.840 ;
      RECT 3.610 10.390 3.870 10.840 ;
      RECT 6.730 10.390 6.990 10.840 ;
      RECT 9.850 10.390 10.110 10.840 ;
      RECT 12.970 10.390 13.230 10.840 ;
      RECT 16.090 10.390 16.350 10.840 ;
      RECT 19.210 10.390 19.470 10.840 ;
      RECT 22.330 10.390 22.590 10.840 ;
      RECT 25.450 10.390 25.710 10.840 ;
      RECT 28.570 10.390 28.830 10.840 ;
      RECT 31.690 10.390 31.950 10.840 ;
      RECT 34.810 10.390 35.070 10.840 ;
      RECT 37.930 10.390 38.190 10.840 ;
      RECT 41.050 10.390 41.310 10.840 ;
      RECT 44.170 10.390 44.430 10.840 ;
      RECT 47.290 10.390 47.550 10.840 ;
      RECT -0.775 12.370 48.815 12.650 ;
      RECT -0.775 12.650 -0.515 15.490 ;
      RECT 0.260 12.650 0.470 13.230 ;
      RECT 3.380 12.650 3.590 13.230 ;
      RECT 6.500 12.650 6.710 13.230 ;
      RECT 9.620 12.650 9.830 13.230 ;
      RECT 12.740 12.650 12.950 13.230 ;
      RECT 15.860 12.650 16.070 13.230 ;
      RECT 18.980 12.650 19.190 13.230 ;
      RECT 22.100 12.650 22.310 13.230 ;
      RECT 25.220 12.650 25.430 13.230 ;
      RECT 28.340 12.650 28.550 13.230 ;
      RECT 31.460 12.650 31.670 13.230 ;
      RECT 34.580 12.650 34.790 13.230 ;
      RECT 37.700 12.650 37.910 13.230 ;
      RECT 40.820 12.650 41.030 13.230 ;
      RECT 43.940 12.650 44.150 13.230 ;
      RECT 47.060 12.650 47.270 13.230 ;
      RECT 48.555 12.650 48.815 15.490 ;
      RECT 0.745 12.830 1.005 13.330 ;
      RECT 3.865 12.830 4.125 13.330 ;
      RECT 6.985 12.830 7.245 13.330 ;
      RECT 10.105 12.830 10.365 13.330 ;
      RECT 13.225 12.830 13.485 13.330 ;
      RECT 16.345 12.830 16.605 13.330 ;
      RECT 19.465 12.830 19.725 13.330 ;
      RECT 22.585 12.830 22.845 13.330 ;
      RECT 25.705 12.830 25.965 13.330 ;
      RECT 28.825 12.830 29.085 13.330 ;
      RECT 31.945 12.830 32.205 13.330 ;
      RECT 35.065 12.830 35.325 13.330 ;
      RECT 38.185 12.830 38.445 13.330 ;
      RECT 41.305 12.830 41.565 13.330 ;
      RECT 44.425 12.830 44.685 13.330 ;
      RECT 47.545 12.830 47.805 13.330 ;
      RECT 0.490 13.510 0.750 13.960 ;
      RECT 3.610 13.510 3.870 13.960 ;
      RECT 6.730 13.510 6.990 13.960 ;
      RECT 9.850 13.510 10.110 13.960 ;
      RECT 12.970 13.510 13.230 13.960 ;
      RECT 16.090 13.510 16.350 13.960 ;
      RECT 19.210 13.510 19.470 13.960 ;
      RECT 22.330 13.510 22.590 13.960 ;
      RECT 25.450 13.510 25.710 13.960 ;
      RECT 28.570 13.510 28.830 13.960 ;
      RECT 31.690 13.510 31.950 13.960 ;
      RECT 34.810 13.510 35.070 13.960 ;
      RECT 37.930 13.510 38.190 13.960 ;
      RECT 41.050 13.510 41.310 13.960 ;
      RECT 44.170 13.510 44.430 13.960 ;
      RECT 47.290 13.510 47.550 13.960 ;
      RECT -0.775 15.490 48.815 15.770 ;
      RECT -0.775 15.770 -0.515 18.610 ;
      RECT 0.260 15.770 0.470 16.350 ;
      RECT 3.380 15.770 3.590 16.350 ;
      RECT 6.500 15.770 6.710 16.350 ;
      RECT 9.620 15.770 9.830 16.350 ;
      RECT 12.740 15.770 12.950 16.350 ;
      RECT 15.860 15.770 16.070 16.350 ;
      RECT 18.980 15.770 19.190 16.350 ;
      RECT 22.100 15.770 22.310 16.350 ;
      RECT 25.220 15.770 25.430 16.350 ;
      RECT 28.340 15.770 28.550 16.350 ;
      RECT 31.460 15.770 31.670 16.350 ;
      RECT 34.580 15.770 34.790 16.350 ;
      RECT 37.700 15.770 37.910 16.350 ;
      RECT 40.820 15.770 41.030 16.350 ;
      RECT 43.940 15.770 44.150 16.350 ;
      RECT 47.060 15.770 47.270 16.350 ;
      RECT 48.555 15.770 48.815 18.610 ;
      RECT 0.745 15.950 1.005 16.450 ;
      RECT 3.865 15.950 4.125 16.450 ;
      RECT 6.985 15.950 7.245 16.450 ;
      RECT 10.105 15.950 10.365 16.450 ;
      RECT 13.225 15.950 13.485 16.450 ;
      RECT 16.345 15.950 16.605 16.450 ;
      RECT 19.465 15.950 19.725 16.450 ;
      RECT 22.585 15.950 22.845 16.450 ;
      RECT 25.705 15.950 25.965 16.450 ;
      RECT 28.825 15.950 29.085 16.450 ;
      RECT 31.945 15.950 32.205 16.450 ;
      RECT 35.065 15.950 35.325 16.450 ;
      RECT 38.185 15.950 38.445 16.450 ;
      RECT 41.305 15.950 41.565 16.450 ;
      RECT 44.425 15.950 44.685 16.450 ;
      RECT 47.545 15.950 47.805 16.450 ;
      RECT 0.490 16.630 0.750 17.080 ;
      RECT 3.610 16.630 3.870 17.080 ;
      RECT 6.730 16.630 6.990 17.080 ;
      RECT 9.850 16.630 10.110 17.080 ;
      RECT 12.970 16.630 13.230 17.080 ;
      RECT 16.090 16.630 16.350 17.080 ;
      RECT 19.210 16.630 19.470 17.080 ;
      RECT 22.330 16.630 22.590 17.080 ;
      RECT 25.450 16.630 25.710 17.080 ;
      RECT 28.570 16.630 28.830 17.080 ;
      RECT 31.690 16.630 31.950 17.080 ;
      RECT 34.810 16.630 35.070 17.080 ;
      RECT 37.930 16.630 38.190 17.080 ;
      RECT 41.050 16.630 41.310 17.080 ;
      RECT 44.170 16.630 44.430 17.080 ;
      RECT 47.290 16.630 47.550 17.080 ;
      RECT -0.775 18.610 48.815 18.890 ;
      RECT -0.775 18.890 -0.515 21.730 ;
      RECT 0.260 18.890 0.470 19.470 ;
      RECT 3.380 18.890 3.590 19.470 ;
      RECT 6.500 18.890 6.710 19.470 ;
      RECT 9.620 18.890 9.830 19.470 ;
      RECT 12.740 18.890 12.950 19.470 ;
      RECT 15.860 18.890 16.070 19.470 ;
      RECT 18.980 18.890 19.190 19.470 ;
      RECT 22.100 18.890 22.310 19.470 ;
      RECT 25.220 18.890 25.430 19.470 ;
      RECT 28.340 18.890 28.550 19.470 ;
      RECT 31.460 18.890 31.670 19.470 ;
      RECT 34.580 18.890 34.790 19.470 ;
      RECT 37.700 18.890 37.910 19.470 ;
      RECT 40.820 18.890 41.030 19.470 ;
      RECT 43.940 18.890 44.150 19.470 ;
      RECT 47.060 18.890 47.270 19.470 ;
      RECT 48.555 18.890 48.815 21.730 ;
      RECT 0.745 19.070 1.005 19.570 ;
      RECT 3.865 19.070 4.125 19.570 ;
      RECT 6.985 19.070 7.245 19.570 ;
      RECT 10.105 19.070 10.365 19.570 ;
      RECT 13.225 19.070 13.485 19.570 ;
      RECT 16.345 19.070 16.605 19.570 ;
      RECT 19.465 19.070 19.725 19.570 ;
      RECT 22.585 19.070 22.845 19.570 ;
      RECT 25.705 19.070 25.965 19.570 ;
      RECT 28.825 19.070 29.085 19.570 ;
      RECT 31.945 19.070 32.205 19.570 ;
      RECT 35.065 19.070 35.325 19.570 ;
      RECT 38.185 19.070 38.445 19.570 ;
      RECT 41.305 19.070 41.565 19.570 ;
      RECT 44.425 19.070 44.685 19.570 ;
      RECT 47.545 19.070 47.805 19.570 ;
      RECT 0.490 19.750 0.750 20.200 ;
      RECT 3.610 19.750 3.870 20.200 ;
      RECT 6.730 19.750 6.990 20.200 ;
      RECT 9.850 19.750 10.110 20.200 ;
      RECT 12.970 19.750 13.230 20.200 ;
      RECT 16.090 19.750 16.350 20.200 ;
      RECT 19.210 19.750 19.470 20.200 ;
      RECT 22.330 19.750 22.590 20.200 ;
      RECT 25.450 19.750 25.710 20.200 ;
      RECT 28.570 19.750 28.830 20.200 ;
      RECT 31.690 19.750 31.950 20.200 ;
      RECT 34.810 19.750 35.070 20.200 ;
      RECT 37.930 19.750 38.190 20.200 ;
      RECT 41.050 19.750 41.310 20.200 ;
      RECT 44.170 19.750 44.430 20.200 ;
      RECT 47.290 19.750 47.550 20.200 ;
      RECT -0.775 21.730 48.815 22.010 ;
      RECT -0.775 22.010 -0.515 23.840 ;
      RECT 0.260 22.010 0.470 22.590 ;
      RECT 3.380 22.010 3.590 22.590 ;
      RECT 6.500 22.010 6.710 22.590 ;
      RECT 9.620 22.010 9.830 22.590 ;
      RECT 12.740 22.010 12.950 22.590 ;
      RECT 15.860 22.010 16.070 22.590 ;
      RECT 18.980 22.010 19.190 22.590 ;
      RECT 22.100 22.010 22.310 22.590 ;
      RECT 25.220 22.010 25.430 22.590 ;
      RECT 28.340 22.010 28.550 22.590 ;
      RECT 31.460 22.010 31.670 22.590 ;
      RECT 34.580 22.010 34.790 22.590 ;
      RECT 37.700 22.010 37.910 22.590 ;
      RECT 40.820 22.010 41.030 22.590 ;
      RECT 43.940 22.010 44.150 22.590 ;
      RECT 47.060 22.010 47.270 22.590 ;
      RECT 48.555 22.010 48.815 23.840 ;
      RECT 0.745 22.190 1.005 22.690 ;
      RECT 3.865 22.190 4.125 22.690 ;
      RECT 6.985 22.190 7.245 22.690 ;
      RECT 10.105 22.190 10.365 22.690 ;
      RECT 13.225 22.190 13.485 22.690 ;
      RECT 16.345 22.190 16.605 22.690 ;
      RECT 19.465 22.190 19.725 22.690 ;
      RECT 22.585 22.190 22.845 22.690 ;
      RECT 25.705 22.190 25.965 22.690 ;
      RECT 28.825 22.190 29.085 22.690 ;
      RECT 31.945 22.190 32.205 22.690 ;
      RECT 35.065 22.190 35.325 22.690 ;
      RECT 38.185 22.190 38.445 22.690 ;
      RECT 41.305 22.190 41.565 22.690 ;
      RECT 44.425 22.190 44.685 22.690 ;
      RECT 47.545 22.190 47.805 22.690 ;
      RECT 0.490 22.870 0.750 23.320 ;
      RECT 3.610 22.870 3.870 23.320 ;
      RECT 6.730 22.870 6.990 23.320 ;
      RECT 9.850 22.870 10.110 23.320 ;
      RECT 12.970 22.870 13.230 23.320 ;
      RECT 16.090 22.870 16.350 23.320 ;
      RECT 19.210 22.870 19.470 23.320 ;
      RECT 22.330 22.870 22.590 23.320 ;
      RECT 25.450 22.870 25.710 23.320 ;
      RECT 28.570 22.870 28.830 23.320 ;
      RECT 31.690 22.870 31.950 23.320 ;
      RECT 34.810 22.870 35.070 23.320 ;
      RECT 37.930 22.870 38.190 23.320 ;
      RECT 41.050 22.870 41.310 23.320 ;
      RECT 44.170 22.870 44.430 23.320 ;
      RECT 47.290 22.870 47.550 23.320 ;
      RECT 23.870 23.820 24.170 23.840 ;
      RECT -0.775 23.840 48.815 24.100 ;
      RECT 23.870 24.100 24.170 28.835 ;
    LAYER Metal2 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 45.500 -0.070 46.220 0.130 ;
      RECT 47.060 -0.070 47.780 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 3.805 0.430 4.185 0.810 ;
      RECT 6.925 0.430 7.305 0.810 ;
      RECT 10.045 0.430 10.425 0.810 ;
      RECT 13.165 0.430 13.545 0.810 ;
      RECT 16.285 0.430 16.665 0.810 ;
      RECT 19.405 0.430 19.785 0.810 ;
      RECT 22.525 0.430 22.905 0.810 ;
      RECT 25.645 0.430 26.025 0.810 ;
      RECT 28.765 0.430 29.145 0.810 ;
      RECT 31.885 0.430 32.265 0.810 ;
      RECT 35.005 0.430 35.385 0.810 ;
      RECT 38.125 0.430 38.505 0.810 ;
      RECT 41.245 0.430 41.625 0.810 ;
      RECT 44.365 0.430 44.745 0.810 ;
      RECT -2.960 1.235 22.605 1.435 ;
      RECT -2.520 1.675 35.085 1.875 ;
      RECT -2.080 2.115 41.325 2.315 ;
      RECT -1.640 2.555 44.445 2.755 ;
      RECT 1.820 3.050 2.540 3.250 ;
      RECT 45.500 3.050 46.220 3.250 ;
      RECT 0.685 3.550 1.065 3.930 ;
      RECT 3.805 3.550 4.185 3.930 ;
      RECT 6.925 3.550 7.305 3.930 ;
      RECT 10.045 3.550 10.425 3.930 ;
      RECT 13.165 3.550 13.545 3.930 ;
      RECT 16.285 3.550 16.665 3.930 ;
      RECT 19.405 3.550 19.785 3.930 ;
      RECT 22.525 3.550 22.905 3.930 ;
      RECT 25.645 3.550 26.025 3.930 ;
      RECT 28.765 3.550 29.145 3.930 ;
      RECT 31.885 3.550 32.265 3.930 ;
      RECT 35.005 3.550 35.385 3.930 ;
      RECT 38.125 3.550 38.505 3.930 ;
      RECT 41.245 3.550 41.625 3.930 ;
      RECT 44.365 3.550 44.745 3.930 ;
      RECT 47.485 3.550 47.865 3.930 ;
      RECT -3.400 4.355 47.565 4.555 ;
      RECT 1.820 6.170 2.540 6.370 ;
      RECT 45.500 6.170 46.220 6.370 ;
      RECT 0.685 6.670 1.065 7.050 ;
      RECT 3.805 6.670 4.185 7.050 ;
      RECT 6.925 6.670 7.305 7.050 ;
      RECT 10.045 6.670 10.425 7.050 ;
      RECT 13.165 6.670 13.545 7.050 ;
      RECT 16.285 6.670 16.665 7.050 ;
      RECT 19.405 6.670 19.785 7.050 ;
      RECT 22.525 6.670 22.905 7.050 ;
      RECT 25.645 6.670 26.025 7.050 ;
      RECT 28.765 6.670 29.145 7.050 ;
      RECT 31.885 6.670 32.265 7.050 ;
      RECT 35.005 6.670 35.385 7.050 ;
      RECT 38.125 6.670 38.505 7.050 ;
      RECT 41.245 6.670 41.625 7.050 ;
      RECT 44.365 6.670 44.745 7.050 ;
      RECT 47.485 6.670 47.865 7.050 ;
      RECT -3.840 7.475 47.565 7.675 ;
      RECT 1.820 9.290 2.540 9.490 ;
      RECT 45.500 9.290 46.220 9.490 ;
      RECT 0.685 9.790 1.065 10.170 ;
      RECT 3.805 9.790 4.185 10.170 ;
      RECT 6.925 9.790 7.305 10.170 ;
      RECT 10.045 9.790 10.425 10.170 ;
      RECT 13.165 9.790 13.545 10.170 ;
      RECT 16.285 9.790 16.665 10.170 ;
      RECT 19.405 9.790 19.785 10.170 ;
      RECT 22.525 9.790 22.905 10.170 ;
      RECT 25.645 9.790 26.025 10.170 ;
      RECT 28.765 9.790 29.145 10.170 ;
      RECT 31.885 9.790 32.265 10.170 ;
      RECT 35.005 9.790 35.385 10.170 ;
      RECT 38.125 9.790 38.505 10.170 ;
      RECT 41.245 9.790 41.625 10.170 ;
      RECT 44.365 9.790 44.745 10.170 ;
      RECT 47.485 9.790 47.865 10.170 ;
      RECT -3.840 10.595 47.565 10.795 ;
      RECT 1.820 12.410 2.540 12.610 ;
      RECT 45.500 12.410 46.220 12.610 ;
      RECT 0.685 12.910 1.065 13.290 ;
      RECT 3.805 12.910 4.185 13.290 ;
      RECT 6.925 12.910 7.305 13.290 ;
      RECT 10.045 12.910 10.425 13.290 ;
      RECT 13.165 12.910 13.545 13.290 ;
      RECT 16.285 12.910 16.665 13.290 ;
      RECT 19.405 12.910 19.785 13.290 ;
      RECT 22.525 12.910 22.905 13.290 ;
      RECT 25.645 12.910 26.025 13.290 ;
      RECT 28.765 12.910 29.145 13.290 ;
      RECT 31.885 12.910 32.265 13.290 ;
      RECT 35.005 12.910 35.385 13.290 ;
      RECT 38.125 12.910 38.505 13.290 ;
      RECT 41.245 12.910 41.625 13.290 ;
      RECT 44.365 12.910 44.745 13.290 ;
      RECT 47.485 12.910 47.865 13.290 ;
      RECT -4.280 13.715 47.565 13.915 ;
      RECT 1.820 15.530 2.540 15.730 ;
      RECT 45.500 15.530 46.220 15.730 ;
      RECT 0.685 16.030 1.065 16.410 ;
      RECT 3.805 16.030 4.185 16.410 ;
      RECT 6.925 16.030 7.305 16.410 ;
      RECT 10.045 16.030 10.425 16.410 ;
      RECT 13.165 16.030 13.545 16.410 ;
      RECT 16.285 16.030 16.665 16.410 ;
      RECT 19.405 16.030 19.785 16.410 ;
      RECT 22.525 16.030 22.905 16.410 ;
      RECT 25.645 16.030 26.025 16.410 ;
      RECT 28.765 16.030 29.145 16.410 ;
      RECT 31.885 16.030 32.265 16.410 ;
      RECT 35.005 16.030 35.385 16.410 ;
      RECT 38.125 16.030 38.505 16.410 ;
      RECT 41.245 16.030 41.625 16.410 ;
      RECT 44.365 16.030 44.745 16.410 ;
      RECT 47.485 16.030 47.865 16.410 ;
      RECT -4.280 16.835 47.565 17.035 ;
      RECT 1.820 18.650 2.540 18.850 ;
      RECT 45.500 18.650 46.220 18.850 ;
      RECT 0.685 19.150 1.065 19.530 ;
      RECT 3.805 19.150 4.185 19.530 ;
      RECT 6.925 19.150 7.305 19.530 ;
      RECT 10.045 19.150 10.425 19.530 ;
      RECT 13.165 19.150 13.545 19.530 ;
      RECT 16.285 19.150 16.665 19.530 ;
      RECT 19.405 19.150 19.785 19.530 ;
      RECT 22.525 19.150 22.905 19.530 ;
      RECT 25.645 19.150 26.025 19.530 ;
      RECT 28.765 19.150 29.145 19.530 ;
      RECT 31.885 19.150 32.265 19.530 ;
      RECT 35.005 19.150 35.385 19.530 ;
      RECT 38.125 19.150 38.505 19.530 ;
      RECT 41.245 19.150 41.625 19.530 ;
      RECT 44.365 19.150 44.745 19.530 ;
      RECT 47.485 19.150 47.865 19.530 ;
      RECT -4.280 19.955 47.565 20.155 ;
      RECT 1.820 21.770 2.540 21.970 ;
      RECT 45.500 21.770 46.220 21.970 ;
      RECT 0.685 22.270 1.065 22.650 ;
      RECT 3.805 22.270 4.185 22.650 ;
      RECT 6.925 22.270 7.305 22.650 ;
      RECT 10.045 22.270 10.425 22.650 ;
      RECT 13.165 22.270 13.545 22.650 ;
      RECT 16.285 22.270 16.665 22.650 ;
      RECT 19.405 22.270 19.785 22.650 ;
      RECT 22.525 22.270 22.905 22.650 ;
      RECT 25.645 22.270 26.025 22.650 ;
      RECT 28.765 22.270 29.145 22.650 ;
      RECT 31.885 22.270 32.265 22.650 ;
      RECT 35.005 22.270 35.385 22.650 ;
      RECT 38.125 22.270 38.505 22.650 ;
      RECT 41.245 22.270 41.625 22.650 ;
      RECT 44.365 22.270 44.745 22.650 ;
      RECT 47.485 22.270 47.865 22.650 ;
      RECT -4.280 23.075 47.565 23.275 ;
      RECT 23.830 28.500 24.210 28.880 ;
    LAYER Metal3 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 45.500 -0.070 46.220 0.130 ;
      RECT 47.060 -0.070 47.780 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 3.805 0.430 4.185 0.810 ;
      RECT 6.925 0.430 7.305 0.810 ;
      RECT 10.045 0.430 10.425 0.810 ;
      RECT 13.165 0.430 13.545 0.810 ;
      RECT 16.285 0.430 16.665 0.810 ;
      RECT 19.405 0.430 19.785 0.810 ;
      RECT 22.525 0.430 22.905 0.810 ;
      RECT 25.645 0.430 26.025 0.810 ;
      RECT 28.765 0.430 29.145 0.810 ;
      RECT 31.885 0.430 32.265 0.810 ;
      RECT 35.005 0.430 35.385 0.810 ;
      RECT 38.125 0.430 38.505 0.810 ;
      RECT 41.245 0.430 41.625 0.810 ;
      RECT 44.365 0.430 44.745 0.810 ;
      RECT 1.820 3.050 2.540 3.250 ;
      RECT 45.500 3.050 46.220 3.250 ;
      RECT 0.685 3.550 1.065 3.930 ;
      RECT 3.805 3.550 4.185 3.930 ;
      RECT 6.925 3.550 7.305 3.930 ;
      RECT 10.045 3.550 10.425 3.930 ;
      RECT 13.165 3.550 13.545 3.930 ;
      RECT 16.285 3.550 16.665 3.930 ;
      RECT 19.405 3.550 19.785 3.930 ;
      RECT 22.525 3.550 22.905 3.930 ;
      RECT 25.645 3.550 26.025 3.930 ;
      RECT 28.765 3.550 29.145 3.930 ;
      RECT 31.885 3.550 32.265 3.930 ;
      RECT 35.005 3.550 35.385 3.930 ;
      RECT 38.125 3.550 38.505 3.930 ;
      RECT 41.245 3.550 41.625 3.930 ;
      RECT 44.365 3.550 44.745 3.930 ;
      RECT 47.485 3.550 47.865 3.930 ;
      RECT 1.820 6.170 2.540 6.370 ;
      RECT 45.500 6.170 46.220 6.370 ;
      RECT 0.685 6.670 1.065 7.050 ;
      RECT 3.805 6.670 4.185 7.050 ;
      RECT 6.925 6.670 7.305 7.050 ;
      RECT 10.045 6.670 10.425 7.050 ;
      RECT 13.165 6.670 13.545 7.050 ;
      RECT 16.285 6.670 16.665 7.050 ;
      RECT 19.405 6.670 19.785 7.050 ;
      RECT 22.525 6.670 22.905 7.050 ;
      RECT 25.645 6.670 26.025 7.050 ;
      RECT 28.765 6.670 29.145 7.050 ;
      RECT 31.885 6.670 32.265 7.050 ;
      RECT 35.005 6.670 35.385 7.050 ;
      RECT 38.125 6.670 38.505 7.050 ;
      RECT 41.245 6.670 41.625 7.050 ;
      RECT 44.365 6.670 44.745 7.050 ;
      RECT 47.485 6.670 47.865 7.050 ;
      RECT 1.820 9.290 2.540 9.490 ;
      RECT 45.500 9.290 46.220 9.490 ;
      RECT 0.685 9.790 1.065 10.170 ;
      RECT 3.805 9.790 4.185 10.170 ;
      RECT 6.925 9.790 7.305 10.170 ;
      RECT 10.045 9.790 10.425 10.170 ;
      RECT 13.165 9.790 13.545 10.170 ;
      RECT 16.285 9.790 16.665 10.170 ;
      RECT 19.405 9.790 19.785 10.170 ;
      RECT 22.525 9.790 22.905 10.170 ;
      RECT 25.645 9.790 26.025 10.170 ;
      RECT 28.765 9.790 29.145 10.170 ;
      RECT 31.885 9.790 32.265 10.170 ;
      RECT 35.005 9.790 35.385 10.170 ;
      RECT 38.125 9.790 38.505 10.170 ;
      RECT 41.245 9.790 41.625 10.170 ;
      RECT 44.365 9.790 44.745 10.170 ;
      RECT 47.485 9.790 47.865 10.170 ;
      RECT 1.820 12.410 2.540 12.610 ;
      RECT 45.500 12.410 46.220 12.610 ;
      RECT 0.685 12.910 1.065 13.290 ;
      RECT 3.805 12.910 4.185 13.290 ;
      RECT 6.925 12.910 7.305 13.290 ;
      RECT 10.045 12.910 10.425 13.290 ;
      RECT 13.165 12.910 13.545 13.290 ;
      RECT 16.285 12.910 16.665 13.290 ;
      RECT 19.405 12.910 19.785 13.290 ;
      RECT 22.525 12.910 22.905 13.290 ;
      RECT 25.645 12.910 26.025 13.290 ;
      RECT 28.765 12.910 29.145 13.290 ;
      RECT 31.885 12.910 32.265 13.290 ;
      RECT 35.005 12.910 35.385 13.290 ;
      RECT 38.125 12.910 38.505 13.290 ;
      RECT 41.245 12.910 41.625 13.290 ;
      RECT 44.365 12.910 44.745 13.290 ;
      RECT 47.485 12.910 47.865 13.290 ;
      RECT 1.820 15.530 2.540 15.730 ;
      RECT 45.500 15.530 46.220 15.730 ;
      RECT 0.685 16.030 1.065 16.410 ;
      RECT 3.805 16.030 4.185 16.410 ;
      RECT 6.925 16.030 7.305 16.410 ;
      RECT 10.045 16.030 10.425 16.410 ;
      RECT 13.165 16.030 13.545 16.410 ;
      RECT 16.285 16.030 16.665 16.410 ;
      RECT 19.405 16.030 19.785 16.410 ;
      RECT 22.525 16.030 22.905 16.410 ;
      RECT 25.645 16.030 26.025 16.410 ;
      RECT 28.765 16.030 29.145 16.410 ;
      RECT 31.885 16.030 32.265 16.410 ;
      RECT 35.005 16.030 35.385 16.410 ;
      RECT 38.125 16.030 38.505 16.410 ;
      RECT 41.245 16.030 41.625 16.410 ;
      RECT 44.365 16.030 44.745 16.410 ;
      RECT 47.485 16.030 47.865 16.410 ;
      RECT 1.820 18.650 2.540 18.850 ;
      RECT 45.500 18.650 46.220 18.850 ;
      RECT 0.685 19.150 1.065 19.530 ;
      RECT 3.805 19.150 4.185 19.530 ;
      RECT 6.925 19.150 7.305 19.530 ;
      RECT 10.045 19.150 10.425 19.530 ;
      RECT 13.165 19.150 13.545 19.530 ;
      RECT 16.285 19.150 16.665 19.530 ;
      RECT 19.405 19.150 19.785 19.530 ;
      RECT 22.525 19.150 22.905 19.530 ;
      RECT 25.645 19.150 26.025 19.530 ;
      RECT 28.765 19.150 29.145 19.530 ;
      RECT 31.885 19.150 32.265 19.530 ;
      RECT 35.005 19.150 35.385 19.530 ;
      RECT 38.125 19.150 38.505 19.530 ;
      RECT 41.245 19.150 41.625 19.530 ;
      RECT 44.365 19.150 44.745 19.530 ;
      RECT 47.485 19.150 47.865 19.530 ;
      RECT 1.820 21.770 2.540 21.970 ;
      RECT 45.500 21.770 46.220 21.970 ;
      RECT 0.685 22.270 1.065 22.650 ;
      RECT 3.805 22.270 4.185 22.650 ;
      RECT 6.925 22.270 7.305 22.650 ;
      RECT 10.045 22.270 10.425 22.650 ;
      RECT 13.165 22.270 13.545 22.650 ;
      RECT 16.285 22.270 16.665 22.650 ;
      RECT 19.405 22.270 19.785 22.650 ;
      RECT 22.525 22.270 22.905 22.650 ;
      RECT 25.645 22.270 26.025 22.650 ;
      RECT 28.765 22.270 29.145 22.650 ;
      RECT 31.885 22.270 32.265 22.650 ;
      RECT 35.005 22.270 35.385 22.650 ;
      RECT 38.125 22.270 38.505 22.650 ;
      RECT 41.245 22.270 41.625 22.650 ;
      RECT 44.365 22.270 44.745 22.650 ;
      RECT 47.485 22.270 47.865 22.650 ;
      RECT 23.830 28.500 24.210 28.880 ;
    LAYER Metal4 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 45.500 -0.070 46.220 0.130 ;
      RECT 47.060 -0.070 47.780 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 3.805 0.430 4.185 0.810 ;
      RECT 6.925 0.430 7.305 0.810 ;
      RECT 10.045 0.430 10.425 0.810 ;
      RECT 13.165 0.430 13.545 0.810 ;
      RECT 16.285 0.430 16.665 0.810 ;
      RECT 19.405 0.430 19.785 0.810 ;
      RECT 22.525 0.430 22.905 0.810 ;
      RECT 25.645 0.430 26.025 0.810 ;
      RECT 28.765 0.430 29.145 0.810 ;
      RECT 31.885 0.430 32.265 0.810 ;
      RECT 35.005 0.430 35.385 0.810 ;
      RECT 38.125 0.430 38.505 0.810 ;
      RECT 41.245 0.430 41.625 0.810 ;
      RECT 44.365 0.430 44.745 0.810 ;
      RECT 1.820 3.050 2.540 3.250 ;
      RECT 45.500 3.050 46.220 3.250 ;
      RECT 0.685 3.550 1.065 3.930 ;
      RECT 3.805 3.550 4.185 3.930 ;
      RECT 6.925 3.550 7.305 3.930 ;
      RECT 10.045 3.550 10.425 3.930 ;
      RECT 13.165 3.550 13.545 3.930 ;
      RECT 16.285 3.550 16.665 3.930 ;
      RECT 19.405 3.550 19.785 3.930 ;
      RECT 22.525 3.550 22.905 3.930 ;
      RECT 25.645 3.550 26.025 3.930 ;
      RECT 28.765 3.550 29.145 3.930 ;
      RECT 31.885 3.550 32.265 3.930 ;
      RECT 35.005 3.550 35.385 3.930 ;
      RECT 38.125 3.550 38.505 3.930 ;
      RECT 41.245 3.550 41.625 3.930 ;
      RECT 44.365 3.550 44.745 3.930 ;
      RECT 47.485 3.550 47.865 3.930 ;
      RECT 1.820 6.170 2.540 6.370 ;
      RECT 45.500 6.170 46.220 6.370 ;
      RECT 0.685 6.670 1.065 7.050 ;
      RECT 3.805 6.670 4.185 7.050 ;
      RECT 6.925 6.670 7.305 7.050 ;
      RECT 10.045 6.670 10.425 7.050 ;
      RECT 13.165 6.670 13.545 7.050 ;
      RECT 16.285 6.670 16.665 7.050 ;
      RECT 19.405 6.670 19.785 7.050 ;
      RECT 22.525 6.670 22.905 7.050 ;
      RECT 25.645 6.670 26.025 7.050 ;
      RECT 28.765 6.670 29.145 7.050 ;
      RECT 31.885 6.670 32.265 7.050 ;
      RECT 35.005 6.670 35.385 7.050 ;
      RECT 38.125 6.670 38.505 7.050 ;
      RECT 41.245 6.670 41.625 7.050 ;
      RECT 44.365 6.670 44.745 7.050 ;
      RECT 47.485 6.670 47.865 7.050 ;
      RECT 1.820 9.290 2.540 9.490 ;
      RECT 45.500 9.290 46.220 9.490 ;
      RECT 0.685 9.790 1.065 10.170 ;
      RECT 3.805 9.790 4.185 10.170 ;
      RECT 6.925 9.790 7.305 10.170 ;
      RECT 10.045 9.790 10.425 10.170 ;
      RECT 13.165 9.790 13.545 10.170 ;
      RECT 16.285 9.790 16.665 10.170 ;
      RECT 19.405 9.790 19.785 10.170 ;
      RECT 22.525 9.790 22.905 10.170 ;
      RECT 25.645 9.790 26.025 10.170 ;
      RECT 28.765 9.790 29.145 10.170 ;
      RECT 31.885 9.790 32.265 10.170 ;
      RECT 35.005 9.790 35.385 10.170 ;
      RECT 38.125 9.790 38.505 10.170 ;
      RECT 41.245 9.790 41.625 10.170 ;
      RECT 44.365 9.790 44.745 10.170 ;
      RECT 47.485 9.790 47.865 10.170 ;
      RECT 1.820 12.410 2.540 12.610 ;
      RECT 45.500 12.410 46.220 12.610 ;
      RECT 0.685 12.910 1.065 13.290 ;
      RECT 3.805 12.910 4.185 13.290 ;
      RECT 6.925 12.910 7.305 13.290 ;
      RECT 10.045 12.910 10.425 13.290 ;
      RECT 13.165 12.910 13.545 13.290 ;
      RECT 16.285 12.910 16.665 13.290 ;
      RECT 19.405 12.910 19.785 13.290 ;
      RECT 22.525 12.910 22.905 13.290 ;
      RECT 25.645 12.910 26.025 13.290 ;
      RECT 28.765 12.910 29.145 13.290 ;
      RECT 31.885 12.910 32.265 13.290 ;
      RECT 35.005 12.910 35.385 13.290 ;
      RECT 38.125 12.910 38.505 13.290 ;
      RECT 41.245 12.910 41.625 13.290 ;
      RECT 44.365 12.910 44.745 13.290 ;
      RECT 47.485 12.910 47.865 13.290 ;
      RECT 1.820 15.530 2.540 15.730 ;
      RECT 45.500 15.530 46.220 15.730 ;
      RECT 0.685 16.030 1.065 16.410 ;
      RECT 3.805 16.030 4.185 16.410 ;
      RECT 6.925 16.030 7.305 16.410 ;
      RECT 10.045 16.030 10.425 16.410 ;
      RECT 13.165 16.030 13.545 16.410 ;
      RECT 16.285 16.030 16.665 16.410 ;
      RECT 19.405 16.030 19.785 16.410 ;
      RECT 22.525 16.030 22.905 16.410 ;
      RECT 25.645 16.030 26.025 16.410 ;
      RECT 28.765 16.030 29.145 16.410 ;
      RECT 31.885 16.030 32.265 16.410 ;
      RECT 35.005 16.030 35.385 16.410 ;
      RECT 38.125 16.030 38.505 16.410 ;
      RECT 41.245 16.030 41.625 16.410 ;
      RECT 44.365 16.030 44.745 16.410 ;
      RECT 47.485 16.030 47.865 16.410 ;
      RECT 1.820 18.650 2.540 18.850 ;
      RECT 45.500 18.650 46.220 18.850 ;
      RECT 0.685 19.150 1.065 19.530 ;
      RECT 3.805 19.150 4.185 19.530 ;
      RECT 6.925 19.150 7.305 19.530 ;
      RECT 10.045 19.150 10.425 19.530 ;
      RECT 13.165 19.150 13.545 19.530 ;
      RECT 16.285 19.150 16.665 19.530 ;
      RECT 19.405 19.150 19.785 19.530 ;
      RECT 22.525 19.150 22.905 19.530 ;
      RECT 25.645 19.150 26.025 19.530 ;
      RECT 28.765 19.150 29.145 19.530 ;
      RECT 31.885 19.150 32.265 19.530 ;
      RECT 35.005 19.150 35.385 19.530 ;
      RECT 38.125 19.150 38.505 19.530 ;
      RECT 41.245 19.150 41.625 19.530 ;
      RECT 44.365 19.150 44.745 19.530 ;
      RECT 47.485 19.150 47.865 19.530 ;
      RECT 1.820 21.770 2.540 21.970 ;
      RECT 45.500 21.770 46.220 21.970 ;
      RECT 0.685 22.270 1.065 22.650 ;
      RECT 3.805 22.270 4.185 22.650 ;
      RECT 6.925 22.270 7.305 22.650 ;
      RECT 10.045 22.270 10.425 22.650 ;
      RECT 13.165 22.270 13.545 22.650 ;
      RECT 16.285 22.270 16.665 22.650 ;
      RECT 19.405 22.270 19.785 22.650 ;
      RECT 22.525 22.270 22.905 22.650 ;
      RECT 25.645 22.270 26.025 22.650 ;
      RECT 28.765 22.270 29.145 22.650 ;
      RECT 31.885 22.270 32.265 22.650 ;
      RECT 35.005 22.270 35.385 22.650 ;
      RECT 38.125 22.270 38.505 22.650 ;
      RECT 41.245 22.270 41.625 22.650 ;
      RECT 44.365 22.270 44.745 22.650 ;
      RECT 47.485 22.270 47.865 22.650 ;
      RECT 23.830 28.500 24.210 28.880 ;
    LAYER Metal5 ;
      RECT -5.620 -5.920 53.660 -3.480 ;
      RECT -5.920 -3.480 53.960 -3.180 ;
      RECT -5.920 -3.180 -3.180 26.260 ;
      RECT 51.220 -3.180 53.960 26.260 ;
      RECT -1.040 -1.040 49.080 -0.840 ;
      RECT -1.040 -0.840 -0.840 2.080 ;
      RECT 2.080 -0.840 2.280 2.080 ;
      RECT 5.200 -0.840 5.400 2.080 ;
      RECT 8.320 -0.840 8.520 2.080 ;
      RECT 11.440 -0.840 11.640 2.080 ;
      RECT 14.560 -0.840 14.760 2.080 ;
      RECT 17.680 -0.840 17.880 2.080 ;
      RECT 20.800 -0.840 21.000 2.080 ;
      RECT 23.920 -0.840 24.120 2.080 ;
      RECT 27.040 -0.840 27.240 2.080 ;
      RECT 30.160 -0.840 30.360 2.080 ;
      RECT 33.280 -0.840 33.480 2.080 ;
      RECT 36.400 -0.840 36.600 2.080 ;
      RECT 39.520 -0.840 39.720 2.080 ;
      RECT 42.640 -0.840 42.840 2.080 ;
      RECT 45.760 -0.840 49.080 2.080 ;
      RECT -0.600 -0.600 1.840 1.840 ;
      RECT 2.520 -0.600 4.960 1.840 ;
      RECT 5.640 -0.600 8.080 1.840 ;
      RECT 8.760 -0.600 11.200 1.840 ;
      RECT 11.880 -0.600 14.320 1.840 ;
      RECT 15.000 -0.600 17.440 1.840 ;
      RECT 18.120 -0.600 20.560 1.840 ;
      RECT 21.240 -0.600 23.680 1.840 ;
      RECT 24.360 -0.600 26.800 1.840 ;
      RECT 27.480 -0.600 29.920 1.840 ;
      RECT 30.600 -0.600 33.040 1.840 ;
      RECT 33.720 -0.600 36.160 1.840 ;
      RECT 36.840 -0.600 39.280 1.840 ;
      RECT 39.960 -0.600 42.400 1.840 ;
      RECT 43.080 -0.600 45.520 1.840 ;
      RECT -1.040 2.080 49.080 2.280 ;
      RECT -1.040 2.280 -0.840 5.200 ;
      RECT 2.080 2.280 2.280 5.200 ;
      RECT 5.200 2.280 5.400 5.200 ;
      RECT 8.320 2.280 8.520 5.200 ;
      RECT 11.440 2.280 11.640 5.200 ;
      RECT 14.560 2.280 14.760 5.200 ;
      RECT 17.680 2.280 17.880 5.200 ;
      RECT 20.800 2.280 21.000 5.200 ;
      RECT 23.920 2.280 24.120 5.200 ;
      RECT 27.040 2.280 27.240 5.200 ;
      RECT 30.160 2.280 30.360 5.200 ;
      RECT 33.280 2.280 33.480 5.200 ;
      RECT 36.400 2.280 36.600 5.200 ;
      RECT 39.520 2.280 39.720 5.200 ;
      RECT 42.640 2.280 42.840 5.200 ;
      RECT 45.760 2.280 45.960 5.200 ;
      RECT 48.880 2.280 49.080 5.200 ;
      RECT -0.600 2.520 1.840 4.960 ;
      RECT 2.520 2.520 4.960 4.960 ;
      RECT 5.640 2.520 8.080 4.960 ;
      RECT 8.760 2.520 11.200 4.960 ;
      RECT 11.880 2.520 14.320 4.960 ;
      RECT 15.000 2.520 17.440 4.960 ;
      RECT 18.120 2.520 20.560 4.960 ;
      RECT 21.240 2.520 23.680 4.960 ;
      RECT 24.360 2.520 26.800 4.960 ;
      RECT 27.480 2.520 29.920 4.960 ;
      RECT 30.600 2.520 33.040 4.960 ;
      RECT 33.720 2.520 36.160 4.960 ;
      RECT 36.840 2.520 39.280 4.960 ;
      RECT 39.960 2.520 42.400 4.960 ;
      RECT 43.080 2.520 45.520 4.960 ;
      RECT 46.200 2.520 48.640 4.960 ;
      RECT -1.040 5.200 49.080 5.400 ;
      RECT -1.040 5.400 -0.840 8.320 ;
      RECT 2.080 5.400 2.280 8.320 ;
      RECT 5.200 5.400 5.400 8.320 ;
      RECT 8.320 5.400 8.520 8.320 ;
      RECT 11.440 5.400 11.640 8.320 ;
      RECT 14.560 5.400 14.760 8.320 ;
      RECT 17.680 5.400 17.880 8.320 ;
      RECT 20.800 5.400 21.000 8.320 ;
      RECT 23.920 5.400 24.120 8.320 ;
      RECT 27.040 5.400 27.240 8.320 ;
      RECT 30.160 5.400 30.360 8.320 ;
      RECT 33.280 5.400 33.480 8.320 ;
      RECT 36.400 5.400 36.600 8.320 ;
      RECT 39.520 5.400 39.720 8.320 ;
      RECT 42.640 5.400 42.840 8.320 ;
      RECT 45.760 5.400 45.960 8.320 ;
      RECT 48.880 5.400 49.080 8.320 ;
      RECT -0.600 5.640 1.840 8.080 ;
      RECT 2.520 5.640 4.960 8.080 ;
      RECT 5.640 5.640 8.080 8.080 ;
      RECT 8.760 5.640 11.200 8.080 ;
      RECT 11.880 5.640 14.320 8.080 ;
      RECT 15.000 5.640 17.440 8.080 ;
      RECT 18.120 5.640 20.560 8.080 ;
      RECT 21.240 5.640 23.680 8.080 ;
      RECT 24.360 5.640 26.800 8.080 ;
      RECT 27.480 5.640 29.920 8.080 ;
      RECT 30.600 5.640 33.040 8.080 ;
      RECT 33.720 5.640 36.160 8.080 ;
      RECT 36.840 5.640 39.280 8.080 ;
      RECT 39.960 5.640 42.400 8.080 ;
      RECT 43.080 5.640 45.520 8.080 ;
      RECT 46.200 5.640 48.640 8.080 ;
      RECT -1.040 8.320 49.080 8.520 ;
      RECT -1.040 8.520 -0.840 11.440 ;
      RECT 2.080 8.520 2.280 11.440 ;
      RECT 5.200 8.520 5.400 11.440 ;
      RECT 8.320 8.520 8.520 11.440 ;
      RECT 11.440 8.520 11.640 11.440 ;
      RECT 14.560 8.520 14.760 11.440 ;
      RECT 17.680 8.520 17.880 11.440 ;
      RECT 20.800 8.520 21.000 11.440 ;
      RECT 23.920 8.520 24.120 11.440 ;
      RECT 27.040 8.520 27.240 11.440 ;
      RECT 30.160 8.520 30.360 11.440 ;
      RECT 33.280 8.520 33.480 11.440 ;
      RECT 36.400 8.520 36.600 11.440 ;
      RECT 39.520 8.520 39.720 11.440 ;
      RECT 42.640 8.520 42.840 11.440 ;
      RECT 45.760 8.520 45.960 11.440 ;
      RECT 48.880 8.520 49.080 11.440 ;
      RECT -0.600 8.760 1.840 11.200 ;
      RECT 2.520 8.760 4.960 11.200 ;
      RECT 5.640 8.760 8.080 11.200 ;
      RECT 8.760 8.760 11.200 11.200 ;
      RECT 11.880 8.760 14.320 11.200 ;
      RECT 15.000 8.760 17.440 11.200 ;
      RECT 18.120 8.760 20.560 11.200 ;
      RECT 21.240 8.760 23.680 11.200 ;
      RECT 24.360 8.760 26.800 11.200 ;
      RECT 27.480 8.760 29.920 11.200 ;
      RECT 30.600 8.760 33.040 11.200 ;
      RECT 33.720 8.760 36.160 11.200 ;
      RECT 36.840 8.760 39.280 11.200 ;
      RECT 39.960 8.760 42.400 11.200 ;
      RECT 43.080 8.760 45.520 11.200 ;
      RECT 46.200 8.760 48.640 11.200 ;
      RECT -1.040 11.440 49.080 11.640 ;
      RECT -1.040 11.640 -0.840 14.560 ;
      RECT 2.080 11.640 2.280 14.560 ;
      RECT 5.200 11.640 5.400 14.560 ;
      RECT 8.320 11.640 8.520 14.560 ;
      RECT 11.440 11.640 11.640 14.560 ;
      RECT 14.560 11.640 14.760 14.560 ;
      RECT 17.680 11.640 17.880 14.560 ;
      RECT 20.800 11.640 21.000 14.560 ;
      RECT 23.920 11.640 24.120 14.560 ;
      RECT 27.040 11.640 27.240 14.560 ;
      RECT 30.160 11.640 30.360 14.560 ;
      RECT 33.280 11.640 33.480 14.560 ;
      RECT 36.400 11.640 36.600 14.560 ;
      RECT 39.520 11.640 39.720 14.560 ;
      RECT 42.640 11.640 42.840 14.560 ;
      RECT 45.760 11.640 45.960 14.560 ;
      RECT 48.880 11.640 49.080 14.560 ;
      RECT -0.600 11.880 1.840 14.320 ;
      RECT 2.520 11.880 4.960 14.320 ;
      RECT 5.640 11.880 8.080 14.320 ;
      RECT 8.760 11.880 11.200 14.320 ;
      RECT 11.880 11.880 14.320 14.320 ;
      RECT 15.000 11.880 17.440 14.320 ;
      RECT 18.120 11.880 20.560 14.320 ;
      RECT 21.240 11.880 23.680 14.320 ;
      RECT 24.360 11.880 26.800 14.320 ;
      RECT 27.480 11.880 29.920 14.320 ;
      RECT 30.600 11.880 33.040 14.320 ;
      RECT 33.720 11.880 36.160 14.320 ;
      RECT 36.840 11.880 39.280 14.320 ;
      RECT 39.960 11.880 42.400 14.320 ;
      RECT 43.080 11.880 45.520 14.320 ;
      RECT 46.200 11.880 48.640 14.320 ;
      RECT -1.040 14.560 49.080 14.760 ;
      RECT -1.040 14.760 -0.840 17.680 ;
      RECT 2.080 14.760 2.280 17.680 ;
      RECT 5.200 14.760 5.400 17.680 ;
      RECT 8.320 14.760 8.520 17.680 ;
      RECT 11.440 14.760 11.640 17.680 ;
      RECT 14.560 14.760 14.760 17.680 ;
      RECT 17.680 14.760 17.880 17.680 ;
      RECT 20.800 14.760 21.000 17.680 ;
      RECT 23.920 14.760 24.120 17.680 ;
      RECT 27.040 14.760 27.240 17.680 ;
      RECT 30.160 14.760 30.360 17.680 ;
      RECT 33.280 14.760 33.480 17.680 ;
      RECT 36.400 14.760 36.600 17.680 ;
      RECT 39.520 14.760 39.720 17.680 ;
      RECT 42.640 14.760 42.840 17.680 ;
      RECT 45.760 14.760 45.960 17.680 ;
      RECT 48.880 14.760 49.080 17.680 ;
      RECT -0.600 15.000 1.840 17.440 ;
      RECT 2.520 15.000 4.960 17.440 ;
      RECT 5.640 15.000 8.080 17.440 ;
      RECT 8.760 15.000 11.200 17.440 ;
      RECT 11.880 15.000 14.320 17.440 ;
      RECT 15.000 15.000 17.440 17.440 ;
      RECT 18.120 15.000 20.560 17.440 ;
      RECT 21.240 15.000 23.680 17.440 ;
      RECT 24.360 15.000 26.800 17.440 ;
      RECT 27.480 15.000 29.920 17.440 ;
      RECT 30.600 15.000 33.040 17.440 ;
      RECT 33.720 15.000 36.160 17.440 ;
      RECT 36.840 15.000 39.280 17.440 ;
      RECT 39.960 15.000 42.400 17.440 ;
      RECT 43.080 15.000 45.520 17.440 ;
      RECT 46.200 15.000 48.640 17.440 ;
      RECT -1.040 17.680 49.080 17.880 ;
      RECT -1.040 17.880 -0.840 20.800 ;
      RECT 2.080 17.880 2.280 20.800 ;
      RECT 5.200 17.880 5.400 20.800 ;
      RECT 8.320 17.880 8.520 20.800 ;
      RECT 11.440 17.880 11.640 20.800 ;
      RECT 14.560 17.880 14.760 20.800 ;
      RECT 17.680 17.880 17.880 20.800 ;
      RECT 20.800 17.880 21.000 20.800 ;
      RECT 23.920 17.880 24.120 20.800 ;
      RECT 27.040 17.880 27.240 20.800 ;
      RECT 30.160 17.880 30.360 20.800 ;
      RECT 33.280 17.880 33.480 20.800 ;
      RECT 36.400 17.880 36.600 20.800 ;
      RECT 39.520 17.880 39.720 20.800 ;
      RECT 42.640 17.880 42.840 20.800 ;
      RECT 45.760 17.880 45.960 20.800 ;
      RECT 48.880 17.880 49.080 20.800 ;
      RECT -0.600 18.120 1.840 20.560 ;
      RECT 2.520 18.120 4.960 20.560 ;
      RECT 5.640 18.120 8.080 20.560 ;
      RECT 8.760 18.120 11.200 20.560 ;
      RECT 11.880 18.120 14.320 20.560 ;
      RECT 15.000 18.120 17.440 20.560 ;
      RECT 18.120 18.120 20.560 20.560 ;
      RECT 21.240 18.120 23.680 20.560 ;
      RECT 24.360 18.120 26.800 20.560 ;
      RECT 27.480 18.120 29.920 20.560 ;
      RECT 30.600 18.120 33.040 20.560 ;
      RECT 33.720 18.120 36.160 20.560 ;
      RECT 36.840 18.120 39.280 20.560 ;
      RECT 39.960 18.120 42.400 20.560 ;
      RECT 43.080 18.120 45.520 20.560 ;
      RECT 46.200 18.120 48.640 20.560 ;
      RECT -1.040 20.800 49.080 21.000 ;
      RECT -1.040 21.000 -0.840 23.920 ;
      RECT 2.080 21.000 2.280 23.920 ;
      RECT 5.200 21.000 5.400 23.920 ;
      RECT 8.320 21.000 8.520 23.920 ;
      RECT 11.440 21.000 11.640 23.920 ;
      RECT 14.560 21.000 14.760 23.920 ;
      RECT 17.680 21.000 17.880 23.920 ;
      RECT 20.800 21.000 21.000 23.920 ;
      RECT 23.920 21.000 24.120 23.920 ;
      RECT 27.040 21.000 27.240 23.920 ;
      RECT 30.160 21.000 30.360 23.920 ;
      RECT 33.280 21.000 33.480 23.920 ;
      RECT 36.400 21.000 36.600 23.920 ;
      RECT 39.520 21.000 39.720 23.920 ;
      RECT 42.640 21.000 42.840 23.920 ;
      RECT 45.760 21.000 45.960 23.920 ;
      RECT 48.880 21.000 49.080 23.920 ;
      RECT -0.600 21.240 1.840 23.680 ;
      RECT 2.520 21.240 4.960 23.680 ;
      RECT 5.640 21.240 8.080 23.680 ;
      RECT 8.760 21.240 11.200 23.680 ;
      RECT 11.880 21.240 14.320 23.680 ;
      RECT 15.000 21.240 17.440 23.680 ;
      RECT 18.120 21.240 20.560 23.680 ;
      RECT 21.240 21.240 23.680 23.680 ;
      RECT 24.360 21.240 26.800 23.680 ;
      RECT 27.480 21.240 29.920 23.680 ;
      RECT 30.600 21.240 33.040 23.680 ;
      RECT 33.720 21.240 36.160 23.680 ;
      RECT 36.840 21.240 39.280 23.680 ;
      RECT 39.960 21.240 42.400 23.680 ;
      RECT 43.080 21.240 45.520 23.680 ;
      RECT 46.200 21.240 48.640 23.680 ;
      RECT -1.040 23.920 49.080 24.120 ;
      RECT -5.920 26.260 53.960 26.560 ;
      RECT -5.620 26.560 53.660 29.000 ;
    LAYER TopMetal1 ;
      RECT -6.340 -6.340 54.380 -2.680 ;
      RECT -6.340 -2.680 -2.680 25.760 ;
      RECT 50.720 -2.680 54.380 25.760 ;
      RECT -6.340 25.760 54.380 29.420 ;
  END
END capbank_b7_u1p24_f1_s0p5_c0_sh

END LIBRARY
