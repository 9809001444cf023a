VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b7_u1p155_f1_s0p5_c0
  CLASS BLOCK ;
  ORIGIN 5.315 5.315 ;
  FOREIGN capbank_b7_u1p155_f1_s0p5_c0 5.315 5.315 ;
  SIZE 44.510 BY 28.930 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -0.100 -0.100 33.980 18.400 ;
    END
  END TOP
  PIN SW0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.640 2.240 -1.440 2.980 ;
    END
  END SW0
  PIN SW1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.080 1.800 -1.880 2.540 ;
    END
  END SW1
  PIN SW2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.520 1.360 -2.320 2.100 ;
    END
  END SW2
  PIN SW3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.960 0.920 -2.760 1.660 ;
    END
  END SW3
  PIN SW4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.400 4.275 -3.200 5.015 ;
    END
  END SW4
  PIN SW5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.840 7.855 -3.640 9.915 ;
    END
  END SW5
  PIN SW6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -4.280 12.980 -4.080 18.580 ;
    END
  END SW6
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.820 -0.935 -0.560 -0.675 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.560 -0.935 34.700 -0.675 ;
      RECT -0.820 -0.675 -0.560 -0.155 ;
      RECT 34.440 -0.675 34.700 -0.155 ;
      RECT -0.820 -0.155 34.700 0.125 ;
      RECT -0.820 0.125 -0.560 3.200 ;
      RECT 0.215 0.125 0.425 0.705 ;
      RECT 1.970 0.125 2.180 0.705 ;
      RECT 3.725 0.125 3.935 0.705 ;
      RECT 5.485 0.125 5.695 0.705 ;
      RECT 7.235 0.125 7.445 0.705 ;
      RECT 8.995 0.125 9.205 0.705 ;
      RECT 10.745 0.125 10.955 0.705 ;
      RECT 12.505 0.125 12.715 0.705 ;
      RECT 15.855 0.125 16.065 0.705 ;
      RECT 17.610 0.125 17.820 0.705 ;
      RECT 19.365 0.125 19.575 0.705 ;
      RECT 21.125 0.125 21.335 0.705 ;
      RECT 24.475 0.125 24.685 0.705 ;
      RECT 26.235 0.125 26.445 0.705 ;
      RECT 29.585 0.125 29.795 0.705 ;
      RECT 34.440 0.125 34.700 3.200 ;
      RECT 0.700 0.305 0.960 0.805 ;
      RECT 2.455 0.305 2.715 0.805 ;
      RECT 4.210 0.305 4.470 0.805 ;
      RECT 5.970 0.305 6.230 0.805 ;
      RECT 7.720 0.305 7.980 0.805 ;
      RECT 9.480 0.305 9.740 0.805 ;
      RECT 11.230 0.305 11.490 0.805 ;
      RECT 12.990 0.305 13.250 0.805 ;
      RECT 16.340 0.305 16.600 0.805 ;
      RECT 18.095 0.305 18.355 0.805 ;
      RECT 19.850 0.305 20.110 0.805 ;
      RECT 21.610 0.305 21.870 0.805 ;
      RECT 24.960 0.305 25.220 0.805 ;
      RECT 26.720 0.305 26.980 0.805 ;
      RECT 30.070 0.305 30.330 0.805 ;
      RECT 0.445 0.985 0.705 1.435 ;
      RECT 2.200 0.985 2.460 1.435 ;
      RECT 3.955 0.985 4.215 1.435 ;
      RECT 5.715 0.985 5.975 1.435 ;
      RECT 7.465 0.985 7.725 1.435 ;
      RECT 9.225 0.985 9.485 1.435 ;
      RECT 10.975 0.985 11.235 1.435 ;
      RECT 12.735 0.985 12.995 1.435 ;
      RECT 16.085 0.985 16.345 1.875 ;
      RECT 17.840 0.985 18.100 1.875 ;
      RECT 19.595 0.985 19.855 1.875 ;
      RECT 21.355 0.985 21.615 1.875 ;
      RECT 24.705 0.985 24.965 2.315 ;
      RECT 26.465 0.985 26.725 2.315 ;
      RECT 29.815 0.985 30.075 2.755 ;
      RECT -0.820 3.200 34.700 3.480 ;
      RECT -0.820 3.480 -0.560 6.555 ;
      RECT 0.215 3.480 0.425 4.060 ;
      RECT 1.970 3.480 2.180 4.060 ;
      RECT 3.725 3.480 3.935 4.060 ;
      RECT 5.485 3.480 5.695 4.060 ;
      RECT 7.235 3.480 7.445 4.060 ;
      RECT 8.995 3.480 9.205 4.060 ;
      RECT 10.745 3.480 10.955 4.060 ;
      RECT 12.505 3.480 12.715 4.060 ;
      RECT 14.255 3.480 14.465 4.060 ;
      RECT 16.015 3.480 16.225 4.060 ;
      RECT 17.765 3.480 17.975 4.060 ;
      RECT 19.520 3.480 19.730 4.060 ;
      RECT 21.275 3.480 21.485 4.060 ;
      RECT 23.035 3.480 23.245 4.060 ;
      RECT 24.785 3.480 24.995 4.060 ;
      RECT 26.545 3.480 26.755 4.060 ;
      RECT 34.440 3.480 34.700 6.555 ;
      RECT 0.700 3.660 0.960 4.160 ;
      RECT 2.455 3.660 2.715 4.160 ;
      RECT 4.210 3.660 4.470 4.160 ;
      RECT 5.970 3.660 6.230 4.160 ;
      RECT 7.720 3.660 7.980 4.160 ;
      RECT 9.480 3.660 9.740 4.160 ;
      RECT 11.230 3.660 11.490 4.160 ;
      RECT 12.990 3.660 13.250 4.160 ;
      RECT 14.740 3.660 15.000 4.160 ;
      RECT 16.500 3.660 16.760 4.160 ;
      RECT 18.250 3.660 18.510 4.160 ;
      RECT 20.005 3.660 20.265 4.160 ;
      RECT 21.760 3.660 22.020 4.160 ;
      RECT 23.520 3.660 23.780 4.160 ;
      RECT 25.270 3.660 25.530 4.160 ;
      RECT 27.030 3.660 27.290 4.160 ;
      RECT 0.445 4.340 0.705 4.790 ;
      RECT 2.200 4.340 2.460 4.790 ;
      RECT 3.955 4.340 4.215 4.790 ;
      RECT 5.715 4.340 5.975 4.790 ;
      RECT 7.465 4.340 7.725 4.790 ;
      RECT 9.225 4.340 9.485 4.790 ;
      RECT 10.975 4.340 11.235 4.790 ;
      RECT 12.735 4.340 12.995 4.790 ;
      RECT 14.485 4.340 14.745 4.790 ;
      RECT 16.245 4.340 16.505 4.790 ;
      RECT 17.995 4.340 18.255 4.790 ;
      RECT 19.750 4.340 20.010 4.790 ;
      RECT 21.505 4.340 21.765 4.790 ;
      RECT 23.265 4.340 23.525 4.790 ;
      RECT 25.015 4.340 25.275 4.790 ;
      RECT 26.775 4.340 27.035 4.790 ;
      RECT -0.820 6.555 34.700 6.835 ;
      RECT -0.820 6.835 -0.560 8.325 ;
      RECT 0.215 6.835 0.425 7.415 ;
      RECT 1.970 6.835 2.180 7.415 ;
      RECT 3.725 6.835 3.935 7.415 ;
      RECT 5.485 6.835 5.695 7.415 ;
      RECT 7.235 6.835 7.445 7.415 ;
      RECT 8.995 6.835 9.205 7.415 ;
      RECT 10.745 6.835 10.955 7.415 ;
      RECT 12.505 6.835 12.715 7.415 ;
      RECT 14.255 6.835 14.465 7.415 ;
      RECT 16.015 6.835 16.225 7.415 ;
      RECT 17.765 6.835 17.975 7.415 ;
      RECT 19.520 6.835 19.730 7.415 ;
      RECT 21.275 6.835 21.485 7.415 ;
      RECT 23.035 6.835 23.245 7.415 ;
      RECT 24.785 6.835 24.995 7.415 ;
      RECT 26.545 6.835 26.755 7.415 ;
      RECT 34.440 6.835 34.700 8.325 ;
      RECT 0.700 7.015 0.960 7.515 ;
      RECT 2.455 7.015 2.715 7.515 ;
      RECT 4.210 7.015 4.470 7.515 ;
      RECT 5.970 7.015 6.230 7.515 ;
      RECT 7.720 7.015 7.980 7.515 ;
      RECT 9.480 7.015 9.740 7.515 ;
      RECT 11.230 7.015 11.490 7.515 ;
      RECT 12.990 7.015 13.250 7.515 ;
      RECT 14.740 7.015 15.000 7.515 ;
      RECT 16.500 7.015 16.760 7.515 ;
      RECT 18.250 7.015 18.510 7.515 ;
      RECT 20.005 7.015 20.265 7.515 ;
      RECT 21.760 7.015 22.020 7.515 ;
      RECT 23.520 7.015 23.780 7.515 ;
      RECT 25.270 7.015 25.530 7.515 ;
      RECT 27.030 7.015 27.290 7.515 ;
      RECT 0.445 7.695 0.705 8.145 ;
      RECT 2.200 7.695 2.460 8.145 ;
      RECT 3.955 7.695 4.215 8.145 ;
      RECT 5.715 7.695 5.975 8.145 ;
      RECT 7.465 7.695 7.725 8.145 ;
      RECT 9.225 7.695 9.485 8.145 ;
      RECT 10.975 7.695 11.235 8.145 ;
      RECT 12.735 7.695 12.995 8.145 ;
      RECT 14.485 7.695 14.745 8.145 ;
      RECT 16.245 7.695 16.505 8.145 ;
      RECT 17.995 7.695 18.255 8.145 ;
      RECT 19.750 7.695 20.010 8.145 ;
      RECT 21.505 7.695 21.765 8.145 ;
      RECT 23.265 7.695 23.525 8.145 ;
      RECT 25.015 7.695 25.275 8.145 ;
      RECT 26.775 7.695 27.035 8.145 ;
      RECT -0.820 8.325 34.700 8.605 ;
      RECT -0.820 8.605 -0.560 11.680 ;
      RECT 0.215 8.605 0.425 9.185 ;
      RECT 1.970 8.605 2.180 9.185 ;
      RECT 3.725 8.605 3.935 9.185 ;
      RECT 5.485 8.605 5.695 9.185 ;
      RECT 7.235 8.605 7.445 9.185 ;
      RECT 8.995 8.605 9.205 9.185 ;
      RECT 10.745 8.605 10.955 9.185 ;
      RECT 12.505 8.605 12.715 9.185 ;
      RECT 14.255 8.605 14.465 9.185 ;
      RECT 16.015 8.605 16.225 9.185 ;
      RECT 17.765 8.605 17.975 9.185 ;
      RECT 19.520 8.605 19.730 9.185 ;
      RECT 21.275 8.605 21.485 9.185 ;
      RECT 23.035 8.605 23.245 9.185 ;
      RECT 24.785 8.605 24.995 9.185 ;
      RECT 26.545 8.605 26.755 9.185 ;
      RECT 34.440 8.605 34.700 11.680 ;
      RECT 0.700 8.785 0.960 9.285 ;
      RECT 2.455 8.785 2.715 9.285 ;
      RECT 4.210 8.785 4.470 9.285 ;
      RECT 5.970 8.785 6.230 9.285 ;
      RECT 7.720 8.785 7.980 9.285 ;
      RECT 9.480 8.785 9.740 9.285 ;
      RECT 11.230 8.785 11.490 9.285 ;
      RECT 12.990 8.785 13.250 9.285 ;
      RECT 14.740 8.785 15.000 9.285 ;
      RECT 16.500 8.785 16.760 9.285 ;
      RECT 18.250 8.785 18.510 9.285 ;
      RECT 20.005 8.785 20.265 9.285 ;
      RECT 21.760 8.785 22.020 9.285 ;
      RECT 23.520 8.785 23.780 9.285 ;
      RECT 25.270 8.785 25.530 9.285 ;
      RECT 27.030 8.785 27.290 9.285 ;
      RECT 0.445 9.465 0.705 9.915 ;
      RECT 2.200 9.465 2.460 9.915 ;
      RECT 3.955 9.465 4.215 9.915 ;
      RECT 5.715 9.465 5.975 9.915 ;
      RECT 7.465 9.465 7.725 9.915 ;
      RECT 9.225 9.465 9.485 9.915 ;
      RECT 10.975 9.465 11.235 9.915 ;
      RECT 12.735 9.465 12.995 9.915 ;
      RECT 14.485 9.465 14.745 9.915 ;
      RECT 16.245 9.465 16.505 9.915 ;
      RECT 17.995 9.465 18.255 9.915 ;
      RECT 19.750 9.465 20.010 9.915 ;
      RECT 21.505 9.465 21.765 9.915 ;
      RECT 23.265 9.465 23.525 9.915 ;
      RECT 25.015 9.465 25.275 9.915 ;
      RECT 26.775 9.465 27.035 9.915 ;
      RECT -0.820 11.680 34.700 11.960 ;
      RECT -0.820 11.960 -0.560 13.450 ;
      RECT 0.215 11.960 0.425 12.540 ;
      RECT 1.970 11.960 2.180 12.540 ;
      RECT 3.725 11.960 3.935 12.540 ;
      RECT 5.485 11.960 5.695 12.540 ;
      RECT 7.235 11.960 7.445 12.540 ;
      RECT 8.995 11.960 9.205 12.540 ;
      RECT 10.745 11.960 10.955 12.540 ;
      RECT 12.505 11.960 12.715 12.540 ;
      RECT 14.255 11.960 14.465 12.540 ;
      RECT 16.015 11.960 16.225 12.540 ;
      RECT 17.765 11.960 17.975 12.540 ;
      RECT 19.520 11.960 19.730 12.540 ;
      RECT 21.275 11.960 21.485 12.540 ;
      RECT 23.035 11.960 23.245 12.540 ;
      RECT 24.785 11.960 24.995 12.540 ;
      RECT 26.545 11.960 26.755 12.540 ;
      RECT 34.440 11.960 34.700 13.450 ;
      RECT 0.700 12.140 0.960 12.640 ;
      RECT 2.455 12.140 2.715 12.640 ;
      RECT 4.210 12.140 4.470 12.640 ;
      RECT 5.970 12.140 6.230 12.640 ;
      RECT 7.720 12.140 7.980 12.640 ;
      RECT 9.480 12.140 9.740 12.640 ;
      RECT 11.230 12.140 11.490 12.640 ;
      RECT 12.990 12.140 13.250 12.640 ;
      RECT 14.740 12.140 15.000 12.640 ;
      RECT 16.500 12.140 16.760 12.640 ;
      RECT 18.250 12.140 18.510 12.640 ;
      RECT 20.005 12.140 20.265 12.640 ;
      RECT 21.760 12.140 22.020 12.640 ;
      RECT 23.520 12.140 23.780 12.640 ;
      RECT 25.270 12.140 25.530 12.640 ;
      RECT 27.030 12.140 27.290 12.640 ;
      RECT 0.445 12.820 0.705 13.270 ;
      RECT 2.200 12.820 2.460 13.270 ;
      RECT 3.955 12.820 4.215 13.270 ;
      RECT 5.715 12.820 5.975 13.270 ;
      RECT 7.465 12.820 7.725 13.270 ;
      RECT 9.225 12.820 9.485 13.270 ;
      RECT 10.975 12.820 11.235 13.270 ;
      RECT 12.735 12.820 12.995 13.270 ;
      RECT 14.485 12.820 14.745 13.270 ;
      RECT 16.245 12.820 16.505 13.270 ;
      RECT 17.995 12.820 18.255 13.270 ;
      RECT 19.750 12.820 20.010 13.270 ;
      RECT 21.505 12.820 21.765 13.270 ;
      RECT 23.265 12.820 23.525 13.270 ;
      RECT 25.015 12.820 25.275 13.270 ;
      RECT 26.775 12.820 27.035 13.270 ;
      RECT -0.820 13.450 34.700 13.730 ;
      RECT -0.820 13.730 -0.560 15.220 ;
      RECT 0.215 13.730 0.425 14.310 ;
      RECT 1.970 13.730 2.180 14.310 ;
      RECT 3.725 13.730 3.935 14.310 ;
      RECT 5.485 13.730 5.695 14.310 ;
      RECT 7.235 13.730 7.445 14.310 ;
      RECT 8.995 13.730 9.205 14.310 ;
      RECT 10.745 13.730 10.955 14.310 ;
      RECT 12.505 13.730 12.715 14.310 ;
      RECT 14.255 13.730 14.465 14.310 ;
      RECT 16.015 13.730 16.225 14.310 ;
      RECT 17.765 13.730 17.975 14.310 ;
      RECT 19.520 13.730 19.730 14.310 ;
      RECT 21.275 13.730 21.485 14.310 ;
      RECT 23.035 13.730 23.245 14.310 ;
      RECT 24.785 13.730 24.995 14.310 ;
      RECT 26.545 13.730 26.755 14.310 ;
      RECT 34.440 13.730 34.700 15.220 ;
      RECT 0.700 13.910 0.960 14.410 ;
      RECT 2.455 13.910 2.715 14.410 ;
      RECT 4.210 13.910 4.470 14.410 ;
      RECT 5.970 13.910 6.230 14.410 ;
      RECT 7.720 13.910 7.980 14.410 ;
      RECT 9.480 13.910 9.740 14.410 ;
      RECT 11.230 13.910 11.490 14.410 ;
      RECT 12.990 13.910 13.250 14.410 ;
      RECT 14.740 13.910 15.000 14.410 ;
      RECT 16.500 13.910 16.760 14.410 ;
      RECT 18.250 13.910 18.510 14.410 ;
      RECT 20.005 13.910 20.265 14.410 ;
      RECT 21.760 13.910 22.020 14.410 ;
      RECT 23.520 13.910 23.780 14.410 ;
      RECT 25.270 13.910 25.530 14.410 ;
      RECT 27.030 13.910 27.290 14.410 ;
      RECT 0.445 14.590 0.705 15.040 ;
      RECT 2.200 14.590 2.460 15.040 ;
      RECT 3.955 14.590 4.215 15.040 ;
      RECT 5.715 14.590 5.975 15.040 ;
      RECT 7.465 14.590 7.725 15.040 ;
      RECT 9.225 14.590 9.485 15.040 ;
      RECT 10.975 14.590 11.235 15.040 ;
      RECT 12.735 14.590 12.995 15.040 ;
      RECT 14.485 14.590 14.745 15.040 ;
      RECT 16.245 14.590 16.505 15.040 ;
      RECT 17.995 14.590 18.255 15.040 ;
      RECT 19.750 14.590 20.010 15.040 ;
      RECT 21.505 14.590 21.765 15.040 ;
      RECT 23.265 14.590 23.525 15.040 ;
      RECT 25.015 14.590 25.275 15.040 ;
      RECT 26.775 14.590 27.035 15.040 ;
      RECT -0.820 15.220 34.700 15.500 ;
      RECT -0.820 15.500 -0.560 16.990 ;
      RECT 0.215 15.500 0.425 16.080 ;
      RECT 1.970 15.500 2.180 16.080 ;
      RECT 3.725 15.500 3.935 16.080 ;
      RECT 5.485 15.500 5.695 16.080 ;
      RECT 7.235 15.500 7.445 16.080 ;
      RECT 8.995 15.500 9.205 16.080 ;
      RECT 10.745 15.500 10.955 16.080 ;
      RECT 12.505 15.500 12.715 16.080 ;
      RECT 14.255 15.500 14.465 16.080 ;
      RECT 16.015 15.500 16.225 16.080 ;
      RECT 17.765 15.500 17.975 16.080 ;
      RECT 19.520 15.500 19.730 16.080 ;
      RECT 21.275 15.500 21.485 16.080 ;
      RECT 23.035 15.500 23.245 16.080 ;
      RECT 24.785 15.500 24.995 16.080 ;
      RECT 26.545 15.500 26.755 16.080 ;
      RECT 34.440 15.500 34.700 16.990 ;
      RECT 0.700 15.680 0.960 16.180 ;
      RECT 2.455 15.680 2.715 16.180 ;
      RECT 4.210 15.680 4.470 16.180 ;
      RECT 5.970 15.680 6.230 16.180 ;
      RECT 7.720 15.680 7.980 16.180 ;
      RECT 9.480 15.680 9.740 16.180 ;
      RECT 11.230 15.680 11.490 16.180 ;
      RECT 12.990 15.680 13.250 16.180 ;
      RECT 14.740 15.680 15.000 16.180 ;
      RECT 16.500 15.680 16.760 16.180 ;
      RECT 18.250 15.680 18.510 16.180 ;
      RECT 20.005 15.680 20.265 16.180 ;
      RECT 21.760 15.680 22.020 16.180 ;
      RECT 23.520 15.680 23.780 16.180 ;
      RECT 25.270 15.680 25.530 16.180 ;
      RECT 27.030 15.680 27.290 16.180 ;
      RECT 0.445 16.360 0.705 16.810 ;
      RECT 2.200 16.360 2.460 16.810 ;
      RECT 3.955 16.360 4.215 16.810 ;
      RECT 5.715 16.360 5.975 16.810 ;
      RECT 7.465 16.360 7.725 16.810 ;
      RECT 9.225 16.360 9.485 16.810 ;
      RECT 10.975 16.360 11.235 16.810 ;
      RECT 12.735 16.360 12.995 16.810 ;
      RECT 14.485 16.360 14.745 16.810 ;
      RECT 16.245 16.360 16.505 16.810 ;
      RECT 17.995 16.360 18.255 16.810 ;
      RECT 19.750 16.360 20.010 16.810 ;
      RECT 21.505 16.360 21.765 16.810 ;
      RECT 23.265 16.360 23.525 16.810 ;
      RECT 25.015 16.360 25.275 16.810 ;
      RECT 26.775 16.360 27.035 16.810 ;
      RECT -0.820 16.990 34.700 17.270 ;
      RECT -0.820 17.270 -0.560 19.100 ;
      RECT 0.215 17.270 0.425 17.850 ;
      RECT 1.970 17.270 2.180 17.850 ;
      RECT 3.725 17.270 3.935 17.850 ;
      RECT 5.485 17.270 5.695 17.850 ;
      RECT 7.235 17.270 7.445 17.850 ;
      RECT 8.995 17.270 9.205 17.850 ;
      RECT 10.745 17.270 10.955 17.850 ;
      RECT 12.505 17.270 12.715 17.850 ;
      RECT 14.255 17.270 14.465 17.850 ;
      RECT 16.015 17.270 16.225 17.850 ;
      RECT 17.765 17.270 17.975 17.850 ;
      RECT 19.520 17.270 19.730 17.850 ;
      RECT 21.275 17.270 21.485 17.850 ;
      RECT 23.035 17.270 23.245 17.850 ;
      RECT 24.785 17.270 24.995 17.850 ;
      RECT 26.545 17.270 26.755 17.850 ;
      RECT 34.440 17.270 34.700 19.100 ;
      RECT 0.700 17.450 0.960 17.950 ;
      RECT 2.455 17.450 2.715 17.950 ;
      RECT 4.210 17.450 4.470 17.950 ;
      RECT 5.970 17.450 6.230 17.950 ;
      RECT 7.720 17.450 7.980 17.950 ;
      RECT 9.480 17.450 9.740 17.950 ;
      RECT 11.230 17.450 11.490 17.950 ;
      RECT 12.990 17.450 13.250 17.950 ;
      RECT 14.740 17.450 15.000 17.950 ;
      RECT 16.500 17.450 16.760 17.950 ;
      RECT 18.250 17.450 18.510 17.950 ;
      RECT 20.005 17.450 20.265 17.950 ;
      RECT 21.760 17.450 22.020 17.950 ;
      RECT 23.520 17.450 23.780 17.950 ;
      RECT 25.270 17.450 25.530 17.950 ;
      RECT 27.030 17.450 27.290 17.950 ;
      RECT 0.445 18.130 0.705 18.580 ;
      RECT 2.200 18.130 2.460 18.580 ;
      RECT 3.955 18.130 4.215 18.580 ;
      RECT 5.715 18.130 5.975 18.580 ;
      RECT 7.465 18.130 7.725 18.580 ;
      RECT 9.225 18.130 9.485 18.580 ;
      RECT 10.975 18.130 11.235 18.580 ;
      RECT 12.735 18.130 12.995 18.580 ;
      RECT 14.485 18.130 14.745 18.580 ;
      RECT 16.245 18.130 16.505 18.580 ;
      RECT 17.995 18.130 18.255 18.580 ;
      RECT 19.750 18.130 20.010 18.580 ;
      RECT 21.505 18.130 21.765 18.580 ;
      RECT 23.265 18.130 23.525 18.580 ;
      RECT 25.015 18.130 25.275 18.580 ;
      RECT 26.775 18.130 27.035 18.580 ;
      RECT 17.665 19.080 17.965 19.100 ;
      RECT -0.820 19.100 34.700 19.360 ;
      RECT 17.665 19.360 17.965 23.030 ;
    LAYER Metal2 ;
      RECT 32.940 -0.115 33.660 0.085 ;
      RECT 0.640 0.385 1.020 0.765 ;
      RECT 2.395 0.385 2.775 0.765 ;
      RECT 4.150 0.385 4.530 0.765 ;
      RECT 5.910 0.385 6.290 0.765 ;
      RECT 7.660 0.385 8.040 0.765 ;
      RECT 9.420 0.385 9.800 0.765 ;
      RECT 11.170 0.385 11.550 0.765 ;
      RECT 12.930 0.385 13.310 0.765 ;
      RECT 16.280 0.385 16.660 0.765 ;
      RECT 18.035 0.385 18.415 0.765 ;
      RECT 19.790 0.385 20.170 0.765 ;
      RECT 21.550 0.385 21.930 0.765 ;
      RECT 24.900 0.385 25.280 0.765 ;
      RECT 26.660 0.385 27.040 0.765 ;
      RECT 30.010 0.385 30.390 0.765 ;
      RECT -3.005 1.190 13.010 1.390 ;
      RECT -2.565 1.630 21.630 1.830 ;
      RECT -2.125 2.070 26.740 2.270 ;
      RECT -1.685 2.510 30.090 2.710 ;
      RECT 0.640 3.740 1.020 4.120 ;
      RECT 2.395 3.740 2.775 4.120 ;
      RECT 4.150 3.740 4.530 4.120 ;
      RECT 5.910 3.740 6.290 4.120 ;
      RECT 7.660 3.740 8.040 4.120 ;
      RECT 9.420 3.740 9.800 4.120 ;
      RECT 11.170 3.740 11.550 4.120 ;
      RECT 12.930 3.740 13.310 4.120 ;
      RECT 14.680 3.740 15.060 4.120 ;
      RECT 16.440 3.740 16.820 4.120 ;
      RECT 18.190 3.740 18.570 4.120 ;
      RECT 19.945 3.740 20.325 4.120 ;
      RECT 21.700 3.740 22.080 4.120 ;
      RECT 23.460 3.740 23.840 4.120 ;
      RECT 25.210 3.740 25.590 4.120 ;
      RECT 26.970 3.740 27.350 4.120 ;
      RECT -3.445 4.545 27.050 4.745 ;
      RECT 0.640 7.095 1.020 7.475 ;
      RECT 2.395 7.095 2.775 7.475 ;
      RECT 4.150 7.095 4.530 7.475 ;
      RECT 5.910 7.095 6.290 7.475 ;
      RECT 7.660 7.095 8.040 7.475 ;
      RECT 9.420 7.095 9.800 7.475 ;
      RECT 11.170 7.095 11.550 7.475 ;
      RECT 12.930 7.095 13.310 7.475 ;
      RECT 14.680 7.095 15.060 7.475 ;
      RECT 16.440 7.095 16.820 7.475 ;
      RECT 18.190 7.095 18.570 7.475 ;
      RECT 19.945 7.095 20.325 7.475 ;
      RECT 21.700 7.095 22.080 7.475 ;
      RECT 23.460 7.095 23.840 7.475 ;
      RECT 25.210 7.095 25.590 7.475 ;
      RECT 26.970 7.095 27.350 7.475 ;
      RECT -3.885 7.900 27.050 8.100 ;
      RECT 0.640 8.865 1.020 9.245 ;
      RECT 2.395 8.865 2.775 9.245 ;
      RECT 4.150 8.865 4.530 9.245 ;
      RECT 5.910 8.865 6.290 9.245 ;
      RECT 7.660 8.865 8.040 9.245 ;
      RECT 9.420 8.865 9.800 9.245 ;
      RECT 11.170 8.865 11.550 9.245 ;
      RECT 12.930 8.865 13.310 9.245 ;
      RECT 14.680 8.865 15.060 9.245 ;
      RECT 16.440 8.865 16.820 9.245 ;
      RECT 18.190 8.865 18.570 9.245 ;
      RECT 19.945 8.865 20.325 9.245 ;
      RECT 21.700 8.865 22.080 9.245 ;
      RECT 23.460 8.865 23.840 9.245 ;
      RECT 25.210 8.865 25.590 9.245 ;
      RECT 26.970 8.865 27.350 9.245 ;
      RECT -3.885 9.670 27.050 9.870 ;
      RECT 0.640 12.220 1.020 12.600 ;
      RECT 2.395 12.220 2.775 12.600 ;
      RECT 4.150 12.220 4.530 12.600 ;
      RECT 5.910 12.220 6.290 12.600 ;
      RECT 7.660 12.220 8.040 12.600 ;
      RECT 9.420 12.220 9.800 12.600 ;
      RECT 11.170 12.220 11.550 12.600 ;
      RECT 12.930 12.220 13.310 12.600 ;
      RECT 14.680 12.220 15.060 12.600 ;
      RECT 16.440 12.220 16.820 12.600 ;
      RECT 18.190 12.220 18.570 12.600 ;
      RECT 19.945 12.220 20.325 12.600 ;
      RECT 21.700 12.220 22.080 12.600 ;
      RECT 23.460 12.220 23.840 12.600 ;
      RECT 25.210 12.220 25.590 12.600 ;
      RECT 26.970 12.220 27.350 12.600 ;
      RECT -4.325 13.025 27.050 13.225 ;
      RECT 0.640 13.990 1.020 14.370 ;
      RECT 2.395 13.990 2.775 14.370 ;
      RECT 4.150 13.990 4.530 14.370 ;
      RECT 5.910 13.990 6.290 14.370 ;
      RECT 7.660 13.990 8.040 14.370 ;
      RECT 9.420 13.990 9.800 14.370 ;
      RECT 11.170 13.990 11.550 14.370 ;
      RECT 12.930 13.990 13.310 14.370 ;
      RECT 14.680 13.990 15.060 14.370 ;
      RECT 16.440 13.990 16.820 14.370 ;
      RECT 18.190 13.990 18.570 14.370 ;
      RECT 19.945 13.990 20.325 14.370 ;
      RECT 21.700 13.990 22.080 14.370 ;
      RECT 23.460 13.990 23.840 14.370 ;
      RECT 25.210 13.990 25.590 14.370 ;
      RECT 26.970 13.990 27.350 14.370 ;
      RECT -4.325 14.795 27.050 14.995 ;
      RECT 0.640 15.760 1.020 16.140 ;
      RECT 2.395 15.760 2.775 16.140 ;
      RECT 4.150 15.760 4.530 16.140 ;
      RECT 5.910 15.760 6.290 16.140 ;
      RECT 7.660 15.760 8.040 16.140 ;
      RECT 9.420 15.760 9.800 16.140 ;
      RECT 11.170 15.760 11.550 16.140 ;
      RECT 12.930 15.760 13.310 16.140 ;
      RECT 14.680 15.760 15.060 16.140 ;
      RECT 16.440 15.760 16.820 16.140 ;
      RECT 18.190 15.760 18.570 16.140 ;
      RECT 19.945 15.760 20.325 16.140 ;
      RECT 21.700 15.760 22.080 16.140 ;
      RECT 23.460 15.760 23.840 16.140 ;
      RECT 25.210 15.760 25.590 16.140 ;
      RECT 26.970 15.760 27.350 16.140 ;
      RECT -4.325 16.565 27.050 16.765 ;
      RECT 0.640 17.530 1.020 17.910 ;
      RECT 2.395 17.530 2.775 17.910 ;
      RECT 4.150 17.530 4.530 17.910 ;
      RECT 5.910 17.530 6.290 17.910 ;
      RECT 7.660 17.530 8.040 17.910 ;
      RECT 9.420 17.530 9.800 17.910 ;
      RECT 11.170 17.530 11.550 17.910 ;
      RECT 12.930 17.530 13.310 17.910 ;
      RECT 14.680 17.530 15.060 17.910 ;
      RECT 16.440 17.530 16.820 17.910 ;
      RECT 18.190 17.530 18.570 17.910 ;
      RECT 19.945 17.530 20.325 17.910 ;
      RECT 21.700 17.530 22.080 17.910 ;
      RECT 23.460 17.530 23.840 17.910 ;
      RECT 25.210 17.530 25.590 17.910 ;
      RECT 26.970 17.530 27.350 17.910 ;
      RECT -4.325 18.335 27.050 18.535 ;
      RECT 17.625 22.695 18.005 23.075 ;
    LAYER Metal3 ;
      RECT 32.940 -0.115 33.660 0.085 ;
      RECT 0.640 0.385 1.020 0.765 ;
      RECT 2.395 0.385 2.775 0.765 ;
      RECT 4.150 0.385 4.530 0.765 ;
      RECT 5.910 0.385 6.290 0.765 ;
      RECT 7.660 0.385 8.040 0.765 ;
      RECT 9.420 0.385 9.800 0.765 ;
      RECT 11.170 0.385 11.550 0.765 ;
      RECT 12.930 0.385 13.310 0.765 ;
      RECT 16.280 0.385 16.660 0.765 ;
      RECT 18.035 0.385 18.415 0.765 ;
      RECT 19.790 0.385 20.170 0.765 ;
      RECT 21.550 0.385 21.930 0.765 ;
      RECT 24.900 0.385 25.280 0.765 ;
      RECT 26.660 0.385 27.040 0.765 ;
      RECT 30.010 0.385 30.390 0.765 ;
      RECT 0.640 3.740 1.020 4.120 ;
      RECT 2.395 3.740 2.775 4.120 ;
      RECT 4.150 3.740 4.530 4.120 ;
      RECT 5.910 3.740 6.290 4.120 ;
      RECT 7.660 3.740 8.040 4.120 ;
      RECT 9.420 3.740 9.800 4.120 ;
      RECT 11.170 3.740 11.550 4.120 ;
      RECT 12.930 3.740 13.310 4.120 ;
      RECT 14.680 3.740 15.060 4.120 ;
      RECT 16.440 3.740 16.820 4.120 ;
      RECT 18.190 3.740 18.570 4.120 ;
      RECT 19.945 3.740 20.325 4.120 ;
      RECT 21.700 3.740 22.080 4.120 ;
      RECT 23.460 3.740 23.840 4.120 ;
      RECT 25.210 3.740 25.590 4.120 ;
      RECT 26.970 3.740 27.350 4.120 ;
      RECT 0.640 7.095 1.020 7.475 ;
      RECT 2.395 7.095 2.775 7.475 ;
      RECT 4.150 7.095 4.530 7.475 ;
      RECT 5.910 7.095 6.290 7.475 ;
      RECT 7.660 7.095 8.040 7.475 ;
      RECT 9.420 7.095 9.800 7.475 ;
      RECT 11.170 7.095 11.550 7.475 ;
      RECT 12.930 7.095 13.310 7.475 ;
      RECT 14.680 7.095 15.060 7.475 ;
      RECT 16.440 7.095 16.820 7.475 ;
      RECT 18.190 7.095 18.570 7.475 ;
      RECT 19.945 7.095 20.325 7.475 ;
      RECT 21.700 7.095 22.080 7.475 ;
      RECT 23.460 7.095 23.840 7.475 ;
      RECT 25.210 7.095 25.590 7.475 ;
      RECT 26.970 7.095 27.350 7.475 ;
      RECT 0.640 8.865 1.020 9.245 ;
      RECT 2.395 8.865 2.775 9.245 ;
      RECT 4.150 8.865 4.530 9.245 ;
      RECT 5.910 8.865 6.290 9.245 ;
      RECT 7.660 8.865 8.040 9.245 ;
      RECT 9.420 8.865 9.800 9.245 ;
      RECT 11.170 8.865 11.550 9.245 ;
      RECT 12.930 8.865 13.310 9.245 ;
      RECT 14.680 8.865 15.060 9.245 ;
      RECT 16.440 8.865 16.820 9.245 ;
      RECT 18.190 8.865 18.570 9.245 ;
      RECT 19.945 8.865 20.325 9.245 ;
      RECT 21.700 8.865 22.080 9.245 ;
      RECT 23.460 8.865 23.840 9.245 ;
      RECT 25.210 8.865 25.590 9.245 ;
      RECT 26.970 8.865 27.350 9.245 ;
      RECT 0.640 12.220 1.020 12.600 ;
      RECT 2.395 12.220 2.775 12.600 ;
      RECT 4.150 12.220 4.530 12.600 ;
      RECT 5.910 12.220 6.290 12.600 ;
      RECT 7.660 12.220 8.040 12.600 ;
      RECT 9.420 12.220 9.800 12.600 ;
      RECT 11.170 12.220 11.550 12.600 ;
      RECT 12.930 12.220 13.310 12.600 ;
      RECT 14.680 12.220 15.060 12.600 ;
      RECT 16.440 12.220 16.820 12.600 ;
      RECT 18.190 12.220 18.570 12.600 ;
      RECT 19.945 12.220 20.325 12.600 ;
      RECT 21.700 12.220 22.080 12.600 ;
      RECT 23.460 12.220 23.840 12.600 ;
      RECT 25.210 12.220 25.590 12.600 ;
      RECT 26.970 12.220 27.350 12.600 ;
      RECT 0.640 13.990 1.020 14.370 ;
      RECT 2.395 13.990 2.775 14.370 ;
      RECT 4.150 13.990 4.530 14.370 ;
      RECT 5.910 13.990 6.290 14.370 ;
      RECT 7.660 13.990 8.040 14.370 ;
      RECT 9.420 13.990 9.800 14.370 ;
      RECT 11.170 13.990 11.550 14.370 ;
      RECT 12.930 13.990 13.310 14.370 ;
      RECT 14.680 13.990 15.060 14.370 ;
      RECT 16.440 13.990 16.820 14.370 ;
      RECT 18.190 13.990 18.570 14.370 ;
      RECT 19.945 13.990 20.325 14.370 ;
      RECT 21.700 13.990 22.080 14.370 ;
      RECT 23.460 13.990 23.840 14.370 ;
      RECT 25.210 13.990 25.590 14.370 ;
      RECT 26.970 13.990 27.350 14.370 ;
      RECT 0.640 15.760 1.020 16.140 ;
      RECT 2.395 15.760 2.775 16.140 ;
      RECT 4.150 15.760 4.530 16.140 ;
      RECT 5.910 15.760 6.290 16.140 ;
      RECT 7.660 15.760 8.040 16.140 ;
      RECT 9.420 15.760 9.800 16.140 ;
      RECT 11.170 15.760 11.550 16.140 ;
      RECT 12.930 15.760 13.310 16.140 ;
      RECT 14.680 15.760 15.060 16.140 ;
      RECT 16.440 15.760 16.820 16.140 ;
      RECT 18.190 15.760 18.570 16.140 ;
      RECT 19.945 15.760 20.325 16.140 ;
      RECT 21.700 15.760 22.080 16.140 ;
      RECT 23.460 15.760 23.840 16.140 ;
      RECT 25.210 15.760 25.590 16.140 ;
      RECT 26.970 15.760 27.350 16.140 ;
      RECT 0.640 17.530 1.020 17.910 ;
      RECT 2.395 17.530 2.775 17.910 ;
      RECT 4.150 17.530 4.530 17.910 ;
      RECT 5.910 17.530 6.290 17.910 ;
      RECT 7.660 17.530 8.040 17.910 ;
      RECT 9.420 17.530 9.800 17.910 ;
      RECT 11.170 17.530 11.550 17.910 ;
      RECT 12.930 17.530 13.310 17.910 ;
      RECT 14.680 17.530 15.060 17.910 ;
      RECT 16.440 17.530 16.820 17.910 ;
      RECT 18.190 17.530 18.570 17.910 ;
      RECT 19.945 17.530 20.325 17.910 ;
      RECT 21.700 17.530 22.080 17.910 ;
      RECT 23.460 17.530 23.840 17.910 ;
      RECT 25.210 17.530 25.590 17.910 ;
      RECT 26.970 17.530 27.350 17.910 ;
      RECT 17.625 22.695 18.005 23.075 ;
    LAYER Metal4 ;
      RECT 32.940 -0.115 33.660 0.085 ;
      RECT 0.640 0.385 1.020 0.765 ;
      RECT 2.395 0.385 2.775 0.765 ;
      RECT 4.150 0.385 4.530 0.765 ;
      RECT 5.910 0.385 6.290 0.765 ;
      RECT 7.660 0.385 8.040 0.765 ;
      RECT 9.420 0.385 9.800 0.765 ;
      RECT 11.170 0.385 11.550 0.765 ;
      RECT 12.930 0.385 13.310 0.765 ;
      RECT 16.280 0.385 16.660 0.765 ;
      RECT 18.035 0.385 18.415 0.765 ;
      RECT 19.790 0.385 20.170 0.765 ;
      RECT 21.550 0.385 21.930 0.765 ;
      RECT 24.900 0.385 25.280 0.765 ;
      RECT 26.660 0.385 27.040 0.765 ;
      RECT 30.010 0.385 30.390 0.765 ;
      RECT 0.640 3.740 1.020 4.120 ;
      RECT 2.395 3.740 2.775 4.120 ;
      RECT 4.150 3.740 4.530 4.120 ;
      RECT 5.910 3.740 6.290 4.120 ;
      RECT 7.660 3.740 8.040 4.120 ;
      RECT 9.420 3.740 9.800 4.120 ;
      RECT 11.170 3.740 11.550 4.120 ;
      RECT 12.930 3.740 13.310 4.120 ;
      RECT 14.680 3.740 15.060 4.120 ;
      RECT 16.440 3.740 16.820 4.120 ;
      RECT 18.190 3.740 18.570 4.120 ;
      RECT 19.945 3.740 20.325 4.120 ;
      RECT 21.700 3.740 22.080 4.120 ;
      RECT 23.460 3.740 23.840 4.120 ;
      RECT 25.210 3.740 25.590 4.120 ;
      RECT 26.970 3.740 27.350 4.120 ;
      RECT 0.640 7.095 1.020 7.475 ;
      RECT 2.395 7.095 2.775 7.475 ;
      RECT 4.150 7.095 4.530 7.475 ;
      RECT 5.910 7.095 6.290 7.475 ;
      RECT 7.660 7.095 8.040 7.475 ;
      RECT 9.420 7.095 9.800 7.475 ;
      RECT 11.170 7.095 11.550 7.475 ;
      RECT 12.930 7.095 13.310 7.475 ;
      RECT 14.680 7.095 15.060 7.475 ;
      RECT 16.440 7.095 16.820 7.475 ;
      RECT 18.190 7.095 18.570 7.475 ;
      RECT 19.945 7.095 20.325 7.475 ;
      RECT 21.700 7.095 22.080 7.475 ;
      RECT 23.460 7.095 23.840 7.475 ;
      RECT 25.210 7.095 25.590 7.475 ;
      RECT 26.970 7.095 27.350 7.475 ;
      RECT 0.640 8.865 1.020 9.245 ;
      RECT 2.395 8.865 2.775 9.245 ;
      RECT 4.150 8.865 4.530 9.245 ;
      RECT 5.910 8.865 6.290 9.245 ;
      RECT 7.660 8.865 8.040 9.245 ;
      RECT 9.420 8.865 9.800 9.245 ;
      RECT 11.170 8.865 11.550 9.245 ;
      RECT 12.930 8.865 13.310 9.245 ;
      RECT 14.680 8.865 15.060 9.245 ;
      RECT 16.440 8.865 16.820 9.245 ;
      RECT 18.190 8.865 18.570 9.245 ;
      RECT 19.945 8.865 20.325 9.245 ;
      RECT 21.700 8.865 22.080 9.245 ;
      RECT 23.460 8.865 23.840 9.245 ;
      RECT 25.210 8.865 25.590 9.245 ;
      RECT 26.970 8.865 27.350 9.245 ;
      RECT 0.640 12.220 1.020 12.600 ;
      RECT 2.395 12.220 2.775 12.600 ;
      RECT 4.150 12.220 4.530 12.600 ;
      RECT 5.910 12.220 6.290 12.600 ;
      RECT 7.660 12.220 8.040 12.600 ;
      RECT 9.420 12.220 9.800 12.600 ;
      RECT 11.170 12.220 11.550 12.600 ;
      RECT 12.930 12.220 13.310 12.600 ;
      RECT 14.680 12.220 15.060 12.600 ;
      RECT 16.440 12.220 16.820 12.600 ;
      RECT 18.190 12.220 18.570 12.600 ;
      RECT 19.945 12.220 20.325 12.600 ;
      RECT 21.700 12.220 22.080 12.600 ;
      RECT 23.460 12.220 23.840 12.600 ;
      RECT 25.210 12.220 25.590 12.600 ;
      RECT 26.970 12.220 27.350 12.600 ;
      RECT 0.640 13.990 1.020 14.370 ;
      RECT 2.395 13.990 2.775 14.370 ;
      RECT 4.150 13.990 4.530 14.370 ;
      RECT 5.910 13.990 6.290 14.370 ;
      RECT 7.660 13.990 8.040 14.370 ;
      RECT 9.420 13.990 9.800 14.370 ;
      RECT 11.170 13.990 11.550 14.370 ;
      RECT 12.930 13.990 13.310 14.370 ;
      RECT 14.680 13.990 15.060 14.370 ;
      RECT 16.440 13.990 16.820 14.370 ;
      RECT 18.190 13.990 18.570 14.370 ;
      RECT 19.945 13.990 20.325 14.370 ;
      RECT 21.700 13.990 22.080 14.370 ;
      RECT 23.460 13.990 23.840 14.370 ;
      RECT 25.210 13.990 25.590 14.370 ;
      RECT 26.970 13.990 27.350 14.370 ;
      RECT 0.640 15.760 1.020 16.140 ;
      RECT 2.395 15.760 2.775 16.140 ;
      RECT 4.150 15.760 4.530 16.140 ;
      RECT 5.910 15.760 6.290 16.140 ;
      RECT 7.660 15.760 8.040 16.140 ;
      RECT 9.420 15.760 9.800 16.140 ;
      RECT 11.170 15.760 11.550 16.140 ;
      RECT 12.930 15.760 13.310 16.140 ;
      RECT 14.680 15.760 15.060 16.140 ;
      RECT 16.440 15.760 16.820 16.140 ;
      RECT 18.190 15.760 18.570 16.140 ;
      RECT 19.945 15.760 20.325 16.140 ;
      RECT 21.700 15.760 22.080 16.140 ;
      RECT 23.460 15.760 23.840 16.140 ;
      RECT 25.210 15.760 25.590 16.140 ;
      RECT 26.970 15.760 27.350 16.140 ;
      RECT 0.640 17.530 1.020 17.910 ;
      RECT 2.395 17.530 2.775 17.910 ;
      RECT 4.150 17.530 4.530 17.910 ;
      RECT 5.910 17.530 6.290 17.910 ;
      RECT 7.660 17.530 8.040 17.910 ;
      RECT 9.420 17.530 9.800 17.910 ;
      RECT 11.170 17.530 11.550 17.910 ;
      RECT 12.930 17.530 13.310 17.910 ;
      RECT 14.680 17.530 15.060 17.910 ;
      RECT 16.440 17.530 16.820 17.910 ;
      RECT 18.190 17.530 18.570 17.910 ;
      RECT 19.945 17.530 20.325 17.910 ;
      RECT 21.700 17.530 22.080 17.910 ;
      RECT 23.460 17.530 23.840 17.910 ;
      RECT 25.210 17.530 25.590 17.910 ;
      RECT 26.970 17.530 27.350 17.910 ;
      RECT 17.625 22.695 18.005 23.075 ;
    LAYER Metal5 ;
      RECT -4.595 -4.895 38.475 -2.560 ;
      RECT -4.895 -2.560 38.775 -2.240 ;
      RECT -4.895 -2.240 -2.240 20.540 ;
      RECT 36.120 -2.240 38.775 20.540 ;
      RECT -0.600 -0.600 14.040 1.755 ;
      RECT 15.040 -0.600 22.660 1.755 ;
      RECT 23.660 -0.600 27.770 1.755 ;
      RECT 28.770 -0.600 31.125 1.755 ;
      RECT 32.125 -0.600 34.480 1.755 ;
      RECT -0.600 2.755 28.080 5.110 ;
      RECT -0.600 6.110 28.080 10.235 ;
      RECT -0.600 11.235 28.080 18.900 ;
      RECT -4.895 20.540 38.775 20.855 ;
      RECT -4.595 20.855 38.475 23.195 ;
    LAYER TopMetal1 ;
      RECT -5.315 -5.315 39.195 -1.740 ;
      RECT -5.315 -1.740 -1.740 20.040 ;
      RECT 35.620 -1.740 39.195 20.040 ;
      RECT -5.315 20.040 39.195 23.615 ;
  END
END capbank_b7_u1p155_f1_s0p5_c0

END LIBRARY
