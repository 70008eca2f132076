VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvds_rx
  CLASS PAD INPUT ;
  ORIGIN 0 0 ;
  FOREIGN lvds_rx 0 0 ;
  SIZE 160 BY 180 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 160.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 160.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 160.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 160.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 160.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 160.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 160.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 160.000 117.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 2.300 119.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 157.700 66.000 160.000 119.000 ;
    END
  END VDDIO
  PIN VSSIO
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 160.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 160.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 160.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 160.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 160.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 160.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 160.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 160.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 160.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 160.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 160.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 160.000 132.500 ;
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
        RECT 155.400 7.000 160.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 155.400 126.000 160.000 134.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 155.400 60.000 157.100 126.000 ;
    END
  END VSSIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 160.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 160.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 160.000 158.000 ;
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
        RECT 155.400 160.000 160.000 178.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 155.400 140.000 157.100 160.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 160.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 160.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 160.000 178.000 ;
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
        RECT 157.700 140.000 160.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 157.700 156.400 160.000 162.200 ;
    END
  END VSS
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 99.500 178.000 100.180 180.000 ;
    END
  END OUT
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 69.260 178.000 69.940 180.000 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 5.000 0.000 74.680 3.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 89.420 178.000 90.100 180.000 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
  END INN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 56.000 121.500 104.000 123.500 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 77.240 73.425 82.760 73.635 ;
      RECT 79.870 73.820 80.130 83.680 ;
      RECT 77.240 83.865 82.760 84.075 ;
      RECT 76.650 73.080 83.350 73.240 ;
      RECT 76.650 84.260 83.350 84.420 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 158.380 65.000 160.000 140.170 ;
      RECT 98.490 101.320 98.750 111.180 ;
      RECT 99.870 101.320 100.130 111.180 ;
      RECT 101.250 101.320 101.510 111.180 ;
      RECT 102.630 101.320 102.890 111.180 ;
      RECT 97.240 111.365 102.760 111.575 ;
      RECT 96.650 100.580 103.350 100.740 ;
      RECT 96.650 100.740 96.810 108.250 ;
      RECT 103.190 100.740 103.350 108.250 ;
      RECT 94.150 108.250 96.810 111.250 ;
      RECT 103.190 108.250 105.850 111.250 ;
      RECT 96.650 111.250 96.810 111.760 ;
      RECT 103.190 111.250 103.350 111.760 ;
      RECT 96.650 111.760 103.350 111.920 ;
      RECT 97.240 100.925 102.760 101.135 ;
      RECT 97.110 101.320 97.370 111.180 ;
      RECT 109.220 145.675 110.780 145.885 ;
      RECT 99.490 146.675 100.510 146.885 ;
      RECT 158.380 148.420 160.000 148.580 ;
      RECT 99.360 147.070 99.620 148.930 ;
      RECT 99.870 147.070 100.130 148.930 ;
      RECT 100.380 147.070 100.640 148.930 ;
      RECT 99.490 149.115 100.510 149.325 ;
      RECT 98.900 146.330 101.100 146.490 ;
      RECT 100.940 146.490 101.100 146.500 ;
      RECT 100.940 146.500 103.600 149.500 ;
      RECT 98.900 146.490 99.060 149.510 ;
      RECT 100.940 149.500 101.100 149.510 ;
      RECT 98.900 149.510 101.100 149.670 ;
      RECT 109.090 146.070 109.350 149.930 ;
      RECT 109.870 146.070 110.130 149.930 ;
      RECT 110.650 146.070 110.910 149.930 ;
      RECT 109.220 150.115 110.780 150.325 ;
      RECT 108.630 145.330 111.370 145.490 ;
      RECT 111.210 145.490 111.370 146.500 ;
      RECT 111.210 146.500 113.870 149.500 ;
      RECT 108.630 145.490 108.790 150.510 ;
      RECT 111.210 149.500 111.370 150.510 ;
      RECT 108.630 150.510 111.370 150.670 ;
      RECT 158.380 156.920 160.000 157.080 ;
      RECT 158.380 166.920 160.000 167.080 ;
      RECT 109.170 168.675 110.830 168.885 ;
      RECT 99.490 169.175 100.510 169.385 ;
      RECT 99.360 169.570 99.620 170.430 ;
      RECT 99.870 169.570 100.130 170.430 ;
      RECT 100.380 169.570 100.640 170.430 ;
      RECT 99.490 170.615 100.510 170.825 ;
      RECT 109.040 169.070 109.300 170.930 ;
      RECT 109.870 169.070 110.130 170.930 ;
      RECT 110.700 169.070 110.960 170.930 ;
      RECT 109.170 171.115 110.830 171.325 ;
      RECT 96.400 168.500 98.900 168.830 ;
      RECT 96.400 168.830 101.100 168.990 ;
      RECT 96.400 168.990 99.060 171.010 ;
      RECT 100.940 168.990 101.100 171.010 ;
      RECT 96.400 171.010 101.100 171.170 ;
      RECT 96.400 171.170 98.900 171.500 ;
      RECT 108.580 168.330 111.420 168.490 ;
      RECT 108.580 168.490 108.740 168.500 ;
      RECT 106.080 168.500 108.740 171.500 ;
      RECT 108.580 171.500 108.740 171.510 ;
      RECT 111.260 168.490 111.420 171.510 ;
      RECT 108.580 171.510 111.420 171.670 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 76.650 76.750 76.810 84.260 ;
      RECT 76.650 73.240 76.810 73.750 ;
      RECT 74.150 73.750 76.810 76.750 ;
      RECT 69.870 73.820 70.130 83.680 ;
      RECT 70.650 73.820 70.910 83.680 ;
      RECT 71.430 73.820 71.690 83.680 ;
      RECT 77.110 73.820 77.370 83.680 ;
      RECT 78.490 73.820 78.750 83.680 ;
      RECT 15.680 8.850 17.210 37.200 ;
      RECT 68.440 83.865 71.560 84.075 ;
      RECT 28.280 8.850 30.080 37.200 ;
      RECT 67.850 73.080 72.150 73.240 ;
      RECT 67.850 73.240 68.010 80.750 ;
      RECT 65.350 80.750 68.010 83.750 ;
      RECT 67.850 83.750 68.010 84.260 ;
      RECT 71.990 73.240 72.150 84.260 ;
      RECT 67.850 84.260 72.150 84.420 ;
      RECT 32.810 8.850 34.610 37.200 ;
      RECT 8.860 6.390 19.490 7.800 ;
      RECT 8.860 7.800 10.420 38.250 ;
      RECT 13.400 7.800 14.960 38.250 ;
      RECT 17.960 7.800 19.490 38.250 ;
      RECT 8.860 38.250 19.490 39.660 ;
      RECT 26.150 6.390 36.780 7.800 ;
      RECT 26.150 7.800 27.680 38.250 ;
      RECT 30.680 7.800 32.240 38.250 ;
      RECT 35.220 7.800 36.780 38.250 ;
      RECT 26.150 38.250 36.780 39.660 ;
      RECT 7.000 4.500 21.320 5.850 ;
      RECT 7.000 5.850 8.320 40.200 ;
      RECT 19.970 5.850 21.320 40.200 ;
      RECT 7.000 40.200 21.320 41.550 ;
      RECT 24.320 4.500 38.640 5.850 ;
      RECT 24.320 5.850 25.670 40.200 ;
      RECT 37.320 5.850 38.640 40.200 ;
      RECT 24.320 40.200 38.640 41.550 ;
      RECT 69.170 45.925 70.830 46.135 ;
      RECT 69.040 46.320 69.300 48.180 ;
      RECT 69.870 46.320 70.130 48.180 ;
      RECT 70.700 46.320 70.960 48.180 ;
      RECT 69.170 48.365 70.830 48.575 ;
      RECT 68.580 45.580 71.420 45.740 ;
      RECT 68.580 45.740 68.740 45.750 ;
      RECT 66.080 45.750 68.740 48.750 ;
      RECT 68.580 48.750 68.740 48.760 ;
      RECT 71.260 45.740 71.420 48.760 ;
      RECT 68.580 48.760 71.420 48.920 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 68.440 73.425 71.560 73.635 ;
      RECT 11.150 8.850 12.680 37.200 ;
      RECT 68.310 73.820 68.570 83.680 ;
      RECT 69.090 73.820 69.350 83.680 ;
      RECT 83.190 73.750 85.850 76.750 ;
      RECT 83.190 73.240 83.350 73.750 ;
      RECT 83.190 76.750 83.350 84.260 ;
      RECT 89.040 46.320 89.300 48.180 ;
      RECT 89.870 46.320 90.130 48.180 ;
      RECT 87.850 73.080 92.150 73.240 ;
      RECT 91.990 73.240 92.150 80.750 ;
      RECT 91.990 80.750 94.650 83.750 ;
      RECT 87.850 73.240 88.010 84.260 ;
      RECT 91.990 83.750 92.150 84.260 ;
      RECT 87.850 84.260 92.150 84.420 ;
      RECT 90.700 46.320 90.960 48.180 ;
      RECT 142.790 8.850 144.320 37.200 ;
      RECT 89.170 48.365 90.830 48.575 ;
      RECT 111.420 45.750 113.920 46.080 ;
      RECT 108.580 46.080 113.920 46.240 ;
      RECT 108.580 46.240 108.740 48.260 ;
      RECT 111.260 46.240 113.920 48.260 ;
      RECT 108.580 48.260 113.920 48.420 ;
      RECT 111.420 48.420 113.920 48.750 ;
      RECT 147.320 8.850 148.850 37.200 ;
      RECT 88.580 45.580 91.420 45.740 ;
      RECT 91.260 45.740 91.420 45.750 ;
      RECT 91.260 45.750 93.920 48.750 ;
      RECT 88.580 45.740 88.740 48.760 ;
      RECT 91.260 48.750 91.420 48.760 ;
      RECT 88.580 48.760 91.420 48.920 ;
      RECT 99.040 45.320 99.300 49.180 ;
      RECT 99.870 45.320 100.130 49.180 ;
      RECT 100.700 45.320 100.960 49.180 ;
      RECT 99.170 49.365 100.830 49.575 ;
      RECT 98.580 44.580 101.420 44.740 ;
      RECT 98.580 44.740 98.740 45.750 ;
      RECT 96.080 45.750 98.740 48.750 ;
      RECT 98.580 48.750 98.740 49.760 ;
      RECT 101.260 44.740 101.420 49.760 ;
      RECT 98.580 49.760 101.420 49.920 ;
      RECT 121.360 4.500 135.680 5.850 ;
      RECT 121.360 5.850 122.680 40.200 ;
      RECT 134.330 5.850 135.680 40.200 ;
      RECT 121.360 40.200 135.680 41.550 ;
      RECT 158.380 6.000 160.000 61.000 ;
      RECT 138.680 4.500 153.000 5.850 ;
      RECT 138.680 5.850 140.030 40.200 ;
      RECT 151.680 5.850 153.000 40.200 ;
      RECT 138.680 40.200 153.000 41.550 ;
      RECT 99.170 44.925 100.830 45.135 ;
      RECT 88.440 73.425 91.560 73.635 ;
      RECT 109.220 77.425 110.780 77.635 ;
      RECT 109.090 77.820 109.350 79.680 ;
      RECT 109.870 77.820 110.130 79.680 ;
      RECT 110.650 77.820 110.910 79.680 ;
      RECT 109.220 79.865 110.780 80.075 ;
      RECT 108.630 77.080 111.370 77.240 ;
      RECT 108.630 77.240 108.790 77.250 ;
      RECT 106.130 77.250 108.790 80.250 ;
      RECT 108.630 80.250 108.790 80.260 ;
      RECT 111.210 77.240 111.370 80.260 ;
      RECT 108.630 80.260 111.370 80.420 ;
      RECT 125.390 8.850 127.190 37.200 ;
      RECT 89.170 45.925 90.830 46.135 ;
      RECT 109.170 46.425 110.830 46.635 ;
      RECT 109.040 46.820 109.300 47.680 ;
      RECT 109.870 46.820 110.130 47.680 ;
      RECT 110.700 46.820 110.960 47.680 ;
      RECT 109.170 47.865 110.830 48.075 ;
      RECT 129.920 8.850 131.720 37.200 ;
      RECT 81.250 73.820 81.510 83.680 ;
      RECT 82.630 73.820 82.890 83.680 ;
      RECT 88.310 73.820 88.570 83.680 ;
      RECT 89.090 73.820 89.350 83.680 ;
      RECT 89.870 73.820 90.130 83.680 ;
      RECT 90.650 73.820 90.910 83.680 ;
      RECT 91.430 73.820 91.690 83.680 ;
      RECT 123.220 6.390 133.850 7.800 ;
      RECT 123.220 7.800 124.780 38.250 ;
      RECT 127.760 7.800 129.320 38.250 ;
      RECT 132.320 7.800 133.850 38.250 ;
      RECT 123.220 38.250 133.850 39.660 ;
      RECT 140.510 6.390 151.140 7.800 ;
      RECT 140.510 7.800 142.040 38.250 ;
      RECT 145.040 7.800 146.600 38.250 ;
      RECT 149.580 7.800 151.140 38.250 ;
      RECT 140.510 38.250 151.140 39.660 ;
      RECT 88.440 83.865 91.560 84.075 ;
    LAYER Metal2 ;
      RECT 69.170 45.885 90.830 46.175 ;
      RECT 77.240 73.385 82.760 73.675 ;
      RECT 79.900 73.885 80.100 83.615 ;
      RECT 77.240 83.825 82.760 84.115 ;
      RECT 79.500 84.115 80.500 121.500 ;
      RECT 78.500 121.500 81.500 123.500 ;
      RECT 43.000 3.000 44.000 136.000 ;
      RECT 116.000 3.000 117.000 136.000 ;
      RECT 69.500 84.115 70.500 136.000 ;
      RECT 89.500 84.115 90.500 136.000 ;
      RECT 103.350 108.250 105.850 111.250 ;
      RECT 97.240 100.885 102.760 101.175 ;
      RECT 97.140 101.385 97.340 111.115 ;
      RECT 98.520 101.385 98.720 111.115 ;
      RECT 97.240 111.325 102.760 111.615 ;
      RECT 99.500 111.615 100.500 121.500 ;
      RECT 98.500 121.500 101.500 123.500 ;
      RECT 99.900 101.385 100.100 111.115 ;
      RECT 101.280 101.385 101.480 111.115 ;
      RECT 115.500 136.000 117.500 138.000 ;
      RECT 109.750 143.390 110.250 143.890 ;
      RECT 109.800 143.890 110.200 145.635 ;
      RECT 109.220 145.635 110.780 145.925 ;
      RECT 99.490 146.635 100.510 146.925 ;
      RECT 99.390 147.135 99.590 148.865 ;
      RECT 99.900 147.135 100.100 148.865 ;
      RECT 100.410 147.135 100.610 148.865 ;
      RECT 101.100 146.500 103.600 149.500 ;
      RECT 111.370 146.500 113.870 149.500 ;
      RECT 109.120 146.135 109.320 149.865 ;
      RECT 109.900 146.135 110.100 149.865 ;
      RECT 110.680 146.135 110.880 149.865 ;
      RECT 109.220 150.075 110.780 150.365 ;
      RECT 109.800 150.365 110.200 168.635 ;
      RECT 109.170 168.635 110.830 168.925 ;
      RECT 99.490 149.075 100.510 149.365 ;
      RECT 99.800 149.365 100.200 159.300 ;
      RECT 102.250 159.250 102.750 159.300 ;
      RECT 99.800 159.300 102.750 159.700 ;
      RECT 102.250 159.700 102.750 159.750 ;
      RECT 99.800 159.700 100.200 169.135 ;
      RECT 99.490 169.135 100.510 169.425 ;
      RECT 99.390 169.635 99.590 170.365 ;
      RECT 99.900 169.635 100.100 170.365 ;
      RECT 100.410 169.635 100.610 170.365 ;
      RECT 99.490 170.575 100.510 170.865 ;
      RECT 109.070 169.135 109.270 170.865 ;
      RECT 109.900 169.135 110.100 170.865 ;
      RECT 110.730 169.135 110.930 170.865 ;
      RECT 109.170 171.075 110.830 171.365 ;
      RECT 96.400 128.500 98.900 131.500 ;
      RECT 96.400 131.500 97.400 168.500 ;
      RECT 96.400 168.500 98.900 171.500 ;
      RECT 106.080 128.500 108.580 131.500 ;
      RECT 106.080 131.500 107.080 168.500 ;
      RECT 106.080 168.500 108.580 171.500 ;
      RECT 102.660 101.385 102.860 111.115 ;
      RECT 89.260 178.000 89.420 180.000 ;
      RECT 94.150 108.250 96.650 111.250 ;
      RECT 89.000 136.000 91.000 138.000 ;
      RECT 89.500 138.000 90.500 178.000 ;
      RECT 90.100 178.000 90.740 180.000 ;
      RECT 99.500 177.250 100.500 178.000 ;
      RECT 100.180 178.000 100.500 180.000 ;
      RECT 69.940 178.000 70.740 180.000 ;
      RECT 42.500 136.000 44.500 138.000 ;
      RECT 69.000 136.000 71.000 138.000 ;
      RECT 69.500 138.000 70.500 178.000 ;
      RECT 11.305 12.235 34.355 15.720 ;
      RECT 20.025 15.720 34.355 15.735 ;
      RECT 20.025 15.735 33.860 15.795 ;
      RECT 20.025 15.795 25.625 21.160 ;
      RECT 11.305 21.160 25.625 21.235 ;
      RECT 28.575 21.175 29.825 21.235 ;
      RECT 33.105 21.175 34.355 21.235 ;
      RECT 11.305 21.235 34.355 24.720 ;
      RECT 20.025 24.720 34.355 24.735 ;
      RECT 20.025 24.735 33.860 24.795 ;
      RECT 20.025 24.795 25.625 30.160 ;
      RECT 11.305 30.160 25.625 30.235 ;
      RECT 28.575 30.175 29.825 30.235 ;
      RECT 33.105 30.175 34.355 30.235 ;
      RECT 11.305 30.235 34.355 33.720 ;
      RECT 22.020 33.720 34.355 33.735 ;
      RECT 22.020 33.735 33.860 33.795 ;
      RECT 5.860 8.220 18.860 8.225 ;
      RECT 5.860 8.225 19.360 10.825 ;
      RECT 5.860 10.825 18.860 10.830 ;
      RECT 5.860 10.830 9.500 17.220 ;
      RECT 5.860 17.220 18.860 17.225 ;
      RECT 5.860 17.225 19.360 19.825 ;
      RECT 5.860 19.825 18.860 19.830 ;
      RECT 5.860 19.830 9.500 26.220 ;
      RECT 5.860 26.220 18.860 26.225 ;
      RECT 5.860 26.225 19.360 28.825 ;
      RECT 5.860 28.825 18.860 28.830 ;
      RECT 5.860 28.830 9.500 35.220 ;
      RECT 5.860 35.220 18.860 35.225 ;
      RECT 5.860 35.225 19.360 37.825 ;
      RECT 5.860 37.825 18.860 37.830 ;
      RECT 25.320 40.200 34.680 41.550 ;
      RECT 74.680 0.000 75.000 3.000 ;
      RECT 69.070 46.385 69.270 48.115 ;
      RECT 69.900 46.385 70.100 48.115 ;
      RECT 70.730 46.385 70.930 48.115 ;
      RECT 66.080 45.750 68.580 48.750 ;
      RECT 69.170 48.325 70.830 48.615 ;
      RECT 69.750 48.615 70.250 48.825 ;
      RECT 11.000 40.200 17.000 70.500 ;
      RECT 26.275 8.215 39.825 10.815 ;
      RECT 36.180 10.815 39.825 17.215 ;
      RECT 26.275 17.215 39.825 19.815 ;
      RECT 36.180 19.815 39.825 26.215 ;
      RECT 26.275 26.215 39.825 28.815 ;
      RECT 36.180 28.815 39.825 35.215 ;
      RECT 26.275 35.215 39.825 37.815 ;
      RECT 36.180 37.815 39.225 70.500 ;
      RECT 68.440 73.385 71.560 73.675 ;
      RECT 21.620 3.000 24.020 12.160 ;
      RECT 74.150 73.750 76.650 76.750 ;
      RECT 68.440 83.825 71.560 84.115 ;
      RECT 68.340 73.885 68.540 83.615 ;
      RECT 69.120 73.885 69.320 83.615 ;
      RECT 69.900 73.885 70.100 83.615 ;
      RECT 70.680 73.885 70.880 83.615 ;
      RECT 71.460 73.885 71.660 83.615 ;
      RECT 77.140 73.885 77.340 83.615 ;
      RECT 78.520 73.885 78.720 83.615 ;
      RECT 11.305 12.160 24.020 12.235 ;
      RECT 65.350 80.750 67.850 83.750 ;
      RECT 28.575 12.175 29.825 12.235 ;
      RECT 33.105 12.175 34.355 12.235 ;
      RECT 109.220 77.385 110.780 77.675 ;
      RECT 109.120 77.885 109.320 79.615 ;
      RECT 109.900 77.885 110.100 79.615 ;
      RECT 110.680 77.885 110.880 79.615 ;
      RECT 109.220 79.825 110.780 80.115 ;
      RECT 106.130 77.250 108.630 80.250 ;
      RECT 134.375 24.795 139.975 30.160 ;
      RECT 141.140 8.220 154.140 8.225 ;
      RECT 140.640 8.225 154.140 10.825 ;
      RECT 141.140 10.825 154.140 10.830 ;
      RECT 150.500 10.830 154.140 17.220 ;
      RECT 141.140 17.220 154.140 17.225 ;
      RECT 140.640 17.225 154.140 19.825 ;
      RECT 141.140 19.825 154.140 19.830 ;
      RECT 81.280 73.885 81.480 83.615 ;
      RECT 82.660 73.885 82.860 83.615 ;
      RECT 88.340 73.885 88.540 83.615 ;
      RECT 89.120 73.885 89.320 83.615 ;
      RECT 89.900 73.885 90.100 83.615 ;
      RECT 90.680 73.885 90.880 83.615 ;
      RECT 91.460 73.885 91.660 83.615 ;
      RECT 150.500 19.830 154.140 26.220 ;
      RECT 92.150 80.750 94.650 83.750 ;
      RECT 141.140 26.220 154.140 26.225 ;
      RECT 140.640 26.225 154.140 28.825 ;
      RECT 141.140 28.825 154.140 28.830 ;
      RECT 150.500 28.830 154.140 35.220 ;
      RECT 141.140 35.220 154.140 35.225 ;
      RECT 140.640 35.225 154.140 37.825 ;
      RECT 141.140 37.825 154.140 37.830 ;
      RECT 125.645 30.175 126.895 30.235 ;
      RECT 125.320 40.200 134.680 41.550 ;
      RECT 99.170 44.885 100.830 45.175 ;
      RECT 130.175 30.175 131.425 30.235 ;
      RECT 109.170 46.385 110.830 46.675 ;
      RECT 109.070 46.885 109.270 47.615 ;
      RECT 109.900 46.885 110.100 47.615 ;
      RECT 110.730 46.885 110.930 47.615 ;
      RECT 134.375 30.160 148.695 30.235 ;
      RECT 125.645 30.235 148.695 33.720 ;
      RECT 125.645 33.720 137.980 33.735 ;
      RECT 89.070 46.385 89.270 48.115 ;
      RECT 89.900 46.385 90.100 48.115 ;
      RECT 90.730 46.385 90.930 48.115 ;
      RECT 89.170 48.325 90.830 48.615 ;
      RECT 126.140 33.735 137.980 33.795 ;
      RECT 91.420 45.750 93.920 48.750 ;
      RECT 96.080 45.750 98.580 48.750 ;
      RECT 111.420 45.750 113.920 48.750 ;
      RECT 135.980 3.000 138.380 12.160 ;
      RECT 125.645 12.175 126.895 12.235 ;
      RECT 99.070 45.385 99.270 49.115 ;
      RECT 99.900 45.385 100.100 49.115 ;
      RECT 100.730 45.385 100.930 49.115 ;
      RECT 99.170 49.325 100.830 49.615 ;
      RECT 89.750 50.765 90.250 50.815 ;
      RECT 99.800 49.615 100.200 50.815 ;
      RECT 89.750 50.815 100.200 51.015 ;
      RECT 89.750 51.015 100.000 51.215 ;
      RECT 89.750 51.215 90.250 51.265 ;
      RECT 130.175 12.175 131.425 12.235 ;
      RECT 135.980 12.160 148.695 12.235 ;
      RECT 125.645 12.235 148.695 15.720 ;
      RECT 125.645 15.720 139.975 15.735 ;
      RECT 126.140 15.735 139.975 15.795 ;
      RECT 134.375 15.795 139.975 21.160 ;
      RECT 125.645 21.175 126.895 21.235 ;
      RECT 130.175 21.175 131.425 21.235 ;
      RECT 134.375 21.160 148.695 21.235 ;
      RECT 120.175 8.215 133.725 10.815 ;
      RECT 120.175 10.815 123.820 17.215 ;
      RECT 120.175 17.215 133.725 19.815 ;
      RECT 120.175 19.815 123.820 26.215 ;
      RECT 120.175 26.215 133.725 28.815 ;
      RECT 120.175 28.815 123.820 35.215 ;
      RECT 120.175 35.215 133.725 37.815 ;
      RECT 120.775 37.815 123.820 70.500 ;
      RECT 143.000 40.200 149.000 70.500 ;
      RECT 125.645 21.235 148.695 24.720 ;
      RECT 125.645 24.720 139.975 24.735 ;
      RECT 88.440 73.385 91.560 73.675 ;
      RECT 126.140 24.735 139.975 24.795 ;
      RECT 83.350 73.750 85.850 76.750 ;
      RECT 88.440 83.825 91.560 84.115 ;
      RECT 109.170 47.825 110.830 48.115 ;
      RECT 99.750 63.750 100.250 63.800 ;
      RECT 109.800 48.115 110.200 63.800 ;
      RECT 99.750 63.800 110.200 64.200 ;
      RECT 99.750 64.200 100.250 64.250 ;
      RECT 109.800 64.200 110.200 77.385 ;
    LAYER Metal3 ;
      RECT 5.860 8.520 9.500 32.200 ;
      RECT 150.500 8.520 154.140 32.200 ;
      RECT 5.860 34.800 9.500 37.530 ;
      RECT 150.500 34.800 154.140 37.530 ;
      RECT 25.320 40.200 34.680 41.550 ;
      RECT 125.320 40.200 134.680 41.550 ;
      RECT 109.070 46.885 109.270 47.615 ;
      RECT 110.730 46.885 110.930 47.615 ;
      RECT 69.070 46.385 69.270 48.115 ;
      RECT 70.730 46.385 70.930 48.115 ;
      RECT 89.070 46.385 89.270 48.115 ;
      RECT 90.730 46.385 90.930 48.115 ;
      RECT 66.080 45.750 68.580 48.750 ;
      RECT 91.420 45.750 93.920 48.750 ;
      RECT 96.080 45.750 98.580 48.750 ;
      RECT 111.420 45.750 113.920 48.750 ;
      RECT 99.070 45.385 99.270 49.115 ;
      RECT 100.730 45.385 100.930 49.115 ;
      RECT 11.000 66.500 17.000 70.500 ;
      RECT 36.180 66.500 39.225 70.500 ;
      RECT 120.775 66.500 123.820 70.500 ;
      RECT 143.000 66.500 149.000 70.500 ;
      RECT 74.150 73.750 76.650 76.750 ;
      RECT 83.350 73.750 85.850 76.750 ;
      RECT 69.850 46.385 70.150 48.325 ;
      RECT 69.750 48.325 70.250 48.825 ;
      RECT 69.850 48.825 70.150 73.885 ;
      RECT 68.340 73.885 71.660 78.250 ;
      RECT 77.140 73.885 82.860 78.250 ;
      RECT 89.850 46.385 90.150 50.765 ;
      RECT 89.750 50.765 90.250 51.265 ;
      RECT 89.850 51.265 90.150 73.885 ;
      RECT 88.340 73.885 91.660 78.250 ;
      RECT 109.120 77.885 109.320 79.615 ;
      RECT 110.680 77.885 110.880 79.615 ;
      RECT 106.130 77.250 108.630 80.250 ;
      RECT 68.340 79.250 91.660 83.615 ;
      RECT 65.350 80.750 67.850 83.750 ;
      RECT 92.150 80.750 94.650 83.750 ;
      RECT 99.850 45.385 100.150 63.750 ;
      RECT 99.750 63.750 100.250 64.250 ;
      RECT 99.850 64.250 100.150 101.385 ;
      RECT 97.140 101.385 102.860 105.750 ;
      RECT 97.140 106.750 102.860 111.115 ;
      RECT 94.150 108.250 96.650 111.250 ;
      RECT 103.350 108.250 105.850 111.250 ;
      RECT 40.000 66.000 42.300 119.000 ;
      RECT 117.700 66.000 120.000 119.000 ;
      RECT 78.500 121.500 81.500 123.500 ;
      RECT 98.500 121.500 101.500 123.500 ;
      RECT 96.400 128.500 98.900 131.500 ;
      RECT 106.080 128.500 108.580 131.500 ;
      RECT 40.000 7.000 44.600 60.000 ;
      RECT 42.900 60.000 44.600 126.000 ;
      RECT 40.000 126.000 44.600 134.000 ;
      RECT 115.400 7.000 120.000 60.000 ;
      RECT 115.400 60.000 117.100 126.000 ;
      RECT 115.400 126.000 120.000 134.000 ;
      RECT 42.500 136.000 44.500 138.000 ;
      RECT 69.000 136.000 71.000 138.000 ;
      RECT 89.000 136.000 91.000 138.000 ;
      RECT 115.500 136.000 117.500 138.000 ;
      RECT 109.850 46.885 110.150 143.390 ;
      RECT 109.750 143.390 110.250 143.890 ;
      RECT 99.390 147.135 99.590 148.865 ;
      RECT 100.410 147.135 100.610 148.865 ;
      RECT 101.100 146.500 103.600 149.500 ;
      RECT 111.370 146.500 113.870 149.500 ;
      RECT 109.120 146.135 109.320 149.865 ;
      RECT 110.680 146.135 110.880 149.865 ;
      RECT 99.390 169.635 99.590 170.365 ;
      RECT 100.410 169.635 100.610 170.365 ;
      RECT 109.070 169.135 109.270 170.865 ;
      RECT 102.250 159.250 102.750 159.350 ;
      RECT 109.850 146.135 110.150 159.350 ;
      RECT 102.250 159.350 110.150 159.650 ;
      RECT 102.250 159.650 102.750 159.750 ;
      RECT 109.850 159.650 110.150 170.865 ;
      RECT 110.730 169.135 110.930 170.865 ;
      RECT 99.850 147.135 100.150 177.250 ;
      RECT 99.750 177.250 100.250 177.750 ;
    LAYER Metal4 ;
      RECT 78.500 121.500 81.500 123.500 ;
      RECT 98.500 121.500 101.500 123.500 ;
      RECT 42.500 136.000 44.500 136.500 ;
      RECT 69.000 136.000 71.000 136.500 ;
      RECT 42.500 136.500 71.000 137.500 ;
      RECT 42.500 137.500 44.500 138.000 ;
      RECT 69.000 137.500 71.000 138.000 ;
      RECT 89.000 136.000 91.000 136.500 ;
      RECT 115.500 136.000 117.500 136.500 ;
      RECT 89.000 136.500 117.500 137.500 ;
      RECT 89.000 137.500 91.000 138.000 ;
      RECT 115.500 137.500 117.500 138.000 ;
    LAYER Metal5 ;
      RECT 78.500 121.500 81.500 123.500 ;
      RECT 98.500 121.500 101.500 123.500 ;
    LAYER TopMetal1 ;
      RECT 78.500 121.500 81.500 123.500 ;
      RECT 98.500 121.500 101.500 123.500 ;
  END
END lvds_rx

END LIBRARY
