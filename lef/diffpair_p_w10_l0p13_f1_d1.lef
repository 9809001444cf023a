VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diffpair_p_w10_l0p13_f1_d1
  CLASS BLOCK ;
  ORIGIN 2.700 1.990 ;
  FOREIGN diffpair_p_w10_l0p13_f1_d1 2.700 1.990 ;
  SIZE 7.740 BY 27.030 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.320 10.205 -1.120 12.845 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.460 10.205 3.660 12.845 ;
    END
  END DB
  PIN GA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -0.880 -1.050 -0.680 24.100 ;
    END
  END GA
  PIN GB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.020 -1.050 3.220 24.100 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.760 11.085 -1.560 11.965 ;
        RECT 3.900 11.085 4.100 11.965 ;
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
      RECT -2.180 -1.730 4.780 -1.470 ;
      RECT -2.440 -1.470 -2.180 24.520 ;
      RECT 4.520 -1.470 4.780 24.520 ;
      RECT 1.295 -1.050 1.555 -0.160 ;
      RECT 0.045 -0.610 0.535 -0.160 ;
      RECT 0.785 -0.610 1.045 -0.160 ;
      RECT 1.805 -0.610 2.295 -0.160 ;
      RECT 0.045 -0.160 0.255 10.495 ;
      RECT 2.085 -0.160 2.295 10.935 ;
      RECT 0.555 0.110 0.765 10.495 ;
      RECT 1.065 0.110 1.275 11.375 ;
      RECT 1.575 0.110 1.785 10.935 ;
      RECT 1.065 11.675 1.275 22.940 ;
      RECT 1.575 12.115 1.785 22.940 ;
      RECT 2.085 12.115 2.295 23.210 ;
      RECT 0.045 12.555 0.255 23.210 ;
      RECT 0.555 12.555 0.765 22.940 ;
      RECT 0.045 23.210 0.535 23.660 ;
      RECT 0.785 23.210 1.045 23.660 ;
      RECT 1.295 23.210 1.555 24.100 ;
      RECT 1.805 23.210 2.295 23.660 ;
      RECT -2.440 24.520 4.780 24.780 ;
    LAYER Metal2 ;
      RECT -0.925 -1.005 2.665 -0.805 ;
      RECT -0.325 -0.565 3.265 -0.365 ;
      RECT -0.325 10.250 3.705 10.450 ;
      RECT -1.365 10.690 2.665 10.890 ;
      RECT -1.805 11.130 4.145 11.330 ;
      RECT -1.805 11.720 4.145 11.920 ;
      RECT -0.325 12.160 3.705 12.360 ;
      RECT -1.365 12.600 2.665 12.800 ;
      RECT -0.925 23.415 2.665 23.615 ;
      RECT -0.325 23.855 3.265 24.055 ;
  END
END diffpair_p_w10_l0p13_f1_d1

END LIBRARY
