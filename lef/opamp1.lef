VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO opamp1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN opamp1 0 0 ;
  SIZE 112.020 BY 245.925 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 57.080 51.300 57.340 67.030 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 54.680 51.900 54.940 67.630 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 51.980 5.920 52.240 134.280 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 59.780 5.920 60.040 134.280 ;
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
        RECT 67.880 49.800 68.140 96.890 ;
    END
  END cmfb_out
  PIN cmfb_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 53.480 98.680 53.740 100.190 ;
    END
  END cmfb_in
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 57.680 17.240 57.940 109.430 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 53.480 0.000 53.740 80.950 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 1.030 1.445 110.990 131.705 ;
    LAYER Metal2 ;
      RECT 1.390 0.000 110.630 132.680 ;
    LAYER Metal3 ;
      RECT 1.300 0.025 110.720 132.655 ;
    LAYER Metal4 ;
      RECT 20.480 21.660 20.740 28.490 ;
      RECT 23.480 21.060 23.740 48.310 ;
      RECT 60.680 13.940 60.940 48.310 ;
      RECT 88.280 28.180 88.540 48.310 ;
      RECT 48.080 32.080 48.340 50.110 ;
      RECT 55.880 15.140 56.140 80.350 ;
      RECT 35.480 48.600 35.740 96.290 ;
      RECT 55.280 14.540 55.540 96.290 ;
      RECT 76.280 48.600 76.540 96.290 ;
      RECT 46.280 48.600 46.540 96.890 ;
      RECT 45.080 30.280 45.340 97.490 ;
      RECT 51.080 14.540 51.340 98.990 ;
      RECT 34.280 96.580 34.540 108.830 ;
      RECT 77.480 96.580 77.740 108.830 ;
      RECT 56.480 31.480 56.740 132.680 ;
      RECT 46.980 6.520 47.240 134.280 ;
      RECT 64.780 6.520 65.040 134.280 ;
    LAYER Metal5 ;
      RECT 1.010 133.725 111.010 245.925 ;
    LAYER TopMetal1 ;
      RECT 1.900 133.725 110.120 245.035 ;
  END
END opamp1

END LIBRARY
