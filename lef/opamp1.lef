VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO opamp1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN opamp1 0 0 ;
  SIZE 112.020 BY 241.365 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 57.080 49.180 57.340 64.030 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 54.680 49.780 54.940 64.630 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 51.980 5.920 52.240 130.400 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 59.780 5.920 60.040 130.400 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 57.080 30.280 57.340 31.790 ;
    END
  END vcm
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 54.080 0.600 54.340 24.670 ;
    END
  END ibias
  PIN cmfb_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 67.880 47.680 68.140 93.010 ;
    END
  END cmfb_out
  PIN cmfb_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 53.480 94.800 53.740 96.310 ;
    END
  END cmfb_in
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 57.680 17.240 57.940 105.550 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 53.480 0.000 53.740 77.070 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 1.030 1.445 110.990 127.825 ;
    LAYER Metal2 ;
      RECT 1.390 0.000 110.630 128.800 ;
    LAYER Metal3 ;
      RECT 1.300 0.025 110.720 128.775 ;
    LAYER Metal4 ;
      RECT 16.280 21.660 16.540 28.490 ;
      RECT 18.680 21.060 18.940 46.190 ;
      RECT 60.680 13.940 60.940 46.190 ;
      RECT 93.080 28.180 93.340 46.190 ;
      RECT 48.080 32.080 48.340 47.990 ;
      RECT 55.880 15.140 56.140 76.470 ;
      RECT 35.480 46.480 35.740 92.410 ;
      RECT 55.280 14.540 55.540 92.410 ;
      RECT 76.280 46.480 76.540 92.410 ;
      RECT 46.280 46.480 46.540 93.010 ;
      RECT 45.080 30.280 45.340 93.610 ;
      RECT 51.080 14.540 51.340 95.110 ;
      RECT 34.280 92.700 34.540 104.950 ;
      RECT 77.480 92.700 77.740 104.950 ;
      RECT 56.480 31.480 56.740 128.800 ;
      RECT 46.980 6.520 47.240 130.400 ;
      RECT 64.780 6.520 65.040 130.400 ;
    LAYER Metal5 ;
      RECT 1.610 129.845 110.410 241.365 ;
    LAYER TopMetal1 ;
      RECT 2.200 129.845 109.820 240.775 ;
  END
END opamp1

END LIBRARY
