VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ringmos_p_4p32x3p345_w0p3
  CLASS BLOCK ;
  ORIGIN 0.330 0.330 ;
  FOREIGN ringmos_p_4p32x3p345_w0p3 0.330 0.330 ;
  SIZE 4.980 BY 4.005 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.720 0.175 3.920 0.915 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.840 2.430 1.040 3.170 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.400 0.615 0.600 1.355 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.280 -0.280 -0.020 -0.020 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.020 -0.280 4.600 -0.020 ;
      RECT -0.280 -0.020 -0.020 3.365 ;
      RECT 4.340 -0.020 4.600 3.365 ;
      RECT 2.275 0.400 2.485 2.305 ;
      RECT 1.765 0.840 1.975 2.305 ;
      RECT 2.785 0.840 2.995 2.305 ;
      RECT 1.995 2.495 2.255 2.945 ;
      RECT 2.505 2.495 2.765 2.945 ;
      RECT -0.280 3.365 4.600 3.625 ;
    LAYER Metal2 ;
      RECT 2.235 0.445 3.965 0.645 ;
      RECT 0.355 0.885 3.035 1.085 ;
      RECT 0.795 2.700 2.780 2.900 ;
  END
END ringmos_p_4p32x3p345_w0p3

END LIBRARY
