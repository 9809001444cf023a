VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b5_u2_f2_s0p35_c40_sh
  CLASS BLOCK ;
  ORIGIN 7.100 7.100 ;
  FOREIGN capbank_b5_u2_f2_s0p35_c40_sh 7.100 7.100 ;
  SIZE 74.660 BY 54.200 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 19.860 -0.600 61.060 0.000 ;
    END
  END TOP
  PIN SW0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.215 2.590 -1.015 3.330 ;
    END
  END SW0
  PIN SW1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.655 1.710 -1.455 2.450 ;
    END
  END SW1
  PIN SW2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.095 1.270 -1.895 2.010 ;
    END
  END SW2
  PIN SW3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.535 5.150 -2.335 5.890 ;
    END
  END SW3
  PIN SW4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.975 9.255 -2.775 13.425 ;
    END
  END SW4
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.415 2.150 -3.215 2.890 ;
    END
  END RST
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.395 -0.435 -0.135 -0.175 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.135 -0.435 18.615 -0.175 ;
      RECT -0.395 -0.175 -0.135 0.345 ;
      RECT 18.355 -0.175 18.615 0.345 ;
      RECT -0.395 0.345 18.615 0.625 ;
      RECT -0.395 0.625 -0.135 4.225 ;
      RECT 0.640 0.625 0.850 1.130 ;
      RECT 4.520 0.625 4.730 1.130 ;
      RECT 8.400 0.625 8.610 1.130 ;
      RECT 12.280 0.625 12.490 1.130 ;
      RECT 16.860 0.625 17.070 1.130 ;
      RECT 18.355 0.625 18.615 4.225 ;
      RECT 1.125 0.805 1.385 1.155 ;
      RECT 5.005 0.805 5.265 1.155 ;
      RECT 8.885 0.805 9.145 1.155 ;
      RECT 12.765 0.805 13.025 1.155 ;
      RECT 17.345 0.805 17.605 1.155 ;
      RECT 0.870 1.335 1.130 1.785 ;
      RECT 4.750 1.335 5.010 1.785 ;
      RECT 8.630 1.335 8.890 2.225 ;
      RECT 12.510 1.335 12.770 2.665 ;
      RECT 17.090 1.335 17.350 3.105 ;
      RECT -0.395 4.225 18.615 4.505 ;
      RECT -0.395 4.505 -0.135 8.105 ;
      RECT 0.640 4.505 0.850 5.010 ;
      RECT 4.520 4.505 4.730 5.010 ;
      RECT 8.400 4.505 8.610 5.010 ;
      RECT 12.280 4.505 12.490 5.010 ;
      RECT 18.355 4.505 18.615 8.105 ;
      RECT 1.125 4.685 1.385 5.035 ;
      RECT 5.005 4.685 5.265 5.035 ;
      RECT 8.885 4.685 9.145 5.035 ;
      RECT 12.765 4.685 13.025 5.035 ;
      RECT 0.870 5.215 1.130 5.665 ;
      RECT 4.750 5.215 5.010 5.665 ;
      RECT 8.630 5.215 8.890 5.665 ;
      RECT 12.510 5.215 12.770 5.665 ;
      RECT -0.395 8.105 18.615 8.385 ;
      RECT -0.395 8.385 -0.135 11.985 ;
      RECT 0.640 8.385 0.850 8.890 ;
      RECT 4.520 8.385 4.730 8.890 ;
      RECT 8.400 8.385 8.610 8.890 ;
      RECT 12.280 8.385 12.490 8.890 ;
      RECT 18.355 8.385 18.615 11.985 ;
      RECT 1.125 8.565 1.385 8.915 ;
      RECT 5.005 8.565 5.265 8.915 ;
      RECT 8.885 8.565 9.145 8.915 ;
      RECT 12.765 8.565 13.025 8.915 ;
      RECT 0.870 9.095 1.130 9.545 ;
      RECT 4.750 9.095 5.010 9.545 ;
      RECT 8.630 9.095 8.890 9.545 ;
      RECT 12.510 9.095 12.770 9.545 ;
      RECT -0.395 11.985 18.615 12.265 ;
      RECT -0.395 12.265 -0.135 13.945 ;
      RECT 0.640 12.265 0.850 12.770 ;
      RECT 4.520 12.265 4.730 12.770 ;
      RECT 8.400 12.265 8.610 12.770 ;
      RECT 12.280 12.265 12.490 12.770 ;
      RECT 18.355 12.265 18.615 13.945 ;
      RECT 1.125 12.445 1.385 12.795 ;
      RECT 5.005 12.445 5.265 12.795 ;
      RECT 8.885 12.445 9.145 12.795 ;
      RECT 12.765 12.445 13.025 12.795 ;
      RECT 0.870 12.975 1.130 13.425 ;
      RECT 4.750 12.975 5.010 13.425 ;
      RECT 8.630 12.975 8.890 13.425 ;
      RECT 12.510 12.975 12.770 13.425 ;
      RECT 9.280 13.925 9.580 13.945 ;
      RECT -0.395 13.945 18.615 14.205 ;
      RECT 9.280 14.205 9.580 46.515 ;
    LAYER Metal2 ;
      RECT 2.580 0.385 3.300 0.585 ;
      RECT 10.340 0.385 11.060 0.585 ;
      RECT 1.065 0.810 1.445 1.190 ;
      RECT 4.945 0.810 5.325 1.190 ;
      RECT 8.825 0.810 9.205 1.190 ;
      RECT 12.705 0.810 13.085 1.190 ;
      RECT 17.285 0.810 17.665 1.190 ;
      RECT -2.140 1.540 5.025 1.740 ;
      RECT -1.700 1.980 8.905 2.180 ;
      RECT -3.460 2.420 12.785 2.620 ;
      RECT -1.260 2.860 17.365 3.060 ;
      RECT 2.580 4.265 3.300 4.465 ;
      RECT 10.340 4.265 11.060 4.465 ;
      RECT 1.065 4.690 1.445 5.070 ;
      RECT 4.945 4.690 5.325 5.070 ;
      RECT 8.825 4.690 9.205 5.070 ;
      RECT 12.705 4.690 13.085 5.070 ;
      RECT -2.580 5.420 12.785 5.620 ;
      RECT 2.580 8.145 3.300 8.345 ;
      RECT 10.340 8.145 11.060 8.345 ;
      RECT 1.065 8.570 1.445 8.950 ;
      RECT 4.945 8.570 5.325 8.950 ;
      RECT 8.825 8.570 9.205 8.950 ;
      RECT 12.705 8.570 13.085 8.950 ;
      RECT -3.020 9.300 12.785 9.500 ;
      RECT 2.580 12.025 3.300 12.225 ;
      RECT 10.340 12.025 11.060 12.225 ;
      RECT 1.065 12.450 1.445 12.830 ;
      RECT 4.945 12.450 5.325 12.830 ;
      RECT 8.825 12.450 9.205 12.830 ;
      RECT 12.705 12.450 13.085 12.830 ;
      RECT -3.020 13.180 12.785 13.380 ;
      RECT 9.240 46.180 9.620 46.560 ;
    LAYER Metal3 ;
      RECT 2.580 0.385 3.300 0.585 ;
      RECT 10.340 0.385 11.060 0.585 ;
      RECT 1.065 0.810 1.445 1.190 ;
      RECT 4.945 0.810 5.325 1.190 ;
      RECT 8.825 0.810 9.205 1.190 ;
      RECT 12.705 0.810 13.085 1.190 ;
      RECT 17.285 0.810 17.665 1.190 ;
      RECT 2.580 4.265 3.300 4.465 ;
      RECT 10.340 4.265 11.060 4.465 ;
      RECT 1.065 4.690 1.445 5.070 ;
      RECT 4.945 4.690 5.325 5.070 ;
      RECT 8.825 4.690 9.205 5.070 ;
      RECT 12.705 4.690 13.085 5.070 ;
      RECT 2.580 8.145 3.300 8.345 ;
      RECT 10.340 8.145 11.060 8.345 ;
      RECT 1.065 8.570 1.445 8.950 ;
      RECT 4.945 8.570 5.325 8.950 ;
      RECT 8.825 8.570 9.205 8.950 ;
      RECT 12.705 8.570 13.085 8.950 ;
      RECT 2.580 12.025 3.300 12.225 ;
      RECT 10.340 12.025 11.060 12.225 ;
      RECT 1.065 12.450 1.445 12.830 ;
      RECT 4.945 12.450 5.325 12.830 ;
      RECT 8.825 12.450 9.205 12.830 ;
      RECT 12.705 12.450 13.085 12.830 ;
      RECT 9.240 46.180 9.620 46.560 ;
    LAYER Metal4 ;
      RECT 2.580 0.385 3.300 0.585 ;
      RECT 10.340 0.385 11.060 0.585 ;
      RECT 1.065 0.810 1.445 1.190 ;
      RECT 4.945 0.810 5.325 1.190 ;
      RECT 8.825 0.810 9.205 1.190 ;
      RECT 12.705 0.810 13.085 1.190 ;
      RECT 17.285 0.810 17.665 1.190 ;
      RECT 2.580 4.265 3.300 4.465 ;
      RECT 10.340 4.265 11.060 4.465 ;
      RECT 1.065 4.690 1.445 5.070 ;
      RECT 4.945 4.690 5.325 5.070 ;
      RECT 8.825 4.690 9.205 5.070 ;
      RECT 12.705 4.690 13.085 5.070 ;
      RECT 2.580 8.145 3.300 8.345 ;
      RECT 10.340 8.145 11.060 8.345 ;
      RECT 1.065 8.570 1.445 8.950 ;
      RECT 4.945 8.570 5.325 8.950 ;
      RECT 8.825 8.570 9.205 8.950 ;
      RECT 12.705 8.570 13.085 8.950 ;
      RECT 2.580 12.025 3.300 12.225 ;
      RECT 10.340 12.025 11.060 12.225 ;
      RECT 1.065 12.450 1.445 12.830 ;
      RECT 4.945 12.450 5.325 12.830 ;
      RECT 8.825 12.450 9.205 12.830 ;
      RECT 12.705 12.450 13.085 12.830 ;
      RECT 9.240 46.180 9.620 46.560 ;
    LAYER Metal5 ;
      RECT 15.180 -6.725 19.260 -6.525 ;
      RECT -6.380 -6.680 -3.180 46.680 ;
      RECT -2.570 -6.680 13.630 -3.180 ;
      RECT 20.830 -6.680 63.030 -3.180 ;
      RECT 63.640 -6.680 66.840 46.680 ;
      RECT 15.180 -6.525 15.380 -1.040 ;
      RECT 19.060 -6.525 19.260 2.840 ;
      RECT 15.620 -6.285 18.820 2.600 ;
      RECT -6.680 -3.700 -6.380 43.700 ;
      RECT 66.840 -3.700 67.140 43.700 ;
      RECT -1.040 -1.040 15.380 -0.840 ;
      RECT -1.040 -0.840 -0.840 2.840 ;
      RECT 2.840 -0.840 3.040 2.840 ;
      RECT 6.720 -0.840 6.920 2.840 ;
      RECT 10.600 -0.840 10.800 2.840 ;
      RECT 15.180 -0.840 15.380 2.840 ;
      RECT -0.600 -0.600 2.600 2.600 ;
      RECT 3.280 -0.600 6.480 2.600 ;
      RECT 7.160 -0.600 10.360 2.600 ;
      RECT 11.040 -0.600 14.940 2.600 ;
      RECT 19.860 0.000 61.060 40.600 ;
      RECT -1.040 2.840 19.260 3.040 ;
      RECT -1.040 3.040 -0.840 6.720 ;
      RECT 2.840 3.040 3.040 6.720 ;
      RECT 6.720 3.040 6.920 6.720 ;
      RECT 10.600 3.040 10.800 6.720 ;
      RECT 14.480 3.040 19.260 6.720 ;
      RECT -0.600 3.280 2.600 6.480 ;
      RECT 3.280 3.280 6.480 6.480 ;
      RECT 7.160 3.280 10.360 6.480 ;
      RECT 11.040 3.280 14.240 6.480 ;
      RECT -1.040 6.720 19.260 6.920 ;
      RECT -1.040 6.920 -0.840 10.600 ;
      RECT 2.840 6.920 3.040 10.600 ;
      RECT 6.720 6.920 6.920 10.600 ;
      RECT 10.600 6.920 10.800 10.600 ;
      RECT 14.480 6.920 19.260 10.600 ;
      RECT -0.600 7.160 2.600 10.360 ;
      RECT 3.280 7.160 6.480 10.360 ;
      RECT 7.160 7.160 10.360 10.360 ;
      RECT 11.040 7.160 14.240 10.360 ;
      RECT -1.040 10.600 19.260 10.800 ;
      RECT -1.040 10.800 -0.840 14.480 ;
      RECT 2.840 10.800 3.040 14.480 ;
      RECT 6.720 10.800 6.920 14.480 ;
      RECT 10.600 10.800 10.800 14.480 ;
      RECT 14.480 10.800 19.260 14.480 ;
      RECT -0.600 11.040 2.600 14.240 ;
      RECT 3.280 11.040 6.480 14.240 ;
      RECT 7.160 11.040 10.360 14.240 ;
      RECT 11.040 11.040 14.240 14.240 ;
      RECT -1.040 14.480 19.260 41.040 ;
      RECT -2.570 43.180 63.030 46.680 ;
    LAYER TopMetal1 ;
      RECT -7.100 -7.100 67.560 -2.680 ;
      RECT -7.100 -2.680 -2.680 42.680 ;
      RECT 63.140 -2.680 67.560 42.680 ;
      RECT -1.040 -1.040 61.500 41.040 ;
      RECT -7.100 42.680 67.560 47.100 ;
  END
END capbank_b5_u2_f2_s0p35_c40_sh

END LIBRARY
