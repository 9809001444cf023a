VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b7_u1p24_f1_s0p5_c12_sh
  CLASS BLOCK ;
  ORIGIN 6.340 6.350 ;
  FOREIGN capbank_b7_u1p24_f1_s0p5_c12_sh 6.340 6.350 ;
  SIZE 75.660 BY 36.180 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 50.380 -0.600 63.580 0.000 ;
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
        RECT -3.355 4.495 -3.155 5.235 ;
    END
  END SW4
  PIN SW5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.795 7.840 -3.595 11.250 ;
    END
  END SW5
  PIN SW6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -4.235 14.080 -4.035 23.730 ;
    END
  END SW6
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -4.675 2.725 -4.475 3.465 ;
    END
  END RST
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
      RECT -0.775 0.170 -0.515 3.420 ;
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
      RECT 47.060 0.170 47.270 0.750 ;
      RECT 48.555 0.170 48.815 3.420 ;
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
      RECT 47.545 0.350 47.805 0.850 ;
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
      RECT 47.290 1.030 47.550 3.240 ;
      RECT -0.775 3.420 48.815 3.700 ;
      RECT -0.775 3.700 -0.515 6.540 ;
      RECT 0.260 3.700 0.470 4.280 ;
      RECT 3.380 3.700 3.590 4.280 ;
      RECT 6.500 3.700 6.710 4.280 ;
      RECT 9.620 3.700 9.830 4.280 ;
      RECT 12.740 3.700 12.950 4.280 ;
      RECT 15.860 3.700 16.070 4.280 ;
      RECT 18.980 3.700 19.190 4.280 ;
      RECT 22.100 3.700 22.310 4.280 ;
      RECT 25.220 3.700 25.430 4.280 ;
      RECT 28.340 3.700 28.550 4.280 ;
      RECT 31.460 3.700 31.670 4.280 ;
      RECT 34.580 3.700 34.790 4.280 ;
      RECT 37.700 3.700 37.910 4.280 ;
      RECT 40.820 3.700 41.030 4.280 ;
      RECT 43.940 3.700 44.150 4.280 ;
      RECT 47.060 3.700 47.270 4.280 ;
      RECT 48.555 3.700 48.815 6.540 ;
      RECT 0.745 3.880 1.005 4.380 ;
      RECT 3.865 3.880 4.125 4.380 ;
      RECT 6.985 3.880 7.245 4.380 ;
      RECT 10.105 3.880 10.365 4.380 ;
      RECT 13.225 3.880 13.485 4.380 ;
      RECT 16.345 3.880 16.605 4.380 ;
      RECT 19.465 3.880 19.725 4.380 ;
      RECT 22.585 3.880 22.845 4.380 ;
      RECT 25.705 3.880 25.965 4.380 ;
      RECT 28.825 3.880 29.085 4.380 ;
      RECT 31.945 3.880 32.205 4.380 ;
      RECT 35.065 3.880 35.325 4.380 ;
      RECT 38.185 3.880 38.445 4.380 ;
      RECT 41.305 3.880 41.565 4.380 ;
      RECT 44.425 3.880 44.685 4.380 ;
      RECT 47.545 3.880 47.805 4.380 ;
      RECT 0.490 4.560 0.750 5.010 ;
      RECT 3.610 4.560 3.870 5.010 ;
      RECT 6.730 4.560 6.990 5.010 ;
      RECT 9.850 4.560 10.110 5.010 ;
      RECT 12.970 4.560 13.230 5.010 ;
      RECT 16.090 4.560 16.350 5.010 ;
      RECT 19.210 4.560 19.470 5.010 ;
      RECT 22.330 4.560 22.590 5.010 ;
      RECT 25.450 4.560 25.710 5.010 ;
      RECT 28.570 4.560 28.830 5.010 ;
      RECT 31.690 4.560 31.950 5.010 ;
      RECT 34.810 4.560 35.070 5.010 ;
      RECT 37.930 4.560 38.190 5.010 ;
      RECT 41.050 4.560 41.310 5.010 ;
      RECT 44.170 4.560 44.430 5.010 ;
      RECT 47.290 4.560 47.550 5.010 ;
      RECT -0.775 6.540 48.815 6.820 ;
      RECT -0.775 6.820 -0.515 9.660 ;
      RECT 0.260 6.820 0.470 7.400 ;
      RECT 3.380 6.820 3.590 7.400 ;
      RECT 6.500 6.820 6.710 7.400 ;
      RECT 9.620 6.820 9.830 7.400 ;
      RECT 12.740 6.820 12.950 7.400 ;
      RECT 15.860 6.820 16.070 7.400 ;
      RECT 18.980 6.820 19.190 7.400 ;
      RECT 22.100 6.820 22.310 7.400 ;
      RECT 25.220 6.820 25.430 7.400 ;
      RECT 28.340 6.820 28.550 7.400 ;
      RECT 31.460 6.820 31.670 7.400 ;
      RECT 34.580 6.820 34.790 7.400 ;
      RECT 37.700 6.820 37.910 7.400 ;
      RECT 40.820 6.820 41.030 7.400 ;
      RECT 43.940 6.820 44.150 7.400 ;
      RECT 47.060 6.820 47.270 7.400 ;
      RECT 48.555 6.820 48.815 9.660 ;
      RECT 0.745 7.000 1.005 7.500 ;
      RECT 3.865 7.000 4.125 7.500 ;
      RECT 6.985 7.000 7.245 7.500 ;
      RECT 10.105 7.000 10.365 7.500 ;
      RECT 13.225 7.000 13.485 7.500 ;
      RECT 16.345 7.000 16.605 7.500 ;
      RECT 19.465 7.000 19.725 7.500 ;
      RECT 22.585 7.000 22.845 7.500 ;
      RECT 25.705 7.000 25.965 7.500 ;
      RECT 28.825 7.000 29.085 7.500 ;
      RECT 31.945 7.000 32.205 7.500 ;
      RECT 35.065 7.000 35.325 7.500 ;
      RECT 38.185 7.000 38.445 7.500 ;
      RECT 41.305 7.000 41.565 7.500 ;
      RECT 44.425 7.000 44.685 7.500 ;
      RECT 47.545 7.000 47.805 7.500 ;
      RECT 0.490 7.680 0.750 8.130 ;
      RECT 3.610 7.680 3.870 8.130 ;
      RECT 6.730 7.680 6.990 8.130 ;
      RECT 9.850 7.680 10.110 8.130 ;
      RECT 12.970 7.680 13.230 8.130 ;
      RECT 16.090 7.680 16.350 8.130 ;
      RECT 19.210 7.680 19.470 8.130 ;
      RECT 22.330 7.680 22.590 8.130 ;
      RECT 25.450 7.680 25.710 8.130 ;
      RECT 28.570 7.680 28.830 8.130 ;
      RECT 31.690 7.680 31.950 8.130 ;
      RECT 34.810 7.680 35.070 8.130 ;
      RECT 37.930 7.680 38.190 8.130 ;
      RECT 41.050 7.680 41.310 8.130 ;
      RECT 44.170 7.680 44.430 8.130 ;
      RECT 47.290 7.680 47.550 8.130 ;
      RECT -0.775 9.660 48.815 9.940 ;
      RECT -0.775 9.940 -0.515 12.780 ;
      RECT 0.260 9.940 0.470 10.520 ;
      RECT 3.380 9.940 3.590 10.520 ;
      RECT 6.500 9.940 6.710 10.520 ;
      RECT 9.620 9.940 9.830 10.520 ;
      RECT 12.740 9.940 12.950 10.520 ;
      RECT 15.860 9.940 16.070 10.520 ;
      RECT 18.980 9.940 19.190 10.520 ;
      RECT 22.100 9.940 22.310 10.520 ;
      RECT 25.220 9.940 25.430 10.520 ;
      RECT 28.340 9.940 28.550 10.520 ;
      RECT 31.460 9.940 31.670 10.520 ;
      RECT 34.580 9.940 34.790 10.520 ;
      RECT 37.700 9.940 37.910 10.520 ;
      RECT 40.820 9.940 41.030 10.520 ;
      RECT 43.940 9.940 44.150 10.520 ;
      RECT 47.060 9.940 47.270 10.520 ;
      RECT 48.555 9.940 48.815 12.780 ;
      RECT 0.745 10.120 1.005 10.620 ;
      RECT 3.865 10.120 4.125 10.620 ;
      RECT 6.985 10.120 7.245 10.620 ;
      RECT 10.105 10.120 10.365 10.620 ;
      RECT 13.225 10.120 13.485 10.620 ;
      RECT 16.345 10.120 16.605 10.620 ;
      RECT 19.465 10.120 19.725 10.620 ;
      RECT 22.585 10.120 22.845 10.620 ;
      RECT 25.705 10.120 25.965 10.620 ;
      RECT 28.825 10.120 29.085 10.620 ;
      RECT 31.945 10.120 32.205 10.620 ;
      RECT 35.065 10.120 35.325 10.620 ;
      RECT 38.185 10.120 38.445 10.620 ;
      RECT 41.305 10.120 41.565 10.620 ;
      RECT 44.425 10.120 44.685 10.620 ;
      RECT 47.545 10.120 47.805 10.620 ;
      RECT 0.490 10.800 0.750 11.250 ;
      RECT 3.610 10.800 3.870 11.250 ;
      RECT 6.730 10.800 6.990 11.250 ;
      RECT 9.850 10.800 10.110 11.250 ;
      RECT 12.970 10.800 13.230 11.250 ;
      RECT 16.090 10.800 16.350 11.250 ;
      RECT 19.210 10.800 19.470 11.250 ;
      RECT 22.330 10.800 22.590 11.250 ;
      RECT 25.450 10.800 25.710 11.250 ;
      RECT 28.570 10.800 28.830 11.250 ;
      RECT 31.690 10.800 31.950 11.250 ;
      RECT 34.810 10.800 35.070 11.250 ;
      RECT 37.930 10.800 38.190 11.250 ;
      RECT 41.050 10.800 41.310 11.250 ;
      RECT 44.170 10.800 44.430 11.250 ;
      RECT 47.290 10.800 47.550 11.250 ;
      RECT -0.775 12.780 48.815 13.060 ;
      RECT -0.775 13.060 -0.515 15.900 ;
      RECT 0.260 13.060 0.470 13.640 ;
      RECT 3.380 13.060 3.590 13.640 ;
      RECT 6.500 13.060 6.710 13.640 ;
      RECT 9.620 13.060 9.830 13.640 ;
      RECT 12.740 13.060 12.950 13.640 ;
      RECT 15.860 13.060 16.070 13.640 ;
      RECT 18.980 13.060 19.190 13.640 ;
      RECT 22.100 13.060 22.310 13.640 ;
      RECT 25.220 13.060 25.430 13.640 ;
      RECT 28.340 13.060 28.550 13.640 ;
      RECT 31.460 13.060 31.670 13.640 ;
      RECT 34.580 13.060 34.790 13.640 ;
      RECT 37.700 13.060 37.910 13.640 ;
      RECT 40.820 13.060 41.030 13.640 ;
      RECT 43.940 13.060 44.150 13.640 ;
      RECT 47.060 13.060 47.270 13.640 ;
      RECT 48.555 13.060 48.815 15.900 ;
      RECT 0.745 13.240 1.005 13.740 ;
      RECT 3.865 13.240 4.125 13.740 ;
      RECT 6.985 13.240 7.245 13.740 ;
      RECT 10.105 13.240 10.365 13.740 ;
      RECT 13.225 13.240 13.485 13.740 ;
      RECT 16.345 13.240 16.605 13.740 ;
      RECT 19.465 13.240 19.725 13.740 ;
      RECT 22.585 13.240 22.845 13.740 ;
      RECT 25.705 13.240 25.965 13.740 ;
      RECT 28.825 13.240 29.085 13.740 ;
      RECT 31.945 13.240 32.205 13.740 ;
      RECT 35.065 13.240 35.325 13.740 ;
      RECT 38.185 13.240 38.445 13.740 ;
      RECT 41.305 13.240 41.565 13.740 ;
      RECT 44.425 13.240 44.685 13.740 ;
      RECT 47.545 13.240 47.805 13.740 ;
      RECT 0.490 13.920 0.750 14.370 ;
      RECT 3.610 13.920 3.870 14.370 ;
      RECT 6.730 13.920 6.990 14.370 ;
      RECT 9.850 13.920 10.110 14.370 ;
      RECT 12.970 13.920 13.230 14.370 ;
      RECT 16.090 13.920 16.350 14.370 ;
      RECT 19.210 13.920 19.470 14.370 ;
      RECT 22.330 13.920 22.590 14.370 ;
      RECT 25.450 13.920 25.710 14.370 ;
      RECT 28.570 13.920 28.830 14.370 ;
      RECT 31.690 13.920 31.950 14.370 ;
      RECT 34.810 13.920 35.070 14.370 ;
      RECT 37.930 13.920 38.190 14.370 ;
      RECT 41.050 13.920 41.310 14.370 ;
      RECT 44.170 13.920 44.430 14.370 ;
      RECT 47.290 13.920 47.550 14.370 ;
      RECT -0.775 15.900 48.815 16.180 ;
      RECT -0.775 16.180 -0.515 19.020 ;
      RECT 0.260 16.180 0.470 16.760 ;
      RECT 3.380 16.180 3.590 16.760 ;
      RECT 6.500 16.180 6.710 16.760 ;
      RECT 9.620 16.180 9.830 16.760 ;
      RECT 12.740 16.180 12.950 16.760 ;
      RECT 15.860 16.180 16.070 16.760 ;
      RECT 18.980 16.180 19.190 16.760 ;
      RECT 22.100 16.180 22.310 16.760 ;
      RECT 25.220 16.180 25.430 16.760 ;
      RECT 28.340 16.180 28.550 16.760 ;
      RECT 31.460 16.180 31.670 16.760 ;
      RECT 34.580 16.180 34.790 16.760 ;
      RECT 37.700 16.180 37.910 16.760 ;
      RECT 40.820 16.180 41.030 16.760 ;
      RECT 43.940 16.180 44.150 16.760 ;
      RECT 47.060 16.180 47.270 16.760 ;
      RECT 48.555 16.180 48.815 19.020 ;
      RECT 0.745 16.360 1.005 16.860 ;
      RECT 3.865 16.360 4.125 16.860 ;
      RECT 6.985 16.360 7.245 16.860 ;
      RECT 10.105 16.360 10.365 16.860 ;
      RECT 13.225 16.360 13.485 16.860 ;
      RECT 16.345 16.360 16.605 16.860 ;
      RECT 19.465 16.360 19.725 16.860 ;
      RECT 22.585 16.360 22.845 16.860 ;
      RECT 25.705 16.360 25.965 16.860 ;
      RECT 28.825 16.360 29.085 16.860 ;
      RECT 31.945 16.360 32.205 16.860 ;
      RECT 35.065 16.360 35.325 16.860 ;
      RECT 38.185 16.360 38.445 16.860 ;
      RECT 41.305 16.360 41.565 16.860 ;
      RECT 44.425 16.360 44.685 16.860 ;
      RECT 47.545 16.360 47.805 16.860 ;
      RECT 0.490 17.040 0.750 17.490 ;
      RECT 3.610 17.040 3.870 17.490 ;
      RECT 6.730 17.040 6.990 17.490 ;
      RECT 9.850 17.040 10.110 17.490 ;
      RECT 12.970 17.040 13.230 17.490 ;
      RECT 16.090 17.040 16.350 17.490 ;
      RECT 19.210 17.040 19.470 17.490 ;
      RECT 22.330 17.040 22.590 17.490 ;
      RECT 25.450 17.040 25.710 17.490 ;
      RECT 28.570 17.040 28.830 17.490 ;
      RECT 31.690 17.040 31.950 17.490 ;
      RECT 34.810 17.040 35.070 17.490 ;
      RECT 37.930 17.040 38.190 17.490 ;
      RECT 41.050 17.040 41.310 17.490 ;
      RECT 44.170 17.040 44.430 17.490 ;
      RECT 47.290 17.040 47.550 17.490 ;
      RECT -0.775 19.020 48.815 19.300 ;
      RECT -0.775 19.300 -0.515 22.140 ;
      RECT 0.260 19.300 0.470 19.880 ;
      RECT 3.380 19.300 3.590 19.880 ;
      RECT 6.500 19.300 6.710 19.880 ;
      RECT 9.620 19.300 9.830 19.880 ;
      RECT 12.740 19.300 12.950 19.880 ;
      RECT 15.860 19.300 16.070 19.880 ;
      RECT 18.980 19.300 19.190 19.880 ;
      RECT 22.100 19.300 22.310 19.880 ;
      RECT 25.220 19.300 25.430 19.880 ;
      RECT 28.340 19.300 28.550 19.880 ;
      RECT 31.460 19.300 31.670 19.880 ;
      RECT 34.580 19.300 34.790 19.880 ;
      RECT 37.700 19.300 37.910 19.880 ;
      RECT 40.820 19.300 41.030 19.880 ;
      RECT 43.940 19.300 44.150 19.880 ;
      RECT 47.060 19.300 47.270 19.880 ;
      RECT 48.555 19.300 48.815 22.140 ;
      RECT 0.745 19.480 1.005 19.980 ;
      RECT 3.865 19.480 4.125 19.980 ;
      RECT 6.985 19.480 7.245 19.980 ;
      RECT 10.105 19.480 10.365 19.980 ;
      RECT 13.225 19.480 13.485 19.980 ;
      RECT 16.345 19.480 16.605 19.980 ;
      RECT 19.465 19.480 19.725 19.980 ;
      RECT 22.585 19.480 22.845 19.980 ;
      RECT 25.705 19.480 25.965 19.980 ;
      RECT 28.825 19.480 29.085 19.980 ;
      RECT 31.945 19.480 32.205 19.980 ;
      RECT 35.065 19.480 35.325 19.980 ;
      RECT 38.185 19.480 38.445 19.980 ;
      RECT 41.305 19.480 41.565 19.980 ;
      RECT 44.425 19.480 44.685 19.980 ;
      RECT 47.545 19.480 47.805 19.980 ;
      RECT 0.490 20.160 0.750 20.610 ;
      RECT 3.610 20.160 3.870 20.610 ;
      RECT 6.730 20.160 6.990 20.610 ;
      RECT 9.850 20.160 10.110 20.610 ;
      RECT 12.970 20.160 13.230 20.610 ;
      RECT 16.090 20.160 16.350 20.610 ;
      RECT 19.210 20.160 19.470 20.610 ;
      RECT 22.330 20.160 22.590 20.610 ;
      RECT 25.450 20.160 25.710 20.610 ;
      RECT 28.570 20.160 28.830 20.610 ;
      RECT 31.690 20.160 31.950 20.610 ;
      RECT 34.810 20.160 35.070 20.610 ;
      RECT 37.930 20.160 38.190 20.610 ;
      RECT 41.050 20.160 41.310 20.610 ;
      RECT 44.170 20.160 44.430 20.610 ;
      RECT 47.290 20.160 47.550 20.610 ;
      RECT -0.775 22.140 48.815 22.420 ;
      RECT -0.775 22.420 -0.515 24.250 ;
      RECT 0.260 22.420 0.470 23.000 ;
      RECT 3.380 22.420 3.590 23.000 ;
      RECT 6.500 22.420 6.710 23.000 ;
      RECT 9.620 22.420 9.830 23.000 ;
      RECT 12.740 22.420 12.950 23.000 ;
      RECT 15.860 22.420 16.070 23.000 ;
      RECT 18.980 22.420 19.190 23.000 ;
      RECT 22.100 22.420 22.310 23.000 ;
      RECT 25.220 22.420 25.430 23.000 ;
      RECT 28.340 22.420 28.550 23.000 ;
      RECT 31.460 22.420 31.670 23.000 ;
      RECT 34.580 22.420 34.790 23.000 ;
      RECT 37.700 22.420 37.910 23.000 ;
      RECT 40.820 22.420 41.030 23.000 ;
      RECT 43.940 22.420 44.150 23.000 ;
      RECT 47.060 22.420 47.270 23.000 ;
      RECT 48.555 22.420 48.815 24.250 ;
      RECT 0.745 22.600 1.005 23.100 ;
      RECT 3.865 22.600 4.125 23.100 ;
      RECT 6.985 22.600 7.245 23.100 ;
      RECT 10.105 22.600 10.365 23.100 ;
      RECT 13.225 22.600 13.485 23.100 ;
      RECT 16.345 22.600 16.605 23.100 ;
      RECT 19.465 22.600 19.725 23.100 ;
      RECT 22.585 22.600 22.845 23.100 ;
      RECT 25.705 22.600 25.965 23.100 ;
      RECT 28.825 22.600 29.085 23.100 ;
      RECT 31.945 22.600 32.205 23.100 ;
      RECT 35.065 22.600 35.325 23.100 ;
      RECT 38.185 22.600 38.445 23.100 ;
      RECT 41.305 22.600 41.565 23.100 ;
      RECT 44.425 22.600 44.685 23.100 ;
      RECT 47.545 22.600 47.805 23.100 ;
      RECT 0.490 23.280 0.750 23.730 ;
      RECT 3.610 23.280 3.870 23.730 ;
      RECT 6.730 23.280 6.990 23.730 ;
      RECT 9.850 23.280 10.110 23.730 ;
      RECT 12.970 23.280 13.230 23.730 ;
      RECT 16.090 23.280 16.350 23.730 ;
      RECT 19.210 23.280 19.470 23.730 ;
      RECT 22.330 23.280 22.590 23.730 ;
      RECT 25.450 23.280 25.710 23.730 ;
      RECT 28.570 23.280 28.830 23.730 ;
      RECT 31.690 23.280 31.950 23.730 ;
      RECT 34.810 23.280 35.070 23.730 ;
      RECT 37.930 23.280 38.190 23.730 ;
      RECT 41.050 23.280 41.310 23.730 ;
      RECT 44.170 23.280 44.430 23.730 ;
      RECT 47.290 23.280 47.550 23.730 ;
      RECT 23.060 24.230 23.360 24.250 ;
      RECT -0.775 24.250 48.815 24.510 ;
      RECT 23.060 24.510 23.360 29.245 ;
    LAYER Metal2 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 45.500 -0.070 46.220 0.130 ;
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
      RECT 47.485 0.430 47.865 0.810 ;
      RECT -2.960 1.235 22.605 1.435 ;
      RECT -2.520 1.675 35.085 1.875 ;
      RECT -2.080 2.115 41.325 2.315 ;
      RECT -1.640 2.555 44.445 2.755 ;
      RECT -4.720 2.995 47.565 3.195 ;
      RECT 1.820 3.460 2.540 3.660 ;
      RECT 45.500 3.460 46.220 3.660 ;
      RECT 0.685 3.960 1.065 4.340 ;
      RECT 3.805 3.960 4.185 4.340 ;
      RECT 6.925 3.960 7.305 4.340 ;
      RECT 10.045 3.960 10.425 4.340 ;
      RECT 13.165 3.960 13.545 4.340 ;
      RECT 16.285 3.960 16.665 4.340 ;
      RECT 19.405 3.960 19.785 4.340 ;
      RECT 22.525 3.960 22.905 4.340 ;
      RECT 25.645 3.960 26.025 4.340 ;
      RECT 28.765 3.960 29.145 4.340 ;
      RECT 31.885 3.960 32.265 4.340 ;
      RECT 35.005 3.960 35.385 4.340 ;
      RECT 38.125 3.960 38.505 4.340 ;
      RECT 41.245 3.960 41.625 4.340 ;
      RECT 44.365 3.960 44.745 4.340 ;
      RECT 47.485 3.960 47.865 4.340 ;
      RECT -3.400 4.765 47.565 4.965 ;
      RECT 1.820 6.580 2.540 6.780 ;
      RECT 45.500 6.580 46.220 6.780 ;
      RECT 0.685 7.080 1.065 7.460 ;
      RECT 3.805 7.080 4.185 7.460 ;
      RECT 6.925 7.080 7.305 7.460 ;
      RECT 10.045 7.080 10.425 7.460 ;
      RECT 13.165 7.080 13.545 7.460 ;
      RECT 16.285 7.080 16.665 7.460 ;
      RECT 19.405 7.080 19.785 7.460 ;
      RECT 22.525 7.080 22.905 7.460 ;
      RECT 25.645 7.080 26.025 7.460 ;
      RECT 28.765 7.080 29.145 7.460 ;
      RECT 31.885 7.080 32.265 7.460 ;
      RECT 35.005 7.080 35.385 7.460 ;
      RECT 38.125 7.080 38.505 7.460 ;
      RECT 41.245 7.080 41.625 7.460 ;
      RECT 44.365 7.080 44.745 7.460 ;
      RECT 47.485 7.080 47.865 7.460 ;
      RECT -3.840 7.885 47.565 8.085 ;
      RECT 1.820 9.700 2.540 9.900 ;
      RECT 45.500 9.700 46.220 9.900 ;
      RECT 0.685 10.200 1.065 10.580 ;
      RECT 3.805 10.200 4.185 10.580 ;
      RECT 6.925 10.200 7.305 10.580 ;
      RECT 10.045 10.200 10.425 10.580 ;
      RECT 13.165 10.200 13.545 10.580 ;
      RECT 16.285 10.200 16.665 10.580 ;
      RECT 19.405 10.200 19.785 10.580 ;
      RECT 22.525 10.200 22.905 10.580 ;
      RECT 25.645 10.200 26.025 10.580 ;
      RECT 28.765 10.200 29.145 10.580 ;
      RECT 31.885 10.200 32.265 10.580 ;
      RECT 35.005 10.200 35.385 10.580 ;
      RECT 38.125 10.200 38.505 10.580 ;
      RECT 41.245 10.200 41.625 10.580 ;
      RECT 44.365 10.200 44.745 10.580 ;
      RECT 47.485 10.200 47.865 10.580 ;
      RECT -3.840 11.005 47.565 11.205 ;
      RECT 1.820 12.820 2.540 13.020 ;
      RECT 45.500 12.820 46.220 13.020 ;
      RECT 0.685 13.320 1.065 13.700 ;
      RECT 3.805 13.320 4.185 13.700 ;
      RECT 6.925 13.320 7.305 13.700 ;
      RECT 10.045 13.320 10.425 13.700 ;
      RECT 13.165 13.320 13.545 13.700 ;
      RECT 16.285 13.320 16.665 13.700 ;
      RECT 19.405 13.320 19.785 13.700 ;
      RECT 22.525 13.320 22.905 13.700 ;
      RECT 25.645 13.320 26.025 13.700 ;
      RECT 28.765 13.320 29.145 13.700 ;
      RECT 31.885 13.320 32.265 13.700 ;
      RECT 35.005 13.320 35.385 13.700 ;
      RECT 38.125 13.320 38.505 13.700 ;
      RECT 41.245 13.320 41.625 13.700 ;
      RECT 44.365 13.320 44.745 13.700 ;
      RECT 47.485 13.320 47.865 13.700 ;
      RECT -4.280 14.125 47.565 14.325 ;
      RECT 1.820 15.940 2.540 16.140 ;
      RECT 45.500 15.940 46.220 16.140 ;
      RECT 0.685 16.440 1.065 16.820 ;
      RECT 3.805 16.440 4.185 16.820 ;
      RECT 6.925 16.440 7.305 16.820 ;
      RECT 10.045 16.440 10.425 16.820 ;
      RECT 13.165 16.440 13.545 16.820 ;
      RECT 16.285 16.440 16.665 16.820 ;
      RECT 19.405 16.440 19.785 16.820 ;
      RECT 22.525 16.440 22.905 16.820 ;
      RECT 25.645 16.440 26.025 16.820 ;
      RECT 28.765 16.440 29.145 16.820 ;
      RECT 31.885 16.440 32.265 16.820 ;
      RECT 35.005 16.440 35.385 16.820 ;
      RECT 38.125 16.440 38.505 16.820 ;
      RECT 41.245 16.440 41.625 16.820 ;
      RECT 44.365 16.440 44.745 16.820 ;
      RECT 47.485 16.440 47.865 16.820 ;
      RECT -4.280 17.245 47.565 17.445 ;
      RECT 1.820 19.060 2.540 19.260 ;
      RECT 45.500 19.060 46.220 19.260 ;
      RECT 0.685 19.560 1.065 19.940 ;
      RECT 3.805 19.560 4.185 19.940 ;
      RECT 6.925 19.560 7.305 19.940 ;
      RECT 10.045 19.560 10.425 19.940 ;
      RECT 13.165 19.560 13.545 19.940 ;
      RECT 16.285 19.560 16.665 19.940 ;
      RECT 19.405 19.560 19.785 19.940 ;
      RECT 22.525 19.560 22.905 19.940 ;
      RECT 25.645 19.560 26.025 19.940 ;
      RECT 28.765 19.560 29.145 19.940 ;
      RECT 31.885 19.560 32.265 19.940 ;
      RECT 35.005 19.560 35.385 19.940 ;
      RECT 38.125 19.560 38.505 19.940 ;
      RECT 41.245 19.560 41.625 19.940 ;
      RECT 44.365 19.560 44.745 19.940 ;
      RECT 47.485 19.560 47.865 19.940 ;
      RECT -4.280 20.365 47.565 20.565 ;
      RECT 1.820 22.180 2.540 22.380 ;
      RECT 45.500 22.180 46.220 22.380 ;
      RECT 0.685 22.680 1.065 23.060 ;
      RECT 3.805 22.680 4.185 23.060 ;
      RECT 6.925 22.680 7.305 23.060 ;
      RECT 10.045 22.680 10.425 23.060 ;
      RECT 13.165 22.680 13.545 23.060 ;
      RECT 16.285 22.680 16.665 23.060 ;
      RECT 19.405 22.680 19.785 23.060 ;
      RECT 22.525 22.680 22.905 23.060 ;
      RECT 25.645 22.680 26.025 23.060 ;
      RECT 28.765 22.680 29.145 23.060 ;
      RECT 31.885 22.680 32.265 23.060 ;
      RECT 35.005 22.680 35.385 23.060 ;
      RECT 38.125 22.680 38.505 23.060 ;
      RECT 41.245 22.680 41.625 23.060 ;
      RECT 44.365 22.680 44.745 23.060 ;
      RECT 47.485 22.680 47.865 23.060 ;
      RECT -4.280 23.485 47.565 23.685 ;
      RECT 23.020 28.910 23.400 29.290 ;
    LAYER Metal3 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 45.500 -0.070 46.220 0.130 ;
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
      RECT 47.485 0.430 47.865 0.810 ;
      RECT 1.820 3.460 2.540 3.660 ;
      RECT 45.500 3.460 46.220 3.660 ;
      RECT 0.685 3.960 1.065 4.340 ;
      RECT 3.805 3.960 4.185 4.340 ;
      RECT 6.925 3.960 7.305 4.340 ;
      RECT 10.045 3.960 10.425 4.340 ;
      RECT 13.165 3.960 13.545 4.340 ;
      RECT 16.285 3.960 16.665 4.340 ;
      RECT 19.405 3.960 19.785 4.340 ;
      RECT 22.525 3.960 22.905 4.340 ;
      RECT 25.645 3.960 26.025 4.340 ;
      RECT 28.765 3.960 29.145 4.340 ;
      RECT 31.885 3.960 32.265 4.340 ;
      RECT 35.005 3.960 35.385 4.340 ;
      RECT 38.125 3.960 38.505 4.340 ;
      RECT 41.245 3.960 41.625 4.340 ;
      RECT 44.365 3.960 44.745 4.340 ;
      RECT 47.485 3.960 47.865 4.340 ;
      RECT 1.820 6.580 2.540 6.780 ;
      RECT 45.500 6.580 46.220 6.780 ;
      RECT 0.685 7.080 1.065 7.460 ;
      RECT 3.805 7.080 4.185 7.460 ;
      RECT 6.925 7.080 7.305 7.460 ;
      RECT 10.045 7.080 10.425 7.460 ;
      RECT 13.165 7.080 13.545 7.460 ;
      RECT 16.285 7.080 16.665 7.460 ;
      RECT 19.405 7.080 19.785 7.460 ;
      RECT 22.525 7.080 22.905 7.460 ;
      RECT 25.645 7.080 26.025 7.460 ;
      RECT 28.765 7.080 29.145 7.460 ;
      RECT 31.885 7.080 32.265 7.460 ;
      RECT 35.005 7.080 35.385 7.460 ;
      RECT 38.125 7.080 38.505 7.460 ;
      RECT 41.245 7.080 41.625 7.460 ;
      RECT 44.365 7.080 44.745 7.460 ;
      RECT 47.485 7.080 47.865 7.460 ;
      RECT 1.820 9.700 2.540 9.900 ;
      RECT 45.500 9.700 46.220 9.900 ;
      RECT 0.685 10.200 1.065 10.580 ;
      RECT 3.805 10.200 4.185 10.580 ;
      RECT 6.925 10.200 7.305 10.580 ;
      RECT 10.045 10.200 10.425 10.580 ;
      RECT 13.165 10.200 13.545 10.580 ;
      RECT 16.285 10.200 16.665 10.580 ;
      RECT 19.405 10.200 19.785 10.580 ;
      RECT 22.525 10.200 22.905 10.580 ;
      RECT 25.645 10.200 26.025 10.580 ;
      RECT 28.765 10.200 29.145 10.580 ;
      RECT 31.885 10.200 32.265 10.580 ;
      RECT 35.005 10.200 35.385 10.580 ;
      RECT 38.125 10.200 38.505 10.580 ;
      RECT 41.245 10.200 41.625 10.580 ;
      RECT 44.365 10.200 44.745 10.580 ;
      RECT 47.485 10.200 47.865 10.580 ;
      RECT 1.820 12.820 2.540 13.020 ;
      RECT 45.500 12.820 46.220 13.020 ;
      RECT 0.685 13.320 1.065 13.700 ;
      RECT 3.805 13.320 4.185 13.700 ;
      RECT 6.925 13.320 7.305 13.700 ;
      RECT 10.045 13.320 10.425 13.700 ;
      RECT 13.165 13.320 13.545 13.700 ;
      RECT 16.285 13.320 16.665 13.700 ;
      RECT 19.405 13.320 19.785 13.700 ;
      RECT 22.525 13.320 22.905 13.700 ;
      RECT 25.645 13.320 26.025 13.700 ;
      RECT 28.765 13.320 29.145 13.700 ;
      RECT 31.885 13.320 32.265 13.700 ;
      RECT 35.005 13.320 35.385 13.700 ;
      RECT 38.125 13.320 38.505 13.700 ;
      RECT 41.245 13.320 41.625 13.700 ;
      RECT 44.365 13.320 44.745 13.700 ;
      RECT 47.485 13.320 47.865 13.700 ;
      RECT 1.820 15.940 2.540 16.140 ;
      RECT 45.500 15.940 46.220 16.140 ;
      RECT 0.685 16.440 1.065 16.820 ;
      RECT 3.805 16.440 4.185 16.820 ;
      RECT 6.925 16.440 7.305 16.820 ;
      RECT 10.045 16.440 10.425 16.820 ;
      RECT 13.165 16.440 13.545 16.820 ;
      RECT 16.285 16.440 16.665 16.820 ;
      RECT 19.405 16.440 19.785 16.820 ;
      RECT 22.525 16.440 22.905 16.820 ;
      RECT 25.645 16.440 26.025 16.820 ;
      RECT 28.765 16.440 29.145 16.820 ;
      RECT 31.885 16.440 32.265 16.820 ;
      RECT 35.005 16.440 35.385 16.820 ;
      RECT 38.125 16.440 38.505 16.820 ;
      RECT 41.245 16.440 41.625 16.820 ;
      RECT 44.365 16.440 44.745 16.820 ;
      RECT 47.485 16.440 47.865 16.820 ;
      RECT 1.820 19.060 2.540 19.260 ;
      RECT 45.500 19.060 46.220 19.260 ;
      RECT 0.685 19.560 1.065 19.940 ;
      RECT 3.805 19.560 4.185 19.940 ;
      RECT 6.925 19.560 7.305 19.940 ;
      RECT 10.045 19.560 10.425 19.940 ;
      RECT 13.165 19.560 13.545 19.940 ;
      RECT 16.285 19.560 16.665 19.940 ;
      RECT 19.405 19.560 19.785 19.940 ;
      RECT 22.525 19.560 22.905 19.940 ;
      RECT 25.645 19.560 26.025 19.940 ;
      RECT 28.765 19.560 29.145 19.940 ;
      RECT 31.885 19.560 32.265 19.940 ;
      RECT 35.005 19.560 35.385 19.940 ;
      RECT 38.125 19.560 38.505 19.940 ;
      RECT 41.245 19.560 41.625 19.940 ;
      RECT 44.365 19.560 44.745 19.940 ;
      RECT 47.485 19.560 47.865 19.940 ;
      RECT 1.820 22.180 2.540 22.380 ;
      RECT 45.500 22.180 46.220 22.380 ;
      RECT 0.685 22.680 1.065 23.060 ;
      RECT 3.805 22.680 4.185 23.060 ;
      RECT 6.925 22.680 7.305 23.060 ;
      RECT 10.045 22.680 10.425 23.060 ;
      RECT 13.165 22.680 13.545 23.060 ;
      RECT 16.285 22.680 16.665 23.060 ;
      RECT 19.405 22.680 19.785 23.060 ;
      RECT 22.525 22.680 22.905 23.060 ;
      RECT 25.645 22.680 26.025 23.060 ;
      RECT 28.765 22.680 29.145 23.060 ;
      RECT 31.885 22.680 32.265 23.060 ;
      RECT 35.005 22.680 35.385 23.060 ;
      RECT 38.125 22.680 38.505 23.060 ;
      RECT 41.245 22.680 41.625 23.060 ;
      RECT 44.365 22.680 44.745 23.060 ;
      RECT 47.485 22.680 47.865 23.060 ;
      RECT 23.020 28.910 23.400 29.290 ;
    LAYER Metal4 ;
      RECT 1.820 -0.070 2.540 0.130 ;
      RECT 45.500 -0.070 46.220 0.130 ;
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
      RECT 47.485 0.430 47.865 0.810 ;
      RECT 1.820 3.460 2.540 3.660 ;
      RECT 45.500 3.460 46.220 3.660 ;
      RECT 0.685 3.960 1.065 4.340 ;
      RECT 3.805 3.960 4.185 4.340 ;
      RECT 6.925 3.960 7.305 4.340 ;
      RECT 10.045 3.960 10.425 4.340 ;
      RECT 13.165 3.960 13.545 4.340 ;
      RECT 16.285 3.960 16.665 4.340 ;
      RECT 19.405 3.960 19.785 4.340 ;
      RECT 22.525 3.960 22.905 4.340 ;
      RECT 25.645 3.960 26.025 4.340 ;
      RECT 28.765 3.960 29.145 4.340 ;
      RECT 31.885 3.960 32.265 4.340 ;
      RECT 35.005 3.960 35.385 4.340 ;
      RECT 38.125 3.960 38.505 4.340 ;
      RECT 41.245 3.960 41.625 4.340 ;
      RECT 44.365 3.960 44.745 4.340 ;
      RECT 47.485 3.960 47.865 4.340 ;
      RECT 1.820 6.580 2.540 6.780 ;
      RECT 45.500 6.580 46.220 6.780 ;
      RECT 0.685 7.080 1.065 7.460 ;
      RECT 3.805 7.080 4.185 7.460 ;
      RECT 6.925 7.080 7.305 7.460 ;
      RECT 10.045 7.080 10.425 7.460 ;
      RECT 13.165 7.080 13.545 7.460 ;
      RECT 16.285 7.080 16.665 7.460 ;
      RECT 19.405 7.080 19.785 7.460 ;
      RECT 22.525 7.080 22.905 7.460 ;
      RECT 25.645 7.080 26.025 7.460 ;
      RECT 28.765 7.080 29.145 7.460 ;
      RECT 31.885 7.080 32.265 7.460 ;
      RECT 35.005 7.080 35.385 7.460 ;
      RECT 38.125 7.080 38.505 7.460 ;
      RECT 41.245 7.080 41.625 7.460 ;
      RECT 44.365 7.080 44.745 7.460 ;
      RECT 47.485 7.080 47.865 7.460 ;
      RECT 1.820 9.700 2.540 9.900 ;
      RECT 45.500 9.700 46.220 9.900 ;
      RECT 0.685 10.200 1.065 10.580 ;
      RECT 3.805 10.200 4.185 10.580 ;
      RECT 6.925 10.200 7.305 10.580 ;
      RECT 10.045 10.200 10.425 10.580 ;
      RECT 13.165 10.200 13.545 10.580 ;
      RECT 16.285 10.200 16.665 10.580 ;
      RECT 19.405 10.200 19.785 10.580 ;
      RECT 22.525 10.200 22.905 10.580 ;
      RECT 25.645 10.200 26.025 10.580 ;
      RECT 28.765 10.200 29.145 10.580 ;
      RECT 31.885 10.200 32.265 10.580 ;
      RECT 35.005 10.200 35.385 10.580 ;
      RECT 38.125 10.200 38.505 10.580 ;
      RECT 41.245 10.200 41.625 10.580 ;
      RECT 44.365 10.200 44.745 10.580 ;
      RECT 47.485 10.200 47.865 10.580 ;
      RECT 1.820 12.820 2.540 13.020 ;
      RECT 45.500 12.820 46.220 13.020 ;
      RECT 0.685 13.320 1.065 13.700 ;
      RECT 3.805 13.320 4.185 13.700 ;
      RECT 6.925 13.320 7.305 13.700 ;
      RECT 10.045 13.320 10.425 13.700 ;
      RECT 13.165 13.320 13.545 13.700 ;
      RECT 16.285 13.320 16.665 13.700 ;
      RECT 19.405 13.320 19.785 13.700 ;
      RECT 22.525 13.320 22.905 13.700 ;
      RECT 25.645 13.320 26.025 13.700 ;
      RECT 28.765 13.320 29.145 13.700 ;
      RECT 31.885 13.320 32.265 13.700 ;
      RECT 35.005 13.320 35.385 13.700 ;
      RECT 38.125 13.320 38.505 13.700 ;
      RECT 41.245 13.320 41.625 13.700 ;
      RECT 44.365 13.320 44.745 13.700 ;
      RECT 47.485 13.320 47.865 13.700 ;
      RECT 1.820 15.940 2.540 16.140 ;
      RECT 45.500 15.940 46.220 16.140 ;
      RECT 0.685 16.440 1.065 16.820 ;
      RECT 3.805 16.440 4.185 16.820 ;
      RECT 6.925 16.440 7.305 16.820 ;
      RECT 10.045 16.440 10.425 16.820 ;
      RECT 13.165 16.440 13.545 16.820 ;
      RECT 16.285 16.440 16.665 16.820 ;
      RECT 19.405 16.440 19.785 16.820 ;
      RECT 22.525 16.440 22.905 16.820 ;
      RECT 25.645 16.440 26.025 16.820 ;
      RECT 28.765 16.440 29.145 16.820 ;
      RECT 31.885 16.440 32.265 16.820 ;
      RECT 35.005 16.440 35.385 16.820 ;
      RECT 38.125 16.440 38.505 16.820 ;
      RECT 41.245 16.440 41.625 16.820 ;
      RECT 44.365 16.440 44.745 16.820 ;
      RECT 47.485 16.440 47.865 16.820 ;
      RECT 1.820 19.060 2.540 19.260 ;
      RECT 45.500 19.060 46.220 19.260 ;
      RECT 0.685 19.560 1.065 19.940 ;
      RECT 3.805 19.560 4.185 19.940 ;
      RECT 6.925 19.560 7.305 19.940 ;
      RECT 10.045 19.560 10.425 19.940 ;
      RECT 13.165 19.560 13.545 19.940 ;
      RECT 16.285 19.560 16.665 19.940 ;
      RECT 19.405 19.560 19.785 19.940 ;
      RECT 22.525 19.560 22.905 19.940 ;
      RECT 25.645 19.560 26.025 19.940 ;
      RECT 28.765 19.560 29.145 19.940 ;
      RECT 31.885 19.560 32.265 19.940 ;
      RECT 35.005 19.560 35.385 19.940 ;
      RECT 38.125 19.560 38.505 19.940 ;
      RECT 41.245 19.560 41.625 19.940 ;
      RECT 44.365 19.560 44.745 19.940 ;
      RECT 47.485 19.560 47.865 19.940 ;
      RECT 1.820 22.180 2.540 22.380 ;
      RECT 45.500 22.180 46.220 22.380 ;
      RECT 0.685 22.680 1.065 23.060 ;
      RECT 3.805 22.680 4.185 23.060 ;
      RECT 6.925 22.680 7.305 23.060 ;
      RECT 10.045 22.680 10.425 23.060 ;
      RECT 13.165 22.680 13.545 23.060 ;
      RECT 16.285 22.680 16.665 23.060 ;
      RECT 19.405 22.680 19.785 23.060 ;
      RECT 22.525 22.680 22.905 23.060 ;
      RECT 25.645 22.680 26.025 23.060 ;
      RECT 28.765 22.680 29.145 23.060 ;
      RECT 31.885 22.680 32.265 23.060 ;
      RECT 35.005 22.680 35.385 23.060 ;
      RECT 38.125 22.680 38.505 23.060 ;
      RECT 41.245 22.680 41.625 23.060 ;
      RECT 44.365 22.680 44.745 23.060 ;
      RECT 47.485 22.680 47.865 23.060 ;
      RECT 23.020 28.910 23.400 29.290 ;
    LAYER Metal5 ;
      RECT -5.620 -5.930 68.600 -3.280 ;
      RECT -5.920 -3.280 68.900 -3.190 ;
      RECT -5.920 -3.190 -3.180 26.670 ;
      RECT 66.160 -3.190 68.900 26.670 ;
      RECT -1.040 -1.040 49.780 -0.840 ;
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
      RECT 45.760 -0.840 45.960 2.080 ;
      RECT 49.580 -0.840 49.780 2.080 ;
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
      RECT 46.200 -0.600 49.340 1.840 ;
      RECT 50.380 0.000 63.580 12.600 ;
      RECT -1.040 2.080 49.780 2.690 ;
      RECT -1.040 2.690 -0.840 5.610 ;
      RECT 2.080 2.690 2.280 5.610 ;
      RECT 5.200 2.690 5.400 5.610 ;
      RECT 8.320 2.690 8.520 5.610 ;
      RECT 11.440 2.690 11.640 5.610 ;
      RECT 14.560 2.690 14.760 5.610 ;
      RECT 17.680 2.690 17.880 5.610 ;
      RECT 20.800 2.690 21.000 5.610 ;
      RECT 23.920 2.690 24.120 5.610 ;
      RECT 27.040 2.690 27.240 5.610 ;
      RECT 30.160 2.690 30.360 5.610 ;
      RECT 33.280 2.690 33.480 5.610 ;
      RECT 36.400 2.690 36.600 5.610 ;
      RECT 39.520 2.690 39.720 5.610 ;
      RECT 42.640 2.690 42.840 5.610 ;
      RECT 45.760 2.690 45.960 5.610 ;
      RECT 48.880 2.690 49.780 5.610 ;
      RECT -0.600 2.930 1.840 5.370 ;
      RECT 2.520 2.930 4.960 5.370 ;
      RECT 5.640 2.930 8.080 5.370 ;
      RECT 8.760 2.930 11.200 5.370 ;
      RECT 11.880 2.930 14.320 5.370 ;
      RECT 15.000 2.930 17.440 5.370 ;
      RECT 18.120 2.930 20.560 5.370 ;
      RECT 21.240 2.930 23.680 5.370 ;
      RECT 24.360 2.930 26.800 5.370 ;
      RECT 27.480 2.930 29.920 5.370 ;
      RECT 30.600 2.930 33.040 5.370 ;
      RECT 33.720 2.930 36.160 5.370 ;
      RECT 36.840 2.930 39.280 5.370 ;
      RECT 39.960 2.930 42.400 5.370 ;
      RECT 43.080 2.930 45.520 5.370 ;
      RECT 46.200 2.930 48.640 5.370 ;
      RECT -1.040 5.610 49.780 5.810 ;
      RECT -1.040 5.810 -0.840 8.730 ;
      RECT 2.080 5.810 2.280 8.730 ;
      RECT 5.200 5.810 5.400 8.730 ;
      RECT 8.320 5.810 8.520 8.730 ;
      RECT 11.440 5.810 11.640 8.730 ;
      RECT 14.560 5.810 14.760 8.730 ;
      RECT 17.680 5.810 17.880 8.730 ;
      RECT 20.800 5.810 21.000 8.730 ;
      RECT 23.920 5.810 24.120 8.730 ;
      RECT 27.040 5.810 27.240 8.730 ;
      RECT 30.160 5.810 30.360 8.730 ;
      RECT 33.280 5.810 33.480 8.730 ;
      RECT 36.400 5.810 36.600 8.730 ;
      RECT 39.520 5.810 39.720 8.730 ;
      RECT 42.640 5.810 42.840 8.730 ;
      RECT 45.760 5.810 45.960 8.730 ;
      RECT 48.880 5.810 49.780 8.730 ;
      RECT -0.600 6.050 1.840 8.490 ;
      RECT 2.520 6.050 4.960 8.490 ;
      RECT 5.640 6.050 8.080 8.490 ;
      RECT 8.760 6.050 11.200 8.490 ;
      RECT 11.880 6.050 14.320 8.490 ;
      RECT 15.000 6.050 17.440 8.490 ;
      RECT 18.120 6.050 20.560 8.490 ;
      RECT 21.240 6.050 23.680 8.490 ;
      RECT 24.360 6.050 26.800 8.490 ;
      RECT 27.480 6.050 29.920 8.490 ;
      RECT 30.600 6.050 33.040 8.490 ;
      RECT 33.720 6.050 36.160 8.490 ;
      RECT 36.840 6.050 39.280 8.490 ;
      RECT 39.960 6.050 42.400 8.490 ;
      RECT 43.080 6.050 45.520 8.490 ;
      RECT 46.200 6.050 48.640 8.490 ;
      RECT -1.040 8.730 49.780 8.930 ;
      RECT -1.040 8.930 -0.840 11.850 ;
      RECT 2.080 8.930 2.280 11.850 ;
      RECT 5.200 8.930 5.400 11.850 ;
      RECT 8.320 8.930 8.520 11.850 ;
      RECT 11.440 8.930 11.640 11.850 ;
      RECT 14.560 8.930 14.760 11.850 ;
      RECT 17.680 8.930 17.880 11.850 ;
      RECT 20.800 8.930 21.000 11.850 ;
      RECT 23.920 8.930 24.120 11.850 ;
      RECT 27.040 8.930 27.240 11.850 ;
      RECT 30.160 8.930 30.360 11.850 ;
      RECT 33.280 8.930 33.480 11.850 ;
      RECT 36.400 8.930 36.600 11.850 ;
      RECT 39.520 8.930 39.720 11.850 ;
      RECT 42.640 8.930 42.840 11.850 ;
      RECT 45.760 8.930 45.960 11.850 ;
      RECT 48.880 8.930 49.780 11.850 ;
      RECT -0.600 9.170 1.840 11.610 ;
      RECT 2.520 9.170 4.960 11.610 ;
      RECT 5.640 9.170 8.080 11.610 ;
      RECT 8.760 9.170 11.200 11.610 ;
      RECT 11.880 9.170 14.320 11.610 ;
      RECT 15.000 9.170 17.440 11.610 ;
      RECT 18.120 9.170 20.560 11.610 ;
      RECT 21.240 9.170 23.680 11.610 ;
      RECT 24.360 9.170 26.800 11.610 ;
      RECT 27.480 9.170 29.920 11.610 ;
      RECT 30.600 9.170 33.040 11.610 ;
      RECT 33.720 9.170 36.160 11.610 ;
      RECT 36.840 9.170 39.280 11.610 ;
      RECT 39.960 9.170 42.400 11.610 ;
      RECT 43.080 9.170 45.520 11.610 ;
      RECT 46.200 9.170 48.640 11.610 ;
      RECT -1.040 11.850 49.780 12.050 ;
      RECT -1.040 12.050 -0.840 14.970 ;
      RECT 2.080 12.050 2.280 14.970 ;
      RECT 5.200 12.050 5.400 14.970 ;
      RECT 8.320 12.050 8.520 14.970 ;
      RECT 11.440 12.050 11.640 14.970 ;
      RECT 14.560 12.050 14.760 14.970 ;
      RECT 17.680 12.050 17.880 14.970 ;
      RECT 20.800 12.050 21.000 14.970 ;
      RECT 23.920 12.050 24.120 14.970 ;
      RECT 27.040 12.050 27.240 14.970 ;
      RECT 30.160 12.050 30.360 14.970 ;
      RECT 33.280 12.050 33.480 14.970 ;
      RECT 36.400 12.050 36.600 14.970 ;
      RECT 39.520 12.050 39.720 14.970 ;
      RECT 42.640 12.050 42.840 14.970 ;
      RECT 45.760 12.050 45.960 14.970 ;
      RECT 48.880 12.050 49.780 13.200 ;
      RECT -0.600 12.290 1.840 14.730 ;
      RECT 2.520 12.290 4.960 14.730 ;
      RECT 5.640 12.290 8.080 14.730 ;
      RECT 8.760 12.290 11.200 14.730 ;
      RECT 11.880 12.290 14.320 14.730 ;
      RECT 15.000 12.290 17.440 14.730 ;
      RECT 18.120 12.290 20.560 14.730 ;
      RECT 21.240 12.290 23.680 14.730 ;
      RECT 24.360 12.290 26.800 14.730 ;
      RECT 27.480 12.290 29.920 14.730 ;
      RECT 30.600 12.290 33.040 14.730 ;
      RECT 33.720 12.290 36.160 14.730 ;
      RECT 36.840 12.290 39.280 14.730 ;
      RECT 39.960 12.290 42.400 14.730 ;
      RECT 43.080 12.290 45.520 14.730 ;
      RECT 46.200 12.290 48.640 14.730 ;
      RECT 48.880 13.200 64.020 14.970 ;
      RECT -1.040 14.970 64.020 15.170 ;
      RECT -1.040 15.170 -0.840 18.090 ;
      RECT 2.080 15.170 2.280 18.090 ;
      RECT 5.200 15.170 5.400 18.090 ;
      RECT 8.320 15.170 8.520 18.090 ;
      RECT 11.440 15.170 11.640 18.090 ;
      RECT 14.560 15.170 14.760 18.090 ;
      RECT 17.680 15.170 17.880 18.090 ;
      RECT 20.800 15.170 21.000 18.090 ;
      RECT 23.920 15.170 24.120 18.090 ;
      RECT 27.040 15.170 27.240 18.090 ;
      RECT 30.160 15.170 30.360 18.090 ;
      RECT 33.280 15.170 33.480 18.090 ;
      RECT 36.400 15.170 36.600 18.090 ;
      RECT 39.520 15.170 39.720 18.090 ;
      RECT 42.640 15.170 42.840 18.090 ;
      RECT 45.760 15.170 45.960 18.090 ;
      RECT 48.880 15.170 64.020 18.090 ;
      RECT -0.600 15.410 1.840 17.850 ;
      RECT 2.520 15.410 4.960 17.850 ;
      RECT 5.640 15.410 8.080 17.850 ;
      RECT 8.760 15.410 11.200 17.850 ;
      RECT 11.880 15.410 14.320 17.850 ;
      RECT 15.000 15.410 17.440 17.850 ;
      RECT 18.120 15.410 20.560 17.850 ;
      RECT 21.240 15.410 23.680 17.850 ;
      RECT 24.360 15.410 26.800 17.850 ;
      RECT 27.480 15.410 29.920 17.850 ;
      RECT 30.600 15.410 33.040 17.850 ;
      RECT 33.720 15.410 36.160 17.850 ;
      RECT 36.840 15.410 39.280 17.850 ;
      RECT 39.960 15.410 42.400 17.850 ;
      RECT 43.080 15.410 45.520 17.850 ;
      RECT 46.200 15.410 48.640 17.850 ;
      RECT -1.040 18.090 64.020 18.290 ;
      RECT -1.040 18.290 -0.840 21.210 ;
      RECT 2.080 18.290 2.280 21.210 ;
      RECT 5.200 18.290 5.400 21.210 ;
      RECT 8.320 18.290 8.520 21.210 ;
      RECT 11.440 18.290 11.640 21.210 ;
      RECT 14.560 18.290 14.760 21.210 ;
      RECT 17.680 18.290 17.880 21.210 ;
      RECT 20.800 18.290 21.000 21.210 ;
      RECT 23.920 18.290 24.120 21.210 ;
      RECT 27.040 18.290 27.240 21.210 ;
      RECT 30.160 18.290 30.360 21.210 ;
      RECT 33.280 18.290 33.480 21.210 ;
      RECT 36.400 18.290 36.600 21.210 ;
      RECT 39.520 18.290 39.720 21.210 ;
      RECT 42.640 18.290 42.840 21.210 ;
      RECT 45.760 18.290 45.960 21.210 ;
      RECT 48.880 18.290 64.020 21.210 ;
      RECT -0.600 18.530 1.840 20.970 ;
      RECT 2.520 18.530 4.960 20.970 ;
      RECT 5.640 18.530 8.080 20.970 ;
      RECT 8.760 18.530 11.200 20.970 ;
      RECT 11.880 18.530 14.320 20.970 ;
      RECT 15.000 18.530 17.440 20.970 ;
      RECT 18.120 18.530 20.560 20.970 ;
      RECT 21.240 18.530 23.680 20.970 ;
      RECT 24.360 18.530 26.800 20.970 ;
      RECT 27.480 18.530 29.920 20.970 ;
      RECT 30.600 18.530 33.040 20.970 ;
      RECT 33.720 18.530 36.160 20.970 ;
      RECT 36.840 18.530 39.280 20.970 ;
      RECT 39.960 18.530 42.400 20.970 ;
      RECT 43.080 18.530 45.520 20.970 ;
      RECT 46.200 18.530 48.640 20.970 ;
      RECT -1.040 21.210 64.020 21.410 ;
      RECT -1.040 21.410 -0.840 24.330 ;
      RECT 2.080 21.410 2.280 24.330 ;
      RECT 5.200 21.410 5.400 24.330 ;
      RECT 8.320 21.410 8.520 24.330 ;
      RECT 11.440 21.410 11.640 24.330 ;
      RECT 14.560 21.410 14.760 24.330 ;
      RECT 17.680 21.410 17.880 24.330 ;
      RECT 20.800 21.410 21.000 24.330 ;
      RECT 23.920 21.410 24.120 24.330 ;
      RECT 27.040 21.410 27.240 24.330 ;
      RECT 30.160 21.410 30.360 24.330 ;
      RECT 33.280 21.410 33.480 24.330 ;
      RECT 36.400 21.410 36.600 24.330 ;
      RECT 39.520 21.410 39.720 24.330 ;
      RECT 42.640 21.410 42.840 24.330 ;
      RECT 45.760 21.410 45.960 24.330 ;
      RECT 48.880 21.410 64.020 24.330 ;
      RECT -0.600 21.650 1.840 24.090 ;
      RECT 2.520 21.650 4.960 24.090 ;
      RECT 5.640 21.650 8.080 24.090 ;
      RECT 8.760 21.650 11.200 24.090 ;
      RECT 11.880 21.650 14.320 24.090 ;
      RECT 15.000 21.650 17.440 24.090 ;
      RECT 18.120 21.650 20.560 24.090 ;
      RECT 21.240 21.650 23.680 24.090 ;
      RECT 24.360 21.650 26.800 24.090 ;
      RECT 27.480 21.650 29.920 24.090 ;
      RECT 30.600 21.650 33.040 24.090 ;
      RECT 33.720 21.650 36.160 24.090 ;
      RECT 36.840 21.650 39.280 24.090 ;
      RECT 39.960 21.650 42.400 24.090 ;
      RECT 43.080 21.650 45.520 24.090 ;
      RECT 46.200 21.650 48.640 24.090 ;
      RECT -1.040 24.330 64.020 24.530 ;
      RECT -5.920 26.670 68.900 26.760 ;
      RECT -5.620 26.760 68.600 29.410 ;
    LAYER TopMetal1 ;
      RECT -6.340 -6.350 69.320 -2.690 ;
      RECT -6.340 -2.690 -2.680 26.170 ;
      RECT 65.660 -2.690 69.320 26.170 ;
      RECT -1.040 -1.050 64.020 24.530 ;
      RECT -6.340 26.170 69.320 29.830 ;
  END
END capbank_b7_u1p24_f1_s0p5_c12_sh

END LIBRARY
