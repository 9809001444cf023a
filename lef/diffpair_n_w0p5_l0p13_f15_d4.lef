VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_n_w0p5_l0p13_f15_d4
  CLASS BLOCK ;
  ORIGIN 2.490 1.780 ;
  FOREIGN diffpair_n_w0p5_l0p13_f15_d4 2.490 1.780 ;
  SIZE 24.660 BY 7.610 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 0.705 -1.120 3.345 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.800 0.705 21.000 3.345 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 5.100 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.360 -1.050 20.560 5.100 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 1.585 -1.560 2.465 ;
        RECT 21.240 1.585 21.440 2.465 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -2.440 -1.730 -2.180 -1.470 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -2.180 -1.730 22.120 -1.470 ;
      RECT -2.440 -1.470 -2.180 5.520 ;
      RECT 21.860 -1.470 22.120 5.520 ;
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
      RECT 16.595 -1.050 16.855 -0.160 ;
      RECT 17.105 -1.050 17.365 -0.160 ;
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
      RECT 9.455 -0.610 9.715 -0.160 ;
      RECT 17.615 -0.610 19.635 -0.160 ;
      RECT 0.045 -0.160 1.785 0.220 ;
      RECT 17.895 -0.160 19.635 0.220 ;
      RECT 2.085 0.120 2.295 0.995 ;
      RECT 2.595 0.120 2.805 1.875 ;
      RECT 3.105 0.120 3.315 0.995 ;
      RECT 3.615 0.120 3.825 1.875 ;
      RECT 4.125 0.120 4.335 0.995 ;
      RECT 4.635 0.120 4.845 1.875 ;
      RECT 5.145 0.120 5.355 0.995 ;
      RECT 5.655 0.120 5.865 1.875 ;
      RECT 6.165 0.120 6.375 0.995 ;
      RECT 6.675 0.120 6.885 1.875 ;
      RECT 7.185 0.120 7.395 0.995 ;
      RECT 7.695 0.120 7.905 1.875 ;
      RECT 8.205 0.120 8.415 0.995 ;
      RECT 8.715 0.120 8.925 1.875 ;
      RECT 9.225 0.120 9.435 0.995 ;
      RECT 9.735 0.120 9.945 1.875 ;
      RECT 10.245 0.120 10.455 1.435 ;
      RECT 10.755 0.120 10.965 1.875 ;
      RECT 11.265 0.120 11.475 1.435 ;
      RECT 11.775 0.120 11.985 1.875 ;
      RECT 12.285 0.120 12.495 1.435 ;
      RECT 12.795 0.120 13.005 1.875 ;
      RECT 13.305 0.120 13.515 1.435 ;
      RECT 13.815 0.120 14.025 1.875 ;
      RECT 14.325 0.120 14.535 1.435 ;
      RECT 14.835 0.120 15.045 1.875 ;
      RECT 15.345 0.120 15.555 1.435 ;
      RECT 15.855 0.120 16.065 1.875 ;
      RECT 16.365 0.120 16.575 1.435 ;
      RECT 16.875 0.120 17.085 1.875 ;
      RECT 17.385 0.120 17.595 1.435 ;
      RECT 0.045 0.220 0.255 0.995 ;
      RECT 0.555 0.220 0.765 0.995 ;
      RECT 1.065 0.220 1.275 0.995 ;
      RECT 1.575 0.220 1.785 0.995 ;
      RECT 17.895 0.220 18.105 1.435 ;
      RECT 18.405 0.220 18.615 1.435 ;
      RECT 18.915 0.220 19.125 1.435 ;
      RECT 19.425 0.220 19.635 1.435 ;
      RECT 2.595 2.175 2.805 3.930 ;
      RECT 3.615 2.175 3.825 3.930 ;
      RECT 4.635 2.175 4.845 3.930 ;
      RECT 5.655 2.175 5.865 3.930 ;
      RECT 6.675 2.175 6.885 3.930 ;
      RECT 7.695 2.175 7.905 3.930 ;
      RECT 8.715 2.175 8.925 3.930 ;
      RECT 9.735 2.175 9.945 3.930 ;
      RECT 10.755 2.175 10.965 3.930 ;
      RECT 11.775 2.175 11.985 3.930 ;
      RECT 12.795 2.175 13.005 3.930 ;
      RECT 13.815 2.175 14.025 3.930 ;
      RECT 14.835 2.175 15.045 3.930 ;
      RECT 15.855 2.175 16.065 3.930 ;
      RECT 16.875 2.175 17.085 3.930 ;
      RECT 10.245 2.615 10.455 3.930 ;
      RECT 11.265 2.615 11.475 3.930 ;
      RECT 12.285 2.615 12.495 3.930 ;
      RECT 13.305 2.615 13.515 3.930 ;
      RECT 14.325 2.615 14.535 3.930 ;
      RECT 15.345 2.615 15.555 3.930 ;
      RECT 16.365 2.615 16.575 3.930 ;
      RECT 17.385 2.615 17.595 3.930 ;
      RECT 17.895 2.615 18.105 3.830 ;
      RECT 18.405 2.615 18.615 3.830 ;
      RECT 18.915 2.615 19.125 3.830 ;
      RECT 19.425 2.615 19.635 3.830 ;
      RECT 0.045 3.055 0.255 3.830 ;
      RECT 0.555 3.055 0.765 3.830 ;
      RECT 1.065 3.055 1.275 3.830 ;
      RECT 1.575 3.055 1.785 3.830 ;
      RECT 2.085 3.055 2.295 3.930 ;
      RECT 3.105 3.055 3.315 3.930 ;
      RECT 4.125 3.055 4.335 3.930 ;
      RECT 5.145 3.055 5.355 3.930 ;
      RECT 6.165 3.055 6.375 3.930 ;
      RECT 7.185 3.055 7.395 3.930 ;
      RECT 8.205 3.055 8.415 3.930 ;
      RECT 9.225 3.055 9.435 3.930 ;
      RECT 0.045 3.830 1.785 4.210 ;
      RECT 17.895 3.830 19.635 4.210 ;
      RECT 0.045 4.210 2.065 4.660 ;
      RECT 2.315 4.210 2.575 4.660 ;
      RECT 2.825 4.210 3.085 4.660 ;
      RECT 3.335 4.210 3.595 4.660 ;
      RECT 3.845 4.210 4.105 4.660 ;
      RECT 4.355 4.210 4.615 4.660 ;
      RECT 4.865 4.210 5.125 4.660 ;
      RECT 5.375 4.210 5.635 4.660 ;
      RECT 5.885 4.210 6.145 4.660 ;
      RECT 6.395 4.210 6.655 4.660 ;
      RECT 6.905 4.210 7.165 4.660 ;
      RECT 7.415 4.210 7.675 4.660 ;
      RECT 7.925 4.210 8.185 4.660 ;
      RECT 8.435 4.210 8.695 4.660 ;
      RECT 8.945 4.210 9.205 4.660 ;
      RECT 9.455 4.210 9.715 4.660 ;
      RECT 9.965 4.210 10.225 5.100 ;
      RECT 10.475 4.210 10.735 5.100 ;
      RECT 10.985 4.210 11.245 5.100 ;
      RECT 11.495 4.210 11.755 5.100 ;
      RECT 12.005 4.210 12.265 5.100 ;
      RECT 12.515 4.210 12.775 5.100 ;
      RECT 13.025 4.210 13.285 5.100 ;
      RECT 13.535 4.210 13.795 5.100 ;
      RECT 14.045 4.210 14.305 5.100 ;
      RECT 14.555 4.210 14.815 5.100 ;
      RECT 15.065 4.210 15.325 5.100 ;
      RECT 15.575 4.210 15.835 5.100 ;
      RECT 16.085 4.210 16.345 5.100 ;
      RECT 16.595 4.210 16.855 5.100 ;
      RECT 17.105 4.210 17.365 5.100 ;
      RECT 17.615 4.210 19.635 4.660 ;
      RECT -2.440 5.520 22.120 5.780 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 20.005 -0.805 ;
      RECT -0.325 -0.565 20.605 -0.365 ;
      RECT -0.325 0.750 21.045 0.950 ;
      RECT -1.365 1.190 20.005 1.390 ;
      RECT -1.805 1.630 21.485 1.830 ;
      RECT -1.805 2.220 21.485 2.420 ;
      RECT -0.325 2.660 21.045 2.860 ;
      RECT -1.365 3.100 20.005 3.300 ;
      RECT -0.925 4.415 20.005 4.615 ;
      RECT -0.325 4.855 20.605 5.055 ;
  END
END diffpair_n_w0p5_l0p13_f15_d4

END LIBRARY
