VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b7_u1p24_f1_s0p5_c0
  CLASS BLOCK ;
  ORIGIN 5.400 5.400 ;
  FOREIGN capbank_b7_u1p24_f1_s0p5_c0 5.400 5.400 ;
  SIZE 46.040 BY 29.720 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -0.100 -0.100 35.340 19.020 ;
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
        RECT -3.355 4.405 -3.155 5.145 ;
    END
  END SW4
  PIN SW5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.795 8.070 -3.595 10.200 ;
    END
  END SW5
  PIN SW6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -4.235 13.350 -4.035 19.160 ;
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
      RECT -0.515 -0.890 36.015 -0.630 ;
      RECT -0.775 -0.630 -0.515 -0.110 ;
      RECT 35.755 -0.630 36.015 -0.110 ;
      RECT -0.775 -0.110 36.015 0.170 ;
      RECT -0.775 0.170 -0.515 3.330 ;
      RECT 0.260 0.170 0.470 0.750 ;
      RECT 2.100 0.170 2.310 0.750 ;
      RECT 3.940 0.170 4.150 0.750 ;
      RECT 5.780 0.170 5.990 0.750 ;
      RECT 7.620 0.170 7.830 0.750 ;
      RECT 9.460 0.170 9.670 0.750 ;
      RECT 11.300 0.170 11.510 0.750 ;
      RECT 13.140 0.170 13.350 0.750 ;
      RECT 16.580 0.170 16.790 0.750 ;
      RECT 18.420 0.170 18.630 0.750 ;
      RECT 20.260 0.170 20.470 0.750 ;
      RECT 22.100 0.170 22.310 0.750 ;
      RECT 25.540 0.170 25.750 0.750 ;
      RECT 27.380 0.170 27.590 0.750 ;
      RECT 30.820 0.170 31.030 0.750 ;
      RECT 35.755 0.170 36.015 3.330 ;
      RECT 0.745 0.350 1.005 0.850 ;
      RECT 2.585 0.350 2.845 0.850 ;
      RECT 4.425 0.350 4.685 0.850 ;
      RECT 6.265 0.350 6.525 0.850 ;
      RECT 8.105 0.350 8.365 0.850 ;
      RECT 9.945 0.350 10.205 0.850 ;
      RECT 11.785 0.350 12.045 0.850 ;
      RECT 13.625 0.350 13.885 0.850 ;
      RECT 17.065 0.350 17.325 0.850 ;
      RECT 18.905 0.350 19.165 0.850 ;
      RECT 20.745 0.350 21.005 0.850 ;
      RECT 22.585 0.350 22.845 0.850 ;
      RECT 26.025 0.350 26.285 0.850 ;
      RECT 27.865 0.350 28.125 0.850 ;
      RECT 31.305 0.350 31.565 0.850 ;
      RECT 0.490 1.030 0.750 1.480 ;
      RECT 2.330 1.030 2.590 1.480 ;
      RECT 4.170 1.030 4.430 1.480 ;
      RECT 6.010 1.030 6.270 1.480 ;
      RECT 7.850 1.030 8.110 1.480 ;
      RECT 9.690 1.030 9.950 1.480 ;
      RECT 11.530 1.030 11.790 1.480 ;
      RECT 13.370 1.030 13.630 1.480 ;
      RECT 16.810 1.030 17.070 1.920 ;
      RECT 18.650 1.030 18.910 1.920 ;
      RECT 20.490 1.030 20.750 1.920 ;
      RECT 22.330 1.030 22.590 1.920 ;
      RECT 25.770 1.030 26.030 2.360 ;
      RECT 27.610 1.030 27.870 2.360 ;
      RECT 31.050 1.030 31.310 2.800 ;
      RECT -0.775 3.330 36.015 3.610 ;
      RECT -0.775 3.610 -0.515 6.770 ;
      RECT 0.260 3.610 0.470 4.190 ;
      RECT 2.100 3.610 2.310 4.190 ;
      RECT 3.940 3.610 4.150 4.190 ;
      RECT 5.780 3.610 5.990 4.190 ;
      RECT 7.620 3.610 7.830 4.190 ;
      RECT 9.460 3.610 9.670 4.190 ;
      RECT 11.300 3.610 11.510 4.190 ;
      RECT 13.140 3.610 13.350 4.190 ;
      RECT 14.980 3.610 15.190 4.190 ;
      RECT 16.820 3.610 17.030 4.190 ;
      RECT 18.660 3.610 18.870 4.190 ;
      RECT 20.500 3.610 20.710 4.190 ;
      RECT 22.340 3.610 22.550 4.190 ;
      RECT 24.180 3.610 24.390 4.190 ;
      RECT 26.020 3.610 26.230 4.190 ;
      RECT 27.860 3.610 28.070 4.190 ;
      RECT 35.755 3.610 36.015 6.770 ;
      RECT 0.745 3.790 1.005 4.290 ;
      RECT 2.585 3.790 2.845 4.290 ;
      RECT 4.425 3.790 4.685 4.290 ;
      RECT 6.265 3.790 6.525 4.290 ;
      RECT 8.105 3.790 8.365 4.290 ;
      RECT 9.945 3.790 10.205 4.290 ;
      RECT 11.785 3.790 12.045 4.290 ;
      RECT 13.625 3.790 13.885 4.290 ;
      RECT 15.465 3.790 15.725 4.290 ;
      RECT 17.305 3.790 17.565 4.290 ;
      RECT 19.145 3.790 19.405 4.290 ;
      RECT 20.985 3.790 21.245 4.290 ;
      RECT 22.825 3.790 23.085 4.290 ;
      RECT 24.665 3.790 24.925 4.290 ;
      RECT 26.505 3.790 26.765 4.290 ;
      RECT 28.345 3.790 28.605 4.290 ;
      RECT 0.490 4.470 0.750 4.920 ;
      RECT 2.330 4.470 2.590 4.920 ;
      RECT 4.170 4.470 4.430 4.920 ;
      RECT 6.010 4.470 6.270 4.920 ;
      RECT 7.850 4.470 8.110 4.920 ;
      RECT 9.690 4.470 9.950 4.920 ;
      RECT 11.530 4.470 11.790 4.920 ;
      RECT 13.370 4.470 13.630 4.920 ;
      RECT 15.210 4.470 15.470 4.920 ;
      RECT 17.050 4.470 17.310 4.920 ;
      RECT 18.890 4.470 19.150 4.920 ;
      RECT 20.730 4.470 20.990 4.920 ;
      RECT 22.570 4.470 22.830 4.920 ;
      RECT 24.410 4.470 24.670 4.920 ;
      RECT 26.250 4.470 26.510 4.920 ;
      RECT 28.090 4.470 28.350 4.920 ;
      RECT -0.775 6.770 36.015 7.050 ;
      RECT -0.775 7.050 -0.515 8.610 ;
      RECT 0.260 7.050 0.470 7.630 ;
      RECT 2.100 7.050 2.310 7.630 ;
      RECT 3.940 7.050 4.150 7.630 ;
      RECT 5.780 7.050 5.990 7.630 ;
      RECT 7.620 7.050 7.830 7.630 ;
      RECT 9.460 7.050 9.670 7.630 ;
      RECT 11.300 7.050 11.510 7.630 ;
      RECT 13.140 7.050 13.350 7.630 ;
      RECT 14.980 7.050 15.190 7.630 ;
      RECT 16.820 7.050 17.030 7.630 ;
      RECT 18.660 7.050 18.870 7.630 ;
      RECT 20.500 7.050 20.710 7.630 ;
      RECT 22.340 7.050 22.550 7.630 ;
      RECT 24.180 7.050 24.390 7.630 ;
      RECT 26.020 7.050 26.230 7.630 ;
      RECT 27.860 7.050 28.070 7.630 ;
      RECT 35.755 7.050 36.015 8.610 ;
      RECT 0.745 7.230 1.005 7.730 ;
      RECT 2.585 7.230 2.845 7.730 ;
      RECT 4.425 7.230 4.685 7.730 ;
      RECT 6.265 7.230 6.525 7.730 ;
      RECT 8.105 7.230 8.365 7.730 ;
      RECT 9.945 7.230 10.205 7.730 ;
      RECT 11.785 7.230 12.045 7.730 ;
      RECT 13.625 7.230 13.885 7.730 ;
      RECT 15.465 7.230 15.725 7.730 ;
      RECT 17.305 7.230 17.565 7.730 ;
      RECT 19.145 7.230 19.405 7.730 ;
      RECT 20.985 7.230 21.245 7.730 ;
      RECT 22.825 7.230 23.085 7.730 ;
      RECT 24.665 7.230 24.925 7.730 ;
      RECT 26.505 7.230 26.765 7.730 ;
      RECT 28.345 7.230 28.605 7.730 ;
      RECT 0.490 7.910 0.750 8.360 ;
      RECT 2.330 7.910 2.590 8.360 ;
      RECT 4.170 7.910 4.430 8.360 ;
      RECT 6.010 7.910 6.270 8.360 ;
      RECT 7.850 7.910 8.110 8.360 ;
      RECT 9.690 7.910 9.950 8.360 ;
      RECT 11.530 7.910 11.790 8.360 ;
      RECT 13.370 7.910 13.630 8.360 ;
      RECT 15.210 7.910 15.470 8.360 ;
      RECT 17.050 7.910 17.310 8.360 ;
      RECT 18.890 7.910 19.150 8.360 ;
      RECT 20.730 7.910 20.990 8.360 ;
      RECT 22.570 7.910 22.830 8.360 ;
      RECT 24.410 7.910 24.670 8.360 ;
      RECT 26.250 7.910 26.510 8.360 ;
      RECT 28.090 7.910 28.350 8.360 ;
      RECT -0.775 8.610 36.015 8.890 ;
      RECT -0.775 8.890 -0.515 12.050 ;
      RECT 0.260 8.890 0.470 9.470 ;
      RECT 2.100 8.890 2.310 9.470 ;
      RECT 3.940 8.890 4.150 9.470 ;
      RECT 5.780 8.890 5.990 9.470 ;
      RECT 7.620 8.890 7.830 9.470 ;
      RECT 9.460 8.890 9.670 9.470 ;
      RECT 11.300 8.890 11.510 9.470 ;
      RECT 13.140 8.890 13.350 9.470 ;
      RECT 14.980 8.890 15.190 9.470 ;
      RECT 16.820 8.890 17.030 9.470 ;
      RECT 18.660 8.890 18.870 9.470 ;
      RECT 20.500 8.890 20.710 9.470 ;
      RECT 22.340 8.890 22.550 9.470 ;
      RECT 24.180 8.890 24.390 9.470 ;
      RECT 26.020 8.890 26.230 9.470 ;
      RECT 27.860 8.890 28.070 9.470 ;
      RECT 35.755 8.890 36.015 12.050 ;
      RECT 0.745 9.070 1.005 9.570 ;
      RECT 2.585 9.070 2.845 9.570 ;
      RECT 4.425 9.070 4.685 9.570 ;
      RECT 6.265 9.070 6.525 9.570 ;
      RECT 8.105 9.070 8.365 9.570 ;
      RECT 9.945 9.070 10.205 9.570 ;
      RECT 11.785 9.070 12.045 9.570 ;
      RECT 13.625 9.070 13.885 9.570 ;
      RECT 15.465 9.070 15.725 9.570 ;
      RECT 17.305 9.070 17.565 9.570 ;
      RECT 19.145 9.070 19.405 9.570 ;
      RECT 20.985 9.070 21.245 9.570 ;
      RECT 22.825 9.070 23.085 9.570 ;
      RECT 24.665 9.070 24.925 9.570 ;
      RECT 26.505 9.070 26.765 9.570 ;
      RECT 28.345 9.070 28.605 9.570 ;
      RECT 0.490 9.750 0.750 10.200 ;
      RECT 2.330 9.750 2.590 10.200 ;
      RECT 4.170 9.750 4.430 10.200 ;
      RECT 6.010 9.750 6.270 10.200 ;
      RECT 7.850 9.750 8.110 10.200 ;
      RECT 9.690 9.750 9.950 10.200 ;
      RECT 11.530 9.750 11.790 10.200 ;
      RECT 13.370 9.750 13.630 10.200 ;
      RECT 15.210 9.750 15.470 10.200 ;
      RECT 17.050 9.750 17.310 10.200 ;
      RECT 18.890 9.750 19.150 10.200 ;
      RECT 20.730 9.750 20.990 10.200 ;
      RECT 22.570 9.750 22.830 10.200 ;
      RECT 24.410 9.750 24.670 10.200 ;
      RECT 26.250 9.750 26.510 10.200 ;
      RECT 28.090 9.750 28.350 10.200 ;
      RECT -0.775 12.050 36.015 12.330 ;
      RECT -0.775 12.330 -0.515 13.890 ;
      RECT 0.260 12.330 0.470 12.910 ;
      RECT 2.100 12.330 2.310 12.910 ;
      RECT 3.940 12.330 4.150 12.910 ;
      RECT 5.780 12.330 5.990 12.910 ;
      RECT 7.620 12.330 7.830 12.910 ;
      RECT 9.460 12.330 9.670 12.910 ;
      RECT 11.300 12.330 11.510 12.910 ;
      RECT 13.140 12.330 13.350 12.910 ;
      RECT 14.980 12.330 15.190 12.910 ;
      RECT 16.820 12.330 17.030 12.910 ;
      RECT 18.660 12.330 18.870 12.910 ;
      RECT 20.500 12.330 20.710 12.910 ;
      RECT 22.340 12.330 22.550 12.910 ;
      RECT 24.180 12.330 24.390 12.910 ;
      RECT 26.020 12.330 26.230 12.910 ;
      RECT 27.860 12.330 28.070 12.910 ;
      RECT 35.755 12.330 36.015 13.890 ;
      RECT 0.745 12.510 1.005 13.010 ;
      RECT 2.585 12.510 2.845 13.010 ;
      RECT 4.425 12.510 4.685 13.010 ;
      RECT 6.265 12.510 6.525 13.010 ;
      RECT 8.105 12.510 8.365 13.010 ;
      RECT 9.945 12.510 10.205 13.010 ;
      RECT 11.785 12.510 12.045 13.010 ;
      RECT 13.625 12.510 13.885 13.010 ;
      RECT 15.465 12.510 15.725 13.010 ;
      RECT 17.305 12.510 17.565 13.010 ;
      RECT 19.145 12.510 19.405 13.010 ;
      RECT 20.985 12.510 21.245 13.010 ;
      RECT 22.825 12.510 23.085 13.010 ;
      RECT 24.665 12.510 24.925 13.010 ;
      RECT 26.505 12.510 26.765 13.010 ;
      RECT 28.345 12.510 28.605 13.010 ;
      RECT 0.490 13.190 0.750 13.640 ;
      RECT 2.330 13.190 2.590 13.640 ;
      RECT 4.170 13.190 4.430 13.640 ;
      RECT 6.010 13.190 6.270 13.640 ;
      RECT 7.850 13.190 8.110 13.640 ;
      RECT 9.690 13.190 9.950 13.640 ;
      RECT 11.530 13.190 11.790 13.640 ;
      RECT 13.370 13.190 13.630 13.640 ;
      RECT 15.210 13.190 15.470 13.640 ;
      RECT 17.050 13.190 17.310 13.640 ;
      RECT 18.890 13.190 19.150 13.640 ;
      RECT 20.730 13.190 20.990 13.640 ;
      RECT 22.570 13.190 22.830 13.640 ;
      RECT 24.410 13.190 24.670 13.640 ;
      RECT 26.250 13.190 26.510 13.640 ;
      RECT 28.090 13.190 28.350 13.640 ;
      RECT -0.775 13.890 36.015 14.170 ;
      RECT -0.775 14.170 -0.515 15.730 ;
      RECT 0.260 14.170 0.470 14.750 ;
      RECT 2.100 14.170 2.310 14.750 ;
      RECT 3.940 14.170 4.150 14.750 ;
      RECT 5.780 14.170 5.990 14.750 ;
      RECT 7.620 14.170 7.830 14.750 ;
      RECT 9.460 14.170 9.670 14.750 ;
      RECT 11.300 14.170 11.510 14.750 ;
      RECT 13.140 14.170 13.350 14.750 ;
      RECT 14.980 14.170 15.190 14.750 ;
      RECT 16.820 14.170 17.030 14.750 ;
      RECT 18.660 14.170 18.870 14.750 ;
      RECT 20.500 14.170 20.710 14.750 ;
      RECT 22.340 14.170 22.550 14.750 ;
      RECT 24.180 14.170 24.390 14.750 ;
      RECT 26.020 14.170 26.230 14.750 ;
      RECT 27.860 14.170 28.070 14.750 ;
      RECT 35.755 14.170 36.015 15.730 ;
      RECT 0.745 14.350 1.005 14.850 ;
      RECT 2.585 14.350 2.845 14.850 ;
      RECT 4.425 14.350 4.685 14.850 ;
      RECT 6.265 14.350 6.525 14.850 ;
      RECT 8.105 14.350 8.365 14.850 ;
      RECT 9.945 14.350 10.205 14.850 ;
      RECT 11.785 14.350 12.045 14.850 ;
      RECT 13.625 14.350 13.885 14.850 ;
      RECT 15.465 14.350 15.725 14.850 ;
      RECT 17.305 14.350 17.565 14.850 ;
      RECT 19.145 14.350 19.405 14.850 ;
      RECT 20.985 14.350 21.245 14.850 ;
      RECT 22.825 14.350 23.085 14.850 ;
      RECT 24.665 14.350 24.925 14.850 ;
      RECT 26.505 14.350 26.765 14.850 ;
      RECT 28.345 14.350 28.605 14.850 ;
      RECT 0.490 15.030 0.750 15.480 ;
      RECT 2.330 15.030 2.590 15.480 ;
      RECT 4.170 15.030 4.430 15.480 ;
      RECT 6.010 15.030 6.270 15.480 ;
      RECT 7.850 15.030 8.110 15.480 ;
      RECT 9.690 15.030 9.950 15.480 ;
      RECT 11.530 15.030 11.790 15.480 ;
      RECT 13.370 15.030 13.630 15.480 ;
      RECT 15.210 15.030 15.470 15.480 ;
      RECT 17.050 15.030 17.310 15.480 ;
      RECT 18.890 15.030 19.150 15.480 ;
      RECT 20.730 15.030 20.990 15.480 ;
      RECT 22.570 15.030 22.830 15.480 ;
      RECT 24.410 15.030 24.670 15.480 ;
      RECT 26.250 15.030 26.510 15.480 ;
      RECT 28.090 15.030 28.350 15.480 ;
      RECT -0.775 15.730 36.015 16.010 ;
      RECT -0.775 16.010 -0.515 17.570 ;
      RECT 0.260 16.010 0.470 16.590 ;
      RECT 2.100 16.010 2.310 16.590 ;
      RECT 3.940 16.010 4.150 16.590 ;
      RECT 5.780 16.010 5.990 16.590 ;
      RECT 7.620 16.010 7.830 16.590 ;
      RECT 9.460 16.010 9.670 16.590 ;
      RECT 11.300 16.010 11.510 16.590 ;
      RECT 13.140 16.010 13.350 16.590 ;
      RECT 14.980 16.010 15.190 16.590 ;
      RECT 16.820 16.010 17.030 16.590 ;
      RECT 18.660 16.010 18.870 16.590 ;
      RECT 20.500 16.010 20.710 16.590 ;
      RECT 22.340 16.010 22.550 16.590 ;
      RECT 24.180 16.010 24.390 16.590 ;
      RECT 26.020 16.010 26.230 16.590 ;
      RECT 27.860 16.010 28.070 16.590 ;
      RECT 35.755 16.010 36.015 17.570 ;
      RECT 0.745 16.190 1.005 16.690 ;
      RECT 2.585 16.190 2.845 16.690 ;
      RECT 4.425 16.190 4.685 16.690 ;
      RECT 6.265 16.190 6.525 16.690 ;
      RECT 8.105 16.190 8.365 16.690 ;
      RECT 9.945 16.190 10.205 16.690 ;
      RECT 11.785 16.190 12.045 16.690 ;
      RECT 13.625 16.190 13.885 16.690 ;
      RECT 15.465 16.190 15.725 16.690 ;
      RECT 17.305 16.190 17.565 16.690 ;
      RECT 19.145 16.190 19.405 16.690 ;
      RECT 20.985 16.190 21.245 16.690 ;
      RECT 22.825 16.190 23.085 16.690 ;
      RECT 24.665 16.190 24.925 16.690 ;
      RECT 26.505 16.190 26.765 16.690 ;
      RECT 28.345 16.190 28.605 16.690 ;
      RECT 0.490 16.870 0.750 17.320 ;
      RECT 2.330 16.870 2.590 17.320 ;
      RECT 4.170 16.870 4.430 17.320 ;
      RECT 6.010 16.870 6.270 17.320 ;
      RECT 7.850 16.870 8.110 17.320 ;
      RECT 9.690 16.870 9.950 17.320 ;
      RECT 11.530 16.870 11.790 17.320 ;
      RECT 13.370 16.870 13.630 17.320 ;
      RECT 15.210 16.870 15.470 17.320 ;
      RECT 17.050 16.870 17.310 17.320 ;
      RECT 18.890 16.870 19.150 17.320 ;
      RECT 20.730 16.870 20.990 17.320 ;
      RECT 22.570 16.870 22.830 17.320 ;
      RECT 24.410 16.870 24.670 17.320 ;
      RECT 26.250 16.870 26.510 17.320 ;
      RECT 28.090 16.870 28.350 17.320 ;
      RECT -0.775 17.570 36.015 17.850 ;
      RECT -0.775 17.850 -0.515 19.680 ;
      RECT 0.260 17.850 0.470 18.430 ;
      RECT 2.100 17.850 2.310 18.430 ;
      RECT 3.940 17.850 4.150 18.430 ;
      RECT 5.780 17.850 5.990 18.430 ;
      RECT 7.620 17.850 7.830 18.430 ;
      RECT 9.460 17.850 9.670 18.430 ;
      RECT 11.300 17.850 11.510 18.430 ;
      RECT 13.140 17.850 13.350 18.430 ;
      RECT 14.980 17.850 15.190 18.430 ;
      RECT 16.820 17.850 17.030 18.430 ;
      RECT 18.660 17.850 18.870 18.430 ;
      RECT 20.500 17.850 20.710 18.430 ;
      RECT 22.340 17.850 22.550 18.430 ;
      RECT 24.180 17.850 24.390 18.430 ;
      RECT 26.020 17.850 26.230 18.430 ;
      RECT 27.860 17.850 28.070 18.430 ;
      RECT 35.755 17.850 36.015 19.680 ;
      RECT 0.745 18.030 1.005 18.530 ;
      RECT 2.585 18.030 2.845 18.530 ;
      RECT 4.425 18.030 4.685 18.530 ;
      RECT 6.265 18.030 6.525 18.530 ;
      RECT 8.105 18.030 8.365 18.530 ;
      RECT 9.945 18.030 10.205 18.530 ;
      RECT 11.785 18.030 12.045 18.530 ;
      RECT 13.625 18.030 13.885 18.530 ;
      RECT 15.465 18.030 15.725 18.530 ;
      RECT 17.305 18.030 17.565 18.530 ;
      RECT 19.145 18.030 19.405 18.530 ;
      RECT 20.985 18.030 21.245 18.530 ;
      RECT 22.825 18.030 23.085 18.530 ;
      RECT 24.665 18.030 24.925 18.530 ;
      RECT 26.505 18.030 26.765 18.530 ;
      RECT 28.345 18.030 28.605 18.530 ;
      RECT 0.490 18.710 0.750 19.160 ;
      RECT 2.330 18.710 2.590 19.160 ;
      RECT 4.170 18.710 4.430 19.160 ;
      RECT 6.010 18.710 6.270 19.160 ;
      RECT 7.850 18.710 8.110 19.160 ;
      RECT 9.690 18.710 9.950 19.160 ;
      RECT 11.530 18.710 11.790 19.160 ;
      RECT 13.370 18.710 13.630 19.160 ;
      RECT 15.210 18.710 15.470 19.160 ;
      RECT 17.050 18.710 17.310 19.160 ;
      RECT 18.890 18.710 19.150 19.160 ;
      RECT 20.730 18.710 20.990 19.160 ;
      RECT 22.570 18.710 22.830 19.160 ;
      RECT 24.410 18.710 24.670 19.160 ;
      RECT 26.250 18.710 26.510 19.160 ;
      RECT 28.090 18.710 28.350 19.160 ;
      RECT 17.470 19.660 17.770 19.680 ;
      RECT -0.775 19.680 36.015 19.940 ;
      RECT 17.470 19.940 17.770 23.735 ;
    LAYER Metal2 ;
      RECT 34.260 -0.070 34.980 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 2.525 0.430 2.905 0.810 ;
      RECT 4.365 0.430 4.745 0.810 ;
      RECT 6.205 0.430 6.585 0.810 ;
      RECT 8.045 0.430 8.425 0.810 ;
      RECT 9.885 0.430 10.265 0.810 ;
      RECT 11.725 0.430 12.105 0.810 ;
      RECT 13.565 0.430 13.945 0.810 ;
      RECT 17.005 0.430 17.385 0.810 ;
      RECT 18.845 0.430 19.225 0.810 ;
      RECT 20.685 0.430 21.065 0.810 ;
      RECT 22.525 0.430 22.905 0.810 ;
      RECT 25.965 0.430 26.345 0.810 ;
      RECT 27.805 0.430 28.185 0.810 ;
      RECT 31.245 0.430 31.625 0.810 ;
      RECT -2.960 1.235 13.645 1.435 ;
      RECT -2.520 1.675 22.605 1.875 ;
      RECT -2.080 2.115 27.885 2.315 ;
      RECT -1.640 2.555 31.325 2.755 ;
      RECT 0.685 3.870 1.065 4.250 ;
      RECT 2.525 3.870 2.905 4.250 ;
      RECT 4.365 3.870 4.745 4.250 ;
      RECT 6.205 3.870 6.585 4.250 ;
      RECT 8.045 3.870 8.425 4.250 ;
      RECT 9.885 3.870 10.265 4.250 ;
      RECT 11.725 3.870 12.105 4.250 ;
      RECT 13.565 3.870 13.945 4.250 ;
      RECT 15.405 3.870 15.785 4.250 ;
      RECT 17.245 3.870 17.625 4.250 ;
      RECT 19.085 3.870 19.465 4.250 ;
      RECT 20.925 3.870 21.305 4.250 ;
      RECT 22.765 3.870 23.145 4.250 ;
      RECT 24.605 3.870 24.985 4.250 ;
      RECT 26.445 3.870 26.825 4.250 ;
      RECT 28.285 3.870 28.665 4.250 ;
      RECT -3.400 4.675 28.365 4.875 ;
      RECT 0.685 7.310 1.065 7.690 ;
      RECT 2.525 7.310 2.905 7.690 ;
      RECT 4.365 7.310 4.745 7.690 ;
      RECT 6.205 7.310 6.585 7.690 ;
      RECT 8.045 7.310 8.425 7.690 ;
      RECT 9.885 7.310 10.265 7.690 ;
      RECT 11.725 7.310 12.105 7.690 ;
      RECT 13.565 7.310 13.945 7.690 ;
      RECT 15.405 7.310 15.785 7.690 ;
      RECT 17.245 7.310 17.625 7.690 ;
      RECT 19.085 7.310 19.465 7.690 ;
      RECT 20.925 7.310 21.305 7.690 ;
      RECT 22.765 7.310 23.145 7.690 ;
      RECT 24.605 7.310 24.985 7.690 ;
      RECT 26.445 7.310 26.825 7.690 ;
      RECT 28.285 7.310 28.665 7.690 ;
      RECT -3.840 8.115 28.365 8.315 ;
      RECT 0.685 9.150 1.065 9.530 ;
      RECT 2.525 9.150 2.905 9.530 ;
      RECT 4.365 9.150 4.745 9.530 ;
      RECT 6.205 9.150 6.585 9.530 ;
      RECT 8.045 9.150 8.425 9.530 ;
      RECT 9.885 9.150 10.265 9.530 ;
      RECT 11.725 9.150 12.105 9.530 ;
      RECT 13.565 9.150 13.945 9.530 ;
      RECT 15.405 9.150 15.785 9.530 ;
      RECT 17.245 9.150 17.625 9.530 ;
      RECT 19.085 9.150 19.465 9.530 ;
      RECT 20.925 9.150 21.305 9.530 ;
      RECT 22.765 9.150 23.145 9.530 ;
      RECT 24.605 9.150 24.985 9.530 ;
      RECT 26.445 9.150 26.825 9.530 ;
      RECT 28.285 9.150 28.665 9.530 ;
      RECT -3.840 9.955 28.365 10.155 ;
      RECT 0.685 12.590 1.065 12.970 ;
      RECT 2.525 12.590 2.905 12.970 ;
      RECT 4.365 12.590 4.745 12.970 ;
      RECT 6.205 12.590 6.585 12.970 ;
      RECT 8.045 12.590 8.425 12.970 ;
      RECT 9.885 12.590 10.265 12.970 ;
      RECT 11.725 12.590 12.105 12.970 ;
      RECT 13.565 12.590 13.945 12.970 ;
      RECT 15.405 12.590 15.785 12.970 ;
      RECT 17.245 12.590 17.625 12.970 ;
      RECT 19.085 12.590 19.465 12.970 ;
      RECT 20.925 12.590 21.305 12.970 ;
      RECT 22.765 12.590 23.145 12.970 ;
      RECT 24.605 12.590 24.985 12.970 ;
      RECT 26.445 12.590 26.825 12.970 ;
      RECT 28.285 12.590 28.665 12.970 ;
      RECT -4.280 13.395 28.365 13.595 ;
      RECT 0.685 14.430 1.065 14.810 ;
      RECT 2.525 14.430 2.905 14.810 ;
      RECT 4.365 14.430 4.745 14.810 ;
      RECT 6.205 14.430 6.585 14.810 ;
      RECT 8.045 14.430 8.425 14.810 ;
      RECT 9.885 14.430 10.265 14.810 ;
      RECT 11.725 14.430 12.105 14.810 ;
      RECT 13.565 14.430 13.945 14.810 ;
      RECT 15.405 14.430 15.785 14.810 ;
      RECT 17.245 14.430 17.625 14.810 ;
      RECT 19.085 14.430 19.465 14.810 ;
      RECT 20.925 14.430 21.305 14.810 ;
      RECT 22.765 14.430 23.145 14.810 ;
      RECT 24.605 14.430 24.985 14.810 ;
      RECT 26.445 14.430 26.825 14.810 ;
      RECT 28.285 14.430 28.665 14.810 ;
      RECT -4.280 15.235 28.365 15.435 ;
      RECT 0.685 16.270 1.065 16.650 ;
      RECT 2.525 16.270 2.905 16.650 ;
      RECT 4.365 16.270 4.745 16.650 ;
      RECT 6.205 16.270 6.585 16.650 ;
      RECT 8.045 16.270 8.425 16.650 ;
      RECT 9.885 16.270 10.265 16.650 ;
      RECT 11.725 16.270 12.105 16.650 ;
      RECT 13.565 16.270 13.945 16.650 ;
      RECT 15.405 16.270 15.785 16.650 ;
      RECT 17.245 16.270 17.625 16.650 ;
      RECT 19.085 16.270 19.465 16.650 ;
      RECT 20.925 16.270 21.305 16.650 ;
      RECT 22.765 16.270 23.145 16.650 ;
      RECT 24.605 16.270 24.985 16.650 ;
      RECT 26.445 16.270 26.825 16.650 ;
      RECT 28.285 16.270 28.665 16.650 ;
      RECT -4.280 17.075 28.365 17.275 ;
      RECT 0.685 18.110 1.065 18.490 ;
      RECT 2.525 18.110 2.905 18.490 ;
      RECT 4.365 18.110 4.745 18.490 ;
      RECT 6.205 18.110 6.585 18.490 ;
      RECT 8.045 18.110 8.425 18.490 ;
      RECT 9.885 18.110 10.265 18.490 ;
      RECT 11.725 18.110 12.105 18.490 ;
      RECT 13.565 18.110 13.945 18.490 ;
      RECT 15.405 18.110 15.785 18.490 ;
      RECT 17.245 18.110 17.625 18.490 ;
      RECT 19.085 18.110 19.465 18.490 ;
      RECT 20.925 18.110 21.305 18.490 ;
      RECT 22.765 18.110 23.145 18.490 ;
      RECT 24.605 18.110 24.985 18.490 ;
      RECT 26.445 18.110 26.825 18.490 ;
      RECT 28.285 18.110 28.665 18.490 ;
      RECT -4.280 18.915 28.365 19.115 ;
      RECT 17.430 23.400 17.810 23.780 ;
    LAYER Metal3 ;
      RECT 34.260 -0.070 34.980 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 2.525 0.430 2.905 0.810 ;
      RECT 4.365 0.430 4.745 0.810 ;
      RECT 6.205 0.430 6.585 0.810 ;
      RECT 8.045 0.430 8.425 0.810 ;
      RECT 9.885 0.430 10.265 0.810 ;
      RECT 11.725 0.430 12.105 0.810 ;
      RECT 13.565 0.430 13.945 0.810 ;
      RECT 17.005 0.430 17.385 0.810 ;
      RECT 18.845 0.430 19.225 0.810 ;
      RECT 20.685 0.430 21.065 0.810 ;
      RECT 22.525 0.430 22.905 0.810 ;
      RECT 25.965 0.430 26.345 0.810 ;
      RECT 27.805 0.430 28.185 0.810 ;
      RECT 31.245 0.430 31.625 0.810 ;
      RECT 0.685 3.870 1.065 4.250 ;
      RECT 2.525 3.870 2.905 4.250 ;
      RECT 4.365 3.870 4.745 4.250 ;
      RECT 6.205 3.870 6.585 4.250 ;
      RECT 8.045 3.870 8.425 4.250 ;
      RECT 9.885 3.870 10.265 4.250 ;
      RECT 11.725 3.870 12.105 4.250 ;
      RECT 13.565 3.870 13.945 4.250 ;
      RECT 15.405 3.870 15.785 4.250 ;
      RECT 17.245 3.870 17.625 4.250 ;
      RECT 19.085 3.870 19.465 4.250 ;
      RECT 20.925 3.870 21.305 4.250 ;
      RECT 22.765 3.870 23.145 4.250 ;
      RECT 24.605 3.870 24.985 4.250 ;
      RECT 26.445 3.870 26.825 4.250 ;
      RECT 28.285 3.870 28.665 4.250 ;
      RECT 0.685 7.310 1.065 7.690 ;
      RECT 2.525 7.310 2.905 7.690 ;
      RECT 4.365 7.310 4.745 7.690 ;
      RECT 6.205 7.310 6.585 7.690 ;
      RECT 8.045 7.310 8.425 7.690 ;
      RECT 9.885 7.310 10.265 7.690 ;
      RECT 11.725 7.310 12.105 7.690 ;
      RECT 13.565 7.310 13.945 7.690 ;
      RECT 15.405 7.310 15.785 7.690 ;
      RECT 17.245 7.310 17.625 7.690 ;
      RECT 19.085 7.310 19.465 7.690 ;
      RECT 20.925 7.310 21.305 7.690 ;
      RECT 22.765 7.310 23.145 7.690 ;
      RECT 24.605 7.310 24.985 7.690 ;
      RECT 26.445 7.310 26.825 7.690 ;
      RECT 28.285 7.310 28.665 7.690 ;
      RECT 0.685 9.150 1.065 9.530 ;
      RECT 2.525 9.150 2.905 9.530 ;
      RECT 4.365 9.150 4.745 9.530 ;
      RECT 6.205 9.150 6.585 9.530 ;
      RECT 8.045 9.150 8.425 9.530 ;
      RECT 9.885 9.150 10.265 9.530 ;
      RECT 11.725 9.150 12.105 9.530 ;
      RECT 13.565 9.150 13.945 9.530 ;
      RECT 15.405 9.150 15.785 9.530 ;
      RECT 17.245 9.150 17.625 9.530 ;
      RECT 19.085 9.150 19.465 9.530 ;
      RECT 20.925 9.150 21.305 9.530 ;
      RECT 22.765 9.150 23.145 9.530 ;
      RECT 24.605 9.150 24.985 9.530 ;
      RECT 26.445 9.150 26.825 9.530 ;
      RECT 28.285 9.150 28.665 9.530 ;
      RECT 0.685 12.590 1.065 12.970 ;
      RECT 2.525 12.590 2.905 12.970 ;
      RECT 4.365 12.590 4.745 12.970 ;
      RECT 6.205 12.590 6.585 12.970 ;
      RECT 8.045 12.590 8.425 12.970 ;
      RECT 9.885 12.590 10.265 12.970 ;
      RECT 11.725 12.590 12.105 12.970 ;
      RECT 13.565 12.590 13.945 12.970 ;
      RECT 15.405 12.590 15.785 12.970 ;
      RECT 17.245 12.590 17.625 12.970 ;
      RECT 19.085 12.590 19.465 12.970 ;
      RECT 20.925 12.590 21.305 12.970 ;
      RECT 22.765 12.590 23.145 12.970 ;
      RECT 24.605 12.590 24.985 12.970 ;
      RECT 26.445 12.590 26.825 12.970 ;
      RECT 28.285 12.590 28.665 12.970 ;
      RECT 0.685 14.430 1.065 14.810 ;
      RECT 2.525 14.430 2.905 14.810 ;
      RECT 4.365 14.430 4.745 14.810 ;
      RECT 6.205 14.430 6.585 14.810 ;
      RECT 8.045 14.430 8.425 14.810 ;
      RECT 9.885 14.430 10.265 14.810 ;
      RECT 11.725 14.430 12.105 14.810 ;
      RECT 13.565 14.430 13.945 14.810 ;
      RECT 15.405 14.430 15.785 14.810 ;
      RECT 17.245 14.430 17.625 14.810 ;
      RECT 19.085 14.430 19.465 14.810 ;
      RECT 20.925 14.430 21.305 14.810 ;
      RECT 22.765 14.430 23.145 14.810 ;
      RECT 24.605 14.430 24.985 14.810 ;
      RECT 26.445 14.430 26.825 14.810 ;
      RECT 28.285 14.430 28.665 14.810 ;
      RECT 0.685 16.270 1.065 16.650 ;
      RECT 2.525 16.270 2.905 16.650 ;
      RECT 4.365 16.270 4.745 16.650 ;
      RECT 6.205 16.270 6.585 16.650 ;
      RECT 8.045 16.270 8.425 16.650 ;
      RECT 9.885 16.270 10.265 16.650 ;
      RECT 11.725 16.270 12.105 16.650 ;
      RECT 13.565 16.270 13.945 16.650 ;
      RECT 15.405 16.270 15.785 16.650 ;
      RECT 17.245 16.270 17.625 16.650 ;
      RECT 19.085 16.270 19.465 16.650 ;
      RECT 20.925 16.270 21.305 16.650 ;
      RECT 22.765 16.270 23.145 16.650 ;
      RECT 24.605 16.270 24.985 16.650 ;
      RECT 26.445 16.270 26.825 16.650 ;
      RECT 28.285 16.270 28.665 16.650 ;
      RECT 0.685 18.110 1.065 18.490 ;
      RECT 2.525 18.110 2.905 18.490 ;
      RECT 4.365 18.110 4.745 18.490 ;
      RECT 6.205 18.110 6.585 18.490 ;
      RECT 8.045 18.110 8.425 18.490 ;
      RECT 9.885 18.110 10.265 18.490 ;
      RECT 11.725 18.110 12.105 18.490 ;
      RECT 13.565 18.110 13.945 18.490 ;
      RECT 15.405 18.110 15.785 18.490 ;
      RECT 17.245 18.110 17.625 18.490 ;
      RECT 19.085 18.110 19.465 18.490 ;
      RECT 20.925 18.110 21.305 18.490 ;
      RECT 22.765 18.110 23.145 18.490 ;
      RECT 24.605 18.110 24.985 18.490 ;
      RECT 26.445 18.110 26.825 18.490 ;
      RECT 28.285 18.110 28.665 18.490 ;
      RECT 17.430 23.400 17.810 23.780 ;
    LAYER Metal4 ;
      RECT 34.260 -0.070 34.980 0.130 ;
      RECT 0.685 0.430 1.065 0.810 ;
      RECT 2.525 0.430 2.905 0.810 ;
      RECT 4.365 0.430 4.745 0.810 ;
      RECT 6.205 0.430 6.585 0.810 ;
      RECT 8.045 0.430 8.425 0.810 ;
      RECT 9.885 0.430 10.265 0.810 ;
      RECT 11.725 0.430 12.105 0.810 ;
      RECT 13.565 0.430 13.945 0.810 ;
      RECT 17.005 0.430 17.385 0.810 ;
      RECT 18.845 0.430 19.225 0.810 ;
      RECT 20.685 0.430 21.065 0.810 ;
      RECT 22.525 0.430 22.905 0.810 ;
      RECT 25.965 0.430 26.345 0.810 ;
      RECT 27.805 0.430 28.185 0.810 ;
      RECT 31.245 0.430 31.625 0.810 ;
      RECT 0.685 3.870 1.065 4.250 ;
      RECT 2.525 3.870 2.905 4.250 ;
      RECT 4.365 3.870 4.745 4.250 ;
      RECT 6.205 3.870 6.585 4.250 ;
      RECT 8.045 3.870 8.425 4.250 ;
      RECT 9.885 3.870 10.265 4.250 ;
      RECT 11.725 3.870 12.105 4.250 ;
      RECT 13.565 3.870 13.945 4.250 ;
      RECT 15.405 3.870 15.785 4.250 ;
      RECT 17.245 3.870 17.625 4.250 ;
      RECT 19.085 3.870 19.465 4.250 ;
      RECT 20.925 3.870 21.305 4.250 ;
      RECT 22.765 3.870 23.145 4.250 ;
      RECT 24.605 3.870 24.985 4.250 ;
      RECT 26.445 3.870 26.825 4.250 ;
      RECT 28.285 3.870 28.665 4.250 ;
      RECT 0.685 7.310 1.065 7.690 ;
      RECT 2.525 7.310 2.905 7.690 ;
      RECT 4.365 7.310 4.745 7.690 ;
      RECT 6.205 7.310 6.585 7.690 ;
      RECT 8.045 7.310 8.425 7.690 ;
      RECT 9.885 7.310 10.265 7.690 ;
      RECT 11.725 7.310 12.105 7.690 ;
      RECT 13.565 7.310 13.945 7.690 ;
      RECT 15.405 7.310 15.785 7.690 ;
      RECT 17.245 7.310 17.625 7.690 ;
      RECT 19.085 7.310 19.465 7.690 ;
      RECT 20.925 7.310 21.305 7.690 ;
      RECT 22.765 7.310 23.145 7.690 ;
      RECT 24.605 7.310 24.985 7.690 ;
      RECT 26.445 7.310 26.825 7.690 ;
      RECT 28.285 7.310 28.665 7.690 ;
      RECT 0.685 9.150 1.065 9.530 ;
      RECT 2.525 9.150 2.905 9.530 ;
      RECT 4.365 9.150 4.745 9.530 ;
      RECT 6.205 9.150 6.585 9.530 ;
      RECT 8.045 9.150 8.425 9.530 ;
      RECT 9.885 9.150 10.265 9.530 ;
      RECT 11.725 9.150 12.105 9.530 ;
      RECT 13.565 9.150 13.945 9.530 ;
      RECT 15.405 9.150 15.785 9.530 ;
      RECT 17.245 9.150 17.625 9.530 ;
      RECT 19.085 9.150 19.465 9.530 ;
      RECT 20.925 9.150 21.305 9.530 ;
      RECT 22.765 9.150 23.145 9.530 ;
      RECT 24.605 9.150 24.985 9.530 ;
      RECT 26.445 9.150 26.825 9.530 ;
      RECT 28.285 9.150 28.665 9.530 ;
      RECT 0.685 12.590 1.065 12.970 ;
      RECT 2.525 12.590 2.905 12.970 ;
      RECT 4.365 12.590 4.745 12.970 ;
      RECT 6.205 12.590 6.585 12.970 ;
      RECT 8.045 12.590 8.425 12.970 ;
      RECT 9.885 12.590 10.265 12.970 ;
      RECT 11.725 12.590 12.105 12.970 ;
      RECT 13.565 12.590 13.945 12.970 ;
      RECT 15.405 12.590 15.785 12.970 ;
      RECT 17.245 12.590 17.625 12.970 ;
      RECT 19.085 12.590 19.465 12.970 ;
      RECT 20.925 12.590 21.305 12.970 ;
      RECT 22.765 12.590 23.145 12.970 ;
      RECT 24.605 12.590 24.985 12.970 ;
      RECT 26.445 12.590 26.825 12.970 ;
      RECT 28.285 12.590 28.665 12.970 ;
      RECT 0.685 14.430 1.065 14.810 ;
      RECT 2.525 14.430 2.905 14.810 ;
      RECT 4.365 14.430 4.745 14.810 ;
      RECT 6.205 14.430 6.585 14.810 ;
      RECT 8.045 14.430 8.425 14.810 ;
      RECT 9.885 14.430 10.265 14.810 ;
      RECT 11.725 14.430 12.105 14.810 ;
      RECT 13.565 14.430 13.945 14.810 ;
      RECT 15.405 14.430 15.785 14.810 ;
      RECT 17.245 14.430 17.625 14.810 ;
      RECT 19.085 14.430 19.465 14.810 ;
      RECT 20.925 14.430 21.305 14.810 ;
      RECT 22.765 14.430 23.145 14.810 ;
      RECT 24.605 14.430 24.985 14.810 ;
      RECT 26.445 14.430 26.825 14.810 ;
      RECT 28.285 14.430 28.665 14.810 ;
      RECT 0.685 16.270 1.065 16.650 ;
      RECT 2.525 16.270 2.905 16.650 ;
      RECT 4.365 16.270 4.745 16.650 ;
      RECT 6.205 16.270 6.585 16.650 ;
      RECT 8.045 16.270 8.425 16.650 ;
      RECT 9.885 16.270 10.265 16.650 ;
      RECT 11.725 16.270 12.105 16.650 ;
      RECT 13.565 16.270 13.945 16.650 ;
      RECT 15.405 16.270 15.785 16.650 ;
      RECT 17.245 16.270 17.625 16.650 ;
      RECT 19.085 16.270 19.465 16.650 ;
      RECT 20.925 16.270 21.305 16.650 ;
      RECT 22.765 16.270 23.145 16.650 ;
      RECT 24.605 16.270 24.985 16.650 ;
      RECT 26.445 16.270 26.825 16.650 ;
      RECT 28.285 16.270 28.665 16.650 ;
      RECT 0.685 18.110 1.065 18.490 ;
      RECT 2.525 18.110 2.905 18.490 ;
      RECT 4.365 18.110 4.745 18.490 ;
      RECT 6.205 18.110 6.585 18.490 ;
      RECT 8.045 18.110 8.425 18.490 ;
      RECT 9.885 18.110 10.265 18.490 ;
      RECT 11.725 18.110 12.105 18.490 ;
      RECT 13.565 18.110 13.945 18.490 ;
      RECT 15.405 18.110 15.785 18.490 ;
      RECT 17.245 18.110 17.625 18.490 ;
      RECT 19.085 18.110 19.465 18.490 ;
      RECT 20.925 18.110 21.305 18.490 ;
      RECT 22.765 18.110 23.145 18.490 ;
      RECT 24.605 18.110 24.985 18.490 ;
      RECT 26.445 18.110 26.825 18.490 ;
      RECT 28.285 18.110 28.665 18.490 ;
      RECT 17.430 23.400 17.810 23.780 ;
    LAYER Metal5 ;
      RECT -4.680 -4.980 39.920 -2.800 ;
      RECT -4.980 -2.800 40.220 -2.240 ;
      RECT -4.980 -2.240 -2.240 21.160 ;
      RECT 37.480 -2.240 40.220 21.160 ;
      RECT -0.600 -0.600 14.720 1.840 ;
      RECT 15.720 -0.600 23.680 1.840 ;
      RECT 24.680 -0.600 28.960 1.840 ;
      RECT 29.960 -0.600 32.400 1.840 ;
      RECT 33.400 -0.600 35.840 1.840 ;
      RECT -0.600 2.840 29.440 5.280 ;
      RECT -0.600 6.280 29.440 10.560 ;
      RECT -0.600 11.560 29.440 19.520 ;
      RECT -4.980 21.160 40.220 21.720 ;
      RECT -4.680 21.720 39.920 23.900 ;
    LAYER TopMetal1 ;
      RECT -5.400 -5.400 40.640 -1.740 ;
      RECT -5.400 -1.740 -1.740 20.660 ;
      RECT 36.980 -1.740 40.640 20.660 ;
      RECT -5.400 20.660 40.640 24.320 ;
  END
END capbank_b7_u1p24_f1_s0p5_c0

END LIBRARY
