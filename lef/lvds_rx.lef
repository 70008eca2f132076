VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvds_rx
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN lvds_rx 0 0 ;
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
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.500 178.000 60.500 180.000 ;
    END
  END OUT
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.260 178.000 30.260 180.000 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.420 178.000 50.420 180.000 ;
    END
  END INN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 16.000 121.500 64.000 123.500 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 49.170 45.925 50.830 46.135 ;
      RECT 49.170 48.365 50.830 48.575 ;
      RECT 48.580 45.580 51.420 45.740 ;
      RECT 48.580 48.760 51.420 48.920 ;
      RECT 48.440 73.425 51.560 73.635 ;
      RECT 48.440 83.865 51.560 84.075 ;
      RECT 47.850 73.080 52.150 73.240 ;
      RECT 47.850 84.260 52.150 84.420 ;
      RECT 57.110 101.320 57.370 111.180 ;
      RECT 58.490 101.320 58.750 111.180 ;
      RECT 59.870 101.320 60.130 111.180 ;
      RECT 61.250 101.320 61.510 111.180 ;
      RECT 62.630 101.320 62.890 111.180 ;
      RECT 56.650 100.740 56.810 108.250 ;
      RECT 63.190 100.740 63.350 108.250 ;
      RECT 57.240 111.365 62.760 111.575 ;
      RECT 54.150 108.250 56.810 111.250 ;
      RECT 63.190 108.250 65.850 111.250 ;
      RECT 56.650 111.250 56.810 111.760 ;
      RECT 63.190 111.250 63.350 111.760 ;
      RECT 56.650 111.760 63.350 111.920 ;
      RECT 69.220 145.675 70.780 145.885 ;
      RECT 59.490 146.675 60.510 146.885 ;
      RECT 59.360 147.070 59.620 148.930 ;
      RECT 59.870 147.070 60.130 148.930 ;
      RECT 60.380 147.070 60.640 148.930 ;
      RECT 59.490 149.115 60.510 149.325 ;
      RECT 58.900 146.330 61.100 146.490 ;
      RECT 60.940 146.490 61.100 146.500 ;
      RECT 60.940 146.500 63.600 149.500 ;
      RECT 58.900 146.490 59.060 149.510 ;
      RECT 60.940 149.500 61.100 149.510 ;
      RECT 58.900 149.510 61.100 149.670 ;
      RECT 69.090 146.070 69.350 149.930 ;
      RECT 69.870 146.070 70.130 149.930 ;
      RECT 70.650 146.070 70.910 149.930 ;
      RECT 69.220 150.115 70.780 150.325 ;
      RECT 68.630 145.330 71.370 145.490 ;
      RECT 71.210 145.490 71.370 146.500 ;
      RECT 71.210 146.500 73.870 149.500 ;
      RECT 68.630 145.490 68.790 150.510 ;
      RECT 71.210 149.500 71.370 150.510 ;
      RECT 68.630 150.510 71.370 150.670 ;
      RECT 69.170 168.675 70.830 168.885 ;
      RECT 59.490 169.175 60.510 169.385 ;
      RECT 59.360 169.570 59.620 170.430 ;
      RECT 59.870 169.570 60.130 170.430 ;
      RECT 60.380 169.570 60.640 170.430 ;
      RECT 59.490 170.615 60.510 170.825 ;
      RECT 69.040 169.070 69.300 170.930 ;
      RECT 69.870 169.070 70.130 170.930 ;
      RECT 70.700 169.070 70.960 170.930 ;
      RECT 69.170 171.115 70.830 171.325 ;
      RECT 56.400 168.500 58.900 168.830 ;
      RECT 56.400 168.830 61.100 168.990 ;
      RECT 56.400 168.990 59.060 171.010 ;
      RECT 60.940 168.990 61.100 171.010 ;
      RECT 56.400 171.010 61.100 171.170 ;
      RECT 56.400 171.170 58.900 171.500 ;
      RECT 68.580 168.330 71.420 168.490 ;
      RECT 68.580 168.490 68.740 168.500 ;
      RECT 66.080 168.500 68.740 171.500 ;
      RECT 68.580 171.500 68.740 171.510 ;
      RECT 71.260 168.490 71.420 171.510 ;
      RECT 68.580 171.510 71.420 171.670 ;
      RECT 29.090 73.820 29.350 83.680 ;
      RECT 29.870 73.820 30.130 83.680 ;
      RECT 30.650 73.820 30.910 83.680 ;
      RECT 31.430 73.820 31.690 83.680 ;
      RECT 37.110 73.820 37.370 83.680 ;
      RECT 38.490 73.820 38.750 83.680 ;
      RECT 39.870 73.820 40.130 83.680 ;
      RECT 41.250 73.820 41.510 83.680 ;
      RECT 42.630 73.820 42.890 83.680 ;
      RECT 48.310 73.820 48.570 83.680 ;
      RECT 49.090 73.820 49.350 83.680 ;
      RECT 28.440 83.865 31.560 84.075 ;
      RECT 37.240 83.865 42.760 84.075 ;
      RECT 49.040 46.320 49.300 48.180 ;
      RECT 27.850 73.080 32.150 73.240 ;
      RECT 27.850 73.240 28.010 80.750 ;
      RECT 25.350 80.750 28.010 83.750 ;
      RECT 27.850 83.750 28.010 84.260 ;
      RECT 31.990 73.240 32.150 84.260 ;
      RECT 27.850 84.260 32.150 84.420 ;
      RECT 36.650 73.080 43.350 73.240 ;
      RECT 36.650 73.240 36.810 73.750 ;
      RECT 43.190 73.240 43.350 73.750 ;
      RECT 34.150 73.750 36.810 76.750 ;
      RECT 43.190 73.750 45.850 76.750 ;
      RECT 36.650 76.750 36.810 84.260 ;
      RECT 43.190 76.750 43.350 84.260 ;
      RECT 36.650 84.260 43.350 84.420 ;
      RECT 29.170 48.365 30.830 48.575 ;
      RECT 47.850 73.240 48.010 84.260 ;
      RECT 29.170 45.925 30.830 46.135 ;
      RECT 28.580 45.580 31.420 45.740 ;
      RECT 28.580 45.740 28.740 45.750 ;
      RECT 26.080 45.750 28.740 48.750 ;
      RECT 28.580 48.750 28.740 48.760 ;
      RECT 31.260 45.740 31.420 48.760 ;
      RECT 28.580 48.760 31.420 48.920 ;
      RECT 29.040 46.320 29.300 48.180 ;
      RECT 48.580 45.740 48.740 48.760 ;
      RECT 29.870 46.320 30.130 48.180 ;
      RECT 28.440 73.425 31.560 73.635 ;
      RECT 37.240 73.425 42.760 73.635 ;
      RECT 30.700 46.320 30.960 48.180 ;
      RECT 28.310 73.820 28.570 83.680 ;
      RECT 69.870 46.820 70.130 47.680 ;
      RECT 49.870 46.320 50.130 48.180 ;
      RECT 50.700 46.320 50.960 48.180 ;
      RECT 70.700 46.820 70.960 47.680 ;
      RECT 51.260 45.740 51.420 45.750 ;
      RECT 51.260 45.750 53.920 48.750 ;
      RECT 69.170 47.865 70.830 48.075 ;
      RECT 49.870 73.820 50.130 83.680 ;
      RECT 50.650 73.820 50.910 83.680 ;
      RECT 51.430 73.820 51.690 83.680 ;
      RECT 51.260 48.750 51.420 48.760 ;
      RECT 71.420 45.750 73.920 46.080 ;
      RECT 59.040 45.320 59.300 49.180 ;
      RECT 59.870 45.320 60.130 49.180 ;
      RECT 60.700 45.320 60.960 49.180 ;
      RECT 59.170 49.365 60.830 49.575 ;
      RECT 58.580 44.580 61.420 44.740 ;
      RECT 58.580 44.740 58.740 45.750 ;
      RECT 56.080 45.750 58.740 48.750 ;
      RECT 58.580 48.750 58.740 49.760 ;
      RECT 61.260 44.740 61.420 49.760 ;
      RECT 58.580 49.760 61.420 49.920 ;
      RECT 68.580 46.080 73.920 46.240 ;
      RECT 68.580 46.240 68.740 48.260 ;
      RECT 71.260 46.240 73.920 48.260 ;
      RECT 69.220 77.425 70.780 77.635 ;
      RECT 69.090 77.820 69.350 79.680 ;
      RECT 69.870 77.820 70.130 79.680 ;
      RECT 51.990 73.240 52.150 80.750 ;
      RECT 51.990 80.750 54.650 83.750 ;
      RECT 70.650 77.820 70.910 79.680 ;
      RECT 51.990 83.750 52.150 84.260 ;
      RECT 69.220 79.865 70.780 80.075 ;
      RECT 57.240 100.925 62.760 101.135 ;
      RECT 68.630 77.080 71.370 77.240 ;
      RECT 68.630 77.240 68.790 77.250 ;
      RECT 66.130 77.250 68.790 80.250 ;
      RECT 68.630 80.250 68.790 80.260 ;
      RECT 71.210 77.240 71.370 80.260 ;
      RECT 68.630 80.260 71.370 80.420 ;
      RECT 56.650 100.580 63.350 100.740 ;
      RECT 68.580 48.260 73.920 48.420 ;
      RECT 71.420 48.420 73.920 48.750 ;
      RECT 59.170 44.925 60.830 45.135 ;
      RECT 69.170 46.425 70.830 46.635 ;
      RECT 69.040 46.820 69.300 47.680 ;
    LAYER Metal2 ;
      RECT 29.170 45.885 50.830 46.175 ;
      RECT 49.170 48.325 50.830 48.615 ;
      RECT 48.440 73.385 51.560 73.675 ;
      RECT 39.500 84.115 40.500 121.500 ;
      RECT 59.500 111.615 60.500 121.500 ;
      RECT 29.500 84.115 30.500 178.000 ;
      RECT 48.440 83.825 51.560 84.115 ;
      RECT 49.500 84.115 50.500 178.000 ;
      RECT 69.220 145.635 70.780 145.925 ;
      RECT 59.490 146.635 60.510 146.925 ;
      RECT 59.390 147.135 59.590 148.865 ;
      RECT 59.900 147.135 60.100 148.865 ;
      RECT 60.410 147.135 60.610 148.865 ;
      RECT 61.100 146.500 63.600 149.500 ;
      RECT 71.370 146.500 73.870 149.500 ;
      RECT 69.120 146.135 69.320 149.865 ;
      RECT 69.900 146.135 70.100 149.865 ;
      RECT 70.680 146.135 70.880 149.865 ;
      RECT 69.220 150.075 70.780 150.365 ;
      RECT 69.800 150.365 70.200 168.635 ;
      RECT 69.170 168.635 70.830 168.925 ;
      RECT 59.490 149.075 60.510 149.365 ;
      RECT 59.800 149.365 60.200 159.300 ;
      RECT 62.250 159.250 62.750 159.300 ;
      RECT 59.800 159.300 62.750 159.700 ;
      RECT 62.250 159.700 62.750 159.750 ;
      RECT 59.800 159.700 60.200 169.135 ;
      RECT 59.490 169.135 60.510 169.425 ;
      RECT 59.390 169.635 59.590 170.365 ;
      RECT 59.900 169.635 60.100 170.365 ;
      RECT 60.410 169.635 60.610 170.365 ;
      RECT 59.490 170.575 60.510 170.865 ;
      RECT 69.070 169.135 69.270 170.865 ;
      RECT 69.900 169.135 70.100 170.865 ;
      RECT 70.730 169.135 70.930 170.865 ;
      RECT 69.170 171.075 70.830 171.365 ;
      RECT 56.400 128.500 58.900 131.500 ;
      RECT 56.400 131.500 57.400 168.500 ;
      RECT 56.400 168.500 58.900 171.500 ;
      RECT 66.080 128.500 68.580 131.500 ;
      RECT 66.080 131.500 67.080 168.500 ;
      RECT 66.080 168.500 68.580 171.500 ;
      RECT 59.500 177.250 60.500 178.000 ;
      RECT 58.500 121.500 61.500 123.500 ;
      RECT 69.750 143.390 70.250 143.890 ;
      RECT 69.800 143.890 70.200 145.635 ;
      RECT 50.420 178.000 50.740 180.000 ;
      RECT 38.500 121.500 41.500 123.500 ;
      RECT 30.260 178.000 30.740 180.000 ;
      RECT 49.260 178.000 49.420 180.000 ;
      RECT 49.120 73.885 49.320 83.615 ;
      RECT 25.350 80.750 27.850 83.750 ;
      RECT 37.240 83.825 42.760 84.115 ;
      RECT 30.730 46.385 30.930 48.115 ;
      RECT 49.070 46.385 49.270 48.115 ;
      RECT 29.070 46.385 29.270 48.115 ;
      RECT 26.080 45.750 28.580 48.750 ;
      RECT 29.170 48.325 30.830 48.615 ;
      RECT 29.750 48.615 30.250 48.825 ;
      RECT 28.440 73.385 31.560 73.675 ;
      RECT 37.240 73.385 42.760 73.675 ;
      RECT 29.900 46.385 30.100 48.115 ;
      RECT 34.150 73.750 36.650 76.750 ;
      RECT 43.350 73.750 45.850 76.750 ;
      RECT 28.340 73.885 28.540 83.615 ;
      RECT 29.120 73.885 29.320 83.615 ;
      RECT 29.900 73.885 30.100 83.615 ;
      RECT 30.680 73.885 30.880 83.615 ;
      RECT 31.460 73.885 31.660 83.615 ;
      RECT 28.440 83.825 31.560 84.115 ;
      RECT 37.140 73.885 37.340 83.615 ;
      RECT 38.520 73.885 38.720 83.615 ;
      RECT 39.900 73.885 40.100 83.615 ;
      RECT 41.280 73.885 41.480 83.615 ;
      RECT 42.660 73.885 42.860 83.615 ;
      RECT 48.340 73.885 48.540 83.615 ;
      RECT 59.170 44.885 60.830 45.175 ;
      RECT 69.170 47.825 70.830 48.115 ;
      RECT 59.750 63.750 60.250 63.800 ;
      RECT 69.800 48.115 70.200 63.800 ;
      RECT 59.750 63.800 70.200 64.200 ;
      RECT 59.750 64.200 60.250 64.250 ;
      RECT 69.800 64.200 70.200 77.385 ;
      RECT 69.220 77.385 70.780 77.675 ;
      RECT 69.120 77.885 69.320 79.615 ;
      RECT 69.900 77.885 70.100 79.615 ;
      RECT 70.680 77.885 70.880 79.615 ;
      RECT 69.220 79.825 70.780 80.115 ;
      RECT 66.130 77.250 68.630 80.250 ;
      RECT 51.420 45.750 53.920 48.750 ;
      RECT 56.080 45.750 58.580 48.750 ;
      RECT 71.420 45.750 73.920 48.750 ;
      RECT 69.170 46.385 70.830 46.675 ;
      RECT 69.070 46.885 69.270 47.615 ;
      RECT 59.070 45.385 59.270 49.115 ;
      RECT 59.900 45.385 60.100 49.115 ;
      RECT 60.730 45.385 60.930 49.115 ;
      RECT 59.170 49.325 60.830 49.615 ;
      RECT 49.750 50.765 50.250 50.815 ;
      RECT 59.800 49.615 60.200 50.815 ;
      RECT 49.750 50.815 60.200 51.015 ;
      RECT 49.900 73.885 50.100 83.615 ;
      RECT 50.680 73.885 50.880 83.615 ;
      RECT 51.460 73.885 51.660 83.615 ;
      RECT 49.750 51.015 60.000 51.215 ;
      RECT 52.150 80.750 54.650 83.750 ;
      RECT 57.240 100.885 62.760 101.175 ;
      RECT 57.140 101.385 57.340 111.115 ;
      RECT 58.520 101.385 58.720 111.115 ;
      RECT 59.900 101.385 60.100 111.115 ;
      RECT 61.280 101.385 61.480 111.115 ;
      RECT 62.660 101.385 62.860 111.115 ;
      RECT 54.150 108.250 56.650 111.250 ;
      RECT 63.350 108.250 65.850 111.250 ;
      RECT 49.750 51.215 50.250 51.265 ;
      RECT 69.900 46.885 70.100 47.615 ;
      RECT 49.900 46.385 50.100 48.115 ;
      RECT 57.240 111.325 62.760 111.615 ;
      RECT 50.730 46.385 50.930 48.115 ;
      RECT 70.730 46.885 70.930 47.615 ;
    LAYER Metal3 ;
      RECT 69.070 46.885 69.270 47.615 ;
      RECT 70.730 46.885 70.930 47.615 ;
      RECT 29.070 46.385 29.270 48.115 ;
      RECT 30.730 46.385 30.930 48.115 ;
      RECT 49.070 46.385 49.270 48.115 ;
      RECT 50.730 46.385 50.930 48.115 ;
      RECT 26.080 45.750 28.580 48.750 ;
      RECT 51.420 45.750 53.920 48.750 ;
      RECT 56.080 45.750 58.580 48.750 ;
      RECT 71.420 45.750 73.920 48.750 ;
      RECT 59.070 45.385 59.270 49.115 ;
      RECT 60.730 45.385 60.930 49.115 ;
      RECT 34.150 73.750 36.650 76.750 ;
      RECT 43.350 73.750 45.850 76.750 ;
      RECT 29.850 46.385 30.150 48.325 ;
      RECT 29.750 48.325 30.250 48.825 ;
      RECT 29.850 48.825 30.150 73.885 ;
      RECT 28.340 73.885 31.660 78.250 ;
      RECT 37.140 73.885 42.860 78.250 ;
      RECT 49.850 46.385 50.150 50.765 ;
      RECT 49.750 50.765 50.250 51.265 ;
      RECT 49.850 51.265 50.150 73.885 ;
      RECT 48.340 73.885 51.660 78.250 ;
      RECT 69.120 77.885 69.320 79.615 ;
      RECT 70.680 77.885 70.880 79.615 ;
      RECT 66.130 77.250 68.630 80.250 ;
      RECT 28.340 79.250 51.660 83.615 ;
      RECT 25.350 80.750 27.850 83.750 ;
      RECT 52.150 80.750 54.650 83.750 ;
      RECT 59.850 45.385 60.150 63.750 ;
      RECT 59.750 63.750 60.250 64.250 ;
      RECT 59.850 64.250 60.150 101.385 ;
      RECT 57.140 101.385 62.860 105.750 ;
      RECT 57.140 106.750 62.860 111.115 ;
      RECT 54.150 108.250 56.650 111.250 ;
      RECT 63.350 108.250 65.850 111.250 ;
      RECT 38.500 121.500 41.500 123.500 ;
      RECT 58.500 121.500 61.500 123.500 ;
      RECT 56.400 128.500 58.900 131.500 ;
      RECT 66.080 128.500 68.580 131.500 ;
      RECT 69.850 46.885 70.150 143.390 ;
      RECT 69.750 143.390 70.250 143.890 ;
      RECT 59.390 147.135 59.590 148.865 ;
      RECT 60.410 147.135 60.610 148.865 ;
      RECT 61.100 146.500 63.600 149.500 ;
      RECT 71.370 146.500 73.870 149.500 ;
      RECT 69.120 146.135 69.320 149.865 ;
      RECT 70.680 146.135 70.880 149.865 ;
      RECT 59.390 169.635 59.590 170.365 ;
      RECT 60.410 169.635 60.610 170.365 ;
      RECT 69.070 169.135 69.270 170.865 ;
      RECT 62.250 159.250 62.750 159.350 ;
      RECT 69.850 146.135 70.150 159.350 ;
      RECT 62.250 159.350 70.150 159.650 ;
      RECT 62.250 159.650 62.750 159.750 ;
      RECT 69.850 159.650 70.150 170.865 ;
      RECT 70.730 169.135 70.930 170.865 ;
      RECT 59.850 147.135 60.150 177.250 ;
      RECT 59.750 177.250 60.250 177.750 ;
    LAYER Metal4 ;
      RECT 38.500 121.500 41.500 123.500 ;
      RECT 58.500 121.500 61.500 123.500 ;
    LAYER Metal5 ;
      RECT 38.500 121.500 41.500 123.500 ;
      RECT 58.500 121.500 61.500 123.500 ;
    LAYER TopMetal1 ;
      RECT 38.500 121.500 41.500 123.500 ;
      RECT 58.500 121.500 61.500 123.500 ;
  END
END lvds_rx

END LIBRARY
