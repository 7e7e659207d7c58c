VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO opamp1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN opamp1 0 0 ;
  SIZE 110.200 BY 234.760 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 46.570 1.800 46.830 27.290 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 63.370 2.400 63.630 27.890 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 44.770 55.440 45.030 212.410 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 65.170 55.440 65.430 212.410 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 52.570 108.040 52.830 142.850 ;
    END
  END vcm
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 45.370 30.280 45.630 90.810 ;
    END
  END ibias
  PIN cmfb_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 62.770 121.240 63.030 183.970 ;
    END
  END cmfb_out
  PIN cmfb_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 53.170 147.640 53.430 169.530 ;
    END
  END cmfb_in
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 48.370 194.245 61.830 196.245 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 47.770 26.105 62.430 28.105 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 3.760 3.235 106.440 233.785 ;
    LAYER Metal2 ;
      RECT 8.060 0.600 102.140 234.760 ;
    LAYER Metal3 ;
      RECT 7.970 0.625 102.230 234.735 ;
    LAYER Metal4 ;
      RECT 45.970 0.600 46.230 27.290 ;
      RECT 47.170 0.600 47.430 27.290 ;
      RECT 62.770 0.600 63.030 27.890 ;
      RECT 63.970 0.600 64.230 27.890 ;
      RECT 48.370 0.000 48.630 28.105 ;
      RECT 61.570 0.000 61.830 28.105 ;
      RECT 44.770 1.200 45.030 39.810 ;
      RECT 65.170 1.200 65.430 39.810 ;
      RECT 49.420 26.105 51.420 62.625 ;
      RECT 58.780 26.105 60.780 62.625 ;
      RECT 51.760 26.105 53.760 82.465 ;
      RECT 56.440 26.105 58.440 82.465 ;
      RECT 50.770 78.280 51.030 84.290 ;
      RECT 50.170 83.980 50.430 85.490 ;
      RECT 64.570 30.280 64.830 90.810 ;
      RECT 59.770 83.980 60.030 97.930 ;
      RECT 59.170 78.280 59.430 98.830 ;
      RECT 15.370 97.620 15.630 99.430 ;
      RECT 94.570 98.520 94.830 100.030 ;
      RECT 41.170 54.840 41.430 122.150 ;
      RECT 68.770 54.840 69.030 122.750 ;
      RECT 56.770 106.840 57.030 123.950 ;
      RECT 53.170 123.040 53.430 124.550 ;
      RECT 40.570 63.540 40.830 128.450 ;
      RECT 69.370 63.540 69.630 128.450 ;
      RECT 43.570 13.040 43.830 141.650 ;
      RECT 66.370 13.640 66.630 142.250 ;
      RECT 57.370 141.940 57.630 143.450 ;
      RECT 51.970 123.040 52.230 144.050 ;
      RECT 57.970 123.040 58.230 144.050 ;
      RECT 54.100 26.105 56.100 145.225 ;
      RECT 56.770 147.640 57.030 169.530 ;
      RECT 41.770 56.040 42.030 170.130 ;
      RECT 68.170 147.040 68.430 170.130 ;
      RECT 47.170 121.240 47.430 183.370 ;
      RECT 45.970 121.240 46.230 184.570 ;
      RECT 63.970 121.240 64.230 185.170 ;
      RECT 43.570 156.880 43.830 185.770 ;
      RECT 66.370 156.880 66.630 186.370 ;
      RECT 39.970 106.240 40.230 193.870 ;
      RECT 69.970 106.240 70.230 193.870 ;
      RECT 44.170 62.940 44.430 194.470 ;
      RECT 65.770 62.940 66.030 194.470 ;
      RECT 47.770 26.105 48.030 195.070 ;
      RECT 62.170 26.105 62.430 195.070 ;
      RECT 48.370 93.800 48.630 196.245 ;
      RECT 49.420 188.485 51.420 196.245 ;
      RECT 51.760 189.685 53.760 196.245 ;
      RECT 54.100 145.865 56.100 196.245 ;
      RECT 56.440 189.685 58.440 196.245 ;
      RECT 58.780 188.485 60.780 196.245 ;
      RECT 61.570 93.800 61.830 196.245 ;
      RECT 45.370 127.540 45.630 210.310 ;
      RECT 46.570 128.140 46.830 210.310 ;
      RECT 63.370 128.140 63.630 210.310 ;
      RECT 64.570 127.540 64.830 210.310 ;
      RECT 42.970 161.380 43.230 210.910 ;
      RECT 66.970 161.380 67.230 210.910 ;
      RECT 39.370 171.920 39.630 211.510 ;
      RECT 70.570 56.040 70.830 211.510 ;
      RECT 42.370 142.540 42.630 234.760 ;
      RECT 67.570 107.440 67.830 234.760 ;
    LAYER Metal5 ;
      RECT 44.300 86.135 45.500 87.335 ;
      RECT 64.700 86.135 65.900 87.335 ;
      RECT 0.000 31.035 54.100 142.435 ;
      RECT 56.100 31.035 110.200 142.435 ;
    LAYER TopMetal1 ;
      RECT 0.590 31.625 109.610 141.845 ;
  END
END opamp1

END LIBRARY
