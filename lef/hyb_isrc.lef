VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hyb_isrc
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN hyb_isrc 0 0 ;
  SIZE 80 BY 180 ;
  SYMMETRY X Y ;
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 80.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 80.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 80.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 80.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 80.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 80.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 80.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 80.000 117.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 2.300 119.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 77.700 66.000 80.000 119.000 ;
    END
  END VDDIO
  PIN VSSIO
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 80.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 80.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 80.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 80.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 80.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 80.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 80.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 80.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 80.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 80.000 132.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 4.600 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 4.600 134.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 2.900 60.000 4.600 126.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 75.400 7.000 80.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 75.400 126.000 80.000 134.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 75.400 60.000 77.100 126.000 ;
    END
  END VSSIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 80.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 80.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 80.000 158.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 4.600 178.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 2.900 140.000 4.600 160.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 75.400 160.000 80.000 178.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 75.400 140.000 77.100 160.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 80.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 80.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 80.000 178.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 2.300 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 156.400 2.300 162.200 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 77.700 140.000 80.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 77.700 156.400 80.000 162.200 ;
    END
  END VSS
  PIN X
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.380 178.000 13.980 180.000 ;
    END
  END X
  PIN AB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.980 178.000 24.980 180.000 ;
    END
  END AB
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 66.180 178.000 78.780 180.000 ;
    END
  END Y
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.180 178.000 56.180 180.000 ;
    END
  END A
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 16.000 2.500 64.000 4.500 ;
    END
  END VBN
  OBS
    LAYER Metal1 ;
      RECT 29.200 9.425 50.800 9.635 ;
      RECT 29.070 9.820 29.330 29.680 ;
      RECT 30.150 9.820 30.410 29.680 ;
      RECT 31.230 9.820 31.490 29.680 ;
      RECT 32.310 9.820 32.570 29.680 ;
      RECT 33.390 9.820 33.650 29.680 ;
      RECT 34.470 9.820 34.730 29.680 ;
      RECT 35.550 9.820 35.810 29.680 ;
      RECT 36.630 9.820 36.890 29.680 ;
      RECT 37.710 9.820 37.970 29.680 ;
      RECT 38.790 9.820 39.050 29.680 ;
      RECT 39.870 9.820 40.130 29.680 ;
      RECT 40.950 9.820 41.210 29.680 ;
      RECT 42.030 9.820 42.290 29.680 ;
      RECT 43.110 9.820 43.370 29.680 ;
      RECT 44.190 9.820 44.450 29.680 ;
      RECT 45.270 9.820 45.530 29.680 ;
      RECT 46.350 9.820 46.610 29.680 ;
      RECT 47.430 9.820 47.690 29.680 ;
      RECT 48.510 9.820 48.770 29.680 ;
      RECT 49.590 9.820 49.850 29.680 ;
      RECT 50.670 9.820 50.930 29.680 ;
      RECT 29.200 29.865 50.800 30.075 ;
      RECT 28.610 9.080 51.390 9.240 ;
      RECT 28.610 9.240 28.770 14.750 ;
      RECT 51.230 9.240 51.390 14.750 ;
      RECT 26.110 14.750 28.770 17.750 ;
      RECT 51.230 14.750 53.890 17.750 ;
      RECT 28.610 17.750 28.770 30.260 ;
      RECT 51.230 17.750 51.390 30.260 ;
      RECT 28.610 30.260 51.390 30.420 ;
      RECT 16.000 40.925 32.600 41.135 ;
      RECT 47.400 40.925 64.000 41.135 ;
      RECT 15.870 41.320 16.130 53.180 ;
      RECT 16.700 41.320 16.960 53.180 ;
      RECT 17.530 41.320 17.790 53.180 ;
      RECT 18.360 41.320 18.620 53.180 ;
      RECT 19.190 41.320 19.450 53.180 ;
      RECT 20.020 41.320 20.280 53.180 ;
      RECT 20.850 41.320 21.110 53.180 ;
      RECT 21.680 41.320 21.940 53.180 ;
      RECT 22.510 41.320 22.770 53.180 ;
      RECT 23.340 41.320 23.600 53.180 ;
      RECT 24.170 41.320 24.430 53.180 ;
      RECT 25.000 41.320 25.260 53.180 ;
      RECT 25.830 41.320 26.090 53.180 ;
      RECT 26.660 41.320 26.920 53.180 ;
      RECT 27.490 41.320 27.750 53.180 ;
      RECT 28.320 41.320 28.580 53.180 ;
      RECT 29.150 41.320 29.410 53.180 ;
      RECT 29.980 41.320 30.240 53.180 ;
      RECT 30.810 41.320 31.070 53.180 ;
      RECT 31.640 41.320 31.900 53.180 ;
      RECT 32.470 41.320 32.730 53.180 ;
      RECT 47.270 41.320 47.530 53.180 ;
      RECT 48.100 41.320 48.360 53.180 ;
      RECT 48.930 41.320 49.190 53.180 ;
      RECT 49.760 41.320 50.020 53.180 ;
      RECT 50.590 41.320 50.850 53.180 ;
      RECT 51.420 41.320 51.680 53.180 ;
      RECT 52.250 41.320 52.510 53.180 ;
      RECT 53.080 41.320 53.340 53.180 ;
      RECT 53.910 41.320 54.170 53.180 ;
      RECT 54.740 41.320 55.000 53.180 ;
      RECT 55.570 41.320 55.830 53.180 ;
      RECT 56.400 41.320 56.660 53.180 ;
      RECT 57.230 41.320 57.490 53.180 ;
      RECT 58.060 41.320 58.320 53.180 ;
      RECT 58.890 41.320 59.150 53.180 ;
      RECT 59.720 41.320 59.980 53.180 ;
      RECT 60.550 41.320 60.810 53.180 ;
      RECT 61.380 41.320 61.640 53.180 ;
      RECT 62.210 41.320 62.470 53.180 ;
      RECT 63.040 41.320 63.300 53.180 ;
      RECT 63.870 41.320 64.130 53.180 ;
      RECT 16.000 53.365 32.600 53.575 ;
      RECT 47.400 53.365 64.000 53.575 ;
      RECT 15.410 40.580 33.190 40.740 ;
      RECT 33.030 40.740 33.190 48.250 ;
      RECT 33.030 48.250 35.690 51.250 ;
      RECT 15.410 40.740 15.570 53.760 ;
      RECT 33.030 51.250 33.190 53.760 ;
      RECT 15.410 53.760 33.190 53.920 ;
      RECT 46.810 40.580 64.590 40.740 ;
      RECT 46.810 40.740 46.970 48.250 ;
      RECT 44.310 48.250 46.970 51.250 ;
      RECT 46.810 51.250 46.970 53.760 ;
      RECT 64.430 40.740 64.590 53.760 ;
      RECT 46.810 53.760 64.590 53.920 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 78.380 6.000 80.000 61.000 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 78.380 65.000 80.000 140.170 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 78.380 148.420 80.000 148.580 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 78.380 156.920 80.000 157.080 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 78.380 166.920 80.000 167.080 ;
    LAYER Metal2 ;
      RECT 38.500 2.500 41.500 4.500 ;
      RECT 39.500 4.500 40.500 9.385 ;
      RECT 29.200 9.385 50.800 9.675 ;
      RECT 26.110 14.750 28.610 17.750 ;
      RECT 51.390 14.750 53.890 17.750 ;
      RECT 29.100 9.885 29.300 29.615 ;
      RECT 30.180 9.885 30.380 29.615 ;
      RECT 31.260 9.885 31.460 29.615 ;
      RECT 32.340 9.885 32.540 29.615 ;
      RECT 33.420 9.885 33.620 29.615 ;
      RECT 34.500 9.885 34.700 29.615 ;
      RECT 35.580 9.885 35.780 29.615 ;
      RECT 36.660 9.885 36.860 29.615 ;
      RECT 37.740 9.885 37.940 29.615 ;
      RECT 38.820 9.885 39.020 29.615 ;
      RECT 39.900 9.885 40.100 29.615 ;
      RECT 40.980 9.885 41.180 29.615 ;
      RECT 42.060 9.885 42.260 29.615 ;
      RECT 43.140 9.885 43.340 29.615 ;
      RECT 44.220 9.885 44.420 29.615 ;
      RECT 45.300 9.885 45.500 29.615 ;
      RECT 46.380 9.885 46.580 29.615 ;
      RECT 47.460 9.885 47.660 29.615 ;
      RECT 48.540 9.885 48.740 29.615 ;
      RECT 49.620 9.885 49.820 29.615 ;
      RECT 50.700 9.885 50.900 29.615 ;
      RECT 29.200 29.825 50.800 30.115 ;
      RECT 16.000 40.885 32.600 41.175 ;
      RECT 47.400 40.885 64.000 41.175 ;
      RECT 33.190 48.250 35.690 51.250 ;
      RECT 44.310 48.250 46.810 51.250 ;
      RECT 15.900 41.385 16.100 53.115 ;
      RECT 16.730 41.385 16.930 53.115 ;
      RECT 17.560 41.385 17.760 53.115 ;
      RECT 18.390 41.385 18.590 53.115 ;
      RECT 19.220 41.385 19.420 53.115 ;
      RECT 20.050 41.385 20.250 53.115 ;
      RECT 20.880 41.385 21.080 53.115 ;
      RECT 21.710 41.385 21.910 53.115 ;
      RECT 22.540 41.385 22.740 53.115 ;
      RECT 23.370 41.385 23.570 53.115 ;
      RECT 24.200 41.385 24.400 53.115 ;
      RECT 25.030 41.385 25.230 53.115 ;
      RECT 25.860 41.385 26.060 53.115 ;
      RECT 26.690 41.385 26.890 53.115 ;
      RECT 27.520 41.385 27.720 53.115 ;
      RECT 28.350 41.385 28.550 53.115 ;
      RECT 29.180 41.385 29.380 53.115 ;
      RECT 30.010 41.385 30.210 53.115 ;
      RECT 30.840 41.385 31.040 53.115 ;
      RECT 31.670 41.385 31.870 53.115 ;
      RECT 32.500 41.385 32.700 53.115 ;
      RECT 47.300 41.385 47.500 53.115 ;
      RECT 48.130 41.385 48.330 53.115 ;
      RECT 48.960 41.385 49.160 53.115 ;
      RECT 49.790 41.385 49.990 53.115 ;
      RECT 50.620 41.385 50.820 53.115 ;
      RECT 51.450 41.385 51.650 53.115 ;
      RECT 52.280 41.385 52.480 53.115 ;
      RECT 53.110 41.385 53.310 53.115 ;
      RECT 53.940 41.385 54.140 53.115 ;
      RECT 54.770 41.385 54.970 53.115 ;
      RECT 55.600 41.385 55.800 53.115 ;
      RECT 56.430 41.385 56.630 53.115 ;
      RECT 57.260 41.385 57.460 53.115 ;
      RECT 58.090 41.385 58.290 53.115 ;
      RECT 58.920 41.385 59.120 53.115 ;
      RECT 59.750 41.385 59.950 53.115 ;
      RECT 60.580 41.385 60.780 53.115 ;
      RECT 61.410 41.385 61.610 53.115 ;
      RECT 62.240 41.385 62.440 53.115 ;
      RECT 63.070 41.385 63.270 53.115 ;
      RECT 63.900 41.385 64.100 53.115 ;
      RECT 1.200 47.750 13.800 178.000 ;
      RECT 0.960 178.000 1.380 180.000 ;
      RECT 13.980 178.000 14.040 180.000 ;
      RECT 16.000 53.325 32.600 53.615 ;
      RECT 23.800 53.615 24.800 178.000 ;
      RECT 23.560 178.000 23.980 180.000 ;
      RECT 24.980 178.000 25.040 180.000 ;
      RECT 54.960 178.000 55.180 180.000 ;
      RECT 47.400 53.325 64.000 53.615 ;
      RECT 55.200 53.615 56.200 178.000 ;
      RECT 56.180 178.000 56.440 180.000 ;
      RECT 65.960 178.000 66.180 180.000 ;
      RECT 66.200 47.750 78.800 178.000 ;
      RECT 78.780 178.000 79.040 180.000 ;
    LAYER Metal3 ;
      RECT 38.500 2.500 41.500 4.500 ;
      RECT 26.110 14.750 28.610 17.750 ;
      RECT 51.390 14.750 53.890 17.750 ;
      RECT 29.100 9.885 50.900 19.250 ;
      RECT 15.900 20.250 64.100 46.750 ;
      RECT 33.190 48.250 35.690 51.250 ;
      RECT 44.310 48.250 46.810 51.250 ;
      RECT 5.200 47.750 32.700 60.750 ;
      RECT 47.300 47.750 74.800 60.750 ;
    LAYER Metal4 ;
      RECT 38.500 2.500 41.500 4.500 ;
    LAYER Metal5 ;
      RECT 38.500 2.500 41.500 4.500 ;
    LAYER TopMetal1 ;
      RECT 38.500 2.500 41.500 4.500 ;
  END
END hyb_isrc

END LIBRARY
