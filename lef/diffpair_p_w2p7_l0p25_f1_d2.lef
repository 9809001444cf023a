VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w2p7_l0p25_f1_d2
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w2p7_l0p25_f1_d2 2.700 1.990 ;
  SIZE 9.480 BY 12.430 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 2.905 -1.120 5.545 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.200 2.905 5.400 5.545 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 9.500 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.760 -1.050 4.960 9.500 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 3.785 -1.560 4.665 ;
        RECT 5.640 3.785 5.840 4.665 ;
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
      RECT -2.180 -1.730 6.520 -1.470 ;
      RECT -2.440 -1.470 -2.180 9.920 ;
      RECT 6.260 -1.470 6.520 9.920 ;
      RECT 2.225 -1.050 2.485 -0.160 ;
      RECT 0.045 -0.610 1.225 -0.160 ;
      RECT 1.595 -0.610 1.855 -0.160 ;
      RECT 2.855 -0.610 4.035 -0.160 ;
      RECT 0.045 -0.160 0.885 0.130 ;
      RECT 3.195 -0.160 4.035 0.130 ;
      RECT 1.305 0.030 1.515 3.195 ;
      RECT 1.935 0.030 2.145 4.075 ;
      RECT 2.565 0.030 2.775 3.635 ;
      RECT 0.045 0.130 0.255 3.195 ;
      RECT 0.675 0.130 0.885 3.195 ;
      RECT 3.195 0.130 3.405 3.635 ;
      RECT 3.825 0.130 4.035 3.635 ;
      RECT 1.935 4.375 2.145 8.420 ;
      RECT 2.565 4.815 2.775 8.420 ;
      RECT 3.195 4.815 3.405 8.320 ;
      RECT 3.825 4.815 4.035 8.320 ;
      RECT 0.045 5.255 0.255 8.320 ;
      RECT 0.675 5.255 0.885 8.320 ;
      RECT 1.305 5.255 1.515 8.420 ;
      RECT 0.045 8.320 0.885 8.610 ;
      RECT 3.195 8.320 4.035 8.610 ;
      RECT 0.045 8.610 1.225 9.060 ;
      RECT 1.595 8.610 1.855 9.060 ;
      RECT 2.225 8.610 2.485 9.500 ;
      RECT 2.855 8.610 4.035 9.060 ;
      RECT -2.440 9.920 6.520 10.180 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 4.405 -0.805 ;
      RECT -0.325 -0.565 5.005 -0.365 ;
      RECT -0.325 2.950 5.445 3.150 ;
      RECT -1.365 3.390 4.405 3.590 ;
      RECT -1.805 3.830 5.885 4.030 ;
      RECT -1.805 4.420 5.885 4.620 ;
      RECT -0.325 4.860 5.445 5.060 ;
      RECT -1.365 5.300 4.405 5.500 ;
      RECT -0.925 8.815 4.405 9.015 ;
      RECT -0.325 9.255 5.005 9.455 ;
  END
END diffpair_p_w2p7_l0p25_f1_d2

END LIBRARY
