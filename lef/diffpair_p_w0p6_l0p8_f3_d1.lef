VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w0p6_l0p8_f3_d1
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w0p6_l0p8_f3_d1 2.700 1.990 ;
  SIZE 15.140 BY 8.230 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 0.805 -1.120 3.445 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.860 0.805 11.060 3.445 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 5.300 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.420 -1.050 10.620 5.300 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 1.685 -1.560 2.565 ;
        RECT 11.300 1.685 11.500 2.565 ;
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
      RECT -2.180 -1.730 12.180 -1.470 ;
      RECT -2.440 -1.470 -2.180 5.720 ;
      RECT 11.920 -1.470 12.180 5.720 ;
      RECT 5.160 -1.050 5.760 -0.160 ;
      RECT 6.340 -1.050 6.940 -0.160 ;
      RECT 7.520 -1.050 8.120 -0.160 ;
      RECT 0.045 -0.610 1.040 -0.160 ;
      RECT 1.620 -0.610 2.220 -0.160 ;
      RECT 2.800 -0.610 3.400 -0.160 ;
      RECT 3.980 -0.610 4.580 -0.160 ;
      RECT 8.700 -0.610 9.695 -0.160 ;
      RECT 0.045 -0.160 0.255 1.095 ;
      RECT 9.485 -0.160 9.695 1.535 ;
      RECT 1.225 0.170 1.435 1.095 ;
      RECT 2.405 0.170 2.615 1.975 ;
      RECT 3.585 0.170 3.795 1.095 ;
      RECT 4.765 0.170 4.975 1.975 ;
      RECT 5.945 0.170 6.155 1.535 ;
      RECT 7.125 0.170 7.335 1.975 ;
      RECT 8.305 0.170 8.515 1.535 ;
      RECT 2.405 2.275 2.615 4.080 ;
      RECT 4.765 2.275 4.975 4.080 ;
      RECT 7.125 2.275 7.335 4.080 ;
      RECT 5.945 2.715 6.155 4.080 ;
      RECT 8.305 2.715 8.515 4.080 ;
      RECT 9.485 2.715 9.695 4.410 ;
      RECT 0.045 3.155 0.255 4.410 ;
      RECT 1.225 3.155 1.435 4.080 ;
      RECT 3.585 3.155 3.795 4.080 ;
      RECT 0.045 4.410 1.040 4.860 ;
      RECT 1.620 4.410 2.220 4.860 ;
      RECT 2.800 4.410 3.400 4.860 ;
      RECT 3.980 4.410 4.580 4.860 ;
      RECT 5.160 4.410 5.760 5.300 ;
      RECT 6.340 4.410 6.940 5.300 ;
      RECT 7.520 4.410 8.120 5.300 ;
      RECT 8.700 4.410 9.695 4.860 ;
      RECT -2.440 5.720 12.180 5.980 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 10.065 -0.805 ;
      RECT -0.325 -0.565 10.665 -0.365 ;
      RECT -0.325 0.850 11.105 1.050 ;
      RECT -1.365 1.290 10.065 1.490 ;
      RECT -1.805 1.730 11.545 1.930 ;
      RECT -1.805 2.320 11.545 2.520 ;
      RECT -0.325 2.760 11.105 2.960 ;
      RECT -1.365 3.200 10.065 3.400 ;
      RECT -0.925 4.615 10.065 4.815 ;
      RECT -0.325 5.055 10.665 5.255 ;
  END
END diffpair_p_w0p6_l0p8_f3_d1

END LIBRARY
