VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w0p3_l0p13_f14_d4
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w0p3_l0p13_f14_d4 2.700 1.990 ;
  SIZE 24.060 BY 7.630 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 0.505 -1.120 3.145 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.780 0.505 19.980 3.145 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 4.700 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.340 -1.050 19.540 4.700 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 1.385 -1.560 2.265 ;
        RECT 20.220 1.385 20.420 2.265 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -2.440 -1.730 -2.180 -1.470 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -2.180 -1.730 21.100 -1.470 ;
      RECT -2.440 -1.470 -2.180 5.120 ;
      RECT 20.840 -1.470 21.100 5.120 ;
      RECT 9.455 -1.050 9.715 -0.160 ;
      RECT 9.965 -1.050 10.225 -0.160 ;
      RECT 10.475 -1.050 10.735 -0.160 ;
      RECT 10.985 -1.050 11.245 -0.160 ;
      RECT 11.495 -1.050 11.755 -0.160 ;
      RECT 12.005 -1.050 12.265 -0.160 ;
      RECT 12.515 -1.050 12.775 -0.160 ;
      RECT 13.025 -1.050 13.285 -0.160 ;
      RECT 13.535 -1.050 13.795 -0.160 ;
      RECT 14.045 -1.050 14.305 -0.160 ;
      RECT 14.555 -1.050 14.815 -0.160 ;
      RECT 15.065 -1.050 15.325 -0.160 ;
      RECT 15.575 -1.050 15.835 -0.160 ;
      RECT 16.085 -1.050 16.345 -0.160 ;
      RECT 0.045 -0.610 2.065 -0.160 ;
      RECT 2.315 -0.610 2.575 -0.160 ;
      RECT 2.825 -0.610 3.085 -0.160 ;
      RECT 3.335 -0.610 3.595 -0.160 ;
      RECT 3.845 -0.610 4.105 -0.160 ;
      RECT 4.355 -0.610 4.615 -0.160 ;
      RECT 4.865 -0.610 5.125 -0.160 ;
      RECT 5.375 -0.610 5.635 -0.160 ;
      RECT 5.885 -0.610 6.145 -0.160 ;
      RECT 6.395 -0.610 6.655 -0.160 ;
      RECT 6.905 -0.610 7.165 -0.160 ;
      RECT 7.415 -0.610 7.675 -0.160 ;
      RECT 7.925 -0.610 8.185 -0.160 ;
      RECT 8.435 -0.610 8.695 -0.160 ;
      RECT 8.945 -0.610 9.205 -0.160 ;
      RECT 16.595 -0.610 18.615 -0.160 ;
      RECT 0.045 -0.160 1.785 0.120 ;
      RECT 16.875 -0.160 18.615 0.120 ;
      RECT 2.085 0.020 2.295 1.675 ;
      RECT 2.595 0.020 2.805 0.795 ;
      RECT 3.105 0.020 3.315 1.675 ;
      RECT 3.615 0.020 3.825 0.795 ;
      RECT 4.125 0.020 4.335 1.675 ;
      RECT 4.635 0.020 4.845 0.795 ;
      RECT 5.145 0.020 5.355 1.675 ;
      RECT 5.655 0.020 5.865 0.795 ;
      RECT 6.165 0.020 6.375 1.675 ;
      RECT 6.675 0.020 6.885 0.795 ;
      RECT 7.185 0.020 7.395 1.675 ;
      RECT 7.695 0.020 7.905 0.795 ;
      RECT 8.205 0.020 8.415 1.675 ;
      RECT 8.715 0.020 8.925 0.795 ;
      RECT 9.225 0.020 9.435 1.675 ;
      RECT 9.735 0.020 9.945 1.235 ;
      RECT 10.245 0.020 10.455 1.675 ;
      RECT 10.755 0.020 10.965 1.235 ;
      RECT 11.265 0.020 11.475 1.675 ;
      RECT 11.775 0.020 11.985 1.235 ;
      RECT 12.285 0.020 12.495 1.675 ;
      RECT 12.795 0.020 13.005 1.235 ;
      RECT 13.305 0.020 13.515 1.675 ;
      RECT 13.815 0.020 14.025 1.235 ;
      RECT 14.325 0.020 14.535 1.675 ;
      RECT 14.835 0.020 15.045 1.235 ;
      RECT 15.345 0.020 15.555 1.675 ;
      RECT 15.855 0.020 16.065 1.235 ;
      RECT 16.365 0.020 16.575 1.675 ;
      RECT 0.045 0.120 0.255 1.675 ;
      RECT 0.555 0.120 0.765 1.675 ;
      RECT 1.065 0.120 1.275 1.675 ;
      RECT 1.575 0.120 1.785 1.675 ;
      RECT 16.875 0.120 17.085 1.675 ;
      RECT 17.385 0.120 17.595 1.675 ;
      RECT 17.895 0.120 18.105 1.675 ;
      RECT 18.405 0.120 18.615 1.675 ;
      RECT 0.045 1.975 0.255 3.530 ;
      RECT 0.555 1.975 0.765 3.530 ;
      RECT 1.065 1.975 1.275 3.530 ;
      RECT 1.575 1.975 1.785 3.530 ;
      RECT 2.085 1.975 2.295 3.630 ;
      RECT 3.105 1.975 3.315 3.630 ;
      RECT 4.125 1.975 4.335 3.630 ;
      RECT 5.145 1.975 5.355 3.630 ;
      RECT 6.165 1.975 6.375 3.630 ;
      RECT 7.185 1.975 7.395 3.630 ;
      RECT 8.205 1.975 8.415 3.630 ;
      RECT 9.225 1.975 9.435 3.630 ;
      RECT 10.245 1.975 10.455 3.630 ;
      RECT 11.265 1.975 11.475 3.630 ;
      RECT 12.285 1.975 12.495 3.630 ;
      RECT 13.305 1.975 13.515 3.630 ;
      RECT 14.325 1.975 14.535 3.630 ;
      RECT 15.345 1.975 15.555 3.630 ;
      RECT 16.365 1.975 16.575 3.630 ;
      RECT 16.875 1.975 17.085 3.530 ;
      RECT 17.385 1.975 17.595 3.530 ;
      RECT 17.895 1.975 18.105 3.530 ;
      RECT 18.405 1.975 18.615 3.530 ;
      RECT 9.735 2.415 9.945 3.630 ;
      RECT 10.755 2.415 10.965 3.630 ;
      RECT 11.775 2.415 11.985 3.630 ;
      RECT 12.795 2.415 13.005 3.630 ;
      RECT 13.815 2.415 14.025 3.630 ;
      RECT 14.835 2.415 15.045 3.630 ;
      RECT 15.855 2.415 16.065 3.630 ;
      RECT 2.595 2.855 2.805 3.630 ;
      RECT 3.615 2.855 3.825 3.630 ;
      RECT 4.635 2.855 4.845 3.630 ;
      RECT 5.655 2.855 5.865 3.630 ;
      RECT 6.675 2.855 6.885 3.630 ;
      RECT 7.695 2.855 7.905 3.630 ;
      RECT 8.715 2.855 8.925 3.630 ;
      RECT 0.045 3.530 1.785 3.810 ;
      RECT 16.875 3.530 18.615 3.810 ;
      RECT 0.045 3.810 2.065 4.260 ;
      RECT 2.315 3.810 2.575 4.260 ;
      RECT 2.825 3.810 3.085 4.260 ;
      RECT 3.335 3.810 3.595 4.260 ;
      RECT 3.845 3.810 4.105 4.260 ;
      RECT 4.355 3.810 4.615 4.260 ;
      RECT 4.865 3.810 5.125 4.260 ;
      RECT 5.375 3.810 5.635 4.260 ;
      RECT 5.885 3.810 6.145 4.260 ;
      RECT 6.395 3.810 6.655 4.260 ;
      RECT 6.905 3.810 7.165 4.260 ;
      RECT 7.415 3.810 7.675 4.260 ;
      RECT 7.925 3.810 8.185 4.260 ;
      RECT 8.435 3.810 8.695 4.260 ;
      RECT 8.945 3.810 9.205 4.260 ;
      RECT 9.455 3.810 9.715 4.700 ;
      RECT 9.965 3.810 10.225 4.700 ;
      RECT 10.475 3.810 10.735 4.700 ;
      RECT 10.985 3.810 11.245 4.700 ;
      RECT 11.495 3.810 11.755 4.700 ;
      RECT 12.005 3.810 12.265 4.700 ;
      RECT 12.515 3.810 12.775 4.700 ;
      RECT 13.025 3.810 13.285 4.700 ;
      RECT 13.535 3.810 13.795 4.700 ;
      RECT 14.045 3.810 14.305 4.700 ;
      RECT 14.555 3.810 14.815 4.700 ;
      RECT 15.065 3.810 15.325 4.700 ;
      RECT 15.575 3.810 15.835 4.700 ;
      RECT 16.085 3.810 16.345 4.700 ;
      RECT 16.595 3.810 18.615 4.260 ;
      RECT -2.440 5.120 21.100 5.380 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 18.985 -0.805 ;
      RECT -0.325 -0.565 19.585 -0.365 ;
      RECT -0.325 0.550 20.025 0.750 ;
      RECT -1.365 0.990 18.985 1.190 ;
      RECT -1.805 1.430 20.465 1.630 ;
      RECT -1.805 2.020 20.465 2.220 ;
      RECT -0.325 2.460 20.025 2.660 ;
      RECT -1.365 2.900 18.985 3.100 ;
      RECT -0.925 4.015 18.985 4.215 ;
      RECT -0.325 4.455 19.585 4.655 ;
  END
END diffpair_p_w0p3_l0p13_f14_d4

END LIBRARY
