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
    LAYER Via1 ;
      RECT 79.905 74.095 80.095 83.405 ;
      RECT 97.835 100.935 98.025 101.125 ;
      RECT 99.215 100.935 99.405 101.125 ;
      RECT 100.595 100.935 100.785 101.125 ;
      RECT 101.975 100.935 102.165 101.125 ;
      RECT 97.145 101.595 97.335 110.905 ;
      RECT 98.525 101.595 98.715 110.905 ;
      RECT 99.905 101.595 100.095 110.905 ;
      RECT 101.285 101.595 101.475 110.905 ;
      RECT 102.665 101.595 102.855 110.905 ;
      RECT 94.345 108.455 96.455 111.045 ;
      RECT 103.545 108.455 105.655 111.045 ;
      RECT 97.835 111.375 98.025 111.565 ;
      RECT 99.215 111.375 99.405 111.565 ;
      RECT 100.595 111.375 100.785 111.565 ;
      RECT 101.975 111.375 102.165 111.565 ;
      RECT 109.515 145.685 109.705 145.875 ;
      RECT 110.295 145.685 110.485 145.875 ;
      RECT 99.650 146.685 99.840 146.875 ;
      RECT 100.160 146.685 100.350 146.875 ;
      RECT 99.395 147.425 99.585 148.575 ;
      RECT 99.905 147.425 100.095 148.575 ;
      RECT 100.415 147.425 100.605 148.575 ;
      RECT 101.295 146.705 103.405 149.295 ;
      RECT 111.565 146.705 113.675 149.295 ;
      RECT 99.650 149.125 99.840 149.315 ;
      RECT 100.160 149.125 100.350 149.315 ;
      RECT 109.125 146.225 109.315 149.775 ;
      RECT 109.905 146.225 110.095 149.775 ;
      RECT 110.685 146.225 110.875 149.775 ;
      RECT 109.515 150.125 109.705 150.315 ;
      RECT 110.295 150.125 110.485 150.315 ;
      RECT 109.490 168.685 109.680 168.875 ;
      RECT 110.320 168.685 110.510 168.875 ;
      RECT 99.650 169.185 99.840 169.375 ;
      RECT 100.160 169.185 100.350 169.375 ;
      RECT 99.395 169.905 99.585 170.095 ;
      RECT 99.905 169.905 100.095 170.095 ;
      RECT 100.415 169.905 100.605 170.095 ;
      RECT 109.075 169.425 109.265 170.575 ;
      RECT 109.905 169.425 110.095 170.575 ;
      RECT 110.735 169.425 110.925 170.575 ;
      RECT 99.650 170.625 99.840 170.815 ;
      RECT 100.160 170.625 100.350 170.815 ;
      RECT 96.595 168.705 98.705 171.295 ;
      RECT 106.275 168.705 108.385 171.295 ;
      RECT 109.490 171.125 109.680 171.315 ;
      RECT 110.320 171.125 110.510 171.315 ;
      RECT 70.295 73.435 70.485 73.625 ;
      RECT 71.075 73.435 71.265 73.625 ;
      RECT 77.835 73.435 78.025 73.625 ;
      RECT 79.215 73.435 79.405 73.625 ;
      RECT 74.345 73.955 76.455 76.545 ;
      RECT 68.345 74.095 68.535 83.405 ;
      RECT 69.125 74.095 69.315 83.405 ;
      RECT 69.905 74.095 70.095 83.405 ;
      RECT 70.685 74.095 70.875 83.405 ;
      RECT 71.465 74.095 71.655 83.405 ;
      RECT 77.145 74.095 77.335 83.405 ;
      RECT 78.525 74.095 78.715 83.405 ;
      RECT 26.325 8.220 27.475 10.810 ;
      RECT 65.545 80.955 67.655 83.545 ;
      RECT 68.735 83.875 68.925 84.065 ;
      RECT 69.515 83.875 69.705 84.065 ;
      RECT 70.295 83.875 70.485 84.065 ;
      RECT 71.075 83.875 71.265 84.065 ;
      RECT 77.835 83.875 78.025 84.065 ;
      RECT 79.215 83.875 79.405 84.065 ;
      RECT 30.885 8.220 32.035 10.810 ;
      RECT 35.445 8.220 36.595 10.810 ;
      RECT 9.040 8.230 10.190 10.820 ;
      RECT 13.600 8.230 14.750 10.820 ;
      RECT 18.160 8.230 19.310 10.820 ;
      RECT 11.355 12.165 12.505 15.715 ;
      RECT 15.885 12.165 17.035 15.715 ;
      RECT 28.625 12.180 29.775 15.730 ;
      RECT 33.155 12.180 34.305 15.730 ;
      RECT 26.325 17.220 27.475 19.810 ;
      RECT 30.885 17.220 32.035 19.810 ;
      RECT 35.445 17.220 36.595 19.810 ;
      RECT 9.040 17.230 10.190 19.820 ;
      RECT 13.600 17.230 14.750 19.820 ;
      RECT 18.160 17.230 19.310 19.820 ;
      RECT 11.355 21.165 12.505 24.715 ;
      RECT 15.885 21.165 17.035 24.715 ;
      RECT 28.625 21.180 29.775 24.730 ;
      RECT 33.155 21.180 34.305 24.730 ;
      RECT 26.325 26.220 27.475 28.810 ;
      RECT 30.885 26.220 32.035 28.810 ;
      RECT 35.445 26.220 36.595 28.810 ;
      RECT 9.040 26.230 10.190 28.820 ;
      RECT 13.600 26.230 14.750 28.820 ;
      RECT 18.160 26.230 19.310 28.820 ;
      RECT 11.355 30.165 12.505 33.715 ;
      RECT 15.885 30.165 17.035 33.715 ;
      RECT 28.625 30.180 29.775 33.730 ;
      RECT 33.155 30.180 34.305 33.730 ;
      RECT 26.325 35.220 27.475 37.810 ;
      RECT 30.885 35.220 32.035 37.810 ;
      RECT 35.445 35.220 36.595 37.810 ;
      RECT 9.040 35.230 10.190 37.820 ;
      RECT 13.600 35.230 14.750 37.820 ;
      RECT 18.160 35.230 19.310 37.820 ;
      RECT 11.265 40.300 16.735 41.450 ;
      RECT 25.585 40.300 34.415 41.450 ;
      RECT 69.490 45.935 69.680 46.125 ;
      RECT 70.320 45.935 70.510 46.125 ;
      RECT 69.075 46.435 69.265 48.065 ;
      RECT 69.905 46.435 70.095 48.065 ;
      RECT 70.735 46.435 70.925 48.065 ;
      RECT 66.275 45.955 68.385 48.545 ;
      RECT 69.490 48.375 69.680 48.565 ;
      RECT 70.320 48.375 70.510 48.565 ;
      RECT 68.735 73.435 68.925 73.625 ;
      RECT 69.515 73.435 69.705 73.625 ;
      RECT 81.975 73.435 82.165 73.625 ;
      RECT 88.735 73.435 88.925 73.625 ;
      RECT 89.515 73.435 89.705 73.625 ;
      RECT 90.295 73.435 90.485 73.625 ;
      RECT 91.075 73.435 91.265 73.625 ;
      RECT 127.965 8.220 129.115 10.810 ;
      RECT 83.545 73.955 85.655 76.545 ;
      RECT 109.515 77.435 109.705 77.625 ;
      RECT 110.295 77.435 110.485 77.625 ;
      RECT 109.125 78.175 109.315 79.325 ;
      RECT 109.905 78.175 110.095 79.325 ;
      RECT 110.685 78.175 110.875 79.325 ;
      RECT 106.325 77.455 108.435 80.045 ;
      RECT 109.515 79.875 109.705 80.065 ;
      RECT 110.295 79.875 110.485 80.065 ;
      RECT 142.965 12.165 144.115 15.715 ;
      RECT 142.965 30.165 144.115 33.715 ;
      RECT 147.495 30.165 148.645 33.715 ;
      RECT 147.495 12.165 148.645 15.715 ;
      RECT 140.690 17.230 141.840 19.820 ;
      RECT 125.695 30.180 126.845 33.730 ;
      RECT 130.225 30.180 131.375 33.730 ;
      RECT 145.250 17.230 146.400 19.820 ;
      RECT 81.285 74.095 81.475 83.405 ;
      RECT 82.665 74.095 82.855 83.405 ;
      RECT 88.345 74.095 88.535 83.405 ;
      RECT 89.125 74.095 89.315 83.405 ;
      RECT 89.905 74.095 90.095 83.405 ;
      RECT 90.685 74.095 90.875 83.405 ;
      RECT 91.465 74.095 91.655 83.405 ;
      RECT 149.810 17.230 150.960 19.820 ;
      RECT 92.345 80.955 94.455 83.545 ;
      RECT 132.525 8.220 133.675 10.810 ;
      RECT 123.405 35.220 124.555 37.810 ;
      RECT 127.965 35.220 129.115 37.810 ;
      RECT 132.525 35.220 133.675 37.810 ;
      RECT 140.690 8.230 141.840 10.820 ;
      RECT 142.965 21.165 144.115 24.715 ;
      RECT 80.595 83.875 80.785 84.065 ;
      RECT 81.975 83.875 82.165 84.065 ;
      RECT 88.735 83.875 88.925 84.065 ;
      RECT 89.515 83.875 89.705 84.065 ;
      RECT 90.295 83.875 90.485 84.065 ;
      RECT 91.075 83.875 91.265 84.065 ;
      RECT 147.495 21.165 148.645 24.715 ;
      RECT 140.690 35.230 141.840 37.820 ;
      RECT 145.250 35.230 146.400 37.820 ;
      RECT 149.810 35.230 150.960 37.820 ;
      RECT 125.695 12.180 126.845 15.730 ;
      RECT 130.225 12.180 131.375 15.730 ;
      RECT 125.585 40.300 134.415 41.450 ;
      RECT 143.265 40.300 148.735 41.450 ;
      RECT 99.490 44.935 99.680 45.125 ;
      RECT 100.320 44.935 100.510 45.125 ;
      RECT 125.695 21.180 126.845 24.730 ;
      RECT 130.225 21.180 131.375 24.730 ;
      RECT 89.490 45.935 89.680 46.125 ;
      RECT 90.320 45.935 90.510 46.125 ;
      RECT 109.490 46.435 109.680 46.625 ;
      RECT 110.320 46.435 110.510 46.625 ;
      RECT 109.075 47.155 109.265 47.345 ;
      RECT 109.905 47.155 110.095 47.345 ;
      RECT 110.735 47.155 110.925 47.345 ;
      RECT 145.250 8.230 146.400 10.820 ;
      RECT 149.810 8.230 150.960 10.820 ;
      RECT 123.405 8.220 124.555 10.810 ;
      RECT 89.075 46.435 89.265 48.065 ;
      RECT 89.905 46.435 90.095 48.065 ;
      RECT 90.735 46.435 90.925 48.065 ;
      RECT 109.490 47.875 109.680 48.065 ;
      RECT 110.320 47.875 110.510 48.065 ;
      RECT 123.405 26.220 124.555 28.810 ;
      RECT 91.615 45.955 93.725 48.545 ;
      RECT 96.275 45.955 98.385 48.545 ;
      RECT 111.615 45.955 113.725 48.545 ;
      RECT 127.965 26.220 129.115 28.810 ;
      RECT 132.525 26.220 133.675 28.810 ;
      RECT 89.490 48.375 89.680 48.565 ;
      RECT 90.320 48.375 90.510 48.565 ;
      RECT 99.075 45.475 99.265 49.025 ;
      RECT 99.905 45.475 100.095 49.025 ;
      RECT 100.735 45.475 100.925 49.025 ;
      RECT 99.490 49.375 99.680 49.565 ;
      RECT 100.320 49.375 100.510 49.565 ;
      RECT 123.405 17.220 124.555 19.810 ;
      RECT 127.965 17.220 129.115 19.810 ;
      RECT 132.525 17.220 133.675 19.810 ;
      RECT 140.690 26.230 141.840 28.820 ;
      RECT 145.250 26.230 146.400 28.820 ;
      RECT 149.810 26.230 150.960 28.820 ;
      RECT 80.595 73.435 80.785 73.625 ;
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
    LAYER Via2 ;
      RECT 5.105 0.205 74.895 2.795 ;
      RECT 85.105 0.205 154.895 2.795 ;
      RECT 6.145 8.745 9.215 31.975 ;
      RECT 150.785 8.745 153.855 31.975 ;
      RECT 6.145 34.870 9.215 37.460 ;
      RECT 150.785 34.870 153.855 37.460 ;
      RECT 25.585 40.300 34.415 41.450 ;
      RECT 125.585 40.300 134.415 41.450 ;
      RECT 109.075 47.155 109.265 47.345 ;
      RECT 109.905 47.155 110.095 47.345 ;
      RECT 110.735 47.155 110.925 47.345 ;
      RECT 69.075 46.435 69.265 48.065 ;
      RECT 69.905 46.435 70.095 48.065 ;
      RECT 70.735 46.435 70.925 48.065 ;
      RECT 89.075 46.435 89.265 48.065 ;
      RECT 89.905 46.435 90.095 48.065 ;
      RECT 90.735 46.435 90.925 48.065 ;
      RECT 66.275 45.955 68.385 48.545 ;
      RECT 91.615 45.955 93.725 48.545 ;
      RECT 96.275 45.955 98.385 48.545 ;
      RECT 111.615 45.955 113.725 48.545 ;
      RECT 69.905 48.480 70.095 48.670 ;
      RECT 99.075 45.475 99.265 49.025 ;
      RECT 99.905 45.475 100.095 49.025 ;
      RECT 100.735 45.475 100.925 49.025 ;
      RECT 89.905 50.920 90.095 51.110 ;
      RECT 99.905 63.905 100.095 64.095 ;
      RECT 11.265 66.725 16.735 70.275 ;
      RECT 36.410 66.725 39.000 70.275 ;
      RECT 121.000 66.725 123.590 70.275 ;
      RECT 143.265 66.725 148.735 70.275 ;
      RECT 74.345 73.955 76.455 76.545 ;
      RECT 83.545 73.955 85.655 76.545 ;
      RECT 69.125 74.050 69.315 78.080 ;
      RECT 70.685 74.050 70.875 78.080 ;
      RECT 77.145 74.050 77.335 78.080 ;
      RECT 79.905 74.050 80.095 78.080 ;
      RECT 82.665 74.050 82.855 78.080 ;
      RECT 89.125 74.050 89.315 78.080 ;
      RECT 90.685 74.050 90.875 78.080 ;
      RECT 109.125 78.175 109.315 79.325 ;
      RECT 109.905 78.175 110.095 79.325 ;
      RECT 110.685 78.175 110.875 79.325 ;
      RECT 106.325 77.455 108.435 80.045 ;
      RECT 68.345 79.420 68.535 83.450 ;
      RECT 69.905 79.420 70.095 83.450 ;
      RECT 71.465 79.420 71.655 83.450 ;
      RECT 78.525 79.420 78.715 83.450 ;
      RECT 81.285 79.420 81.475 83.450 ;
      RECT 88.345 79.420 88.535 83.450 ;
      RECT 89.905 79.420 90.095 83.450 ;
      RECT 91.465 79.420 91.655 83.450 ;
      RECT 65.545 80.955 67.655 83.545 ;
      RECT 92.345 80.955 94.455 83.545 ;
      RECT 98.525 101.550 98.715 105.580 ;
      RECT 101.285 101.550 101.475 105.580 ;
      RECT 97.145 106.920 97.335 110.950 ;
      RECT 99.905 106.920 100.095 110.950 ;
      RECT 102.665 106.920 102.855 110.950 ;
      RECT 94.345 108.455 96.455 111.045 ;
      RECT 103.545 108.455 105.655 111.045 ;
      RECT 78.705 121.685 81.295 123.315 ;
      RECT 98.705 121.685 101.295 123.315 ;
      RECT 96.595 128.705 98.705 131.295 ;
      RECT 106.275 128.705 108.385 131.295 ;
      RECT 42.685 136.185 44.315 137.815 ;
      RECT 69.185 136.185 70.815 137.815 ;
      RECT 89.185 136.185 90.815 137.815 ;
      RECT 115.685 136.185 117.315 137.815 ;
      RECT 109.905 143.545 110.095 143.735 ;
      RECT 99.395 147.425 99.585 148.575 ;
      RECT 99.905 147.425 100.095 148.575 ;
      RECT 100.415 147.425 100.605 148.575 ;
      RECT 101.295 146.705 103.405 149.295 ;
      RECT 111.565 146.705 113.675 149.295 ;
      RECT 109.125 146.225 109.315 149.775 ;
      RECT 109.905 146.225 110.095 149.775 ;
      RECT 110.685 146.225 110.875 149.775 ;
      RECT 102.405 159.405 102.595 159.595 ;
      RECT 99.395 169.905 99.585 170.095 ;
      RECT 99.905 169.905 100.095 170.095 ;
      RECT 100.415 169.905 100.605 170.095 ;
      RECT 109.075 169.425 109.265 170.575 ;
      RECT 109.905 169.425 110.095 170.575 ;
      RECT 110.735 169.425 110.925 170.575 ;
      RECT 99.905 177.405 100.095 177.595 ;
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
    LAYER Via3 ;
      RECT 5.105 0.205 74.895 2.795 ;
      RECT 85.105 0.205 154.895 2.795 ;
      RECT 6.145 8.745 9.215 31.975 ;
      RECT 150.785 8.745 153.855 31.975 ;
      RECT 0.360 7.175 4.390 32.325 ;
      RECT 40.360 7.175 44.390 32.325 ;
      RECT 115.610 7.175 119.640 32.325 ;
      RECT 155.610 7.175 159.640 32.325 ;
      RECT 6.145 34.870 9.215 37.460 ;
      RECT 150.785 34.870 153.855 37.460 ;
      RECT 25.585 40.300 34.415 41.450 ;
      RECT 125.585 40.300 134.415 41.450 ;
      RECT 109.075 47.155 109.265 47.345 ;
      RECT 110.735 47.155 110.925 47.345 ;
      RECT 69.075 46.435 69.265 48.065 ;
      RECT 70.735 46.435 70.925 48.065 ;
      RECT 89.075 46.435 89.265 48.065 ;
      RECT 90.735 46.435 90.925 48.065 ;
      RECT 66.275 45.955 68.385 48.545 ;
      RECT 91.615 45.955 93.725 48.545 ;
      RECT 96.275 45.955 98.385 48.545 ;
      RECT 111.615 45.955 113.725 48.545 ;
      RECT 99.075 45.475 99.265 49.025 ;
      RECT 100.735 45.475 100.925 49.025 ;
      RECT 0.360 34.675 4.390 59.825 ;
      RECT 40.360 34.675 44.390 59.825 ;
      RECT 115.610 34.675 119.640 59.825 ;
      RECT 155.610 34.675 159.640 59.825 ;
      RECT 11.265 66.725 16.735 70.275 ;
      RECT 36.410 66.725 39.000 70.275 ;
      RECT 121.000 66.725 123.590 70.275 ;
      RECT 143.265 66.725 148.735 70.275 ;
      RECT 74.345 73.955 76.455 76.545 ;
      RECT 83.545 73.955 85.655 76.545 ;
      RECT 77.265 74.050 82.735 78.080 ;
      RECT 109.125 78.175 109.315 79.325 ;
      RECT 110.685 78.175 110.875 79.325 ;
      RECT 106.325 77.455 108.435 80.045 ;
      RECT 65.545 80.955 67.655 83.545 ;
      RECT 92.345 80.955 94.455 83.545 ;
      RECT 0.410 66.175 2.040 91.325 ;
      RECT 40.410 66.175 42.040 91.325 ;
      RECT 117.960 66.175 119.590 91.325 ;
      RECT 157.960 66.175 159.590 91.325 ;
      RECT 97.265 106.920 102.735 110.950 ;
      RECT 94.345 108.455 96.455 111.045 ;
      RECT 103.545 108.455 105.655 111.045 ;
      RECT 0.410 93.675 2.040 118.825 ;
      RECT 40.410 93.675 42.040 118.825 ;
      RECT 117.960 93.675 119.590 118.825 ;
      RECT 157.960 93.675 159.590 118.825 ;
      RECT 78.705 121.685 81.295 123.315 ;
      RECT 98.705 121.685 101.295 123.315 ;
      RECT 96.595 128.705 98.705 131.295 ;
      RECT 106.275 128.705 108.385 131.295 ;
      RECT 0.360 126.065 4.390 133.935 ;
      RECT 40.360 126.065 44.390 133.935 ;
      RECT 115.610 126.065 119.640 133.935 ;
      RECT 155.610 126.065 159.640 133.935 ;
      RECT 42.685 136.185 44.315 137.815 ;
      RECT 69.185 136.185 70.815 137.815 ;
      RECT 89.185 136.185 90.815 137.815 ;
      RECT 115.685 136.185 117.315 137.815 ;
      RECT 99.395 147.425 99.585 148.575 ;
      RECT 100.415 147.425 100.605 148.575 ;
      RECT 101.295 146.705 103.405 149.295 ;
      RECT 111.565 146.705 113.675 149.295 ;
      RECT 109.125 146.225 109.315 149.775 ;
      RECT 110.685 146.225 110.875 149.775 ;
      RECT 3.175 140.125 4.325 155.675 ;
      RECT 155.675 140.125 156.825 155.675 ;
      RECT 0.410 156.625 2.040 157.775 ;
      RECT 157.960 156.625 159.590 157.775 ;
      RECT 99.395 169.905 99.585 170.095 ;
      RECT 100.415 169.905 100.605 170.095 ;
      RECT 109.075 169.425 109.265 170.575 ;
      RECT 110.735 169.425 110.925 170.575 ;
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
    LAYER Via4 ;
      RECT 5.105 0.205 74.895 2.795 ;
      RECT 85.105 0.205 154.895 2.795 ;
      RECT 2.185 7.655 3.815 31.845 ;
      RECT 42.185 7.655 43.815 31.845 ;
      RECT 79.185 7.655 80.815 31.845 ;
      RECT 116.185 7.655 117.815 31.845 ;
      RECT 156.185 7.655 157.815 31.845 ;
      RECT 2.185 35.155 3.815 59.345 ;
      RECT 42.185 35.155 43.815 59.345 ;
      RECT 79.185 35.155 80.815 59.345 ;
      RECT 116.185 35.155 117.815 59.345 ;
      RECT 156.185 35.155 157.815 59.345 ;
      RECT 2.185 66.655 3.815 90.845 ;
      RECT 42.185 66.655 43.815 90.845 ;
      RECT 79.185 66.655 80.815 90.845 ;
      RECT 116.185 66.655 117.815 90.845 ;
      RECT 156.185 66.655 157.815 90.845 ;
      RECT 2.185 94.155 3.815 118.345 ;
      RECT 42.185 94.155 43.815 118.345 ;
      RECT 79.185 94.155 80.815 118.345 ;
      RECT 116.185 94.155 117.815 118.345 ;
      RECT 156.185 94.155 157.815 118.345 ;
      RECT 78.705 121.685 81.295 123.315 ;
      RECT 98.705 121.685 101.295 123.315 ;
      RECT 2.185 126.785 3.815 133.215 ;
      RECT 42.185 126.785 43.815 133.215 ;
      RECT 79.185 126.785 80.815 133.215 ;
      RECT 116.185 126.785 117.815 133.215 ;
      RECT 156.185 126.785 157.815 133.215 ;
      RECT 2.185 140.605 3.815 155.195 ;
      RECT 42.185 140.605 43.815 155.195 ;
      RECT 79.185 140.605 80.815 155.195 ;
      RECT 116.185 140.605 117.815 155.195 ;
      RECT 156.185 140.605 157.815 155.195 ;
      RECT 2.185 162.805 3.815 177.395 ;
      RECT 42.185 162.805 43.815 177.395 ;
      RECT 79.185 162.805 80.815 177.395 ;
      RECT 116.185 162.805 117.815 177.395 ;
      RECT 156.185 162.805 157.815 177.395 ;
    LAYER Metal5 ;
      RECT 78.500 121.500 81.500 123.500 ;
      RECT 98.500 121.500 101.500 123.500 ;
    LAYER TopVia1 ;
      RECT 5.770 0.450 74.230 2.550 ;
      RECT 85.770 0.450 154.230 2.550 ;
      RECT 2.790 8.200 3.210 31.300 ;
      RECT 42.790 8.200 43.210 31.300 ;
      RECT 79.790 8.200 80.210 31.300 ;
      RECT 116.790 8.200 117.210 31.300 ;
      RECT 156.790 8.200 157.210 31.300 ;
      RECT 2.790 35.700 3.210 58.800 ;
      RECT 42.790 35.700 43.210 58.800 ;
      RECT 79.790 35.700 80.210 58.800 ;
      RECT 116.790 35.700 117.210 58.800 ;
      RECT 156.790 35.700 157.210 58.800 ;
      RECT 2.790 67.200 3.210 90.300 ;
      RECT 42.790 67.200 43.210 90.300 ;
      RECT 79.790 67.200 80.210 90.300 ;
      RECT 116.790 67.200 117.210 90.300 ;
      RECT 156.790 67.200 157.210 90.300 ;
      RECT 2.790 94.700 3.210 117.800 ;
      RECT 42.790 94.700 43.210 117.800 ;
      RECT 79.790 94.700 80.210 117.800 ;
      RECT 116.790 94.700 117.210 117.800 ;
      RECT 156.790 94.700 157.210 117.800 ;
      RECT 78.950 122.290 81.050 122.710 ;
      RECT 98.950 122.290 101.050 122.710 ;
      RECT 2.790 127.270 3.210 132.730 ;
      RECT 42.790 127.270 43.210 132.730 ;
      RECT 79.790 127.270 80.210 132.730 ;
      RECT 116.790 127.270 117.210 132.730 ;
      RECT 156.790 127.270 157.210 132.730 ;
      RECT 2.790 141.230 3.210 156.770 ;
      RECT 42.790 141.230 43.210 156.770 ;
      RECT 79.790 141.230 80.210 156.770 ;
      RECT 116.790 141.230 117.210 156.770 ;
      RECT 156.790 141.230 157.210 156.770 ;
      RECT 2.790 161.230 3.210 176.770 ;
      RECT 42.790 161.230 43.210 176.770 ;
      RECT 79.790 161.230 80.210 176.770 ;
      RECT 116.790 161.230 117.210 176.770 ;
      RECT 156.790 161.230 157.210 176.770 ;
    LAYER TopMetal1 ;
      RECT 78.500 121.500 81.500 123.500 ;
      RECT 98.500 121.500 101.500 123.500 ;
    LAYER TopVia2 ;
      RECT 6.230 1.050 73.770 1.950 ;
      RECT 86.230 1.050 153.770 1.950 ;
      RECT 2.550 10.480 3.450 29.020 ;
      RECT 42.550 10.480 43.450 29.020 ;
      RECT 79.550 10.480 80.450 29.020 ;
      RECT 116.550 10.480 117.450 29.020 ;
      RECT 156.550 10.480 157.450 29.020 ;
      RECT 2.550 37.980 3.450 56.520 ;
      RECT 42.550 37.980 43.450 56.520 ;
      RECT 79.550 37.980 80.450 56.520 ;
      RECT 116.550 37.980 117.450 56.520 ;
      RECT 156.550 37.980 157.450 56.520 ;
      RECT 2.550 69.480 3.450 88.020 ;
      RECT 42.550 69.480 43.450 88.020 ;
      RECT 79.550 69.480 80.450 88.020 ;
      RECT 116.550 69.480 117.450 88.020 ;
      RECT 156.550 69.480 157.450 88.020 ;
      RECT 2.550 96.980 3.450 115.520 ;
      RECT 42.550 96.980 43.450 115.520 ;
      RECT 79.550 96.980 80.450 115.520 ;
      RECT 116.550 96.980 117.450 115.520 ;
      RECT 156.550 96.980 157.450 115.520 ;
      RECT 79.550 122.050 80.450 122.950 ;
      RECT 99.550 122.050 100.450 122.950 ;
      RECT 2.550 128.570 3.450 131.430 ;
      RECT 42.550 128.570 43.450 131.430 ;
      RECT 79.550 128.570 80.450 131.430 ;
      RECT 116.550 128.570 117.450 131.430 ;
      RECT 156.550 128.570 157.450 131.430 ;
  END
END lvds_rx

END LIBRARY
