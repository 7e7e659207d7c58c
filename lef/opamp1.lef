VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO opamp1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN opamp1 0 0 ;
  SIZE 110.080 BY 244.120 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 46.510 1.800 46.770 28.490 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 63.310 2.400 63.570 29.090 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 39.310 54.640 39.570 221.770 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 70.510 54.640 70.770 221.770 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 52.510 110.840 52.770 147.210 ;
    END
  END vcm
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 45.310 31.480 45.570 93.610 ;
    END
  END ibias
  PIN cmfb_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 62.710 123.920 62.970 169.150 ;
    END
  END cmfb_out
  PIN cmfb_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 47.710 203.080 47.970 219.070 ;
    END
  END cmfb_in
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 48.310 221.845 61.770 223.845 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 47.710 27.305 62.370 29.305 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 3.700 3.235 106.380 243.145 ;
    LAYER Metal2 ;
      RECT 8.000 0.600 102.080 244.120 ;
    LAYER Metal3 ;
      RECT 7.910 0.625 102.170 244.095 ;
    LAYER Metal4 ;
      RECT 45.910 0.600 46.170 28.490 ;
      RECT 47.110 0.600 47.370 28.490 ;
      RECT 62.710 0.600 62.970 29.090 ;
      RECT 63.910 0.600 64.170 29.090 ;
      RECT 48.310 0.000 48.570 29.305 ;
      RECT 61.510 0.000 61.770 29.305 ;
      RECT 49.360 27.305 51.360 61.825 ;
      RECT 58.720 27.305 60.720 61.825 ;
      RECT 44.710 1.200 44.970 63.650 ;
      RECT 65.110 1.200 65.370 63.650 ;
      RECT 51.700 27.305 53.700 84.665 ;
      RECT 56.380 27.305 58.380 84.665 ;
      RECT 50.710 79.280 50.970 87.090 ;
      RECT 50.110 79.880 50.370 87.690 ;
      RECT 64.510 31.480 64.770 93.610 ;
      RECT 59.710 79.280 59.970 100.730 ;
      RECT 59.110 79.880 59.370 101.630 ;
      RECT 21.910 100.420 22.170 102.230 ;
      RECT 87.910 101.320 88.170 102.830 ;
      RECT 56.710 109.640 56.970 126.630 ;
      RECT 53.110 125.720 53.370 127.230 ;
      RECT 41.110 54.040 41.370 131.130 ;
      RECT 69.310 64.540 69.570 131.130 ;
      RECT 40.510 64.540 40.770 131.730 ;
      RECT 68.710 54.040 68.970 131.730 ;
      RECT 36.310 13.040 36.570 145.410 ;
      RECT 73.510 14.240 73.770 146.610 ;
      RECT 57.310 146.300 57.570 147.810 ;
      RECT 51.910 125.720 52.170 148.410 ;
      RECT 57.910 125.720 58.170 148.410 ;
      RECT 54.040 27.305 56.040 149.585 ;
      RECT 47.110 123.920 47.370 168.550 ;
      RECT 45.310 123.920 45.570 169.750 ;
      RECT 64.510 123.920 64.770 170.950 ;
      RECT 38.110 63.940 38.370 182.050 ;
      RECT 71.710 63.940 71.970 182.050 ;
      RECT 47.710 27.305 47.970 182.650 ;
      RECT 62.110 27.305 62.370 182.650 ;
      RECT 44.110 132.020 44.370 196.490 ;
      RECT 46.510 132.020 46.770 196.490 ;
      RECT 63.310 132.020 63.570 196.490 ;
      RECT 65.710 132.020 65.970 196.490 ;
      RECT 33.310 151.400 33.570 199.490 ;
      RECT 76.510 55.240 76.770 199.490 ;
      RECT 42.310 155.000 42.570 207.330 ;
      RECT 67.510 155.000 67.770 207.330 ;
      RECT 33.910 109.040 34.170 211.230 ;
      RECT 75.910 109.040 76.170 211.230 ;
      RECT 41.110 181.140 41.370 211.830 ;
      RECT 68.710 179.940 68.970 211.830 ;
      RECT 62.110 203.080 62.370 219.070 ;
      RECT 34.510 55.240 34.770 219.670 ;
      RECT 75.310 152.000 75.570 219.670 ;
      RECT 48.310 96.600 48.570 223.845 ;
      RECT 49.360 173.065 51.360 223.845 ;
      RECT 51.700 174.265 53.700 223.845 ;
      RECT 54.040 150.225 56.040 223.845 ;
      RECT 56.380 174.265 58.380 223.845 ;
      RECT 58.720 173.065 60.720 223.845 ;
      RECT 61.510 96.600 61.770 223.845 ;
      RECT 35.110 146.900 35.370 244.120 ;
      RECT 74.710 110.240 74.970 244.120 ;
    LAYER Metal5 ;
      RECT 38.840 87.275 40.040 88.475 ;
      RECT 70.040 87.275 71.240 88.475 ;
      RECT 0.000 32.235 54.040 143.515 ;
      RECT 56.040 32.235 110.080 143.515 ;
    LAYER TopMetal1 ;
      RECT 0.560 32.795 109.520 142.955 ;
  END
END opamp1

END LIBRARY
