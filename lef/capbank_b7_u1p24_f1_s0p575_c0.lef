VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b7_u1p24_f1_s0p575_c0
  CLASS BLOCK ;
  ORIGIN 5.400 5.400 ;
  FOREIGN capbank_b7_u1p24_f1_s0p575_c0 5.400 5.400 ;
  SIZE 46.040 BY 29.740 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -0.100 -0.100 35.340 19.040 ;
    END
  END TOP
  PIN SW0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.595 2.320 -1.395 3.060 ;
    END
  END SW0
  PIN SW1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.035 1.880 -1.835 2.620 ;
    END
  END SW1
  PIN SW2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.475 1.440 -2.275 2.180 ;
    END
  END SW2
  PIN SW3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.915 1.000 -2.715 1.740 ;
    END
  END SW3
  PIN SW4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.355 4.440 -3.155 5.180 ;
    END
  END SW4
  PIN SW5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.795 8.105 -3.595 10.240 ;
    END
  END SW5
  PIN SW6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -4.235 13.390 -4.035 19.215 ;
    END
  END SW6
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.775 -0.930 -0.515 -0.670 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.515 -0.930 36.015 -0.670 ;
      RECT -0.775 -0.670 -0.515 -0.150 ;
      RECT 35.755 -0.670 36.015 -0.150 ;
      RECT -0.775 -0.150 36.015 0.130 ;
      RECT -0.775 0.130 -0.515 3.290 ;
      RECT 0.260 0.130 0.470 0.750 ;
      RECT 2.100 0.130 2.310 0.750 ;
      RECT 3.940 0.130 4.150 0.750 ;
      RECT 5.780 0.130 5.990 0.750 ;
      RECT 7.620 0.130 7.830 0.750 ;
      RECT 9.460 0.130 9.670 0.750 ;
      RECT 11.300 0.130 11.510 0.750 ;
      RECT 13.140 0.130 13.350 0.750 ;
      RECT 16.580 0.130 16.790 0.750 ;
      RECT 18.420 0.130 18.630 0.750 ;
      RECT 20.260 0.130 20.470 0.750 ;
      RECT 22.100 0.130 22.310 0.750 ;
      RECT 25.540 0.130 25.750 0.750 ;
      RECT 27.380 0.130 27.590 0.750 ;
      RECT 30.820 0.130 31.030 0.750 ;
      RECT 35.755 0.130 36.015 3.290 ;
      RECT 0.745 0.310 1.005 0.885 ;
      RECT 2.585 0.310 2.845 0.885 ;
      RECT 4.425 0.310 4.685 0.885 ;
      RECT 6.265 0.310 6.525 0.885 ;
      RECT 8.105 0.310 8.365 0.885 ;
      RECT 9.945 0.310 10.205 0.885 ;
      RECT 11.785 0.310 12.045 0.885 ;
      RECT 13.625 0.310 13.885 0.885 ;
      RECT 17.065 0.310 17.325 0.885 ;
      RECT 18.905 0.310 19.165 0.885 ;
      RECT 20.745 0.310 21.005 0.885 ;
      RECT 22.585 0.310 22.845 0.885 ;
      RECT 26.025 0.310 26.285 0.885 ;
      RECT 27.865 0.310 28.125 0.885 ;
      RECT 31.305 0.310 31.565 0.885 ;
      RECT 0.490 1.065 0.750 1.515 ;
      RECT 2.330 1.065 2.590 1.515 ;
      RECT 4.170 1.065 4.430 1.515 ;
      RECT 6.010 1.065 6.270 1.515 ;
      RECT 7.850 1.065 8.110 1.515 ;
      RECT 9.690 1.065 9.950 1.515 ;
      RECT 11.530 1.065 11.790 1.515 ;
      RECT 13.370 1.065 13.630 1.515 ;
      RECT 16.810 1.065 17.070 1.955 ;
      RECT 18.650 1.065 18.910 1.955 ;
      RECT 20.490 1.065 20.750 1.955 ;
      RECT 22.330 1.065 22.590 1.955 ;
      RECT 25.770 1.065 26.030 2.395 ;
      RECT 27.610 1.065 27.870 2.395 ;
      RECT 31.050 1.065 31.310 2.835 ;
      RECT -0.775 3.290 36.015 3.570 ;
      RECT -0.775 3.570 -0.515 6.730 ;
      RECT 0.260 3.570 0.470 4.190 ;
      RECT 2.100 3.570 2.310 4.190 ;
      RECT 3.940 3.570 4.150 4.190 ;
      RECT 5.780 3.570 5.990 4.190 ;
      RECT 7.620 3.570 7.830 4.190 ;
      RECT 9.460 3.570 9.670 4.190 ;
      RECT 11.300 3.570 11.510 4.190 ;
      RECT 13.140 3.570 13.350 4.190 ;
      RECT 14.980 3.570 15.190 4.190 ;
      RECT 16.820 3.570 17.030 4.190 ;
      RECT 18.660 3.570 18.870 4.190 ;
      RECT 20.500 3.570 20.710 4.190 ;
      RECT 22.340 3.570 22.550 4.190 ;
      RECT 24.180 3.570 24.390 4.190 ;
      RECT 26.020 3.570 26.230 4.190 ;
      RECT 27.860 3.570 28.070 4.190 ;
      RECT 35.755 3.570 36.015 6.730 ;
      RECT 0.745 3.750 1.005 4.325 ;
      RECT 2.585 3.750 2.845 4.325 ;
      RECT 4.425 3.750 4.685 4.325 ;
      RECT 6.265 3.750 6.525 4.325 ;
      RECT 8.105 3.750 8.365 4.325 ;
      RECT 9.945 3.750 10.205 4.325 ;
      RECT 11.785 3.750 12.045 4.325 ;
      RECT 13.625 3.750 13.885 4.325 ;
      RECT 15.465 3.750 15.725 4.325 ;
      RECT 17.305 3.750 17.565 4.325 ;
      RECT 19.145 3.750 19.405 4.325 ;
      RECT 20.985 3.750 21.245 4.325 ;
      RECT 22.825 3.750 23.085 4.325 ;
      RECT 24.665 3.750 24.925 4.325 ;
      RECT 26.505 3.750 26.765 4.325 ;
      RECT 28.345 3.750 28.605 4.325 ;
      RECT 0.490 4.505 0.750 4.955 ;
      RECT 2.330 4.505 2.590 4.955 ;
      RECT 4.170 4.505 4.430 4.955 ;
      RECT 6.010 4.505 6.270 4.955 ;
      RECT 7.850 4.505 8.110 4.955 ;
      RECT 9.690 4.505 9.950 4.955 ;
      RECT 11.530 4.505 11.790 4.955 ;
      RECT 13.370 4.505 13.630 4.955 ;
      RECT 15.210 4.505 15.470 4.955 ;
      RECT 17.050 4.505 17.310 4.955 ;
      RECT 18.890 4.505 19.150 4.955 ;
      RECT 20.730 4.505 20.990 4.955 ;
      RECT 22.570 4.505 22.830 4.955 ;
      RECT 24.410 4.505 24.670 4.955 ;
      RECT 26.250 4.505 26.510 4.955 ;
      RECT 28.090 4.505 28.350 4.955 ;
      RECT -0.775 6.730 36.015 7.010 ;
      RECT -0.775 7.010 -0.515 8.575 ;
      RECT 0.260 7.010 0.470 7.630 ;
      RECT 2.100 7.010 2.310 7.630 ;
      RECT 3.940 7.010 4.150 7.630 ;
      RECT 5.780 7.010 5.990 7.630 ;
      RECT 7.620 7.010 7.830 7.630 ;
      RECT 9.460 7.010 9.670 7.630 ;
      RECT 11.300 7.010 11.510 7.630 ;
      RECT 13.140 7.010 13.350 7.630 ;
      RECT 14.980 7.010 15.190 7.630 ;
      RECT 16.820 7.010 17.030 7.630 ;
      RECT 18.660 7.010 18.870 7.630 ;
      RECT 20.500 7.010 20.710 7.630 ;
      RECT 22.340 7.010 22.550 7.630 ;
      RECT 24.180 7.010 24.390 7.630 ;
      RECT 26.020 7.010 26.230 7.630 ;
      RECT 27.860 7.010 28.070 7.630 ;
      RECT 35.755 7.010 36.015 8.575 ;
      RECT 0.745 7.190 1.005 7.765 ;
      RECT 2.585 7.190 2.845 7.765 ;
      RECT 4.425 7.190 4.685 7.765 ;
      RECT 6.265 7.190 6.525 7.765 ;
      RECT 8.105 7.190 8.365 7.765 ;
      RECT 9.945 7.190 10.205 7.765 ;
      RECT 11.785 7.190 12.045 7.765 ;
      RECT 13.625 7.190 13.885 7.765 ;
      RECT 15.465 7.190 15.725 7.765 ;
      RECT 17.305 7.190 17.565 7.765 ;
      RECT 19.145 7.190 19.405 7.765 ;
      RECT 20.985 7.190 21.245 7.765 ;
      RECT 22.825 7.190 23.085 7.765 ;
      RECT 24.665 7.190 24.925 7.765 ;
      RECT 26.505 7.190 26.765 7.765 ;
      RECT 28.345 7.190 28.605 7.765 ;
      RECT 0.490 7.945 0.750 8.395 ;
      RECT 2.330 7.945 2.590 8.395 ;
      RECT 4.170 7.945 4.430 8.395 ;
      RECT 6.010 7.945 6.270 8.395 ;
      RECT 7.850 7.945 8.110 8.395 ;
      RECT 9.690 7.945 9.950 8.395 ;
      RECT 11.530 7.945 11.790 8.395 ;
      RECT 13.370 7.945 13.630 8.395 ;
      RECT 15.210 7.945 15.470 8.395 ;
      RECT 17.050 7.945 17.310 8.395 ;
      RECT 18.890 7.945 19.150 8.395 ;
      RECT 20.730 7.945 20.990 8.395 ;
      RECT 22.570 7.945 22.830 8.395 ;
      RECT 24.410 7.945 24.670 8.395 ;
      RECT 26.250 7.945 26.510 8.395 ;
      RECT 28.090 7.945 28.350 8.395 ;
      RECT -0.775 8.575 36.015 8.855 ;
      RECT -0.775 8.855 -0.515 12.015 ;
      RECT 0.260 8.855 0.470 9.470 ;
      RECT 2.100 8.855 2.310 9.470 ;
      RECT 3.940 8.855 4.150 9.470 ;
      RECT 5.780 8.855 5.990 9.470 ;
      RECT 7.620 8.855 7.830 9.470 ;
      RECT 9.460 8.855 9.670 9.470 ;
      RECT 11.300 8.855 11.510 9.470 ;
      RECT 13.140 8.855 13.350 9.470 ;
      RECT 14.980 8.855 15.190 9.470 ;
      RECT 16.820 8.855 17.030 9.470 ;
      RECT 18.660 8.855 18.870 9.470 ;
      RECT 20.500 8.855 20.710 9.470 ;
      RECT 22.340 8.855 22.550 9.470 ;
      RECT 24.180 8.855 24.390 9.470 ;
      RECT 26.020 8.855 26.230 9.470 ;
      RECT 27.860 8.855 28.070 9.470 ;
      RECT 35.755 8.855 36.015 12.015 ;
      RECT 0.745 9.035 1.005 9.610 ;
      RECT 2.585 9.035 2.845 9.610 ;
      RECT 4.425 9.035 4.685 9.610 ;
      RECT 6.265 9.035 6.525 9.610 ;
      RECT 8.105 9.035 8.365 9.610 ;
      RECT 9.945 9.035 10.205 9.610 ;
      RECT 11.785 9.035 12.045 9.610 ;
      RECT 13.625 9.035 13.885 9.610 ;
      RECT 15.465 9.035 15.725 9.610 ;
      RECT 17.305 9.035 17.565 9.610 ;
      RECT 19.145 9.035 19.405 9.610 ;
      RECT 20.985 9.035 21.245 9.610 ;
      RECT 22.825 9.035 23.085 9.610 ;
      RECT 24.665 9.035 24.925 9.610 ;
      RECT 26.505 9.035 26.765 9.610 ;
      RECT 28.345 9.035 28.605 9.610 ;
      RECT 0.490 9.790 0.750 10.240 ;
      RECT 2.330 9.790 2.590 10.240 ;
      RECT 4.170 9.790 4.430 10.240 ;
      RECT 6.010 9.790 6.270 10.240 ;
      RECT 7.850 9.790 8.110 10.240 ;
      RECT 9.690 9.790 9.950 10.240 ;
      RECT 11.530 9.790 11.790 10.240 ;
      RECT 13.370 9.790 13.630 10.240 ;
      RECT 15.210 9.790 15.470 10.240 ;
      RECT 17.050 9.790 17.310 10.240 ;
      RECT 18.890 9.790 19.150 10.240 ;
      RECT 20.730 9.790 20.990 10.240 ;
      RECT 22.570 9.790 22.830 10.240 ;
      RECT 24.410 9.790 24.670 10.240 ;
      RECT 26.250 9.790 26.510 10.240 ;
      RECT 28.090 9.790 28.350 10.240 ;
      RECT -0.775 12.015 36.015 12.295 ;
      RECT -0.775 12.295 -0.515 13.860 ;
      RECT 0.260 12.295 0.470 12.910 ;
      RECT 2.100 12.295 2.310 12.910 ;
      RECT 3.940 12.295 4.150 12.910 ;
      RECT 5.780 12.295 5.990 12.910 ;
      RECT 7.620 12.295 7.830 12.910 ;
      RECT 9.460 12.295 9.670 12.910 ;
      RECT 11.300 12.295 11.510 12.910 ;
      RECT 13.140 12.295 13.350 12.910 ;
      RECT 14.980 12.295 15.190 12.910 ;
      RECT 16.820 12.295 17.030 12.910 ;
      RECT 18.660 12.295 18.870 12.910 ;
      RECT 20.500 12.295 20.710 12.910 ;
      RECT 22.340 12.295 22.550 12.910 ;
      RECT 24.180 12.295 24.390 12.910 ;
      RECT 26.020 12.295 26.230 12.910 ;
      RECT 27.860 12.295 28.070 12.910 ;
      RECT 35.755 12.295 36.015 13.860 ;
      RECT 0.745 12.475 1.005 13.050 ;
      RECT 2.585 12.475 2.845 13.050 ;
      RECT 4.425 12.475 4.685 13.050 ;
      RECT 6.265 12.475 6.525 13.050 ;
      RECT 8.105 12.475 8.365 13.050 ;
      RECT 9.945 12.475 10.205 13.050 ;
      RECT 11.785 12.475 12.045 13.050 ;
      RECT 13.625 12.475 13.885 13.050 ;
      RECT 15.465 12.475 15.725 13.050 ;
      RECT 17.305 12.475 17.565 13.050 ;
      RECT 19.145 12.475 19.405 13.050 ;
      RECT 20.985 12.475 21.245 13.050 ;
      RECT 22.825 12.475 23.085 13.050 ;
      RECT 24.665 12.475 24.925 13.050 ;
      RECT 26.505 12.475 26.765 13.050 ;
      RECT 28.345 12.475 28.605 13.050 ;
      RECT 0.490 13.230 0.750 13.680 ;
      RECT 2.330 13.230 2.590 13.680 ;
      RECT 4.170 13.230 4.430 13.680 ;
      RECT 6.010 13.230 6.270 13.680 ;
      RECT 7.850 13.230 8.110 13.680 ;
      RECT 9.690 13.230 9.950 13.680 ;
      RECT 11.530 13.230 11.790 13.680 ;
      RECT 13.370 13.230 13.630 13.680 ;
      RECT 15.210 13.230 15.470 13.680 ;
      RECT 17.050 13.230 17.310 13.680 ;
      RECT 18.890 13.230 19.150 13.680 ;
      RECT 20.730 13.230 20.990 13.680 ;
      RECT 22.570 13.230 22.830 13.680 ;
      RECT 24.410 13.230 24.670 13.680 ;
      RECT 26.250 13.230 26.510 13.680 ;
      RECT 28.090 13.230 28.350 13.680 ;
      RECT -0.775 13.860 36.015 14.140 ;
      RECT -0.775 14.140 -0.515 15.705 ;
      RECT 0.260 14.140 0.470 14.760 ;
      RECT 2.100 14.140 2.310 14.760 ;
      RECT 3.940 14.140 4.150 14.760 ;
      RECT 5.780 14.140 5.990 14.760 ;
      RECT 7.620 14.140 7.830 14.760 ;
      RECT 9.460 14.140 9.670 14.760 ;
      RECT 11.300 14.140 11.510 14.760 ;
      RECT 13.140 14.140 13.350 14.760 ;
      RECT 14.980 14.140 15.190 14.760 ;
      RECT 16.820 14.140 17.030 14.760 ;
      RECT 18.660 14.140 18.870 14.760 ;
      RECT 20.500 14.140 20.710 14.760 ;
      RECT 22.340 14.140 22.550 14.760 ;
      RECT 24.180 14.140 24.390 14.760 ;
      RECT 26.020 14.140 26.230 14.760 ;
      RECT 27.860 14.140 28.070 14.760 ;
      RECT 35.755 14.140 36.015 15.705 ;
      RECT 0.745 14.320 1.005 14.895 ;
      RECT 2.585 14.320 2.845 14.895 ;
      RECT 4.425 14.320 4.685 14.895 ;
      RECT 6.265 14.320 6.525 14.895 ;
      RECT 8.105 14.320 8.365 14.895 ;
      RECT 9.945 14.320 10.205 14.895 ;
      RECT 11.785 14.320 12.045 14.895 ;
      RECT 13.625 14.320 13.885 14.895 ;
      RECT 15.465 14.320 15.725 14.895 ;
      RECT 17.305 14.320 17.565 14.895 ;
      RECT 19.145 14.320 19.405 14.895 ;
      RECT 20.985 14.320 21.245 14.895 ;
      RECT 22.825 14.320 23.085 14.895 ;
      RECT 24.665 14.320 24.925 14.895 ;
      RECT 26.505 14.320 26.765 14.895 ;
      RECT 28.345 14.320 28.605 14.895 ;
      RECT 0.490 15.075 0.750 15.525 ;
      RECT 2.330 15.075 2.590 15.525 ;
      RECT 4.170 15.075 4.430 15.525 ;
      RECT 6.010 15.075 6.270 15.525 ;
      RECT 7.850 15.075 8.110 15.525 ;
      RECT 9.690 15.075 9.950 15.525 ;
      RECT 11.530 15.075 11.790 15.525 ;
      RECT 13.370 15.075 13.630 15.525 ;
      RECT 15.210 15.075 15.470 15.525 ;
      RECT 17.050 15.075 17.310 15.525 ;
      RECT 18.890 15.075 19.150 15.525 ;
      RECT 20.730 15.075 20.990 15.525 ;
      RECT 22.570 15.075 22.830 15.525 ;
      RECT 24.410 15.075 24.670 15.525 ;
      RECT 26.250 15.075 26.510 15.525 ;
      RECT 28.090 15.075 28.350 15.525 ;
      RECT -0.775 15.705 36.015 15.985 ;
      RECT -0.775 15.985 -0.515 17.550 ;
      RECT 0.260 15.985 0.470 16.600 ;
      RECT 2.100 15.985 2.310 16.600 ;
      RECT 3.940 15.985 4.150 16.600 ;
      RECT 5.780 15.985 5.990 16.600 ;
      RECT 7.620 15.985 7.830 16.600 ;
      RECT 9.460 15.985 9.670 16.600 ;
      RECT 11.300 15.985 11.510 16.600 ;
      RECT 13.140 15.985 13.350 16.600 ;
      RECT 14.980 15.985 15.190 16.600 ;
      RECT 16.820 15.985 17.030 16.600 ;
      RECT 18.660 15.985 18.870 16.600 ;
      RECT 20.500 15.985 20.710 16.600 ;
      RECT 22.340 15.985 22.550 16.600 ;
      RECT 24.180 15.985 24.390 16.600 ;
      RECT 26.020 15.985 26.230 16.600 ;
      RECT 27.860 15.985 28.070 16.600 ;
      RECT 35.755 15.985 36.015 17.550 ;
      RECT 0.745 16.165 1.005 16.740 ;
      RECT 2.585 16.165 2.845 16.740 ;
      RECT 4.425 16.165 4.685 16.740 ;
      RECT 6.265 16.165 6.525 16.740 ;
      RECT 8.105 16.165 8.365 16.740 ;
      RECT 9.945 16.165 10.205 16.740 ;
      RECT 11.785 16.165 12.045 16.740 ;
      RECT 13.625 16.165 13.885 16.740 ;
      RECT 15.465 16.165 15.725 16.740 ;
      RECT 17.305 16.165 17.565 16.740 ;
      RECT 19.145 16.165 19.405 16.740 ;
      RECT 20.985 16.165 21.245 16.740 ;
      RECT 22.825 16.165 23.085 16.740 ;
      RECT 24.665 16.165 24.925 16.740 ;
      RECT 26.505 16.165 26.765 16.740 ;
      RECT 28.345 16.165 28.605 16.740 ;
      RECT 0.490 16.920 0.750 17.370 ;
      RECT 2.330 16.920 2.590 17.370 ;
      RECT 4.170 16.920 4.430 17.370 ;
      RECT 6.010 16.920 6.270 17.370 ;
      RECT 7.850 16.920 8.110 17.370 ;
      RECT 9.690 16.920 9.950 17.370 ;
      RECT 11.530 16.920 11.790 17.370 ;
      RECT 13.370 16.920 13.630 17.370 ;
      RECT 15.210 16.920 15.470 17.370 ;
      RECT 17.050 16.920 17.310 17.370 ;
      RECT 18.890 16.920 19.150 17.370 ;
      RECT 20.730 16.920 20.990 17.370 ;
      RECT 22.570 16.920 22.830 17.370 ;
      RECT 24.410 16.920 24.670 17.370 ;
      RECT 26.250 16.920 26.510 17.370 ;
      RECT 28.090 16.920 28.350 17.370 ;
      RECT -0.775 17.550 36.015 17.830 ;
      RECT -0.775 17.830 -0.515 19.735 ;
      RECT 0.260 17.830 0.470 18.450 ;
      RECT 2.100 17.830 2.310 18.450 ;
      RECT 3.940 17.830 4.150 18.450 ;
      RECT 5.780 17.830 5.990 18.450 ;
      RECT 7.620 17.830 7.830 18.450 ;
      RECT 9.460 17.830 9.670 18.450 ;
      RECT 11.300 17.830 11.510 18.450 ;
      RECT 13.140 17.830 13.350 18.450 ;
      RECT 14.980 17.830 15.190 18.450 ;
      RECT 16.820 17.830 17.030 18.450 ;
      RECT 18.660 17.830 18.870 18.450 ;
      RECT 20.500 17.830 20.710 18.450 ;
      RECT 22.340 17.830 22.550 18.450 ;
      RECT 24.180 17.830 24.390 18.450 ;
      RECT 26.020 17.830 26.230 18.450 ;
      RECT 27.860 17.830 28.070 18.450 ;
      RECT 35.755 17.830 36.015 19.735 ;
      RECT 0.745 18.010 1.005 18.585 ;
      RECT 2.585 18.010 2.845 18.585 ;
      RECT 4.425 18.010 4.685 18.585 ;
      RECT 6.265 18.010 6.525 18.585 ;
      RECT 8.105 18.010 8.365 18.585 ;
      RECT 9.945 18.010 10.205 18.585 ;
      RECT 11.785 18.010 12.045 18.585 ;
      RECT 13.625 18.010 13.885 18.585 ;
      RECT 15.465 18.010 15.725 18.585 ;
      RECT 17.305 18.010 17.565 18.585 ;
      RECT 19.145 18.010 19.405 18.585 ;
      RECT 20.985 18.010 21.245 18.585 ;
      RECT 22.825 18.010 23.085 18.585 ;
      RECT 24.665 18.010 24.925 18.585 ;
      RECT 26.505 18.010 26.765 18.585 ;
      RECT 28.345 18.010 28.605 18.585 ;
      RECT 0.490 18.765 0.750 19.215 ;
      RECT 2.330 18.765 2.590 19.215 ;
      RECT 4.170 18.765 4.430 19.215 ;
      RECT 6.010 18.765 6.270 19.215 ;
      RECT 7.850 18.765 8.110 19.215 ;
      RECT 9.690 18.765 9.950 19.215 ;
      RECT 11.530 18.765 11.790 19.215 ;
      RECT 13.370 18.765 13.630 19.215 ;
      RECT 15.210 18.765 15.470 19.215 ;
      RECT 17.050 18.765 17.310 19.215 ;
      RECT 18.890 18.765 19.150 19.215 ;
      RECT 20.730 18.765 20.990 19.215 ;
      RECT 22.570 18.765 22.830 19.215 ;
      RECT 24.410 18.765 24.670 19.215 ;
      RECT 26.250 18.765 26.510 19.215 ;
      RECT 28.090 18.765 28.350 19.215 ;
      RECT 17.470 19.715 17.770 19.735 ;
      RECT -0.775 19.735 36.015 19.995 ;
      RECT 17.470 19.995 17.770 23.755 ;
    LAYER Metal2 ;
      RECT 34.260 -0.110 34.980 0.090 ;
      RECT 0.685 0.425 1.065 0.805 ;
      RECT 2.525 0.425 2.905 0.805 ;
      RECT 4.365 0.425 4.745 0.805 ;
      RECT 6.205 0.425 6.585 0.805 ;
      RECT 8.045 0.425 8.425 0.805 ;
      RECT 9.885 0.425 10.265 0.805 ;
      RECT 11.725 0.425 12.105 0.805 ;
      RECT 13.565 0.425 13.945 0.805 ;
      RECT 17.005 0.425 17.385 0.805 ;
      RECT 18.845 0.425 19.225 0.805 ;
      RECT 20.685 0.425 21.065 0.805 ;
      RECT 22.525 0.425 22.905 0.805 ;
      RECT 25.965 0.425 26.345 0.805 ;
      RECT 27.805 0.425 28.185 0.805 ;
      RECT 31.245 0.425 31.625 0.805 ;
      RECT -2.960 1.270 13.645 1.470 ;
      RECT -2.520 1.710 22.605 1.910 ;
      RECT -2.080 2.150 27.885 2.350 ;
      RECT -1.640 2.590 31.325 2.790 ;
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
      RECT -3.400 4.710 28.365 4.910 ;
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
      RECT -3.840 8.150 28.365 8.350 ;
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
      RECT -3.840 9.995 28.365 10.195 ;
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
      RECT -4.280 13.435 28.365 13.635 ;
      RECT 0.685 14.440 1.065 14.820 ;
      RECT 2.525 14.440 2.905 14.820 ;
      RECT 4.365 14.440 4.745 14.820 ;
      RECT 6.205 14.440 6.585 14.820 ;
      RECT 8.045 14.440 8.425 14.820 ;
      RECT 9.885 14.440 10.265 14.820 ;
      RECT 11.725 14.440 12.105 14.820 ;
      RECT 13.565 14.440 13.945 14.820 ;
      RECT 15.405 14.440 15.785 14.820 ;
      RECT 17.245 14.440 17.625 14.820 ;
      RECT 19.085 14.440 19.465 14.820 ;
      RECT 20.925 14.440 21.305 14.820 ;
      RECT 22.765 14.440 23.145 14.820 ;
      RECT 24.605 14.440 24.985 14.820 ;
      RECT 26.445 14.440 26.825 14.820 ;
      RECT 28.285 14.440 28.665 14.820 ;
      RECT -4.280 15.280 28.365 15.480 ;
      RECT 0.685 16.280 1.065 16.660 ;
      RECT 2.525 16.280 2.905 16.660 ;
      RECT 4.365 16.280 4.745 16.660 ;
      RECT 6.205 16.280 6.585 16.660 ;
      RECT 8.045 16.280 8.425 16.660 ;
      RECT 9.885 16.280 10.265 16.660 ;
      RECT 11.725 16.280 12.105 16.660 ;
      RECT 13.565 16.280 13.945 16.660 ;
      RECT 15.405 16.280 15.785 16.660 ;
      RECT 17.245 16.280 17.625 16.660 ;
      RECT 19.085 16.280 19.465 16.660 ;
      RECT 20.925 16.280 21.305 16.660 ;
      RECT 22.765 16.280 23.145 16.660 ;
      RECT 24.605 16.280 24.985 16.660 ;
      RECT 26.445 16.280 26.825 16.660 ;
      RECT 28.285 16.280 28.665 16.660 ;
      RECT -4.280 17.125 28.365 17.325 ;
      RECT 0.685 18.130 1.065 18.510 ;
      RECT 2.525 18.130 2.905 18.510 ;
      RECT 4.365 18.130 4.745 18.510 ;
      RECT 6.205 18.130 6.585 18.510 ;
      RECT 8.045 18.130 8.425 18.510 ;
      RECT 9.885 18.130 10.265 18.510 ;
      RECT 11.725 18.130 12.105 18.510 ;
      RECT 13.565 18.130 13.945 18.510 ;
      RECT 15.405 18.130 15.785 18.510 ;
      RECT 17.245 18.130 17.625 18.510 ;
      RECT 19.085 18.130 19.465 18.510 ;
      RECT 20.925 18.130 21.305 18.510 ;
      RECT 22.765 18.130 23.145 18.510 ;
      RECT 24.605 18.130 24.985 18.510 ;
      RECT 26.445 18.130 26.825 18.510 ;
      RECT 28.285 18.130 28.665 18.510 ;
      RECT -4.280 18.970 28.365 19.170 ;
      RECT 17.430 23.420 17.810 23.800 ;
    LAYER Metal3 ;
      RECT 34.260 -0.110 34.980 0.090 ;
      RECT 0.685 0.425 1.065 0.805 ;
      RECT 2.525 0.425 2.905 0.805 ;
      RECT 4.365 0.425 4.745 0.805 ;
      RECT 6.205 0.425 6.585 0.805 ;
      RECT 8.045 0.425 8.425 0.805 ;
      RECT 9.885 0.425 10.265 0.805 ;
      RECT 11.725 0.425 12.105 0.805 ;
      RECT 13.565 0.425 13.945 0.805 ;
      RECT 17.005 0.425 17.385 0.805 ;
      RECT 18.845 0.425 19.225 0.805 ;
      RECT 20.685 0.425 21.065 0.805 ;
      RECT 22.525 0.425 22.905 0.805 ;
      RECT 25.965 0.425 26.345 0.805 ;
      RECT 27.805 0.425 28.185 0.805 ;
      RECT 31.245 0.425 31.625 0.805 ;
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
      RECT 0.685 14.440 1.065 14.820 ;
      RECT 2.525 14.440 2.905 14.820 ;
      RECT 4.365 14.440 4.745 14.820 ;
      RECT 6.205 14.440 6.585 14.820 ;
      RECT 8.045 14.440 8.425 14.820 ;
      RECT 9.885 14.440 10.265 14.820 ;
      RECT 11.725 14.440 12.105 14.820 ;
      RECT 13.565 14.440 13.945 14.820 ;
      RECT 15.405 14.440 15.785 14.820 ;
      RECT 17.245 14.440 17.625 14.820 ;
      RECT 19.085 14.440 19.465 14.820 ;
      RECT 20.925 14.440 21.305 14.820 ;
      RECT 22.765 14.440 23.145 14.820 ;
      RECT 24.605 14.440 24.985 14.820 ;
      RECT 26.445 14.440 26.825 14.820 ;
      RECT 28.285 14.440 28.665 14.820 ;
      RECT 0.685 16.280 1.065 16.660 ;
      RECT 2.525 16.280 2.905 16.660 ;
      RECT 4.365 16.280 4.745 16.660 ;
      RECT 6.205 16.280 6.585 16.660 ;
      RECT 8.045 16.280 8.425 16.660 ;
      RECT 9.885 16.280 10.265 16.660 ;
      RECT 11.725 16.280 12.105 16.660 ;
      RECT 13.565 16.280 13.945 16.660 ;
      RECT 15.405 16.280 15.785 16.660 ;
      RECT 17.245 16.280 17.625 16.660 ;
      RECT 19.085 16.280 19.465 16.660 ;
      RECT 20.925 16.280 21.305 16.660 ;
      RECT 22.765 16.280 23.145 16.660 ;
      RECT 24.605 16.280 24.985 16.660 ;
      RECT 26.445 16.280 26.825 16.660 ;
      RECT 28.285 16.280 28.665 16.660 ;
      RECT 0.685 18.130 1.065 18.510 ;
      RECT 2.525 18.130 2.905 18.510 ;
      RECT 4.365 18.130 4.745 18.510 ;
      RECT 6.205 18.130 6.585 18.510 ;
      RECT 8.045 18.130 8.425 18.510 ;
      RECT 9.885 18.130 10.265 18.510 ;
      RECT 11.725 18.130 12.105 18.510 ;
      RECT 13.565 18.130 13.945 18.510 ;
      RECT 15.405 18.130 15.785 18.510 ;
      RECT 17.245 18.130 17.625 18.510 ;
      RECT 19.085 18.130 19.465 18.510 ;
      RECT 20.925 18.130 21.305 18.510 ;
      RECT 22.765 18.130 23.145 18.510 ;
      RECT 24.605 18.130 24.985 18.510 ;
      RECT 26.445 18.130 26.825 18.510 ;
      RECT 28.285 18.130 28.665 18.510 ;
      RECT 17.430 23.420 17.810 23.800 ;
    LAYER Metal4 ;
      RECT 34.260 -0.110 34.980 0.090 ;
      RECT 0.685 0.425 1.065 0.805 ;
      RECT 2.525 0.425 2.905 0.805 ;
      RECT 4.365 0.425 4.745 0.805 ;
      RECT 6.205 0.425 6.585 0.805 ;
      RECT 8.045 0.425 8.425 0.805 ;
      RECT 9.885 0.425 10.265 0.805 ;
      RECT 11.725 0.425 12.105 0.805 ;
      RECT 13.565 0.425 13.945 0.805 ;
      RECT 17.005 0.425 17.385 0.805 ;
      RECT 18.845 0.425 19.225 0.805 ;
      RECT 20.685 0.425 21.065 0.805 ;
      RECT 22.525 0.425 22.905 0.805 ;
      RECT 25.965 0.425 26.345 0.805 ;
      RECT 27.805 0.425 28.185 0.805 ;
      RECT 31.245 0.425 31.625 0.805 ;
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
      RECT 0.685 14.440 1.065 14.820 ;
      RECT 2.525 14.440 2.905 14.820 ;
      RECT 4.365 14.440 4.745 14.820 ;
      RECT 6.205 14.440 6.585 14.820 ;
      RECT 8.045 14.440 8.425 14.820 ;
      RECT 9.885 14.440 10.265 14.820 ;
      RECT 11.725 14.440 12.105 14.820 ;
      RECT 13.565 14.440 13.945 14.820 ;
      RECT 15.405 14.440 15.785 14.820 ;
      RECT 17.245 14.440 17.625 14.820 ;
      RECT 19.085 14.440 19.465 14.820 ;
      RECT 20.925 14.440 21.305 14.820 ;
      RECT 22.765 14.440 23.145 14.820 ;
      RECT 24.605 14.440 24.985 14.820 ;
      RECT 26.445 14.440 26.825 14.820 ;
      RECT 28.285 14.440 28.665 14.820 ;
      RECT 0.685 16.280 1.065 16.660 ;
      RECT 2.525 16.280 2.905 16.660 ;
      RECT 4.365 16.280 4.745 16.660 ;
      RECT 6.205 16.280 6.585 16.660 ;
      RECT 8.045 16.280 8.425 16.660 ;
      RECT 9.885 16.280 10.265 16.660 ;
      RECT 11.725 16.280 12.105 16.660 ;
      RECT 13.565 16.280 13.945 16.660 ;
      RECT 15.405 16.280 15.785 16.660 ;
      RECT 17.245 16.280 17.625 16.660 ;
      RECT 19.085 16.280 19.465 16.660 ;
      RECT 20.925 16.280 21.305 16.660 ;
      RECT 22.765 16.280 23.145 16.660 ;
      RECT 24.605 16.280 24.985 16.660 ;
      RECT 26.445 16.280 26.825 16.660 ;
      RECT 28.285 16.280 28.665 16.660 ;
      RECT 0.685 18.130 1.065 18.510 ;
      RECT 2.525 18.130 2.905 18.510 ;
      RECT 4.365 18.130 4.745 18.510 ;
      RECT 6.205 18.130 6.585 18.510 ;
      RECT 8.045 18.130 8.425 18.510 ;
      RECT 9.885 18.130 10.265 18.510 ;
      RECT 11.725 18.130 12.105 18.510 ;
      RECT 13.565 18.130 13.945 18.510 ;
      RECT 15.405 18.130 15.785 18.510 ;
      RECT 17.245 18.130 17.625 18.510 ;
      RECT 19.085 18.130 19.465 18.510 ;
      RECT 20.925 18.130 21.305 18.510 ;
      RECT 22.765 18.130 23.145 18.510 ;
      RECT 24.605 18.130 24.985 18.510 ;
      RECT 26.445 18.130 26.825 18.510 ;
      RECT 28.285 18.130 28.665 18.510 ;
      RECT 17.430 23.420 17.810 23.800 ;
    LAYER Metal5 ;
      RECT -4.680 -4.980 39.920 -2.790 ;
      RECT -4.980 -2.790 40.220 -2.240 ;
      RECT -4.980 -2.240 -2.240 21.180 ;
      RECT 37.480 -2.240 40.220 21.180 ;
      RECT -0.600 -0.600 14.720 1.840 ;
      RECT 15.720 -0.600 23.680 1.840 ;
      RECT 24.680 -0.600 28.960 1.840 ;
      RECT 29.960 -0.600 32.400 1.840 ;
      RECT 33.400 -0.600 35.840 1.840 ;
      RECT -0.600 2.840 29.440 5.280 ;
      RECT -0.600 6.280 29.440 10.565 ;
      RECT -0.600 11.565 29.440 19.540 ;
      RECT -4.980 21.180 40.220 21.730 ;
      RECT -4.680 21.730 39.920 23.920 ;
    LAYER TopMetal1 ;
      RECT -5.400 -5.400 40.640 -1.740 ;
      RECT -5.400 -1.740 -1.740 20.680 ;
      RECT 36.980 -1.740 40.640 20.680 ;
      RECT -5.400 20.680 40.640 24.340 ;
  END
END capbank_b7_u1p24_f1_s0p575_c0

END LIBRARY
