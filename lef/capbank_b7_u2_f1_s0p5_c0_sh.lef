VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b7_u2_f1_s0p5_c0_sh
  CLASS BLOCK ;
  ORIGIN 7.100 7.100 ;
  FOREIGN capbank_b7_u2_f1_s0p5_c0_sh 7.100 7.100 ;
  SIZE 74.400 BY 43.360 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -1.040 -1.040 61.240 30.200 ;
    END
  END TOP
  PIN SW0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.215 2.665 -1.015 3.405 ;
    END
  END SW0
  PIN SW1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.655 2.225 -1.455 2.965 ;
    END
  END SW1
  PIN SW2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.095 1.785 -1.895 2.525 ;
    END
  END SW2
  PIN SW3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.535 1.345 -2.335 2.085 ;
    END
  END SW3
  PIN SW4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.975 5.225 -2.775 5.965 ;
    END
  END SW4
  PIN SW5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.415 9.330 -3.215 13.500 ;
    END
  END SW5
  PIN SW6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.855 17.090 -3.655 29.020 ;
    END
  END SW6
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.395 -0.510 -0.135 -0.250 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.135 -0.510 60.595 -0.250 ;
      RECT -0.395 -0.250 -0.135 0.270 ;
      RECT 60.335 -0.250 60.595 0.270 ;
      RECT -0.395 0.270 60.595 0.550 ;
      RECT -0.395 0.550 -0.135 4.150 ;
      RECT 0.640 0.550 0.850 1.130 ;
      RECT 4.520 0.550 4.730 1.130 ;
      RECT 8.400 0.550 8.610 1.130 ;
      RECT 12.280 0.550 12.490 1.130 ;
      RECT 16.160 0.550 16.370 1.130 ;
      RECT 20.040 0.550 20.250 1.130 ;
      RECT 23.920 0.550 24.130 1.130 ;
      RECT 27.800 0.550 28.010 1.130 ;
      RECT 31.680 0.550 31.890 1.130 ;
      RECT 35.560 0.550 35.770 1.130 ;
      RECT 39.440 0.550 39.650 1.130 ;
      RECT 43.320 0.550 43.530 1.130 ;
      RECT 47.200 0.550 47.410 1.130 ;
      RECT 51.080 0.550 51.290 1.130 ;
      RECT 54.960 0.550 55.170 1.130 ;
      RECT 60.335 0.550 60.595 4.150 ;
      RECT 1.125 0.730 1.385 1.230 ;
      RECT 5.005 0.730 5.265 1.230 ;
      RECT 8.885 0.730 9.145 1.230 ;
      RECT 12.765 0.730 13.025 1.230 ;
      RECT 16.645 0.730 16.905 1.230 ;
      RECT 20.525 0.730 20.785 1.230 ;
      RECT 24.405 0.730 24.665 1.230 ;
      RECT 28.285 0.730 28.545 1.230 ;
      RECT 32.165 0.730 32.425 1.230 ;
      RECT 36.045 0.730 36.305 1.230 ;
      RECT 39.925 0.730 40.185 1.230 ;
      RECT 43.805 0.730 44.065 1.230 ;
      RECT 47.685 0.730 47.945 1.230 ;
      RECT 51.565 0.730 51.825 1.230 ;
      RECT 55.445 0.730 55.705 1.230 ;
      RECT 0.870 1.410 1.130 1.860 ;
      RECT 4.750 1.410 5.010 1.860 ;
      RECT 8.630 1.410 8.890 1.860 ;
      RECT 12.510 1.410 12.770 1.860 ;
      RECT 16.390 1.410 16.650 1.860 ;
      RECT 20.270 1.410 20.530 1.860 ;
      RECT 24.150 1.410 24.410 1.860 ;
      RECT 28.030 1.410 28.290 1.860 ;
      RECT 31.910 1.410 32.170 2.300 ;
      RECT 35.790 1.410 36.050 2.300 ;
      RECT 39.670 1.410 39.930 2.300 ;
      RECT 43.550 1.410 43.810 2.300 ;
      RECT 47.430 1.410 47.690 2.740 ;
      RECT 51.310 1.410 51.570 2.740 ;
      RECT 55.190 1.410 55.450 3.180 ;
      RECT -0.395 4.150 60.595 4.430 ;
      RECT -0.395 4.430 -0.135 8.030 ;
      RECT 0.640 4.430 0.850 5.010 ;
      RECT 4.520 4.430 4.730 5.010 ;
      RECT 8.400 4.430 8.610 5.010 ;
      RECT 12.280 4.430 12.490 5.010 ;
      RECT 16.160 4.430 16.370 5.010 ;
      RECT 20.040 4.430 20.250 5.010 ;
      RECT 23.920 4.430 24.130 5.010 ;
      RECT 27.800 4.430 28.010 5.010 ;
      RECT 31.680 4.430 31.890 5.010 ;
      RECT 35.560 4.430 35.770 5.010 ;
      RECT 39.440 4.430 39.650 5.010 ;
      RECT 43.320 4.430 43.530 5.010 ;
      RECT 47.200 4.430 47.410 5.010 ;
      RECT 51.080 4.430 51.290 5.010 ;
      RECT 54.960 4.430 55.170 5.010 ;
      RECT 58.840 4.430 59.050 5.010 ;
      RECT 60.335 4.430 60.595 8.030 ;
      RECT 1.125 4.610 1.385 5.110 ;
      RECT 5.005 4.610 5.265 5.110 ;
      RECT 8.885 4.610 9.145 5.110 ;
      RECT 12.765 4.610 13.025 5.110 ;
      RECT 16.645 4.610 16.905 5.110 ;
      RECT 20.525 4.610 20.785 5.110 ;
      RECT 24.405 4.610 24.665 5.110 ;
      RECT 28.285 4.610 28.545 5.110 ;
      RECT 32.165 4.610 32.425 5.110 ;
      RECT 36.045 4.610 36.305 5.110 ;
      RECT 39.925 4.610 40.185 5.110 ;
      RECT 43.805 4.610 44.065 5.110 ;
      RECT 47.685 4.610 47.945 5.110 ;
      RECT 51.565 4.610 51.825 5.110 ;
      RECT 55.445 4.610 55.705 5.110 ;
      RECT 59.325 4.610 59.585 5.110 ;
      RECT 0.870 5.290 1.130 5.740 ;
      RECT 4.750 5.290 5.010 5.740 ;
      RECT 8.630 5.290 8.890 5.740 ;
      RECT 12.510 5.290 12.770 5.740 ;
      RECT 16.390 5.290 16.650 5.740 ;
      RECT 20.270 5.290 20.530 5.740 ;
      RECT 24.150 5.290 24.410 5.740 ;
      RECT 28.030 5.290 28.290 5.740 ;
      RECT 31.910 5.290 32.170 5.740 ;
      RECT 35.790 5.290 36.050 5.740 ;
      RECT 39.670 5.290 39.930 5.740 ;
      RECT 43.550 5.290 43.810 5.740 ;
      RECT 47.430 5.290 47.690 5.740 ;
      RECT 51.310 5.290 51.570 5.740 ;
      RECT 55.190 5.290 55.450 5.740 ;
      RECT 59.070 5.290 59.330 5.740 ;
      RECT -0.395 8.030 60.595 8.310 ;
      RECT -0.395 8.310 -0.135 11.910 ;
      RECT 0.640 8.310 0.850 8.890 ;
      RECT 4.520 8.310 4.730 8.890 ;
      RECT 8.400 8.310 8.610 8.890 ;
      RECT 12.280 8.310 12.490 8.890 ;
      RECT 16.160 8.310 16.370 8.890 ;
      RECT 20.040 8.310 20.250 8.890 ;
      RECT 23.920 8.310 24.130 8.890 ;
      RECT 27.800 8.310 28.010 8.890 ;
      RECT 31.680 8.310 31.890 8.890 ;
      RECT 35.560 8.310 35.770 8.890 ;
      RECT 39.440 8.310 39.650 8.890 ;
      RECT 43.320 8.310 43.530 8.890 ;
      RECT 47.200 8.310 47.410 8.890 ;
      RECT 51.080 8.310 51.290 8.890 ;
      RECT 54.960 8.310 55.170 8.890 ;
      RECT 58.840 8.310 59.050 8.890 ;
      RECT 60.335 8.310 60.595 11.910 ;
      RECT 1.125 8.490 1.385 8.990 ;
      RECT 5.005 8.490 5.265 8.990 ;
      RECT 8.885 8.490 9.145 8.990 ;
      RECT 12.765 8.490 13.025 8.990 ;
      RECT 16.645 8.490 16.905 8.990 ;
      RECT 20.525 8.490 20.785 8.990 ;
      RECT 24.405 8.490 24.665 8.990 ;
      RECT 28.285 8.490 28.545 8.990 ;
      RECT 32.165 8.490 32.425 8.990 ;
      RECT 36.045 8.490 36.305 8.990 ;
      RECT 39.925 8.490 40.185 8.990 ;
      RECT 43.805 8.490 44.065 8.990 ;
      RECT 47.685 8.490 47.945 8.990 ;
      RECT 51.565 8.490 51.825 8.990 ;
      RECT 55.445 8.490 55.705 8.990 ;
      RECT 59.325 8.490 59.585 8.990 ;
      RECT 0.870 9.170 1.130 9.620 ;
      RECT 4.750 9.170 5.010 9.620 ;
      RECT 8.630 9.170 8.890 9.620 ;
      RECT 12.510 9.170 12.770 9.620 ;
      RECT 16.390 9.170 16.650 9.620 ;
      RECT 20.270 9.170 20.530 9.620 ;
      RECT 24.150 9.170 24.410 9.620 ;
      RECT 28.030 9.170 28.290 9.620 ;
      RECT 31.910 9.170 32.170 9.620 ;
      RECT 35.790 9.170 36.050 9.620 ;
      RECT 39.670 9.170 39.930 9.620 ;
      RECT 43.550 9.170 43.810 9.620 ;
      RECT 47.430 9.170 47.690 9.620 ;
      RECT 51.310 9.170 51.570 9.620 ;
      RECT 55.190 9.170 55.450 9.620 ;
      RECT 59.070 9.170 59.330 9.620 ;
      RECT -0.395 11.910 60.595 12.190 ;
      RECT -0.395 12.190 -0.135 15.790 ;
      RECT 0.640 12.190 0.850 12.770 ;
      RECT 4.520 12.190 4.730 12.770 ;
      RECT 8.400 12.190 8.610 12.770 ;
      RECT 12.280 12.190 12.490 12.770 ;
      RECT 16.160 12.190 16.370 12.770 ;
      RECT 20.040 12.190 20.250 12.770 ;
      RECT 23.920 12.190 24.130 12.770 ;
      RECT 27.800 12.190 28.010 12.770 ;
      RECT 31.680 12.190 31.890 12.770 ;
      RECT 35.560 12.190 35.770 12.770 ;
      RECT 39.440 12.190 39.650 12.770 ;
      RECT 43.320 12.190 43.530 12.770 ;
      RECT 47.200 12.190 47.410 12.770 ;
      RECT 51.080 12.190 51.290 12.770 ;
      RECT 54.960 12.190 55.170 12.770 ;
      RECT 58.840 12.190 59.050 12.770 ;
      RECT 60.335 12.190 60.595 15.790 ;
      RECT 1.125 12.370 1.385 12.870 ;
      RECT 5.005 12.370 5.265 12.870 ;
      RECT 8.885 12.370 9.145 12.870 ;
      RECT 12.765 12.370 13.025 12.870 ;
      RECT 16.645 12.370 16.905 12.870 ;
      RECT 20.525 12.370 20.785 12.870 ;
      RECT 24.405 12.370 24.665 12.870 ;
      RECT 28.285 12.370 28.545 12.870 ;
      RECT 32.165 12.370 32.425 12.870 ;
      RECT 36.045 12.370 36.305 12.870 ;
      RECT 39.925 12.370 40.185 12.870 ;
      RECT 43.805 12.370 44.065 12.870 ;
      RECT 47.685 12.370 47.945 12.870 ;
      RECT 51.565 12.370 51.825 12.870 ;
      RECT 55.445 12.370 55.705 12.870 ;
      RECT 59.325 12.370 59.585 12.870 ;
      RECT 0.870 13.050 1.130 13.500 ;
      RECT 4.750 13.050 5.010 13.500 ;
      RECT 8.630 13.050 8.890 13.500 ;
      RECT 12.510 13.050 12.770 13.500 ;
      RECT 16.390 13.050 16.650 13.500 ;
      RECT 20.270 13.050 20.530 13.500 ;
      RECT 24.150 13.050 24.410 13.500 ;
      RECT 28.030 13.050 28.290 13.500 ;
      RECT 31.910 13.050 32.170 13.500 ;
      RECT 35.790 13.050 36.050 13.500 ;
      RECT 39.670 13.050 39.930 13.500 ;
      RECT 43.550 13.050 43.810 13.500 ;
      RECT 47.430 13.050 47.690 13.500 ;
      RECT 51.310 13.050 51.570 13.500 ;
      RECT 55.190 13.050 55.450 13.500 ;
      RECT 59.070 13.050 59.330 13.500 ;
      RECT -0.395 15.790 60.595 16.070 ;
      RECT -0.395 16.070 -0.135 19.670 ;
      RECT 0.640 16.070 0.850 16.650 ;
      RECT 4.520 16.070 4.730 16.650 ;
      RECT 8.400 16.070 8.610 16.650 ;
      RECT 12.280 16.070 12.490 16.650 ;
      RECT 16.160 16.070 16.370 16.650 ;
      RECT 20.040 16.070 20.250 16.650 ;
      RECT 23.920 16.070 24.130 16.650 ;
      RECT 27.800 16.070 28.010 16.650 ;
      RECT 31.680 16.070 31.890 16.650 ;
      RECT 35.560 16.070 35.770 16.650 ;
      RECT 39.440 16.070 39.650 16.650 ;
      RECT 43.320 16.070 43.530 16.650 ;
      RECT 47.200 16.070 47.410 16.650 ;
      RECT 51.080 16.070 51.290 16.650 ;
      RECT 54.960 16.070 55.170 16.650 ;
      RECT 58.840 16.070 59.050 16.650 ;
      RECT 60.335 16.070 60.595 19.670 ;
      RECT 1.125 16.250 1.385 16.750 ;
      RECT 5.005 16.250 5.265 16.750 ;
      RECT 8.885 16.250 9.145 16.750 ;
      RECT 12.765 16.250 13.025 16.750 ;
      RECT 16.645 16.250 16.905 16.750 ;
      RECT 20.525 16.250 20.785 16.750 ;
      RECT 24.405 16.250 24.665 16.750 ;
      RECT 28.285 16.250 28.545 16.750 ;
      RECT 32.165 16.250 32.425 16.750 ;
      RECT 36.045 16.250 36.305 16.750 ;
      RECT 39.925 16.250 40.185 16.750 ;
      RECT 43.805 16.250 44.065 16.750 ;
      RECT 47.685 16.250 47.945 16.750 ;
      RECT 51.565 16.250 51.825 16.750 ;
      RECT 55.445 16.250 55.705 16.750 ;
      RECT 59.325 16.250 59.585 16.750 ;
      RECT 0.870 16.930 1.130 17.380 ;
      RECT 4.750 16.930 5.010 17.380 ;
      RECT 8.630 16.930 8.890 17.380 ;
      RECT 12.510 16.930 12.770 17.380 ;
      RECT 16.390 16.930 16.650 17.380 ;
      RECT 20.270 16.930 20.530 17.380 ;
      RECT 24.150 16.930 24.410 17.380 ;
      RECT 28.030 16.930 28.290 17.380 ;
      RECT 31.910 16.930 32.170 17.380 ;
      RECT 35.790 16.930 36.050 17.380 ;
      RECT 39.670 16.930 39.930 17.380 ;
      RECT 43.550 16.930 43.810 17.380 ;
      RECT 47.430 16.930 47.690 17.380 ;
      RECT 51.310 16.930 51.570 17.380 ;
      RECT 55.190 16.930 55.450 17.380 ;
      RECT 59.070 16.930 59.330 17.380 ;
      RECT -0.395 19.670 60.595 19.950 ;
      RECT -0.395 19.950 -0.135 23.550 ;
      RECT 0.640 19.950 0.850 20.530 ;
      RECT 4.520 19.950 4.730 20.530 ;
      RECT 8.400 19.950 8.610 20.530 ;
      RECT 12.280 19.950 12.490 20.530 ;
      RECT 16.160 19.950 16.370 20.530 ;
      RECT 20.040 19.950 20.250 20.530 ;
      RECT 23.920 19.950 24.130 20.530 ;
      RECT 27.800 19.950 28.010 20.530 ;
      RECT 31.680 19.950 31.890 20.530 ;
      RECT 35.560 19.950 35.770 20.530 ;
      RECT 39.440 19.950 39.650 20.530 ;
      RECT 43.320 19.950 43.530 20.530 ;
      RECT 47.200 19.950 47.410 20.530 ;
      RECT 51.080 19.950 51.290 20.530 ;
      RECT 54.960 19.950 55.170 20.530 ;
      RECT 58.840 19.950 59.050 20.530 ;
      RECT 60.335 19.950 60.595 23.550 ;
      RECT 1.125 20.130 1.385 20.630 ;
      RECT 5.005 20.130 5.265 20.630 ;
      RECT 8.885 20.130 9.145 20.630 ;
      RECT 12.765 20.130 13.025 20.630 ;
      RECT 16.645 20.130 16.905 20.630 ;
      RECT 20.525 20.130 20.785 20.630 ;
      RECT 24.405 20.130 24.665 20.630 ;
      RECT 28.285 20.130 28.545 20.630 ;
      RECT 32.165 20.130 32.425 20.630 ;
      RECT 36.045 20.130 36.305 20.630 ;
      RECT 39.925 20.130 40.185 20.630 ;
      RECT 43.805 20.130 44.065 20.630 ;
      RECT 47.685 20.130 47.945 20.630 ;
      RECT 51.565 20.130 51.825 20.630 ;
      RECT 55.445 20.130 55.705 20.630 ;
      RECT 59.325 20.130 59.585 20.630 ;
      RECT 0.870 20.810 1.130 21.260 ;
      RECT 4.750 20.810 5.010 21.260 ;
      RECT 8.630 20.810 8.890 21.260 ;
      RECT 12.510 20.810 12.770 21.260 ;
      RECT 16.390 20.810 16.650 21.260 ;
      RECT 20.270 20.810 20.530 21.260 ;
      RECT 24.150 20.810 24.410 21.260 ;
      RECT 28.030 20.810 28.290 21.260 ;
      RECT 31.910 20.810 32.170 21.260 ;
      RECT 35.790 20.810 36.050 21.260 ;
      RECT 39.670 20.810 39.930 21.260 ;
      RECT 43.550 20.810 43.810 21.260 ;
      RECT 47.430 20.810 47.690 21.260 ;
      RECT 51.310 20.810 51.570 21.260 ;
      RECT 55.190 20.810 55.450 21.260 ;
      RECT 59.070 20.810 59.330 21.260 ;
      RECT -0.395 23.550 60.595 23.830 ;
      RECT -0.395 23.830 -0.135 27.430 ;
      RECT 0.640 23.830 0.850 24.410 ;
      RECT 4.520 23.830 4.730 24.410 ;
      RECT 8.400 23.830 8.610 24.410 ;
      RECT 12.280 23.830 12.490 24.410 ;
      RECT 16.160 23.830 16.370 24.410 ;
      RECT 20.040 23.830 20.250 24.410 ;
      RECT 23.920 23.830 24.130 24.410 ;
      RECT 27.800 23.830 28.010 24.410 ;
      RECT 31.680 23.830 31.890 24.410 ;
      RECT 35.560 23.830 35.770 24.410 ;
      RECT 39.440 23.830 39.650 24.410 ;
      RECT 43.320 23.830 43.530 24.410 ;
      RECT 47.200 23.830 47.410 24.410 ;
      RECT 51.080 23.830 51.290 24.410 ;
      RECT 54.960 23.830 55.170 24.410 ;
      RECT 58.840 23.830 59.050 24.410 ;
      RECT 60.335 23.830 60.595 27.430 ;
      RECT 1.125 24.010 1.385 24.510 ;
      RECT 5.005 24.010 5.265 24.510 ;
      RECT 8.885 24.010 9.145 24.510 ;
      RECT 12.765 24.010 13.025 24.510 ;
      RECT 16.645 24.010 16.905 24.510 ;
      RECT 20.525 24.010 20.785 24.510 ;
      RECT 24.405 24.010 24.665 24.510 ;
      RECT 28.285 24.010 28.545 24.510 ;
      RECT 32.165 24.010 32.425 24.510 ;
      RECT 36.045 24.010 36.305 24.510 ;
      RECT 39.925 24.010 40.185 24.510 ;
      RECT 43.805 24.010 44.065 24.510 ;
      RECT 47.685 24.010 47.945 24.510 ;
      RECT 51.565 24.010 51.825 24.510 ;
      RECT 55.445 24.010 55.705 24.510 ;
      RECT 59.325 24.010 59.585 24.510 ;
      RECT 0.870 24.690 1.130 25.140 ;
      RECT 4.750 24.690 5.010 25.140 ;
      RECT 8.630 24.690 8.890 25.140 ;
      RECT 12.510 24.690 12.770 25.140 ;
      RECT 16.390 24.690 16.650 25.140 ;
      RECT 20.270 24.690 20.530 25.140 ;
      RECT 24.150 24.690 24.410 25.140 ;
      RECT 28.030 24.690 28.290 25.140 ;
      RECT 31.910 24.690 32.170 25.140 ;
      RECT 35.790 24.690 36.050 25.140 ;
      RECT 39.670 24.690 39.930 25.140 ;
      RECT 43.550 24.690 43.810 25.140 ;
      RECT 47.430 24.690 47.690 25.140 ;
      RECT 51.310 24.690 51.570 25.140 ;
      RECT 55.190 24.690 55.450 25.140 ;
      RECT 59.070 24.690 59.330 25.140 ;
      RECT -0.395 27.430 60.595 27.710 ;
      RECT -0.395 27.710 -0.135 29.540 ;
      RECT 0.640 27.710 0.850 28.290 ;
      RECT 4.520 27.710 4.730 28.290 ;
      RECT 8.400 27.710 8.610 28.290 ;
      RECT 12.280 27.710 12.490 28.290 ;
      RECT 16.160 27.710 16.370 28.290 ;
      RECT 20.040 27.710 20.250 28.290 ;
      RECT 23.920 27.710 24.130 28.290 ;
      RECT 27.800 27.710 28.010 28.290 ;
      RECT 31.680 27.710 31.890 28.290 ;
      RECT 35.560 27.710 35.770 28.290 ;
      RECT 39.440 27.710 39.650 28.290 ;
      RECT 43.320 27.710 43.530 28.290 ;
      RECT 47.200 27.710 47.410 28.290 ;
      RECT 51.080 27.710 51.290 28.290 ;
      RECT 54.960 27.710 55.170 28.290 ;
      RECT 58.840 27.710 59.050 28.290 ;
      RECT 60.335 27.710 60.595 29.540 ;
      RECT 1.125 27.890 1.385 28.390 ;
      RECT 5.005 27.890 5.265 28.390 ;
      RECT 8.885 27.890 9.145 28.390 ;
      RECT 12.765 27.890 13.025 28.390 ;
      RECT 16.645 27.890 16.905 28.390 ;
      RECT 20.525 27.890 20.785 28.390 ;
      RECT 24.405 27.890 24.665 28.390 ;
      RECT 28.285 27.890 28.545 28.390 ;
      RECT 32.165 27.890 32.425 28.390 ;
      RECT 36.045 27.890 36.305 28.390 ;
      RECT 39.925 27.890 40.185 28.390 ;
      RECT 43.805 27.890 44.065 28.390 ;
      RECT 47.685 27.890 47.945 28.390 ;
      RECT 51.565 27.890 51.825 28.390 ;
      RECT 55.445 27.890 55.705 28.390 ;
      RECT 59.325 27.890 59.585 28.390 ;
      RECT 0.870 28.570 1.130 29.020 ;
      RECT 4.750 28.570 5.010 29.020 ;
      RECT 8.630 28.570 8.890 29.020 ;
      RECT 12.510 28.570 12.770 29.020 ;
      RECT 16.390 28.570 16.650 29.020 ;
      RECT 20.270 28.570 20.530 29.020 ;
      RECT 24.150 28.570 24.410 29.020 ;
      RECT 28.030 28.570 28.290 29.020 ;
      RECT 31.910 28.570 32.170 29.020 ;
      RECT 35.790 28.570 36.050 29.020 ;
      RECT 39.670 28.570 39.930 29.020 ;
      RECT 43.550 28.570 43.810 29.020 ;
      RECT 47.430 28.570 47.690 29.020 ;
      RECT 51.310 28.570 51.570 29.020 ;
      RECT 55.190 28.570 55.450 29.020 ;
      RECT 59.070 28.570 59.330 29.020 ;
      RECT 29.950 29.520 30.250 29.540 ;
      RECT -0.395 29.540 60.595 29.800 ;
      RECT 29.950 29.800 30.250 35.675 ;
    LAYER Metal2 ;
      RECT 2.580 0.310 3.300 0.510 ;
      RECT 56.900 0.310 57.620 0.510 ;
      RECT 58.840 0.310 59.560 0.510 ;
      RECT 1.065 0.810 1.445 1.190 ;
      RECT 4.945 0.810 5.325 1.190 ;
      RECT 8.825 0.810 9.205 1.190 ;
      RECT 12.705 0.810 13.085 1.190 ;
      RECT 16.585 0.810 16.965 1.190 ;
      RECT 20.465 0.810 20.845 1.190 ;
      RECT 24.345 0.810 24.725 1.190 ;
      RECT 28.225 0.810 28.605 1.190 ;
      RECT 32.105 0.810 32.485 1.190 ;
      RECT 35.985 0.810 36.365 1.190 ;
      RECT 39.865 0.810 40.245 1.190 ;
      RECT 43.745 0.810 44.125 1.190 ;
      RECT 47.625 0.810 48.005 1.190 ;
      RECT 51.505 0.810 51.885 1.190 ;
      RECT 55.385 0.810 55.765 1.190 ;
      RECT -2.580 1.615 28.305 1.815 ;
      RECT -2.140 2.055 43.825 2.255 ;
      RECT -1.700 2.495 51.585 2.695 ;
      RECT -1.260 2.935 55.465 3.135 ;
      RECT 2.580 4.190 3.300 4.390 ;
      RECT 56.900 4.190 57.620 4.390 ;
      RECT 1.065 4.690 1.445 5.070 ;
      RECT 4.945 4.690 5.325 5.070 ;
      RECT 8.825 4.690 9.205 5.070 ;
      RECT 12.705 4.690 13.085 5.070 ;
      RECT 16.585 4.690 16.965 5.070 ;
      RECT 20.465 4.690 20.845 5.070 ;
      RECT 24.345 4.690 24.725 5.070 ;
      RECT 28.225 4.690 28.605 5.070 ;
      RECT 32.105 4.690 32.485 5.070 ;
      RECT 35.985 4.690 36.365 5.070 ;
      RECT 39.865 4.690 40.245 5.070 ;
      RECT 43.745 4.690 44.125 5.070 ;
      RECT 47.625 4.690 48.005 5.070 ;
      RECT 51.505 4.690 51.885 5.070 ;
      RECT 55.385 4.690 55.765 5.070 ;
      RECT 59.265 4.690 59.645 5.070 ;
      RECT -3.020 5.495 59.345 5.695 ;
      RECT 2.580 8.070 3.300 8.270 ;
      RECT 56.900 8.070 57.620 8.270 ;
      RECT 1.065 8.570 1.445 8.950 ;
      RECT 4.945 8.570 5.325 8.950 ;
      RECT 8.825 8.570 9.205 8.950 ;
      RECT 12.705 8.570 13.085 8.950 ;
      RECT 16.585 8.570 16.965 8.950 ;
      RECT 20.465 8.570 20.845 8.950 ;
      RECT 24.345 8.570 24.725 8.950 ;
      RECT 28.225 8.570 28.605 8.950 ;
      RECT 32.105 8.570 32.485 8.950 ;
      RECT 35.985 8.570 36.365 8.950 ;
      RECT 39.865 8.570 40.245 8.950 ;
      RECT 43.745 8.570 44.125 8.950 ;
      RECT 47.625 8.570 48.005 8.950 ;
      RECT 51.505 8.570 51.885 8.950 ;
      RECT 55.385 8.570 55.765 8.950 ;
      RECT 59.265 8.570 59.645 8.950 ;
      RECT -3.460 9.375 59.345 9.575 ;
      RECT 2.580 11.950 3.300 12.150 ;
      RECT 56.900 11.950 57.620 12.150 ;
      RECT 1.065 12.450 1.445 12.830 ;
      RECT 4.945 12.450 5.325 12.830 ;
      RECT 8.825 12.450 9.205 12.830 ;
      RECT 12.705 12.450 13.085 12.830 ;
      RECT 16.585 12.450 16.965 12.830 ;
      RECT 20.465 12.450 20.845 12.830 ;
      RECT 24.345 12.450 24.725 12.830 ;
      RECT 28.225 12.450 28.605 12.830 ;
      RECT 32.105 12.450 32.485 12.830 ;
      RECT 35.985 12.450 36.365 12.830 ;
      RECT 39.865 12.450 40.245 12.830 ;
      RECT 43.745 12.450 44.125 12.830 ;
      RECT 47.625 12.450 48.005 12.830 ;
      RECT 51.505 12.450 51.885 12.830 ;
      RECT 55.385 12.450 55.765 12.830 ;
      RECT 59.265 12.450 59.645 12.830 ;
      RECT -3.460 13.255 59.345 13.455 ;
      RECT 2.580 15.830 3.300 16.030 ;
      RECT 56.900 15.830 57.620 16.030 ;
      RECT 1.065 16.330 1.445 16.710 ;
      RECT 4.945 16.330 5.325 16.710 ;
      RECT 8.825 16.330 9.205 16.710 ;
      RECT 12.705 16.330 13.085 16.710 ;
      RECT 16.585 16.330 16.965 16.710 ;
      RECT 20.465 16.330 20.845 16.710 ;
      RECT 24.345 16.330 24.725 16.710 ;
      RECT 28.225 16.330 28.605 16.710 ;
      RECT 32.105 16.330 32.485 16.710 ;
      RECT 35.985 16.330 36.365 16.710 ;
      RECT 39.865 16.330 40.245 16.710 ;
      RECT 43.745 16.330 44.125 16.710 ;
      RECT 47.625 16.330 48.005 16.710 ;
      RECT 51.505 16.330 51.885 16.710 ;
      RECT 55.385 16.330 55.765 16.710 ;
      RECT 59.265 16.330 59.645 16.710 ;
      RECT -3.900 17.135 59.345 17.335 ;
      RECT 2.580 19.710 3.300 19.910 ;
      RECT 56.900 19.710 57.620 19.910 ;
      RECT 1.065 20.210 1.445 20.590 ;
      RECT 4.945 20.210 5.325 20.590 ;
      RECT 8.825 20.210 9.205 20.590 ;
      RECT 12.705 20.210 13.085 20.590 ;
      RECT 16.585 20.210 16.965 20.590 ;
      RECT 20.465 20.210 20.845 20.590 ;
      RECT 24.345 20.210 24.725 20.590 ;
      RECT 28.225 20.210 28.605 20.590 ;
      RECT 32.105 20.210 32.485 20.590 ;
      RECT 35.985 20.210 36.365 20.590 ;
      RECT 39.865 20.210 40.245 20.590 ;
      RECT 43.745 20.210 44.125 20.590 ;
      RECT 47.625 20.210 48.005 20.590 ;
      RECT 51.505 20.210 51.885 20.590 ;
      RECT 55.385 20.210 55.765 20.590 ;
      RECT 59.265 20.210 59.645 20.590 ;
      RECT -3.900 21.015 59.345 21.215 ;
      RECT 2.580 23.590 3.300 23.790 ;
      RECT 56.900 23.590 57.620 23.790 ;
      RECT 1.065 24.090 1.445 24.470 ;
      RECT 4.945 24.090 5.325 24.470 ;
      RECT 8.825 24.090 9.205 24.470 ;
      RECT 12.705 24.090 13.085 24.470 ;
      RECT 16.585 24.090 16.965 24.470 ;
      RECT 20.465 24.090 20.845 24.470 ;
      RECT 24.345 24.090 24.725 24.470 ;
      RECT 28.225 24.090 28.605 24.470 ;
      RECT 32.105 24.090 32.485 24.470 ;
      RECT 35.985 24.090 36.365 24.470 ;
      RECT 39.865 24.090 40.245 24.470 ;
      RECT 43.745 24.090 44.125 24.470 ;
      RECT 47.625 24.090 48.005 24.470 ;
      RECT 51.505 24.090 51.885 24.470 ;
      RECT 55.385 24.090 55.765 24.470 ;
      RECT 59.265 24.090 59.645 24.470 ;
      RECT -3.900 24.895 59.345 25.095 ;
      RECT 2.580 27.470 3.300 27.670 ;
      RECT 56.900 27.470 57.620 27.670 ;
      RECT 1.065 27.970 1.445 28.350 ;
      RECT 4.945 27.970 5.325 28.350 ;
      RECT 8.825 27.970 9.205 28.350 ;
      RECT 12.705 27.970 13.085 28.350 ;
      RECT 16.585 27.970 16.965 28.350 ;
      RECT 20.465 27.970 20.845 28.350 ;
      RECT 24.345 27.970 24.725 28.350 ;
      RECT 28.225 27.970 28.605 28.350 ;
      RECT 32.105 27.970 32.485 28.350 ;
      RECT 35.985 27.970 36.365 28.350 ;
      RECT 39.865 27.970 40.245 28.350 ;
      RECT 43.745 27.970 44.125 28.350 ;
      RECT 47.625 27.970 48.005 28.350 ;
      RECT 51.505 27.970 51.885 28.350 ;
      RECT 55.385 27.970 55.765 28.350 ;
      RECT 59.265 27.970 59.645 28.350 ;
      RECT -3.900 28.775 59.345 28.975 ;
      RECT 29.910 35.340 30.290 35.720 ;
    LAYER Metal3 ;
      RECT 2.580 0.310 3.300 0.510 ;
      RECT 56.900 0.310 57.620 0.510 ;
      RECT 58.840 0.310 59.560 0.510 ;
      RECT 1.065 0.810 1.445 1.190 ;
      RECT 4.945 0.810 5.325 1.190 ;
      RECT 8.825 0.810 9.205 1.190 ;
      RECT 12.705 0.810 13.085 1.190 ;
      RECT 16.585 0.810 16.965 1.190 ;
      RECT 20.465 0.810 20.845 1.190 ;
      RECT 24.345 0.810 24.725 1.190 ;
      RECT 28.225 0.810 28.605 1.190 ;
      RECT 32.105 0.810 32.485 1.190 ;
      RECT 35.985 0.810 36.365 1.190 ;
      RECT 39.865 0.810 40.245 1.190 ;
      RECT 43.745 0.810 44.125 1.190 ;
      RECT 47.625 0.810 48.005 1.190 ;
      RECT 51.505 0.810 51.885 1.190 ;
      RECT 55.385 0.810 55.765 1.190 ;
      RECT 2.580 4.190 3.300 4.390 ;
      RECT 56.900 4.190 57.620 4.390 ;
      RECT 1.065 4.690 1.445 5.070 ;
      RECT 4.945 4.690 5.325 5.070 ;
      RECT 8.825 4.690 9.205 5.070 ;
      RECT 12.705 4.690 13.085 5.070 ;
      RECT 16.585 4.690 16.965 5.070 ;
      RECT 20.465 4.690 20.845 5.070 ;
      RECT 24.345 4.690 24.725 5.070 ;
      RECT 28.225 4.690 28.605 5.070 ;
      RECT 32.105 4.690 32.485 5.070 ;
      RECT 35.985 4.690 36.365 5.070 ;
      RECT 39.865 4.690 40.245 5.070 ;
      RECT 43.745 4.690 44.125 5.070 ;
      RECT 47.625 4.690 48.005 5.070 ;
      RECT 51.505 4.690 51.885 5.070 ;
      RECT 55.385 4.690 55.765 5.070 ;
      RECT 59.265 4.690 59.645 5.070 ;
      RECT 2.580 8.070 3.300 8.270 ;
      RECT 56.900 8.070 57.620 8.270 ;
      RECT 1.065 8.570 1.445 8.950 ;
      RECT 4.945 8.570 5.325 8.950 ;
      RECT 8.825 8.570 9.205 8.950 ;
      RECT 12.705 8.570 13.085 8.950 ;
      RECT 16.585 8.570 16.965 8.950 ;
      RECT 20.465 8.570 20.845 8.950 ;
      RECT 24.345 8.570 24.725 8.950 ;
      RECT 28.225 8.570 28.605 8.950 ;
      RECT 32.105 8.570 32.485 8.950 ;
      RECT 35.985 8.570 36.365 8.950 ;
      RECT 39.865 8.570 40.245 8.950 ;
      RECT 43.745 8.570 44.125 8.950 ;
      RECT 47.625 8.570 48.005 8.950 ;
      RECT 51.505 8.570 51.885 8.950 ;
      RECT 55.385 8.570 55.765 8.950 ;
      RECT 59.265 8.570 59.645 8.950 ;
      RECT 2.580 11.950 3.300 12.150 ;
      RECT 56.900 11.950 57.620 12.150 ;
      RECT 1.065 12.450 1.445 12.830 ;
      RECT 4.945 12.450 5.325 12.830 ;
      RECT 8.825 12.450 9.205 12.830 ;
      RECT 12.705 12.450 13.085 12.830 ;
      RECT 16.585 12.450 16.965 12.830 ;
      RECT 20.465 12.450 20.845 12.830 ;
      RECT 24.345 12.450 24.725 12.830 ;
      RECT 28.225 12.450 28.605 12.830 ;
      RECT 32.105 12.450 32.485 12.830 ;
      RECT 35.985 12.450 36.365 12.830 ;
      RECT 39.865 12.450 40.245 12.830 ;
      RECT 43.745 12.450 44.125 12.830 ;
      RECT 47.625 12.450 48.005 12.830 ;
      RECT 51.505 12.450 51.885 12.830 ;
      RECT 55.385 12.450 55.765 12.830 ;
      RECT 59.265 12.450 59.645 12.830 ;
      RECT 2.580 15.830 3.300 16.030 ;
      RECT 56.900 15.830 57.620 16.030 ;
      RECT 1.065 16.330 1.445 16.710 ;
      RECT 4.945 16.330 5.325 16.710 ;
      RECT 8.825 16.330 9.205 16.710 ;
      RECT 12.705 16.330 13.085 16.710 ;
      RECT 16.585 16.330 16.965 16.710 ;
      RECT 20.465 16.330 20.845 16.710 ;
      RECT 24.345 16.330 24.725 16.710 ;
      RECT 28.225 16.330 28.605 16.710 ;
      RECT 32.105 16.330 32.485 16.710 ;
      RECT 35.985 16.330 36.365 16.710 ;
      RECT 39.865 16.330 40.245 16.710 ;
      RECT 43.745 16.330 44.125 16.710 ;
      RECT 47.625 16.330 48.005 16.710 ;
      RECT 51.505 16.330 51.885 16.710 ;
      RECT 55.385 16.330 55.765 16.710 ;
      RECT 59.265 16.330 59.645 16.710 ;
      RECT 2.580 19.710 3.300 19.910 ;
      RECT 56.900 19.710 57.620 19.910 ;
      RECT 1.065 20.210 1.445 20.590 ;
      RECT 4.945 20.210 5.325 20.590 ;
      RECT 8.825 20.210 9.205 20.590 ;
      RECT 12.705 20.210 13.085 20.590 ;
      RECT 16.585 20.210 16.965 20.590 ;
      RECT 20.465 20.210 20.845 20.590 ;
      RECT 24.345 20.210 24.725 20.590 ;
      RECT 28.225 20.210 28.605 20.590 ;
      RECT 32.105 20.210 32.485 20.590 ;
      RECT 35.985 20.210 36.365 20.590 ;
      RECT 39.865 20.210 40.245 20.590 ;
      RECT 43.745 20.210 44.125 20.590 ;
      RECT 47.625 20.210 48.005 20.590 ;
      RECT 51.505 20.210 51.885 20.590 ;
      RECT 55.385 20.210 55.765 20.590 ;
      RECT 59.265 20.210 59.645 20.590 ;
      RECT 2.580 23.590 3.300 23.790 ;
      RECT 56.900 23.590 57.620 23.790 ;
      RECT 1.065 24.090 1.445 24.470 ;
      RECT 4.945 24.090 5.325 24.470 ;
      RECT 8.825 24.090 9.205 24.470 ;
      RECT 12.705 24.090 13.085 24.470 ;
      RECT 16.585 24.090 16.965 24.470 ;
      RECT 20.465 24.090 20.845 24.470 ;
      RECT 24.345 24.090 24.725 24.470 ;
      RECT 28.225 24.090 28.605 24.470 ;
      RECT 32.105 24.090 32.485 24.470 ;
      RECT 35.985 24.090 36.365 24.470 ;
      RECT 39.865 24.090 40.245 24.470 ;
      RECT 43.745 24.090 44.125 24.470 ;
      RECT 47.625 24.090 48.005 24.470 ;
      RECT 51.505 24.090 51.885 24.470 ;
      RECT 55.385 24.090 55.765 24.470 ;
      RECT 59.265 24.090 59.645 24.470 ;
      RECT 2.580 27.470 3.300 27.670 ;
      RECT 56.900 27.470 57.620 27.670 ;
      RECT 1.065 27.970 1.445 28.350 ;
      RECT 4.945 27.970 5.325 28.350 ;
      RECT 8.825 27.970 9.205 28.350 ;
      RECT 12.705 27.970 13.085 28.350 ;
      RECT 16.585 27.970 16.965 28.350 ;
      RECT 20.465 27.970 20.845 28.350 ;
      RECT 24.345 27.970 24.725 28.350 ;
      RECT 28.225 27.970 28.605 28.350 ;
      RECT 32.105 27.970 32.485 28.350 ;
      RECT 35.985 27.970 36.365 28.350 ;
      RECT 39.865 27.970 40.245 28.350 ;
      RECT 43.745 27.970 44.125 28.350 ;
      RECT 47.625 27.970 48.005 28.350 ;
      RECT 51.505 27.970 51.885 28.350 ;
      RECT 55.385 27.970 55.765 28.350 ;
      RECT 59.265 27.970 59.645 28.350 ;
      RECT 29.910 35.340 30.290 35.720 ;
    LAYER Metal4 ;
      RECT 2.580 0.310 3.300 0.510 ;
      RECT 56.900 0.310 57.620 0.510 ;
      RECT 58.840 0.310 59.560 0.510 ;
      RECT 1.065 0.810 1.445 1.190 ;
      RECT 4.945 0.810 5.325 1.190 ;
      RECT 8.825 0.810 9.205 1.190 ;
      RECT 12.705 0.810 13.085 1.190 ;
      RECT 16.585 0.810 16.965 1.190 ;
      RECT 20.465 0.810 20.845 1.190 ;
      RECT 24.345 0.810 24.725 1.190 ;
      RECT 28.225 0.810 28.605 1.190 ;
      RECT 32.105 0.810 32.485 1.190 ;
      RECT 35.985 0.810 36.365 1.190 ;
      RECT 39.865 0.810 40.245 1.190 ;
      RECT 43.745 0.810 44.125 1.190 ;
      RECT 47.625 0.810 48.005 1.190 ;
      RECT 51.505 0.810 51.885 1.190 ;
      RECT 55.385 0.810 55.765 1.190 ;
      RECT 2.580 4.190 3.300 4.390 ;
      RECT 56.900 4.190 57.620 4.390 ;
      RECT 1.065 4.690 1.445 5.070 ;
      RECT 4.945 4.690 5.325 5.070 ;
      RECT 8.825 4.690 9.205 5.070 ;
      RECT 12.705 4.690 13.085 5.070 ;
      RECT 16.585 4.690 16.965 5.070 ;
      RECT 20.465 4.690 20.845 5.070 ;
      RECT 24.345 4.690 24.725 5.070 ;
      RECT 28.225 4.690 28.605 5.070 ;
      RECT 32.105 4.690 32.485 5.070 ;
      RECT 35.985 4.690 36.365 5.070 ;
      RECT 39.865 4.690 40.245 5.070 ;
      RECT 43.745 4.690 44.125 5.070 ;
      RECT 47.625 4.690 48.005 5.070 ;
      RECT 51.505 4.690 51.885 5.070 ;
      RECT 55.385 4.690 55.765 5.070 ;
      RECT 59.265 4.690 59.645 5.070 ;
      RECT 2.580 8.070 3.300 8.270 ;
      RECT 56.900 8.070 57.620 8.270 ;
      RECT 1.065 8.570 1.445 8.950 ;
      RECT 4.945 8.570 5.325 8.950 ;
      RECT 8.825 8.570 9.205 8.950 ;
      RECT 12.705 8.570 13.085 8.950 ;
      RECT 16.585 8.570 16.965 8.950 ;
      RECT 20.465 8.570 20.845 8.950 ;
      RECT 24.345 8.570 24.725 8.950 ;
      RECT 28.225 8.570 28.605 8.950 ;
      RECT 32.105 8.570 32.485 8.950 ;
      RECT 35.985 8.570 36.365 8.950 ;
      RECT 39.865 8.570 40.245 8.950 ;
      RECT 43.745 8.570 44.125 8.950 ;
      RECT 47.625 8.570 48.005 8.950 ;
      RECT 51.505 8.570 51.885 8.950 ;
      RECT 55.385 8.570 55.765 8.950 ;
      RECT 59.265 8.570 59.645 8.950 ;
      RECT 2.580 11.950 3.300 12.150 ;
      RECT 56.900 11.950 57.620 12.150 ;
      RECT 1.065 12.450 1.445 12.830 ;
      RECT 4.945 12.450 5.325 12.830 ;
      RECT 8.825 12.450 9.205 12.830 ;
      RECT 12.705 12.450 13.085 12.830 ;
      RECT 16.585 12.450 16.965 12.830 ;
      RECT 20.465 12.450 20.845 12.830 ;
      RECT 24.345 12.450 24.725 12.830 ;
      RECT 28.225 12.450 28.605 12.830 ;
      RECT 32.105 12.450 32.485 12.830 ;
      RECT 35.985 12.450 36.365 12.830 ;
      RECT 39.865 12.450 40.245 12.830 ;
      RECT 43.745 12.450 44.125 12.830 ;
      RECT 47.625 12.450 48.005 12.830 ;
      RECT 51.505 12.450 51.885 12.830 ;
      RECT 55.385 12.450 55.765 12.830 ;
      RECT 59.265 12.450 59.645 12.830 ;
      RECT 2.580 15.830 3.300 16.030 ;
      RECT 56.900 15.830 57.620 16.030 ;
      RECT 1.065 16.330 1.445 16.710 ;
      RECT 4.945 16.330 5.325 16.710 ;
      RECT 8.825 16.330 9.205 16.710 ;
      RECT 12.705 16.330 13.085 16.710 ;
      RECT 16.585 16.330 16.965 16.710 ;
      RECT 20.465 16.330 20.845 16.710 ;
      RECT 24.345 16.330 24.725 16.710 ;
      RECT 28.225 16.330 28.605 16.710 ;
      RECT 32.105 16.330 32.485 16.710 ;
      RECT 35.985 16.330 36.365 16.710 ;
      RECT 39.865 16.330 40.245 16.710 ;
      RECT 43.745 16.330 44.125 16.710 ;
      RECT 47.625 16.330 48.005 16.710 ;
      RECT 51.505 16.330 51.885 16.710 ;
      RECT 55.385 16.330 55.765 16.710 ;
      RECT 59.265 16.330 59.645 16.710 ;
      RECT 2.580 19.710 3.300 19.910 ;
      RECT 56.900 19.710 57.620 19.910 ;
      RECT 1.065 20.210 1.445 20.590 ;
      RECT 4.945 20.210 5.325 20.590 ;
      RECT 8.825 20.210 9.205 20.590 ;
      RECT 12.705 20.210 13.085 20.590 ;
      RECT 16.585 20.210 16.965 20.590 ;
      RECT 20.465 20.210 20.845 20.590 ;
      RECT 24.345 20.210 24.725 20.590 ;
      RECT 28.225 20.210 28.605 20.590 ;
      RECT 32.105 20.210 32.485 20.590 ;
      RECT 35.985 20.210 36.365 20.590 ;
      RECT 39.865 20.210 40.245 20.590 ;
      RECT 43.745 20.210 44.125 20.590 ;
      RECT 47.625 20.210 48.005 20.590 ;
      RECT 51.505 20.210 51.885 20.590 ;
      RECT 55.385 20.210 55.765 20.590 ;
      RECT 59.265 20.210 59.645 20.590 ;
      RECT 2.580 23.590 3.300 23.790 ;
      RECT 56.900 23.590 57.620 23.790 ;
      RECT 1.065 24.090 1.445 24.470 ;
      RECT 4.945 24.090 5.325 24.470 ;
      RECT 8.825 24.090 9.205 24.470 ;
      RECT 12.705 24.090 13.085 24.470 ;
      RECT 16.585 24.090 16.965 24.470 ;
      RECT 20.465 24.090 20.845 24.470 ;
      RECT 24.345 24.090 24.725 24.470 ;
      RECT 28.225 24.090 28.605 24.470 ;
      RECT 32.105 24.090 32.485 24.470 ;
      RECT 35.985 24.090 36.365 24.470 ;
      RECT 39.865 24.090 40.245 24.470 ;
      RECT 43.745 24.090 44.125 24.470 ;
      RECT 47.625 24.090 48.005 24.470 ;
      RECT 51.505 24.090 51.885 24.470 ;
      RECT 55.385 24.090 55.765 24.470 ;
      RECT 59.265 24.090 59.645 24.470 ;
      RECT 2.580 27.470 3.300 27.670 ;
      RECT 56.900 27.470 57.620 27.670 ;
      RECT 1.065 27.970 1.445 28.350 ;
      RECT 4.945 27.970 5.325 28.350 ;
      RECT 8.825 27.970 9.205 28.350 ;
      RECT 12.705 27.970 13.085 28.350 ;
      RECT 16.585 27.970 16.965 28.350 ;
      RECT 20.465 27.970 20.845 28.350 ;
      RECT 24.345 27.970 24.725 28.350 ;
      RECT 28.225 27.970 28.605 28.350 ;
      RECT 32.105 27.970 32.485 28.350 ;
      RECT 35.985 27.970 36.365 28.350 ;
      RECT 39.865 27.970 40.245 28.350 ;
      RECT 43.745 27.970 44.125 28.350 ;
      RECT 47.625 27.970 48.005 28.350 ;
      RECT 51.505 27.970 51.885 28.350 ;
      RECT 55.385 27.970 55.765 28.350 ;
      RECT 59.265 27.970 59.645 28.350 ;
      RECT 29.910 35.340 30.290 35.720 ;
    LAYER Metal5 ;
      RECT -6.380 -6.680 66.580 -3.180 ;
      RECT -6.680 -2.620 -3.180 31.780 ;
      RECT 63.380 -2.620 66.880 31.780 ;
      RECT -1.040 -1.040 61.240 -0.840 ;
      RECT -1.040 -0.840 -0.840 2.840 ;
      RECT 2.840 -0.840 3.040 2.840 ;
      RECT 6.720 -0.840 6.920 2.840 ;
      RECT 10.600 -0.840 10.800 2.840 ;
      RECT 14.480 -0.840 14.680 2.840 ;
      RECT 18.360 -0.840 18.560 2.840 ;
      RECT 22.240 -0.840 22.440 2.840 ;
      RECT 26.120 -0.840 26.320 2.840 ;
      RECT 30.000 -0.840 30.200 2.840 ;
      RECT 33.880 -0.840 34.080 2.840 ;
      RECT 37.760 -0.840 37.960 2.840 ;
      RECT 41.640 -0.840 41.840 2.840 ;
      RECT 45.520 -0.840 45.720 2.840 ;
      RECT 49.400 -0.840 49.600 2.840 ;
      RECT 53.280 -0.840 53.480 2.840 ;
      RECT 57.160 -0.840 61.240 2.840 ;
      RECT -0.600 -0.600 2.600 2.600 ;
      RECT 3.280 -0.600 6.480 2.600 ;
      RECT 7.160 -0.600 10.360 2.600 ;
      RECT 11.040 -0.600 14.240 2.600 ;
      RECT 14.920 -0.600 18.120 2.600 ;
      RECT 18.800 -0.600 22.000 2.600 ;
      RECT 22.680 -0.600 25.880 2.600 ;
      RECT 26.560 -0.600 29.760 2.600 ;
      RECT 30.440 -0.600 33.640 2.600 ;
      RECT 34.320 -0.600 37.520 2.600 ;
      RECT 38.200 -0.600 41.400 2.600 ;
      RECT 42.080 -0.600 45.280 2.600 ;
      RECT 45.960 -0.600 49.160 2.600 ;
      RECT 49.840 -0.600 53.040 2.600 ;
      RECT 53.720 -0.600 56.920 2.600 ;
      RECT -1.040 2.840 61.240 3.040 ;
      RECT -1.040 3.040 -0.840 6.720 ;
      RECT 2.840 3.040 3.040 6.720 ;
      RECT 6.720 3.040 6.920 6.720 ;
      RECT 10.600 3.040 10.800 6.720 ;
      RECT 14.480 3.040 14.680 6.720 ;
      RECT 18.360 3.040 18.560 6.720 ;
      RECT 22.240 3.040 22.440 6.720 ;
      RECT 26.120 3.040 26.320 6.720 ;
      RECT 30.000 3.040 30.200 6.720 ;
      RECT 33.880 3.040 34.080 6.720 ;
      RECT 37.760 3.040 37.960 6.720 ;
      RECT 41.640 3.040 41.840 6.720 ;
      RECT 45.520 3.040 45.720 6.720 ;
      RECT 49.400 3.040 49.600 6.720 ;
      RECT 53.280 3.040 53.480 6.720 ;
      RECT 57.160 3.040 57.360 6.720 ;
      RECT 61.040 3.040 61.240 6.720 ;
      RECT -0.600 3.280 2.600 6.480 ;
      RECT 3.280 3.280 6.480 6.480 ;
      RECT 7.160 3.280 10.360 6.480 ;
      RECT 11.040 3.280 14.240 6.480 ;
      RECT 14.920 3.280 18.120 6.480 ;
      RECT 18.800 3.280 22.000 6.480 ;
      RECT 22.680 3.280 25.880 6.480 ;
      RECT 26.560 3.280 29.760 6.480 ;
      RECT 30.440 3.280 33.640 6.480 ;
      RECT 34.320 3.280 37.520 6.480 ;
      RECT 38.200 3.280 41.400 6.480 ;
      RECT 42.080 3.280 45.280 6.480 ;
      RECT 45.960 3.280 49.160 6.480 ;
      RECT 49.840 3.280 53.040 6.480 ;
      RECT 53.720 3.280 56.920 6.480 ;
      RECT 57.600 3.280 60.800 6.480 ;
      RECT -1.040 6.720 61.240 6.920 ;
      RECT -1.040 6.920 -0.840 10.600 ;
      RECT 2.840 6.920 3.040 10.600 ;
      RECT 6.720 6.920 6.920 10.600 ;
      RECT 10.600 6.920 10.800 10.600 ;
      RECT 14.480 6.920 14.680 10.600 ;
      RECT 18.360 6.920 18.560 10.600 ;
      RECT 22.240 6.920 22.440 10.600 ;
      RECT 26.120 6.920 26.320 10.600 ;
      RECT 30.000 6.920 30.200 10.600 ;
      RECT 33.880 6.920 34.080 10.600 ;
      RECT 37.760 6.920 37.960 10.600 ;
      RECT 41.640 6.920 41.840 10.600 ;
      RECT 45.520 6.920 45.720 10.600 ;
      RECT 49.400 6.920 49.600 10.600 ;
      RECT 53.280 6.920 53.480 10.600 ;
      RECT 57.160 6.920 57.360 10.600 ;
      RECT 61.040 6.920 61.240 10.600 ;
      RECT -0.600 7.160 2.600 10.360 ;
      RECT 3.280 7.160 6.480 10.360 ;
      RECT 7.160 7.160 10.360 10.360 ;
      RECT 11.040 7.160 14.240 10.360 ;
      RECT 14.920 7.160 18.120 10.360 ;
      RECT 18.800 7.160 22.000 10.360 ;
      RECT 22.680 7.160 25.880 10.360 ;
      RECT 26.560 7.160 29.760 10.360 ;
      RECT 30.440 7.160 33.640 10.360 ;
      RECT 34.320 7.160 37.520 10.360 ;
      RECT 38.200 7.160 41.400 10.360 ;
      RECT 42.080 7.160 45.280 10.360 ;
      RECT 45.960 7.160 49.160 10.360 ;
      RECT 49.840 7.160 53.040 10.360 ;
      RECT 53.720 7.160 56.920 10.360 ;
      RECT 57.600 7.160 60.800 10.360 ;
      RECT -1.040 10.600 61.240 10.800 ;
      RECT -1.040 10.800 -0.840 14.480 ;
      RECT 2.840 10.800 3.040 14.480 ;
      RECT 6.720 10.800 6.920 14.480 ;
      RECT 10.600 10.800 10.800 14.480 ;
      RECT 14.480 10.800 14.680 14.480 ;
      RECT 18.360 10.800 18.560 14.480 ;
      RECT 22.240 10.800 22.440 14.480 ;
      RECT 26.120 10.800 26.320 14.480 ;
      RECT 30.000 10.800 30.200 14.480 ;
      RECT 33.880 10.800 34.080 14.480 ;
      RECT 37.760 10.800 37.960 14.480 ;
      RECT 41.640 10.800 41.840 14.480 ;
      RECT 45.520 10.800 45.720 14.480 ;
      RECT 49.400 10.800 49.600 14.480 ;
      RECT 53.280 10.800 53.480 14.480 ;
      RECT 57.160 10.800 57.360 14.480 ;
      RECT 61.040 10.800 61.240 14.480 ;
      RECT -0.600 11.040 2.600 14.240 ;
      RECT 3.280 11.040 6.480 14.240 ;
      RECT 7.160 11.040 10.360 14.240 ;
      RECT 11.040 11.040 14.240 14.240 ;
      RECT 14.920 11.040 18.120 14.240 ;
      RECT 18.800 11.040 22.000 14.240 ;
      RECT 22.680 11.040 25.880 14.240 ;
      RECT 26.560 11.040 29.760 14.240 ;
      RECT 30.440 11.040 33.640 14.240 ;
      RECT 34.320 11.040 37.520 14.240 ;
      RECT 38.200 11.040 41.400 14.240 ;
      RECT 42.080 11.040 45.280 14.240 ;
      RECT 45.960 11.040 49.160 14.240 ;
      RECT 49.840 11.040 53.040 14.240 ;
      RECT 53.720 11.040 56.920 14.240 ;
      RECT 57.600 11.040 60.800 14.240 ;
      RECT -1.040 14.480 61.240 14.680 ;
      RECT -1.040 14.680 -0.840 18.360 ;
      RECT 2.840 14.680 3.040 18.360 ;
      RECT 6.720 14.680 6.920 18.360 ;
      RECT 10.600 14.680 10.800 18.360 ;
      RECT 14.480 14.680 14.680 18.360 ;
      RECT 18.360 14.680 18.560 18.360 ;
      RECT 22.240 14.680 22.440 18.360 ;
      RECT 26.120 14.680 26.320 18.360 ;
      RECT 30.000 14.680 30.200 18.360 ;
      RECT 33.880 14.680 34.080 18.360 ;
      RECT 37.760 14.680 37.960 18.360 ;
      RECT 41.640 14.680 41.840 18.360 ;
      RECT 45.520 14.680 45.720 18.360 ;
      RECT 49.400 14.680 49.600 18.360 ;
      RECT 53.280 14.680 53.480 18.360 ;
      RECT 57.160 14.680 57.360 18.360 ;
      RECT 61.040 14.680 61.240 18.360 ;
      RECT -0.600 14.920 2.600 18.120 ;
      RECT 3.280 14.920 6.480 18.120 ;
      RECT 7.160 14.920 10.360 18.120 ;
      RECT 11.040 14.920 14.240 18.120 ;
      RECT 14.920 14.920 18.120 18.120 ;
      RECT 18.800 14.920 22.000 18.120 ;
      RECT 22.680 14.920 25.880 18.120 ;
      RECT 26.560 14.920 29.760 18.120 ;
      RECT 30.440 14.920 33.640 18.120 ;
      RECT 34.320 14.920 37.520 18.120 ;
      RECT 38.200 14.920 41.400 18.120 ;
      RECT 42.080 14.920 45.280 18.120 ;
      RECT 45.960 14.920 49.160 18.120 ;
      RECT 49.840 14.920 53.040 18.120 ;
      RECT 53.720 14.920 56.920 18.120 ;
      RECT 57.600 14.920 60.800 18.120 ;
      RECT -1.040 18.360 61.240 18.560 ;
      RECT -1.040 18.560 -0.840 22.240 ;
      RECT 2.840 18.560 3.040 22.240 ;
      RECT 6.720 18.560 6.920 22.240 ;
      RECT 10.600 18.560 10.800 22.240 ;
      RECT 14.480 18.560 14.680 22.240 ;
      RECT 18.360 18.560 18.560 22.240 ;
      RECT 22.240 18.560 22.440 22.240 ;
      RECT 26.120 18.560 26.320 22.240 ;
      RECT 30.000 18.560 30.200 22.240 ;
      RECT 33.880 18.560 34.080 22.240 ;
      RECT 37.760 18.560 37.960 22.240 ;
      RECT 41.640 18.560 41.840 22.240 ;
      RECT 45.520 18.560 45.720 22.240 ;
      RECT 49.400 18.560 49.600 22.240 ;
      RECT 53.280 18.560 53.480 22.240 ;
      RECT 57.160 18.560 57.360 22.240 ;
      RECT 61.040 18.560 61.240 22.240 ;
      RECT -0.600 18.800 2.600 22.000 ;
      RECT 3.280 18.800 6.480 22.000 ;
      RECT 7.160 18.800 10.360 22.000 ;
      RECT 11.040 18.800 14.240 22.000 ;
      RECT 14.920 18.800 18.120 22.000 ;
      RECT 18.800 18.800 22.000 22.000 ;
      RECT 22.680 18.800 25.880 22.000 ;
      RECT 26.560 18.800 29.760 22.000 ;
      RECT 30.440 18.800 33.640 22.000 ;
      RECT 34.320 18.800 37.520 22.000 ;
      RECT 38.200 18.800 41.400 22.000 ;
      RECT 42.080 18.800 45.280 22.000 ;
      RECT 45.960 18.800 49.160 22.000 ;
      RECT 49.840 18.800 53.040 22.000 ;
      RECT 53.720 18.800 56.920 22.000 ;
      RECT 57.600 18.800 60.800 22.000 ;
      RECT -1.040 22.240 61.240 22.440 ;
      RECT -1.040 22.440 -0.840 26.120 ;
      RECT 2.840 22.440 3.040 26.120 ;
      RECT 6.720 22.440 6.920 26.120 ;
      RECT 10.600 22.440 10.800 26.120 ;
      RECT 14.480 22.440 14.680 26.120 ;
      RECT 18.360 22.440 18.560 26.120 ;
      RECT 22.240 22.440 22.440 26.120 ;
      RECT 26.120 22.440 26.320 26.120 ;
      RECT 30.000 22.440 30.200 26.120 ;
      RECT 33.880 22.440 34.080 26.120 ;
      RECT 37.760 22.440 37.960 26.120 ;
      RECT 41.640 22.440 41.840 26.120 ;
      RECT 45.520 22.440 45.720 26.120 ;
      RECT 49.400 22.440 49.600 26.120 ;
      RECT 53.280 22.440 53.480 26.120 ;
      RECT 57.160 22.440 57.360 26.120 ;
      RECT 61.040 22.440 61.240 26.120 ;
      RECT -0.600 22.680 2.600 25.880 ;
      RECT 3.280 22.680 6.480 25.880 ;
      RECT 7.160 22.680 10.360 25.880 ;
      RECT 11.040 22.680 14.240 25.880 ;
      RECT 14.920 22.680 18.120 25.880 ;
      RECT 18.800 22.680 22.000 25.880 ;
      RECT 22.680 22.680 25.880 25.880 ;
      RECT 26.560 22.680 29.760 25.880 ;
      RECT 30.440 22.680 33.640 25.880 ;
      RECT 34.320 22.680 37.520 25.880 ;
      RECT 38.200 22.680 41.400 25.880 ;
      RECT 42.080 22.680 45.280 25.880 ;
      RECT 45.960 22.680 49.160 25.880 ;
      RECT 49.840 22.680 53.040 25.880 ;
      RECT 53.720 22.680 56.920 25.880 ;
      RECT 57.600 22.680 60.800 25.880 ;
      RECT -1.040 26.120 61.240 26.320 ;
      RECT -1.040 26.320 -0.840 30.000 ;
      RECT 2.840 26.320 3.040 30.000 ;
      RECT 6.720 26.320 6.920 30.000 ;
      RECT 10.600 26.320 10.800 30.000 ;
      RECT 14.480 26.320 14.680 30.000 ;
      RECT 18.360 26.320 18.560 30.000 ;
      RECT 22.240 26.320 22.440 30.000 ;
      RECT 26.120 26.320 26.320 30.000 ;
      RECT 30.000 26.320 30.200 30.000 ;
      RECT 33.880 26.320 34.080 30.000 ;
      RECT 37.760 26.320 37.960 30.000 ;
      RECT 41.640 26.320 41.840 30.000 ;
      RECT 45.520 26.320 45.720 30.000 ;
      RECT 49.400 26.320 49.600 30.000 ;
      RECT 53.280 26.320 53.480 30.000 ;
      RECT 57.160 26.320 57.360 30.000 ;
      RECT 61.040 26.320 61.240 30.000 ;
      RECT -0.600 26.560 2.600 29.760 ;
      RECT 3.280 26.560 6.480 29.760 ;
      RECT 7.160 26.560 10.360 29.760 ;
      RECT 11.040 26.560 14.240 29.760 ;
      RECT 14.920 26.560 18.120 29.760 ;
      RECT 18.800 26.560 22.000 29.760 ;
      RECT 22.680 26.560 25.880 29.760 ;
      RECT 26.560 26.560 29.760 29.760 ;
      RECT 30.440 26.560 33.640 29.760 ;
      RECT 34.320 26.560 37.520 29.760 ;
      RECT 38.200 26.560 41.400 29.760 ;
      RECT 42.080 26.560 45.280 29.760 ;
      RECT 45.960 26.560 49.160 29.760 ;
      RECT 49.840 26.560 53.040 29.760 ;
      RECT 53.720 26.560 56.920 29.760 ;
      RECT 57.600 26.560 60.800 29.760 ;
      RECT -1.040 30.000 61.240 30.200 ;
      RECT -6.380 32.340 66.580 35.840 ;
    LAYER TopMetal1 ;
      RECT -7.100 -7.100 67.300 -2.680 ;
      RECT -7.100 -2.680 -2.680 31.840 ;
      RECT 62.880 -2.680 67.300 31.840 ;
      RECT -7.100 31.840 67.300 36.260 ;
  END
END capbank_b7_u2_f1_s0p5_c0_sh

END LIBRARY
