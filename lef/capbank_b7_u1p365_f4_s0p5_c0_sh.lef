VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b7_u1p365_f4_s0p5_c0_sh
  CLASS BLOCK ;
  ORIGIN 6.465 11.285 ;
  FOREIGN capbank_b7_u1p365_f4_s0p5_c0_sh 6.465 11.285 ;
  SIZE 46.745 BY 29.135 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -1.040 -1.040 34.855 12.425 ;
    END
  END TOP
  PIN SW0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.530 2.345 -1.330 3.085 ;
    END
  END SW0
  PIN SW1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.970 2.785 -1.770 3.525 ;
    END
  END SW1
  PIN SW2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.410 1.905 -2.210 2.645 ;
    END
  END SW2
  PIN SW3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.850 1.465 -2.650 2.205 ;
    END
  END SW3
  PIN SW4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.290 1.025 -3.090 1.765 ;
    END
  END SW4
  PIN SW5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.730 4.555 -3.530 5.295 ;
    END
  END SW5
  PIN SW6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -4.170 8.025 -3.970 11.560 ;
    END
  END SW6
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.710 -0.830 -0.450 -0.570 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.450 -0.830 34.530 -0.570 ;
      RECT -0.710 -0.570 -0.450 -0.050 ;
      RECT 34.270 -0.570 34.530 -0.050 ;
      RECT -0.710 -0.050 34.530 0.230 ;
      RECT -0.710 0.230 -0.450 3.480 ;
      RECT 0.320 0.230 0.530 0.810 ;
      RECT 3.565 0.230 3.775 0.810 ;
      RECT 6.815 0.230 7.025 0.810 ;
      RECT 10.055 0.230 10.265 0.810 ;
      RECT 13.305 0.230 13.515 0.810 ;
      RECT 16.545 0.230 16.755 0.810 ;
      RECT 19.790 0.230 20.000 0.810 ;
      RECT 26.285 0.230 26.495 0.810 ;
      RECT 29.525 0.230 29.735 0.810 ;
      RECT 32.775 0.230 32.985 0.810 ;
      RECT 34.270 0.230 34.530 3.480 ;
      RECT 0.805 0.410 1.065 0.910 ;
      RECT 4.050 0.410 4.310 0.910 ;
      RECT 7.300 0.410 7.560 0.910 ;
      RECT 10.540 0.410 10.800 0.910 ;
      RECT 13.790 0.410 14.050 0.910 ;
      RECT 17.030 0.410 17.290 0.910 ;
      RECT 20.275 0.410 20.535 0.910 ;
      RECT 26.770 0.410 27.030 0.910 ;
      RECT 30.010 0.410 30.270 0.910 ;
      RECT 33.260 0.410 33.520 0.910 ;
      RECT 0.550 1.090 0.810 1.540 ;
      RECT 3.795 1.090 4.055 1.540 ;
      RECT 7.045 1.090 7.305 1.540 ;
      RECT 10.285 1.090 10.545 1.540 ;
      RECT 13.535 1.090 13.795 1.980 ;
      RECT 16.775 1.090 17.035 1.980 ;
      RECT 20.020 1.090 20.280 2.420 ;
      RECT 26.515 1.090 26.775 2.860 ;
      RECT 29.755 1.090 30.015 3.300 ;
      RECT 33.005 1.090 33.265 3.300 ;
      RECT -0.710 3.480 34.530 3.760 ;
      RECT -0.710 3.760 -0.450 6.725 ;
      RECT 0.320 3.760 0.530 4.340 ;
      RECT 3.565 3.760 3.775 4.340 ;
      RECT 6.815 3.760 7.025 4.340 ;
      RECT 10.055 3.760 10.265 4.340 ;
      RECT 13.305 3.760 13.515 4.340 ;
      RECT 16.545 3.760 16.755 4.340 ;
      RECT 19.790 3.760 20.000 4.340 ;
      RECT 23.035 3.760 23.245 4.340 ;
      RECT 34.270 3.760 34.530 6.725 ;
      RECT 0.805 3.940 1.065 4.440 ;
      RECT 4.050 3.940 4.310 4.440 ;
      RECT 7.300 3.940 7.560 4.440 ;
      RECT 10.540 3.940 10.800 4.440 ;
      RECT 13.790 3.940 14.050 4.440 ;
      RECT 17.030 3.940 17.290 4.440 ;
      RECT 20.275 3.940 20.535 4.440 ;
      RECT 23.520 3.940 23.780 4.440 ;
      RECT 0.550 4.620 0.810 5.070 ;
      RECT 3.795 4.620 4.055 5.070 ;
      RECT 7.045 4.620 7.305 5.070 ;
      RECT 10.285 4.620 10.545 5.070 ;
      RECT 13.535 4.620 13.795 5.070 ;
      RECT 16.775 4.620 17.035 5.070 ;
      RECT 20.020 4.620 20.280 5.070 ;
      RECT 23.265 4.620 23.525 5.070 ;
      RECT -0.710 6.725 34.530 7.005 ;
      RECT -0.710 7.005 -0.450 9.970 ;
      RECT 0.320 7.005 0.530 7.585 ;
      RECT 3.565 7.005 3.775 7.585 ;
      RECT 6.815 7.005 7.025 7.585 ;
      RECT 10.055 7.005 10.265 7.585 ;
      RECT 13.305 7.005 13.515 7.585 ;
      RECT 16.545 7.005 16.755 7.585 ;
      RECT 19.790 7.005 20.000 7.585 ;
      RECT 23.035 7.005 23.245 7.585 ;
      RECT 34.270 7.005 34.530 9.970 ;
      RECT 0.805 7.185 1.065 7.685 ;
      RECT 4.050 7.185 4.310 7.685 ;
      RECT 7.300 7.185 7.560 7.685 ;
      RECT 10.540 7.185 10.800 7.685 ;
      RECT 13.790 7.185 14.050 7.685 ;
      RECT 17.030 7.185 17.290 7.685 ;
      RECT 20.275 7.185 20.535 7.685 ;
      RECT 23.520 7.185 23.780 7.685 ;
      RECT 0.550 7.865 0.810 8.315 ;
      RECT 3.795 7.865 4.055 8.315 ;
      RECT 7.045 7.865 7.305 8.315 ;
      RECT 10.285 7.865 10.545 8.315 ;
      RECT 13.535 7.865 13.795 8.315 ;
      RECT 16.775 7.865 17.035 8.315 ;
      RECT 20.020 7.865 20.280 8.315 ;
      RECT 23.265 7.865 23.525 8.315 ;
      RECT -0.710 9.970 34.530 10.250 ;
      RECT -0.710 10.250 -0.450 12.080 ;
      RECT 0.320 10.250 0.530 10.830 ;
      RECT 3.565 10.250 3.775 10.830 ;
      RECT 6.815 10.250 7.025 10.830 ;
      RECT 10.055 10.250 10.265 10.830 ;
      RECT 13.305 10.250 13.515 10.830 ;
      RECT 16.545 10.250 16.755 10.830 ;
      RECT 19.790 10.250 20.000 10.830 ;
      RECT 23.035 10.250 23.245 10.830 ;
      RECT 34.270 10.250 34.530 12.080 ;
      RECT 0.805 10.430 1.065 10.930 ;
      RECT 4.050 10.430 4.310 10.930 ;
      RECT 7.300 10.430 7.560 10.930 ;
      RECT 10.540 10.430 10.800 10.930 ;
      RECT 13.790 10.430 14.050 10.930 ;
      RECT 17.030 10.430 17.290 10.930 ;
      RECT 20.275 10.430 20.535 10.930 ;
      RECT 23.520 10.430 23.780 10.930 ;
      RECT 0.550 11.110 0.810 11.560 ;
      RECT 3.795 11.110 4.055 11.560 ;
      RECT 7.045 11.110 7.305 11.560 ;
      RECT 10.285 11.110 10.545 11.560 ;
      RECT 13.535 11.110 13.795 11.560 ;
      RECT 16.775 11.110 17.035 11.560 ;
      RECT 20.020 11.110 20.280 11.560 ;
      RECT 23.265 11.110 23.525 11.560 ;
      RECT 17.735 12.060 18.035 12.080 ;
      RECT -0.710 12.080 34.530 12.340 ;
      RECT 17.735 12.340 18.035 17.265 ;
    LAYER Metal2 ;
      RECT 1.945 -0.010 2.665 0.190 ;
      RECT 21.415 -0.010 22.135 0.190 ;
      RECT 23.040 -0.010 23.760 0.190 ;
      RECT 0.745 0.490 1.125 0.870 ;
      RECT 3.990 0.490 4.370 0.870 ;
      RECT 7.240 0.490 7.620 0.870 ;
      RECT 10.480 0.490 10.860 0.870 ;
      RECT 13.730 0.490 14.110 0.870 ;
      RECT 16.970 0.490 17.350 0.870 ;
      RECT 20.215 0.490 20.595 0.870 ;
      RECT 26.710 0.490 27.090 0.870 ;
      RECT 29.950 0.490 30.330 0.870 ;
      RECT 33.200 0.490 33.580 0.870 ;
      RECT -3.335 1.295 10.560 1.495 ;
      RECT -2.895 1.735 17.050 1.935 ;
      RECT -2.455 2.175 20.295 2.375 ;
      RECT -1.575 2.615 26.790 2.815 ;
      RECT -2.015 3.055 33.280 3.255 ;
      RECT 1.945 3.520 2.665 3.720 ;
      RECT 21.415 3.520 22.135 3.720 ;
      RECT 0.745 4.020 1.125 4.400 ;
      RECT 3.990 4.020 4.370 4.400 ;
      RECT 7.240 4.020 7.620 4.400 ;
      RECT 10.480 4.020 10.860 4.400 ;
      RECT 13.730 4.020 14.110 4.400 ;
      RECT 16.970 4.020 17.350 4.400 ;
      RECT 20.215 4.020 20.595 4.400 ;
      RECT 23.460 4.020 23.840 4.400 ;
      RECT -3.775 4.825 23.540 5.025 ;
      RECT 1.945 6.765 2.665 6.965 ;
      RECT 21.415 6.765 22.135 6.965 ;
      RECT 0.745 7.265 1.125 7.645 ;
      RECT 3.990 7.265 4.370 7.645 ;
      RECT 7.240 7.265 7.620 7.645 ;
      RECT 10.480 7.265 10.860 7.645 ;
      RECT 13.730 7.265 14.110 7.645 ;
      RECT 16.970 7.265 17.350 7.645 ;
      RECT 20.215 7.265 20.595 7.645 ;
      RECT 23.460 7.265 23.840 7.645 ;
      RECT -4.215 8.070 23.540 8.270 ;
      RECT 1.945 10.010 2.665 10.210 ;
      RECT 21.415 10.010 22.135 10.210 ;
      RECT 0.745 10.510 1.125 10.890 ;
      RECT 3.990 10.510 4.370 10.890 ;
      RECT 7.240 10.510 7.620 10.890 ;
      RECT 10.480 10.510 10.860 10.890 ;
      RECT 13.730 10.510 14.110 10.890 ;
      RECT 16.970 10.510 17.350 10.890 ;
      RECT 20.215 10.510 20.595 10.890 ;
      RECT 23.460 10.510 23.840 10.890 ;
      RECT -4.215 11.315 23.540 11.515 ;
      RECT 17.695 16.930 18.075 17.310 ;
    LAYER Metal3 ;
      RECT 1.945 -0.010 2.665 0.190 ;
      RECT 21.415 -0.010 22.135 0.190 ;
      RECT 23.040 -0.010 23.760 0.190 ;
      RECT 0.745 0.490 1.125 0.870 ;
      RECT 3.990 0.490 4.370 0.870 ;
      RECT 7.240 0.490 7.620 0.870 ;
      RECT 10.480 0.490 10.860 0.870 ;
      RECT 13.730 0.490 14.110 0.870 ;
      RECT 16.970 0.490 17.350 0.870 ;
      RECT 20.215 0.490 20.595 0.870 ;
      RECT 26.710 0.490 27.090 0.870 ;
      RECT 29.950 0.490 30.330 0.870 ;
      RECT 33.200 0.490 33.580 0.870 ;
      RECT 1.945 3.520 2.665 3.720 ;
      RECT 21.415 3.520 22.135 3.720 ;
      RECT 0.745 4.020 1.125 4.400 ;
      RECT 3.990 4.020 4.370 4.400 ;
      RECT 7.240 4.020 7.620 4.400 ;
      RECT 10.480 4.020 10.860 4.400 ;
      RECT 13.730 4.020 14.110 4.400 ;
      RECT 16.970 4.020 17.350 4.400 ;
      RECT 20.215 4.020 20.595 4.400 ;
      RECT 23.460 4.020 23.840 4.400 ;
      RECT 1.945 6.765 2.665 6.965 ;
      RECT 21.415 6.765 22.135 6.965 ;
      RECT 0.745 7.265 1.125 7.645 ;
      RECT 3.990 7.265 4.370 7.645 ;
      RECT 7.240 7.265 7.620 7.645 ;
      RECT 10.480 7.265 10.860 7.645 ;
      RECT 13.730 7.265 14.110 7.645 ;
      RECT 16.970 7.265 17.350 7.645 ;
      RECT 20.215 7.265 20.595 7.645 ;
      RECT 23.460 7.265 23.840 7.645 ;
      RECT 1.945 10.010 2.665 10.210 ;
      RECT 21.415 10.010 22.135 10.210 ;
      RECT 0.745 10.510 1.125 10.890 ;
      RECT 3.990 10.510 4.370 10.890 ;
      RECT 7.240 10.510 7.620 10.890 ;
      RECT 10.480 10.510 10.860 10.890 ;
      RECT 13.730 10.510 14.110 10.890 ;
      RECT 16.970 10.510 17.350 10.890 ;
      RECT 20.215 10.510 20.595 10.890 ;
      RECT 23.460 10.510 23.840 10.890 ;
      RECT 17.695 16.930 18.075 17.310 ;
    LAYER Metal4 ;
      RECT 1.945 -0.010 2.665 0.190 ;
      RECT 21.415 -0.010 22.135 0.190 ;
      RECT 23.040 -0.010 23.760 0.190 ;
      RECT 0.745 0.490 1.125 0.870 ;
      RECT 3.990 0.490 4.370 0.870 ;
      RECT 7.240 0.490 7.620 0.870 ;
      RECT 10.480 0.490 10.860 0.870 ;
      RECT 13.730 0.490 14.110 0.870 ;
      RECT 16.970 0.490 17.350 0.870 ;
      RECT 20.215 0.490 20.595 0.870 ;
      RECT 26.710 0.490 27.090 0.870 ;
      RECT 29.950 0.490 30.330 0.870 ;
      RECT 33.200 0.490 33.580 0.870 ;
      RECT 1.945 3.520 2.665 3.720 ;
      RECT 21.415 3.520 22.135 3.720 ;
      RECT 0.745 4.020 1.125 4.400 ;
      RECT 3.990 4.020 4.370 4.400 ;
      RECT 7.240 4.020 7.620 4.400 ;
      RECT 10.480 4.020 10.860 4.400 ;
      RECT 13.730 4.020 14.110 4.400 ;
      RECT 16.970 4.020 17.350 4.400 ;
      RECT 20.215 4.020 20.595 4.400 ;
      RECT 23.460 4.020 23.840 4.400 ;
      RECT 1.945 6.765 2.665 6.965 ;
      RECT 21.415 6.765 22.135 6.965 ;
      RECT 0.745 7.265 1.125 7.645 ;
      RECT 3.990 7.265 4.370 7.645 ;
      RECT 7.240 7.265 7.620 7.645 ;
      RECT 10.480 7.265 10.860 7.645 ;
      RECT 13.730 7.265 14.110 7.645 ;
      RECT 16.970 7.265 17.350 7.645 ;
      RECT 20.215 7.265 20.595 7.645 ;
      RECT 23.460 7.265 23.840 7.645 ;
      RECT 1.945 10.010 2.665 10.210 ;
      RECT 21.415 10.010 22.135 10.210 ;
      RECT 0.745 10.510 1.125 10.890 ;
      RECT 3.990 10.510 4.370 10.890 ;
      RECT 7.240 10.510 7.620 10.890 ;
      RECT 10.480 10.510 10.860 10.890 ;
      RECT 13.730 10.510 14.110 10.890 ;
      RECT 16.970 10.510 17.350 10.890 ;
      RECT 20.215 10.510 20.595 10.890 ;
      RECT 23.460 10.510 23.840 10.890 ;
      RECT 17.695 16.930 18.075 17.310 ;
    LAYER Metal5 ;
      RECT 24.920 -11.285 34.855 -11.085 ;
      RECT 24.920 -11.085 25.120 -1.040 ;
      RECT 28.165 -11.085 28.365 2.205 ;
      RECT 31.410 -11.085 31.610 2.205 ;
      RECT 34.655 -11.085 34.855 2.205 ;
      RECT 25.360 -10.845 27.925 1.965 ;
      RECT 28.605 -10.845 31.170 1.965 ;
      RECT 31.850 -10.845 34.415 1.965 ;
      RECT -5.745 -6.045 -3.180 17.430 ;
      RECT -3.180 -6.045 23.100 -3.180 ;
      RECT 36.995 -6.045 39.560 17.430 ;
      RECT -6.045 -3.450 -5.745 14.835 ;
      RECT 39.560 -3.450 39.860 14.835 ;
      RECT -1.040 -1.040 25.120 -0.840 ;
      RECT -1.040 -0.840 -0.840 2.205 ;
      RECT 2.205 -0.840 2.405 2.205 ;
      RECT 5.450 -0.840 5.650 2.205 ;
      RECT 8.695 -0.840 8.895 2.205 ;
      RECT 11.940 -0.840 12.140 2.205 ;
      RECT 15.185 -0.840 15.385 2.205 ;
      RECT 18.430 -0.840 18.630 2.205 ;
      RECT 21.675 -0.840 25.120 2.205 ;
      RECT -0.600 -0.600 1.965 1.965 ;
      RECT 2.645 -0.600 5.210 1.965 ;
      RECT 5.890 -0.600 8.455 1.965 ;
      RECT 9.135 -0.600 11.700 1.965 ;
      RECT 12.380 -0.600 14.945 1.965 ;
      RECT 15.625 -0.600 18.190 1.965 ;
      RECT 18.870 -0.600 21.435 1.965 ;
      RECT -1.040 2.205 34.855 2.690 ;
      RECT -1.040 2.690 -0.840 5.735 ;
      RECT 2.205 2.690 2.405 5.735 ;
      RECT 5.450 2.690 5.650 5.735 ;
      RECT 8.695 2.690 8.895 5.735 ;
      RECT 11.940 2.690 12.140 5.735 ;
      RECT 15.185 2.690 15.385 5.735 ;
      RECT 18.430 2.690 18.630 5.735 ;
      RECT 21.675 2.690 21.875 5.735 ;
      RECT 24.920 2.690 34.855 5.735 ;
      RECT -0.600 2.930 1.965 5.495 ;
      RECT 2.645 2.930 5.210 5.495 ;
      RECT 5.890 2.930 8.455 5.495 ;
      RECT 9.135 2.930 11.700 5.495 ;
      RECT 12.380 2.930 14.945 5.495 ;
      RECT 15.625 2.930 18.190 5.495 ;
      RECT 18.870 2.930 21.435 5.495 ;
      RECT 22.115 2.930 24.680 5.495 ;
      RECT -1.040 5.735 34.855 5.935 ;
      RECT -1.040 5.935 -0.840 8.980 ;
      RECT 2.205 5.935 2.405 8.980 ;
      RECT 5.450 5.935 5.650 8.980 ;
      RECT 8.695 5.935 8.895 8.980 ;
      RECT 11.940 5.935 12.140 8.980 ;
      RECT 15.185 5.935 15.385 8.980 ;
      RECT 18.430 5.935 18.630 8.980 ;
      RECT 21.675 5.935 21.875 8.980 ;
      RECT 24.920 5.935 34.855 8.980 ;
      RECT -0.600 6.175 1.965 8.740 ;
      RECT 2.645 6.175 5.210 8.740 ;
      RECT 5.890 6.175 8.455 8.740 ;
      RECT 9.135 6.175 11.700 8.740 ;
      RECT 12.380 6.175 14.945 8.740 ;
      RECT 15.625 6.175 18.190 8.740 ;
      RECT 18.870 6.175 21.435 8.740 ;
      RECT 22.115 6.175 24.680 8.740 ;
      RECT -1.040 8.980 34.855 9.180 ;
      RECT -1.040 9.180 -0.840 12.225 ;
      RECT 2.205 9.180 2.405 12.225 ;
      RECT 5.450 9.180 5.650 12.225 ;
      RECT 8.695 9.180 8.895 12.225 ;
      RECT 11.940 9.180 12.140 12.225 ;
      RECT 15.185 9.180 15.385 12.225 ;
      RECT 18.430 9.180 18.630 12.225 ;
      RECT 21.675 9.180 21.875 12.225 ;
      RECT 24.920 9.180 34.855 12.225 ;
      RECT -0.600 9.420 1.965 11.985 ;
      RECT 2.645 9.420 5.210 11.985 ;
      RECT 5.890 9.420 8.455 11.985 ;
      RECT 9.135 9.420 11.700 11.985 ;
      RECT 12.380 9.420 14.945 11.985 ;
      RECT 15.625 9.420 18.190 11.985 ;
      RECT 18.870 9.420 21.435 11.985 ;
      RECT 22.115 9.420 24.680 11.985 ;
      RECT -1.040 12.225 34.855 12.425 ;
      RECT -3.180 14.565 36.995 17.430 ;
    LAYER TopMetal1 ;
      RECT -6.465 -10.345 40.280 -2.680 ;
      RECT -6.465 -2.680 -2.680 14.065 ;
      RECT 36.495 -2.680 40.280 14.065 ;
      RECT -6.465 14.065 40.280 17.850 ;
  END
END capbank_b7_u1p365_f4_s0p5_c0_sh

END LIBRARY
