VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w2p08_l0p3_f2_d1
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w2p08_l0p3_f2_d1 2.700 1.990 ;
  SIZE 9.780 BY 11.190 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 2.285 -1.120 4.925 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.500 2.285 5.700 4.925 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 8.260 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.060 -1.050 5.260 8.260 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 3.165 -1.560 4.045 ;
        RECT 5.940 3.165 6.140 4.045 ;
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
      RECT -2.180 -1.730 6.820 -1.470 ;
      RECT -2.440 -1.470 -2.180 8.680 ;
      RECT 6.560 -1.470 6.820 8.680 ;
      RECT 2.400 -1.050 2.660 -0.160 ;
      RECT 3.080 -1.050 3.340 -0.160 ;
      RECT 0.045 -0.610 0.620 -0.160 ;
      RECT 1.040 -0.610 1.300 -0.160 ;
      RECT 1.720 -0.610 1.980 -0.160 ;
      RECT 3.760 -0.610 4.335 -0.160 ;
      RECT 0.045 -0.160 0.255 3.455 ;
      RECT 4.125 -0.160 4.335 3.455 ;
      RECT 0.725 0.060 0.935 3.455 ;
      RECT 1.405 0.060 1.615 2.575 ;
      RECT 2.085 0.060 2.295 3.455 ;
      RECT 2.765 0.060 2.975 3.015 ;
      RECT 3.445 0.060 3.655 3.455 ;
      RECT 0.045 3.755 0.255 7.370 ;
      RECT 0.725 3.755 0.935 7.150 ;
      RECT 2.085 3.755 2.295 7.150 ;
      RECT 3.445 3.755 3.655 7.150 ;
      RECT 4.125 3.755 4.335 7.370 ;
      RECT 2.765 4.195 2.975 7.150 ;
      RECT 1.405 4.635 1.615 7.150 ;
      RECT 0.045 7.370 0.620 7.820 ;
      RECT 1.040 7.370 1.300 7.820 ;
      RECT 1.720 7.370 1.980 7.820 ;
      RECT 2.400 7.370 2.660 8.260 ;
      RECT 3.080 7.370 3.340 8.260 ;
      RECT 3.760 7.370 4.335 7.820 ;
      RECT -2.440 8.680 6.820 8.940 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 4.705 -0.805 ;
      RECT -0.325 -0.565 5.305 -0.365 ;
      RECT -0.325 2.330 5.745 2.530 ;
      RECT -1.365 2.770 4.705 2.970 ;
      RECT -1.805 3.210 6.185 3.410 ;
      RECT -1.805 3.800 6.185 4.000 ;
      RECT -0.325 4.240 5.745 4.440 ;
      RECT -1.365 4.680 4.705 4.880 ;
      RECT -0.925 7.575 4.705 7.775 ;
      RECT -0.325 8.015 5.305 8.215 ;
  END
END diffpair_p_w2p08_l0p3_f2_d1

END LIBRARY
