VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO capbank_b1_u1p145_f1_s1_c0
  CLASS BLOCK ;
  ORIGIN 5.305 5.305 ;
  FOREIGN capbank_b1_u1p145_f1_s1_c0 5.305 5.305 ;
  SIZE 15.100 BY 12.050 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -0.100 -0.100 4.590 1.540 ;
    END
  END TOP
  PIN SW0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -1.640 1.165 -1.440 1.905 ;
    END
  END SW0
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.820 -1.190 -0.560 -0.930 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.560 -1.190 5.050 -0.930 ;
      RECT 5.050 -1.190 5.310 2.460 ;
      RECT -0.820 -0.930 -0.560 2.460 ;
      RECT -0.560 -0.410 0.210 -0.130 ;
      RECT 0.210 -0.410 0.420 1.040 ;
      RECT 0.420 -0.410 5.050 -0.130 ;
      RECT 0.695 0.050 0.955 1.050 ;
      RECT 0.440 1.230 0.700 1.680 ;
      RECT 2.090 2.180 2.390 6.160 ;
      RECT -0.560 2.200 2.090 2.460 ;
      RECT 2.390 2.200 5.050 2.460 ;
    LAYER Metal2 ;
      RECT 3.560 -0.370 4.280 -0.170 ;
      RECT 0.635 0.380 1.015 0.760 ;
      RECT -1.685 1.435 0.715 1.635 ;
      RECT 2.050 5.825 2.430 6.205 ;
    LAYER Metal3 ;
      RECT 3.560 -0.370 4.280 -0.170 ;
      RECT 0.635 0.380 1.015 0.760 ;
      RECT 2.050 5.825 2.430 6.205 ;
    LAYER Metal4 ;
      RECT 3.560 -0.370 4.280 -0.170 ;
      RECT 0.635 0.380 1.015 0.760 ;
      RECT 2.050 5.825 2.430 6.205 ;
    LAYER Metal5 ;
      RECT -4.585 -4.885 -2.240 6.325 ;
      RECT -2.240 -4.885 6.730 -2.240 ;
      RECT 6.730 -4.885 9.075 6.325 ;
      RECT -4.885 -2.200 -4.585 3.635 ;
      RECT 9.075 -2.200 9.375 3.635 ;
      RECT -0.600 -0.600 1.745 1.745 ;
      RECT 2.745 -0.600 5.090 1.745 ;
      RECT -2.240 3.680 6.730 6.325 ;
    LAYER TopMetal1 ;
      RECT -5.305 -5.305 9.795 -1.740 ;
      RECT -5.305 -1.740 -1.740 3.180 ;
      RECT 6.230 -1.740 9.795 3.180 ;
      RECT -5.305 3.180 9.795 6.745 ;
  END
END capbank_b1_u1p145_f1_s1_c0

END LIBRARY
