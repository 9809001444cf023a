VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b7_u1p24_f4_s0p5_c0_sh
  CLASS BLOCK ;
  ORIGIN 6.340 11.045 ;
  FOREIGN capbank_b7_u1p24_f4_s0p5_c0_sh 6.340 11.045 ;
  SIZE 45.120 BY 28.395 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -1.040 -1.040 33.480 12.050 ;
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
        RECT -2.035 2.725 -1.835 3.465 ;
    END
  END SW1
  PIN SW2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.475 1.845 -2.275 2.585 ;
    END
  END SW2
  PIN SW3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.915 1.405 -2.715 2.145 ;
    END
  END SW3
  PIN SW4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.355 0.965 -3.155 1.705 ;
    END
  END SW4
  PIN SW5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.795 4.495 -3.595 5.235 ;
    END
  END SW5
  PIN SW6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -4.235 7.840 -4.035 11.250 ;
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
      RECT -0.515 -0.890 33.215 -0.630 ;
      RECT -0.775 -0.630 -0.515 -0.110 ;
      RECT 32.955 -0.630 33.215 -0.110 ;
      RECT -0.775 -0.110 33.215 0.170 ;
      RECT -0.775 0.170 -0.515 3.420 ;
      RECT 0.260 0.170 0.470 0.750 ;
      RECT 3.380 0.170 3.590 0.750 ;
      RECT 6.500 0.170 6.710 0.750 ;
      RECT 9.620 0.170 9.830 0.750 ;
      RECT 12.740 0.170 12.950 0.750 ;
      RECT 15.860 0.170 16.070 0.750 ;
      RECT 18.980 0.170 19.190 0.750 ;
      RECT 25.220 0.170 25.430 0.750 ;
      RECT 28.340 0.170 28.550 0.750 ;
      RECT 31.460 0.170 31.670 0.750 ;
      RECT 32.955 0.170 33.215 3.420 ;
      RECT 0.745 0.350 1.005 0.850 ;
      RECT 3.865 0.350 4.125 0.850 ;
      RECT 6.985 0.350 7.245 0.850 ;
      RECT 10.105 0.350 10.365 0.850 ;
      RECT 13.225 0.350 13.485 0.850 ;
      RECT 16.345 0.350 16.605 0.850 ;
      RECT 19.465 0.350 19.725 0.850 ;
      RECT 25.705 0.350 25.965 0.850 ;
      RECT 28.825 0.350 29.085 0.850 ;
      RECT 31.945 0.350 32.205 0.850 ;
      RECT 0.490 1.030 0.750 1.480 ;
      RECT 3.610 1.030 3.870 1.480 ;
      RECT 6.730 1.030 6.990 1.480 ;
      RECT 9.850 1.030 10.110 1.480 ;
      RECT 12.970 1.030 13.230 1.920 ;
      RECT 16.090 1.030 16.350 1.920 ;
      RECT 19.210 1.030 19.470 2.360 ;
      RECT 25.450 1.030 25.710 2.800 ;
      RECT 28.570 1.030 28.830 3.240 ;
      RECT 31.690 1.030 31.950 3.240 ;
      RECT -0.775 3.420 33.215 3.700 ;
      RECT -0.775 3.700 -0.515 6.540 ;
      RECT 0.260 3.700 0.470 4.280 ;
      RECT 3.380 3.700 3.590 4.280 ;
      RECT 6.500 3.700 6.710 4.280 ;
      RECT 9.620 3.700 9.830 4.280 ;
      RECT 12.740 3.700 12.950 4.280 ;
      RECT 15.860 3.700 16.070 4.280 ;
      RECT 18.980 3.700 19.190 4.280 ;
      RECT 22.100 3.700 22.310 4.280 ;
      RECT 32.955 3.700 33.215 6.540 ;
      RECT 0.745 3.880 1.005 4.380 ;
      RECT 3.865 3.880 4.125 4.380 ;
      RECT 6.985 3.880 7.245 4.380 ;
      RECT 10.105 3.880 10.365 4.380 ;
      RECT 13.225 3.880 13.485 4.380 ;
      RECT 16.345 3.880 16.605 4.380 ;
      RECT 19.465 3.880 19.725 4.380 ;
      RECT 22.585 3.880 22.845 4.380 ;
      RECT 0.490 4.560 0.750 5.010 ;
      RECT 3.610 4.560 3.870 5.010 ;
      RECT 6.730 4.560 6.990 5.010 ;
      RECT 9.850 4.560 10.110 5.010 ;
      RECT 12.970 4.560 13.230 5.010 ;
      RECT 16.090 4.560 16.350 5.010 ;
      RECT 19.210 4.560 19.470 5.010 ;
      RECT 22.330 4.560 22.590 5.010 ;
      RECT -0.775 6.540 33.215 6.820 ;
      RECT -0.775 6.820 -0.515 9.660 ;
      RECT 0.260 6.820 0.470 7.400 ;
      RECT 3.380 6.820 3.590 7.400 ;
      RECT 6.500 6.820 6.710 7.400 ;
      RECT 9.620 6.820 9.830 7.400 ;
      RECT 12.740 6.820 12.950 7.400 ;
      RECT 15.860 6.820 16.070 7.400 ;
      RECT 18.980 6.820 19.190 7.400 ;
      RECT 22.100 6.820 22.310 7.400 ;
      RECT 32.955 6.820 33.215 9.660 ;
      RECT 0.745 7.000 1.005 7.500 ;
      RECT 3.865 7.000 4.125 7.500 ;
      RECT 6.985 7.000 7.245 7.500 ;
      RECT 10.105 7.000 10.365 7.500 ;
      RECT 13.225 7.000 13.485 7.500 ;
      RECT 16.345 7.000 16.605 7.500 ;
      RECT 19.465 7.000 19.725 7.500 ;
      RECT 22.585 7.000 22.845 7.500 ;
      RECT 0.490 7.680 0.750 8.130 ;
      RECT 3.610 7.680 3.870 8.130 ;
      RECT 6.730 7.680 6.990 8.130 ;
      RECT 9.850 7.680 10.110 8.130 ;
      RECT 12.970 7.680 13.230 8.130 ;
      RECT 16.090 7.680 16.350 8.130 ;
      RECT 19.210 7.680 19.470 8.130 ;
      RECT 22.330 7.680 22.590 8.130 ;
      RECT -0.775 9.660 33.215 9.940 ;
      RECT -0.775 9.940 -0.515 11.770 ;
      RECT 0.260 9.940 0.470 10.520 ;
      RECT 3.380 9.940 3.590 10.520 ;
      RECT 6.500 9.940 6.710 10.520 ;
      RECT 9.620 9.940 9.830 10.520 ;
      RECT 12.740 9.940 12.950 10.520 ;
      RECT 15.860 9.940 16.070 10.520 ;
      RECT 18.980 9.940 19.190 10.520 ;
      RECT 22.100 9.940 22.310 10.520 ;
      RECT 32.955 9.940 33.215 11.770 ;
      RECT 0.745 10.120 1.005 10.620 ;
      RECT 3.865 10.120 4.125 10.620 ;
      RECT 6.985 10.120 7.245 10.620 ;
      RECT 10.105 10.120 10.365 10.620 ;
      RECT 13.225 10.120 13.485 10.620 ;
      RECT 16.345 10.120 16.605 10.620 ;
      RECT 19.465 10.120 19.725 10.620 ;
      RECT 22.585 10.120 22.845 10.620 ;
      RECT 0.490 10.800 0.750 11.250 ;
      RECT 3.610 10.800 3.870 11.250 ;
      RECT 6.730 10.800 6.990 11.250 ;
      RECT 9.850 10.800 10.110 11.250 ;
      RECT 12.970 10.800 13.230 11.250 ;
      RECT 16.090 10.800 16.350 11.250 ;
      RECT 19.210 10.800 19.470 11.250 ;
      RECT 22.330 10.800 22.590 11.250 ;
      RECT 16.070 11.750 16.370 11.770 ;
      RECT -0.775 11.770 33.215 12.030 ;
      RECT 16.070 12.030 16.370 16.765 ;
    LAYER Metal2 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 20.540 -0.070 21.260 0.130 ;
      RECT 22.100 -0.070 22.820 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 3.805 0.430 4.185 0.810 ;
      RECT 6.925 0.430 7.305 0.810 ;
      RECT 10.045 0.430 10.425 0.810 ;
      RECT 13.165 0.430 13.545 0.810 ;
      RECT 16.285 0.430 16.665 0.810 ;
      RECT 19.405 0.430 19.785 0.810 ;
      RECT 25.645 0.430 26.025 0.810 ;
      RECT 28.765 0.430 29.145 0.810 ;
      RECT 31.885 0.430 32.265 0.810 ;
      RECT -3.400 1.235 10.125 1.435 ;
      RECT -2.960 1.675 16.365 1.875 ;
      RECT -2.520 2.115 19.485 2.315 ;
      RECT -1.640 2.555 25.725 2.755 ;
      RECT -2.080 2.995 31.965 3.195 ;
      RECT 1.820 3.460 2.540 3.660 ;
      RECT 20.540 3.460 21.260 3.660 ;
      RECT 0.685 3.960 1.065 4.340 ;
      RECT 3.805 3.960 4.185 4.340 ;
      RECT 6.925 3.960 7.305 4.340 ;
      RECT 10.045 3.960 10.425 4.340 ;
      RECT 13.165 3.960 13.545 4.340 ;
      RECT 16.285 3.960 16.665 4.340 ;
      RECT 19.405 3.960 19.785 4.340 ;
      RECT 22.525 3.960 22.905 4.340 ;
      RECT -3.840 4.765 22.605 4.965 ;
      RECT 1.820 6.580 2.540 6.780 ;
      RECT 20.540 6.580 21.260 6.780 ;
      RECT 0.685 7.080 1.065 7.460 ;
      RECT 3.805 7.080 4.185 7.460 ;
      RECT 6.925 7.080 7.305 7.460 ;
      RECT 10.045 7.080 10.425 7.460 ;
      RECT 13.165 7.080 13.545 7.460 ;
      RECT 16.285 7.080 16.665 7.460 ;
      RECT 19.405 7.080 19.785 7.460 ;
      RECT 22.525 7.080 22.905 7.460 ;
      RECT -4.280 7.885 22.605 8.085 ;
      RECT 1.820 9.700 2.540 9.900 ;
      RECT 20.540 9.700 21.260 9.900 ;
      RECT 0.685 10.200 1.065 10.580 ;
      RECT 3.805 10.200 4.185 10.580 ;
      RECT 6.925 10.200 7.305 10.580 ;
      RECT 10.045 10.200 10.425 10.580 ;
      RECT 13.165 10.200 13.545 10.580 ;
      RECT 16.285 10.200 16.665 10.580 ;
      RECT 19.405 10.200 19.785 10.580 ;
      RECT 22.525 10.200 22.905 10.580 ;
      RECT -4.280 11.005 22.605 11.205 ;
      RECT 16.030 16.430 16.410 16.810 ;
    LAYER Metal3 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 20.540 -0.070 21.260 0.130 ;
      RECT 22.100 -0.070 22.820 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 3.805 0.430 4.185 0.810 ;
      RECT 6.925 0.430 7.305 0.810 ;
      RECT 10.045 0.430 10.425 0.810 ;
      RECT 13.165 0.430 13.545 0.810 ;
      RECT 16.285 0.430 16.665 0.810 ;
      RECT 19.405 0.430 19.785 0.810 ;
      RECT 25.645 0.430 26.025 0.810 ;
      RECT 28.765 0.430 29.145 0.810 ;
      RECT 31.885 0.430 32.265 0.810 ;
      RECT 1.820 3.460 2.540 3.660 ;
      RECT 20.540 3.460 21.260 3.660 ;
      RECT 0.685 3.960 1.065 4.340 ;
      RECT 3.805 3.960 4.185 4.340 ;
      RECT 6.925 3.960 7.305 4.340 ;
      RECT 10.045 3.960 10.425 4.340 ;
      RECT 13.165 3.960 13.545 4.340 ;
      RECT 16.285 3.960 16.665 4.340 ;
      RECT 19.405 3.960 19.785 4.340 ;
      RECT 22.525 3.960 22.905 4.340 ;
      RECT 1.820 6.580 2.540 6.780 ;
      RECT 20.540 6.580 21.260 6.780 ;
      RECT 0.685 7.080 1.065 7.460 ;
      RECT 3.805 7.080 4.185 7.460 ;
      RECT 6.925 7.080 7.305 7.460 ;
      RECT 10.045 7.080 10.425 7.460 ;
      RECT 13.165 7.080 13.545 7.460 ;
      RECT 16.285 7.080 16.665 7.460 ;
      RECT 19.405 7.080 19.785 7.460 ;
      RECT 22.525 7.080 22.905 7.460 ;
      RECT 1.820 9.700 2.540 9.900 ;
      RECT 20.540 9.700 21.260 9.900 ;
      RECT 0.685 10.200 1.065 10.580 ;
      RECT 3.805 10.200 4.185 10.580 ;
      RECT 6.925 10.200 7.305 10.580 ;
      RECT 10.045 10.200 10.425 10.580 ;
      RECT 13.165 10.200 13.545 10.580 ;
      RECT 16.285 10.200 16.665 10.580 ;
      RECT 19.405 10.200 19.785 10.580 ;
      RECT 22.525 10.200 22.905 10.580 ;
      RECT 16.030 16.430 16.410 16.810 ;
    LAYER Metal4 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 20.540 -0.070 21.260 0.130 ;
      RECT 22.100 -0.070 22.820 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 3.805 0.430 4.185 0.810 ;
      RECT 6.925 0.430 7.305 0.810 ;
      RECT 10.045 0.430 10.425 0.810 ;
      RECT 13.165 0.430 13.545 0.810 ;
      RECT 16.285 0.430 16.665 0.810 ;
      RECT 19.405 0.430 19.785 0.810 ;
      RECT 25.645 0.430 26.025 0.810 ;
      RECT 28.765 0.430 29.145 0.810 ;
      RECT 31.885 0.430 32.265 0.810 ;
      RECT 1.820 3.460 2.540 3.660 ;
      RECT 20.540 3.460 21.260 3.660 ;
      RECT 0.685 3.960 1.065 4.340 ;
      RECT 3.805 3.960 4.185 4.340 ;
      RECT 6.925 3.960 7.305 4.340 ;
      RECT 10.045 3.960 10.425 4.340 ;
      RECT 13.165 3.960 13.545 4.340 ;
      RECT 16.285 3.960 16.665 4.340 ;
      RECT 19.405 3.960 19.785 4.340 ;
      RECT 22.525 3.960 22.905 4.340 ;
      RECT 1.820 6.580 2.540 6.780 ;
      RECT 20.540 6.580 21.260 6.780 ;
      RECT 0.685 7.080 1.065 7.460 ;
      RECT 3.805 7.080 4.185 7.460 ;
      RECT 6.925 7.080 7.305 7.460 ;
      RECT 10.045 7.080 10.425 7.460 ;
      RECT 13.165 7.080 13.545 7.460 ;
      RECT 16.285 7.080 16.665 7.460 ;
      RECT 19.405 7.080 19.785 7.460 ;
      RECT 22.525 7.080 22.905 7.460 ;
      RECT 1.820 9.700 2.540 9.900 ;
      RECT 20.540 9.700 21.260 9.900 ;
      RECT 0.685 10.200 1.065 10.580 ;
      RECT 3.805 10.200 4.185 10.580 ;
      RECT 6.925 10.200 7.305 10.580 ;
      RECT 10.045 10.200 10.425 10.580 ;
      RECT 13.165 10.200 13.545 10.580 ;
      RECT 16.285 10.200 16.665 10.580 ;
      RECT 19.405 10.200 19.785 10.580 ;
      RECT 22.525 10.200 22.905 10.580 ;
      RECT 16.030 16.430 16.410 16.810 ;
    LAYER Metal5 ;
      RECT 23.920 -11.045 33.480 -10.845 ;
      RECT 23.920 -10.845 24.120 -1.040 ;
      RECT 27.040 -10.845 27.240 2.080 ;
      RECT 30.160 -10.845 30.360 2.080 ;
      RECT 33.280 -10.845 33.480 2.080 ;
      RECT 24.360 -10.605 26.800 1.840 ;
      RECT 27.480 -10.605 29.920 1.840 ;
      RECT 30.600 -10.605 33.040 1.840 ;
      RECT -5.620 -5.920 -3.180 16.930 ;
      RECT -3.180 -5.920 21.120 -3.180 ;
      RECT 35.620 -5.920 38.060 16.930 ;
      RECT -5.920 -3.075 -5.620 14.085 ;
      RECT 38.060 -3.075 38.360 14.085 ;
      RECT -1.040 -1.040 24.120 -0.840 ;
      RECT -1.040 -0.840 -0.840 2.080 ;
      RECT 2.080 -0.840 2.280 2.080 ;
      RECT 5.200 -0.840 5.400 2.080 ;
      RECT 8.320 -0.840 8.520 2.080 ;
      RECT 11.440 -0.840 11.640 2.080 ;
      RECT 14.560 -0.840 14.760 2.080 ;
      RECT 17.680 -0.840 17.880 2.080 ;
      RECT 20.800 -0.840 24.120 2.080 ;
      RECT -0.600 -0.600 1.840 1.840 ;
      RECT 2.520 -0.600 4.960 1.840 ;
      RECT 5.640 -0.600 8.080 1.840 ;
      RECT 8.760 -0.600 11.200 1.840 ;
      RECT 11.880 -0.600 14.320 1.840 ;
      RECT 15.000 -0.600 17.440 1.840 ;
      RECT 18.120 -0.600 20.560 1.840 ;
      RECT -1.040 2.080 33.480 2.690 ;
      RECT -1.040 2.690 -0.840 5.610 ;
      RECT 2.080 2.690 2.280 5.610 ;
      RECT 5.200 2.690 5.400 5.610 ;
      RECT 8.320 2.690 8.520 5.610 ;
      RECT 11.440 2.690 11.640 5.610 ;
      RECT 14.560 2.690 14.760 5.610 ;
      RECT 17.680 2.690 17.880 5.610 ;
      RECT 20.800 2.690 21.000 5.610 ;
      RECT 23.920 2.690 33.480 5.610 ;
      RECT -0.600 2.930 1.840 5.370 ;
      RECT 2.520 2.930 4.960 5.370 ;
      RECT 5.640 2.930 8.080 5.370 ;
      RECT 8.760 2.930 11.200 5.370 ;
      RECT 11.880 2.930 14.320 5.370 ;
      RECT 15.000 2.930 17.440 5.370 ;
      RECT 18.120 2.930 20.560 5.370 ;
      RECT 21.240 2.930 23.680 5.370 ;
      RECT -1.040 5.610 33.480 5.810 ;
      RECT -1.040 5.810 -0.840 8.730 ;
      RECT 2.080 5.810 2.280 8.730 ;
      RECT 5.200 5.810 5.400 8.730 ;
      RECT 8.320 5.810 8.520 8.730 ;
      RECT 11.440 5.810 11.640 8.730 ;
      RECT 14.560 5.810 14.760 8.730 ;
      RECT 17.680 5.810 17.880 8.730 ;
      RECT 20.800 5.810 21.000 8.730 ;
      RECT 23.920 5.810 33.480 8.730 ;
      RECT -0.600 6.050 1.840 8.490 ;
      RECT 2.520 6.050 4.960 8.490 ;
      RECT 5.640 6.050 8.080 8.490 ;
      RECT 8.760 6.050 11.200 8.490 ;
      RECT 11.880 6.050 14.320 8.490 ;
      RECT 15.000 6.050 17.440 8.490 ;
      RECT 18.120 6.050 20.560 8.490 ;
      RECT 21.240 6.050 23.680 8.490 ;
      RECT -1.040 8.730 33.480 8.930 ;
      RECT -1.040 8.930 -0.840 11.850 ;
      RECT 2.080 8.930 2.280 11.850 ;
      RECT 5.200 8.930 5.400 11.850 ;
      RECT 8.320 8.930 8.520 11.850 ;
      RECT 11.440 8.930 11.640 11.850 ;
      RECT 14.560 8.930 14.760 11.850 ;
      RECT 17.680 8.930 17.880 11.850 ;
      RECT 20.800 8.930 21.000 11.850 ;
      RECT 23.920 8.930 33.480 11.850 ;
      RECT -0.600 9.170 1.840 11.610 ;
      RECT 2.520 9.170 4.960 11.610 ;
      RECT 5.640 9.170 8.080 11.610 ;
      RECT 8.760 9.170 11.200 11.610 ;
      RECT 11.880 9.170 14.320 11.610 ;
      RECT 15.000 9.170 17.440 11.610 ;
      RECT 18.120 9.170 20.560 11.610 ;
      RECT 21.240 9.170 23.680 11.610 ;
      RECT -1.040 11.850 33.480 12.050 ;
      RECT -3.180 14.190 35.620 16.930 ;
    LAYER TopMetal1 ;
      RECT -6.340 -10.105 38.780 -2.680 ;
      RECT -6.340 -2.680 -2.680 13.690 ;
      RECT 35.120 -2.680 38.780 13.690 ;
      RECT -6.340 13.690 38.780 17.350 ;
  END
END capbank_b7_u1p24_f4_s0p5_c0_sh

END LIBRARY
