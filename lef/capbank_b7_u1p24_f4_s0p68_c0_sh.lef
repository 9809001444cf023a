VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b7_u1p24_f4_s0p68_c0_sh
  CLASS BLOCK ;
  ORIGIN 6.340 11.285 ;
  FOREIGN capbank_b7_u1p24_f4_s0p68_c0_sh 6.340 11.285 ;
  SIZE 45.120 BY 28.815 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -1.040 -1.040 33.480 12.230 ;
    END
  END TOP
  PIN SW0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.595 2.375 -1.395 3.115 ;
    END
  END SW0
  PIN SW1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.035 2.815 -1.835 3.555 ;
    END
  END SW1
  PIN SW2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.475 1.935 -2.275 2.675 ;
    END
  END SW2
  PIN SW3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.915 1.495 -2.715 2.235 ;
    END
  END SW3
  PIN SW4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.355 1.055 -3.155 1.795 ;
    END
  END SW4
  PIN SW5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.795 4.765 -3.595 5.505 ;
    END
  END SW5
  PIN SW6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -4.235 8.110 -4.035 11.520 ;
    END
  END SW6
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.775 -0.980 -0.515 -0.720 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.515 -0.980 33.215 -0.720 ;
      RECT -0.775 -0.720 -0.515 -0.200 ;
      RECT 32.955 -0.720 33.215 -0.200 ;
      RECT -0.775 -0.200 33.215 0.080 ;
      RECT -0.775 0.080 -0.515 3.510 ;
      RECT 0.260 0.080 0.470 0.920 ;
      RECT 3.380 0.080 3.590 0.920 ;
      RECT 6.500 0.080 6.710 0.920 ;
      RECT 9.620 0.080 9.830 0.920 ;
      RECT 12.740 0.080 12.950 0.920 ;
      RECT 15.860 0.080 16.070 0.920 ;
      RECT 18.980 0.080 19.190 0.920 ;
      RECT 25.220 0.080 25.430 0.920 ;
      RECT 28.340 0.080 28.550 0.920 ;
      RECT 31.460 0.080 31.670 0.920 ;
      RECT 32.955 0.080 33.215 3.510 ;
      RECT 0.745 0.260 1.005 0.940 ;
      RECT 3.865 0.260 4.125 0.940 ;
      RECT 6.985 0.260 7.245 0.940 ;
      RECT 10.105 0.260 10.365 0.940 ;
      RECT 13.225 0.260 13.485 0.940 ;
      RECT 16.345 0.260 16.605 0.940 ;
      RECT 19.465 0.260 19.725 0.940 ;
      RECT 25.705 0.260 25.965 0.940 ;
      RECT 28.825 0.260 29.085 0.940 ;
      RECT 31.945 0.260 32.205 0.940 ;
      RECT 0.490 1.120 0.750 1.570 ;
      RECT 3.610 1.120 3.870 1.570 ;
      RECT 6.730 1.120 6.990 1.570 ;
      RECT 9.850 1.120 10.110 1.570 ;
      RECT 12.970 1.120 13.230 2.010 ;
      RECT 16.090 1.120 16.350 2.010 ;
      RECT 19.210 1.120 19.470 2.450 ;
      RECT 25.450 1.120 25.710 2.890 ;
      RECT 28.570 1.120 28.830 3.330 ;
      RECT 31.690 1.120 31.950 3.330 ;
      RECT -0.775 3.510 33.215 3.790 ;
      RECT -0.775 3.790 -0.515 6.630 ;
      RECT 0.260 3.790 0.470 4.630 ;
      RECT 3.380 3.790 3.590 4.630 ;
      RECT 6.500 3.790 6.710 4.630 ;
      RECT 9.620 3.790 9.830 4.630 ;
      RECT 12.740 3.790 12.950 4.630 ;
      RECT 15.860 3.790 16.070 4.630 ;
      RECT 18.980 3.790 19.190 4.630 ;
      RECT 22.100 3.790 22.310 4.630 ;
      RECT 32.955 3.790 33.215 6.630 ;
      RECT 0.745 3.970 1.005 4.650 ;
      RECT 3.865 3.970 4.125 4.650 ;
      RECT 6.985 3.970 7.245 4.650 ;
      RECT 10.105 3.970 10.365 4.650 ;
      RECT 13.225 3.970 13.485 4.650 ;
      RECT 16.345 3.970 16.605 4.650 ;
      RECT 19.465 3.970 19.725 4.650 ;
      RECT 22.585 3.970 22.845 4.650 ;
      RECT 0.490 4.830 0.750 5.280 ;
      RECT 3.610 4.830 3.870 5.280 ;
      RECT 6.730 4.830 6.990 5.280 ;
      RECT 9.850 4.830 10.110 5.280 ;
      RECT 12.970 4.830 13.230 5.280 ;
      RECT 16.090 4.830 16.350 5.280 ;
      RECT 19.210 4.830 19.470 5.280 ;
      RECT 22.330 4.830 22.590 5.280 ;
      RECT -0.775 6.630 33.215 6.910 ;
      RECT -0.775 6.910 -0.515 9.750 ;
      RECT 0.260 6.910 0.470 7.750 ;
      RECT 3.380 6.910 3.590 7.750 ;
      RECT 6.500 6.910 6.710 7.750 ;
      RECT 9.620 6.910 9.830 7.750 ;
      RECT 12.740 6.910 12.950 7.750 ;
      RECT 15.860 6.910 16.070 7.750 ;
      RECT 18.980 6.910 19.190 7.750 ;
      RECT 22.100 6.910 22.310 7.750 ;
      RECT 32.955 6.910 33.215 9.750 ;
      RECT 0.745 7.090 1.005 7.770 ;
      RECT 3.865 7.090 4.125 7.770 ;
      RECT 6.985 7.090 7.245 7.770 ;
      RECT 10.105 7.090 10.365 7.770 ;
      RECT 13.225 7.090 13.485 7.770 ;
      RECT 16.345 7.090 16.605 7.770 ;
      RECT 19.465 7.090 19.725 7.770 ;
      RECT 22.585 7.090 22.845 7.770 ;
      RECT 0.490 7.950 0.750 8.400 ;
      RECT 3.610 7.950 3.870 8.400 ;
      RECT 6.730 7.950 6.990 8.400 ;
      RECT 9.850 7.950 10.110 8.400 ;
      RECT 12.970 7.950 13.230 8.400 ;
      RECT 16.090 7.950 16.350 8.400 ;
      RECT 19.210 7.950 19.470 8.400 ;
      RECT 22.330 7.950 22.590 8.400 ;
      RECT -0.775 9.750 33.215 10.030 ;
      RECT -0.775 10.030 -0.515 12.040 ;
      RECT 0.260 10.030 0.470 10.870 ;
      RECT 3.380 10.030 3.590 10.870 ;
      RECT 6.500 10.030 6.710 10.870 ;
      RECT 9.620 10.030 9.830 10.870 ;
      RECT 12.740 10.030 12.950 10.870 ;
      RECT 15.860 10.030 16.070 10.870 ;
      RECT 18.980 10.030 19.190 10.870 ;
      RECT 22.100 10.030 22.310 10.870 ;
      RECT 32.955 10.030 33.215 12.040 ;
      RECT 0.745 10.210 1.005 10.890 ;
      RECT 3.865 10.210 4.125 10.890 ;
      RECT 6.985 10.210 7.245 10.890 ;
      RECT 10.105 10.210 10.365 10.890 ;
      RECT 13.225 10.210 13.485 10.890 ;
      RECT 16.345 10.210 16.605 10.890 ;
      RECT 19.465 10.210 19.725 10.890 ;
      RECT 22.585 10.210 22.845 10.890 ;
      RECT 0.490 11.070 0.750 11.520 ;
      RECT 3.610 11.070 3.870 11.520 ;
      RECT 6.730 11.070 6.990 11.520 ;
      RECT 9.850 11.070 10.110 11.520 ;
      RECT 12.970 11.070 13.230 11.520 ;
      RECT 16.090 11.070 16.350 11.520 ;
      RECT 19.210 11.070 19.470 11.520 ;
      RECT 22.330 11.070 22.590 11.520 ;
      RECT 16.070 12.020 16.370 12.040 ;
      RECT -0.775 12.040 33.215 12.300 ;
      RECT 16.070 12.300 16.370 16.945 ;
    LAYER Metal2 ;
      RECT 1.820 -0.160 2.540 0.040 ;
      RECT 20.540 -0.160 21.260 0.040 ;
      RECT 22.100 -0.160 22.820 0.040 ;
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
      RECT -3.400 1.325 10.125 1.525 ;
      RECT -2.960 1.765 16.365 1.965 ;
      RECT -2.520 2.205 19.485 2.405 ;
      RECT -1.640 2.645 25.725 2.845 ;
      RECT -2.080 3.085 31.965 3.285 ;
      RECT 1.820 3.550 2.540 3.750 ;
      RECT 20.540 3.550 21.260 3.750 ;
      RECT 0.685 4.140 1.065 4.520 ;
      RECT 3.805 4.140 4.185 4.520 ;
      RECT 6.925 4.140 7.305 4.520 ;
      RECT 10.045 4.140 10.425 4.520 ;
      RECT 13.165 4.140 13.545 4.520 ;
      RECT 16.285 4.140 16.665 4.520 ;
      RECT 19.405 4.140 19.785 4.520 ;
      RECT 22.525 4.140 22.905 4.520 ;
      RECT -3.840 5.035 22.605 5.235 ;
      RECT 1.820 6.670 2.540 6.870 ;
      RECT 20.540 6.670 21.260 6.870 ;
      RECT 0.685 7.260 1.065 7.640 ;
      RECT 3.805 7.260 4.185 7.640 ;
      RECT 6.925 7.260 7.305 7.640 ;
      RECT 10.045 7.260 10.425 7.640 ;
      RECT 13.165 7.260 13.545 7.640 ;
      RECT 16.285 7.260 16.665 7.640 ;
      RECT 19.405 7.260 19.785 7.640 ;
      RECT 22.525 7.260 22.905 7.640 ;
      RECT -4.280 8.155 22.605 8.355 ;
      RECT 1.820 9.790 2.540 9.990 ;
      RECT 20.540 9.790 21.260 9.990 ;
      RECT 0.685 10.380 1.065 10.760 ;
      RECT 3.805 10.380 4.185 10.760 ;
      RECT 6.925 10.380 7.305 10.760 ;
      RECT 10.045 10.380 10.425 10.760 ;
      RECT 13.165 10.380 13.545 10.760 ;
      RECT 16.285 10.380 16.665 10.760 ;
      RECT 19.405 10.380 19.785 10.760 ;
      RECT 22.525 10.380 22.905 10.760 ;
      RECT -4.280 11.275 22.605 11.475 ;
      RECT 16.030 16.610 16.410 16.990 ;
    LAYER Metal3 ;
      RECT 1.820 -0.160 2.540 0.040 ;
      RECT 20.540 -0.160 21.260 0.040 ;
      RECT 22.100 -0.160 22.820 0.040 ;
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
      RECT 1.820 3.550 2.540 3.750 ;
      RECT 20.540 3.550 21.260 3.750 ;
      RECT 0.685 4.140 1.065 4.520 ;
      RECT 3.805 4.140 4.185 4.520 ;
      RECT 6.925 4.140 7.305 4.520 ;
      RECT 10.045 4.140 10.425 4.520 ;
      RECT 13.165 4.140 13.545 4.520 ;
      RECT 16.285 4.140 16.665 4.520 ;
      RECT 19.405 4.140 19.785 4.520 ;
      RECT 22.525 4.140 22.905 4.520 ;
      RECT 1.820 6.670 2.540 6.870 ;
      RECT 20.540 6.670 21.260 6.870 ;
      RECT 0.685 7.260 1.065 7.640 ;
      RECT 3.805 7.260 4.185 7.640 ;
      RECT 6.925 7.260 7.305 7.640 ;
      RECT 10.045 7.260 10.425 7.640 ;
      RECT 13.165 7.260 13.545 7.640 ;
      RECT 16.285 7.260 16.665 7.640 ;
      RECT 19.405 7.260 19.785 7.640 ;
      RECT 22.525 7.260 22.905 7.640 ;
      RECT 1.820 9.790 2.540 9.990 ;
      RECT 20.540 9.790 21.260 9.990 ;
      RECT 0.685 10.380 1.065 10.760 ;
      RECT 3.805 10.380 4.185 10.760 ;
      RECT 6.925 10.380 7.305 10.760 ;
      RECT 10.045 10.380 10.425 10.760 ;
      RECT 13.165 10.380 13.545 10.760 ;
      RECT 16.285 10.380 16.665 10.760 ;
      RECT 19.405 10.380 19.785 10.760 ;
      RECT 22.525 10.380 22.905 10.760 ;
      RECT 16.030 16.610 16.410 16.990 ;
    LAYER Metal4 ;
      RECT 1.820 -0.160 2.540 0.040 ;
      RECT 20.540 -0.160 21.260 0.040 ;
      RECT 22.100 -0.160 22.820 0.040 ;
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
      RECT 1.820 3.550 2.540 3.750 ;
      RECT 20.540 3.550 21.260 3.750 ;
      RECT 0.685 4.140 1.065 4.520 ;
      RECT 3.805 4.140 4.185 4.520 ;
      RECT 6.925 4.140 7.305 4.520 ;
      RECT 10.045 4.140 10.425 4.520 ;
      RECT 13.165 4.140 13.545 4.520 ;
      RECT 16.285 4.140 16.665 4.520 ;
      RECT 19.405 4.140 19.785 4.520 ;
      RECT 22.525 4.140 22.905 4.520 ;
      RECT 1.820 6.670 2.540 6.870 ;
      RECT 20.540 6.670 21.260 6.870 ;
      RECT 0.685 7.260 1.065 7.640 ;
      RECT 3.805 7.260 4.185 7.640 ;
      RECT 6.925 7.260 7.305 7.640 ;
      RECT 10.045 7.260 10.425 7.640 ;
      RECT 13.165 7.260 13.545 7.640 ;
      RECT 16.285 7.260 16.665 7.640 ;
      RECT 19.405 7.260 19.785 7.640 ;
      RECT 22.525 7.260 22.905 7.640 ;
      RECT 1.820 9.790 2.540 9.990 ;
      RECT 20.540 9.790 21.260 9.990 ;
      RECT 0.685 10.380 1.065 10.760 ;
      RECT 3.805 10.380 4.185 10.760 ;
      RECT 6.925 10.380 7.305 10.760 ;
      RECT 10.045 10.380 10.425 10.760 ;
      RECT 13.165 10.380 13.545 10.760 ;
      RECT 16.285 10.380 16.665 10.760 ;
      RECT 19.405 10.380 19.785 10.760 ;
      RECT 22.525 10.380 22.905 10.760 ;
      RECT 16.030 16.610 16.410 16.990 ;
    LAYER Metal5 ;
      RECT 23.920 -11.285 33.480 -11.085 ;
      RECT 23.920 -11.085 24.120 -1.040 ;
      RECT 27.040 -11.085 27.240 2.080 ;
      RECT 30.160 -11.085 30.360 2.080 ;
      RECT 33.280 -11.085 33.480 2.080 ;
      RECT 24.360 -10.845 26.800 1.840 ;
      RECT 27.480 -10.845 29.920 1.840 ;
      RECT 30.600 -10.845 33.040 1.840 ;
      RECT -5.620 -5.920 -3.180 17.110 ;
      RECT -3.180 -5.920 21.120 -3.180 ;
      RECT 35.620 -5.920 38.060 17.110 ;
      RECT -5.920 -2.985 -5.620 14.175 ;
      RECT 38.060 -2.985 38.360 14.175 ;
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
      RECT -1.040 2.080 33.480 2.870 ;
      RECT -1.040 2.870 -0.840 5.790 ;
      RECT 2.080 2.870 2.280 5.790 ;
      RECT 5.200 2.870 5.400 5.790 ;
      RECT 8.320 2.870 8.520 5.790 ;
      RECT 11.440 2.870 11.640 5.790 ;
      RECT 14.560 2.870 14.760 5.790 ;
      RECT 17.680 2.870 17.880 5.790 ;
      RECT 20.800 2.870 21.000 5.790 ;
      RECT 23.920 2.870 33.480 5.790 ;
      RECT -0.600 3.110 1.840 5.550 ;
      RECT 2.520 3.110 4.960 5.550 ;
      RECT 5.640 3.110 8.080 5.550 ;
      RECT 8.760 3.110 11.200 5.550 ;
      RECT 11.880 3.110 14.320 5.550 ;
      RECT 15.000 3.110 17.440 5.550 ;
      RECT 18.120 3.110 20.560 5.550 ;
      RECT 21.240 3.110 23.680 5.550 ;
      RECT -1.040 5.790 33.480 5.990 ;
      RECT -1.040 5.990 -0.840 8.910 ;
      RECT 2.080 5.990 2.280 8.910 ;
      RECT 5.200 5.990 5.400 8.910 ;
      RECT 8.320 5.990 8.520 8.910 ;
      RECT 11.440 5.990 11.640 8.910 ;
      RECT 14.560 5.990 14.760 8.910 ;
      RECT 17.680 5.990 17.880 8.910 ;
      RECT 20.800 5.990 21.000 8.910 ;
      RECT 23.920 5.990 33.480 8.910 ;
      RECT -0.600 6.230 1.840 8.670 ;
      RECT 2.520 6.230 4.960 8.670 ;
      RECT 5.640 6.230 8.080 8.670 ;
      RECT 8.760 6.230 11.200 8.670 ;
      RECT 11.880 6.230 14.320 8.670 ;
      RECT 15.000 6.230 17.440 8.670 ;
      RECT 18.120 6.230 20.560 8.670 ;
      RECT 21.240 6.230 23.680 8.670 ;
      RECT -1.040 8.910 33.480 9.110 ;
      RECT -1.040 9.110 -0.840 12.030 ;
      RECT 2.080 9.110 2.280 12.030 ;
      RECT 5.200 9.110 5.400 12.030 ;
      RECT 8.320 9.110 8.520 12.030 ;
      RECT 11.440 9.110 11.640 12.030 ;
      RECT 14.560 9.110 14.760 12.030 ;
      RECT 17.680 9.110 17.880 12.030 ;
      RECT 20.800 9.110 21.000 12.030 ;
      RECT 23.920 9.110 33.480 12.030 ;
      RECT -0.600 9.350 1.840 11.790 ;
      RECT 2.520 9.350 4.960 11.790 ;
      RECT 5.640 9.350 8.080 11.790 ;
      RECT 8.760 9.350 11.200 11.790 ;
      RECT 11.880 9.350 14.320 11.790 ;
      RECT 15.000 9.350 17.440 11.790 ;
      RECT 18.120 9.350 20.560 11.790 ;
      RECT 21.240 9.350 23.680 11.790 ;
      RECT -1.040 12.030 33.480 12.230 ;
      RECT -3.180 14.370 35.620 17.110 ;
    LAYER TopMetal1 ;
      RECT -6.340 -10.345 38.780 -2.680 ;
      RECT -6.340 -2.680 -2.680 13.870 ;
      RECT 35.120 -2.680 38.780 13.870 ;
      RECT -6.340 13.870 38.780 17.530 ;
  END
END capbank_b7_u1p24_f4_s0p68_c0_sh

END LIBRARY
