VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO opamp1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN opamp1 0 0 ;
  SIZE 110.200 BY 244.960 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 46.570 1.800 46.830 28.490 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 63.370 2.400 63.630 29.090 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 39.370 56.040 39.630 222.610 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 70.570 56.040 70.830 222.610 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 52.570 109.840 52.830 146.450 ;
    END
  END vcm
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 45.370 31.480 45.630 92.610 ;
    END
  END ibias
  PIN cmfb_out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 62.770 123.040 63.030 167.790 ;
    END
  END cmfb_out
  PIN cmfb_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 47.770 199.920 48.030 219.910 ;
    END
  END cmfb_in
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 48.370 222.685 61.830 224.685 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 47.770 27.305 62.430 29.305 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 3.760 3.235 106.440 243.985 ;
    LAYER Metal2 ;
      RECT 8.060 0.600 102.140 244.960 ;
    LAYER Metal3 ;
      RECT 7.970 0.625 102.230 244.935 ;
    LAYER Metal4 ;
      RECT 45.970 0.600 46.230 28.490 ;
      RECT 47.170 0.600 47.430 28.490 ;
      RECT 62.770 0.600 63.030 29.090 ;
      RECT 63.970 0.600 64.230 29.090 ;
      RECT 48.370 0.000 48.630 29.305 ;
      RECT 61.570 0.000 61.830 29.305 ;
      RECT 44.770 1.200 45.030 40.410 ;
      RECT 65.170 1.200 65.430 40.410 ;
      RECT 49.420 27.305 51.420 63.225 ;
      RECT 58.780 27.305 60.780 63.225 ;
      RECT 51.760 27.305 53.760 83.665 ;
      RECT 56.440 27.305 58.440 83.665 ;
      RECT 50.770 78.280 51.030 86.090 ;
      RECT 50.170 78.880 50.430 86.690 ;
      RECT 64.570 31.480 64.830 92.610 ;
      RECT 59.770 78.280 60.030 99.730 ;
      RECT 59.170 78.880 59.430 100.630 ;
      RECT 15.370 99.420 15.630 101.230 ;
      RECT 94.570 100.320 94.830 101.830 ;
      RECT 56.770 108.640 57.030 125.750 ;
      RECT 53.170 124.840 53.430 126.350 ;
      RECT 41.170 56.040 41.430 130.250 ;
      RECT 69.370 63.540 69.630 130.250 ;
      RECT 40.570 63.540 40.830 130.850 ;
      RECT 68.770 56.040 69.030 130.850 ;
      RECT 36.370 13.040 36.630 144.650 ;
      RECT 73.570 14.240 73.830 145.850 ;
      RECT 57.370 145.540 57.630 147.050 ;
      RECT 51.970 124.840 52.230 147.650 ;
      RECT 57.970 124.840 58.230 147.650 ;
      RECT 54.100 27.305 56.100 148.825 ;
      RECT 47.170 123.040 47.430 167.190 ;
      RECT 45.370 123.040 45.630 168.390 ;
      RECT 64.570 123.040 64.830 169.590 ;
      RECT 38.170 63.540 38.430 179.490 ;
      RECT 71.770 63.540 72.030 179.490 ;
      RECT 47.770 27.305 48.030 180.090 ;
      RECT 62.170 27.305 62.430 180.090 ;
      RECT 44.170 131.140 44.430 193.930 ;
      RECT 46.570 131.140 46.830 193.930 ;
      RECT 63.370 131.140 63.630 193.930 ;
      RECT 65.770 131.140 66.030 193.930 ;
      RECT 33.370 150.640 33.630 196.330 ;
      RECT 76.570 56.640 76.830 196.330 ;
      RECT 42.370 153.640 42.630 206.170 ;
      RECT 67.570 153.640 67.830 206.170 ;
      RECT 33.970 108.040 34.230 210.070 ;
      RECT 75.970 108.040 76.230 210.070 ;
      RECT 41.170 178.580 41.430 210.670 ;
      RECT 68.770 177.380 69.030 210.670 ;
      RECT 62.170 199.920 62.430 219.910 ;
      RECT 34.570 56.640 34.830 220.510 ;
      RECT 75.370 199.320 75.630 220.510 ;
      RECT 48.370 95.600 48.630 224.685 ;
      RECT 49.420 171.705 51.420 224.685 ;
      RECT 51.760 172.905 53.760 224.685 ;
      RECT 54.100 149.465 56.100 224.685 ;
      RECT 56.440 172.905 58.440 224.685 ;
      RECT 58.780 171.705 60.780 224.685 ;
      RECT 61.570 95.600 61.830 224.685 ;
      RECT 35.170 146.140 35.430 244.960 ;
      RECT 74.770 109.240 75.030 244.960 ;
    LAYER Metal5 ;
      RECT 38.900 87.335 40.100 88.535 ;
      RECT 70.100 87.335 71.300 88.535 ;
      RECT 0.000 32.235 54.100 143.635 ;
      RECT 56.100 32.235 110.200 143.635 ;
    LAYER TopMetal1 ;
      RECT 0.590 32.825 109.610 143.045 ;
  END
END opamp1

END LIBRARY
