VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO opamp1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN opamp1 0 0 ;
  SIZE 112.020 BY 263.140 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 57.680 62.355 57.940 78.405 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 54.080 62.955 54.340 79.005 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 51.980 9.495 52.240 152.175 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 59.780 9.495 60.040 152.175 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 57.680 41.055 57.940 42.565 ;
    END
  END vcm
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 51.080 4.175 51.340 34.245 ;
    END
  END ibias
  PIN cmfb_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 69.680 58.455 69.940 110.585 ;
    END
  END cmfb_out
  PIN cmfb_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 51.080 115.975 51.340 117.485 ;
    END
  END cmfb_in
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 52.670 128.300 60.940 130.300 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 52.670 0.000 61.540 2.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 1.030 5.020 110.990 149.600 ;
    LAYER Metal2 ;
      RECT 1.390 3.275 110.630 150.575 ;
    LAYER Metal3 ;
      RECT 1.300 3.000 110.720 150.550 ;
    LAYER Metal4 ;
      RECT 57.350 0.000 59.350 24.125 ;
      RECT 16.280 30.035 16.540 38.065 ;
      RECT 52.670 0.000 54.670 39.240 ;
      RECT 18.680 29.435 18.940 56.965 ;
      RECT 93.080 37.755 93.340 56.965 ;
      RECT 48.080 42.855 48.340 57.565 ;
      RECT 30.080 19.915 30.340 59.365 ;
      RECT 81.680 19.915 81.940 59.365 ;
      RECT 58.280 42.255 58.540 59.965 ;
      RECT 50.480 20.515 50.740 90.845 ;
      RECT 55.010 0.000 57.010 92.020 ;
      RECT 34.280 57.255 34.540 109.985 ;
      RECT 77.480 57.255 77.740 109.985 ;
      RECT 44.480 58.455 44.740 110.585 ;
      RECT 62.480 41.055 62.740 110.585 ;
      RECT 63.080 21.115 63.340 111.185 ;
      RECT 61.280 0.000 61.540 115.985 ;
      RECT 46.280 21.115 46.540 116.285 ;
      RECT 30.080 110.275 30.340 126.125 ;
      RECT 81.680 110.275 81.940 126.125 ;
      RECT 52.670 113.575 54.670 130.300 ;
      RECT 55.010 92.660 57.010 130.300 ;
      RECT 57.350 112.375 59.350 130.300 ;
      RECT 60.680 25.615 60.940 130.300 ;
      RECT 61.880 43.455 62.140 150.575 ;
      RECT 46.980 10.095 47.240 152.175 ;
      RECT 64.780 10.095 65.040 152.175 ;
    LAYER Metal5 ;
      RECT 51.610 151.620 52.610 153.620 ;
      RECT 59.410 151.620 60.410 153.620 ;
      RECT 1.610 151.620 55.710 263.140 ;
      RECT 56.310 151.620 110.410 263.140 ;
    LAYER TopMetal1 ;
      RECT 2.200 151.620 109.820 262.550 ;
  END
END opamp1

END LIBRARY
