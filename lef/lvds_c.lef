VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvds_c
  CLASS PAD OUTPUT ;
  ORIGIN 0 0 ;
  FOREIGN lvds_c 0 0 ;
  SIZE 320 BY 180 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 320.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 320.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 320.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 320.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 320.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 320.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 320.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 320.000 117.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 2.300 119.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 317.700 66.000 320.000 119.000 ;
    END
  END VDDIO
  PIN VSSIO
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 320.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 320.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 320.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 320.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 320.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 320.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 320.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 320.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 320.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 320.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 320.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 320.000 132.500 ;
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
        RECT 315.400 7.000 320.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 315.400 126.000 320.000 134.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 315.400 60.000 317.100 126.000 ;
    END
  END VSSIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 320.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 320.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 320.000 158.000 ;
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
        RECT 315.400 160.000 320.000 178.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 315.400 140.000 317.100 160.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 320.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 320.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 320.000 178.000 ;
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
        RECT 317.700 140.000 320.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 317.700 156.400 320.000 162.200 ;
    END
  END VSS
  PIN OUTUP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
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
  END OUTUP
  PIN OUTUN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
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
  END OUTUN
  PIN OUTDP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 165.320 0.000 235.000 3.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 165.000 0.000 235.000 3.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 165.000 0.000 235.000 3.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 165.000 0.000 235.000 3.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 165.000 0.000 235.000 3.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 165.000 0.000 235.000 3.000 ;
    END
  END OUTDP
  PIN OUTDN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 245.000 0.000 314.680 3.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 245.000 0.000 315.000 3.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 245.000 0.000 315.000 3.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 245.000 0.000 315.000 3.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 245.000 0.000 315.000 3.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 245.000 0.000 315.000 3.000 ;
    END
  END OUTDN
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.660 178.000 56.660 180.000 ;
    END
  END DN
  PIN DP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 103.660 178.000 104.660 180.000 ;
    END
  END DP
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 2.000 136.000 78.000 138.000 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 159.820 45.475 162.180 45.685 ;
      RECT 159.820 48.815 162.180 49.025 ;
      RECT 159.230 45.130 162.770 45.290 ;
      RECT 159.230 49.210 162.770 49.370 ;
      RECT 159.990 77.105 160.250 80.395 ;
      RECT 159.530 76.365 162.470 76.525 ;
      RECT 159.530 80.975 162.470 81.135 ;
      RECT 207.720 144.115 208.280 144.405 ;
      RECT 271.720 144.115 272.280 144.405 ;
      RECT 207.720 171.595 208.280 171.885 ;
      RECT 271.720 171.595 272.280 171.885 ;
      RECT 206.750 127.000 209.250 143.580 ;
      RECT 207.060 143.580 208.940 143.590 ;
      RECT 207.060 143.590 207.220 172.410 ;
      RECT 208.780 143.590 208.940 172.410 ;
      RECT 207.060 172.410 208.940 172.570 ;
      RECT 270.750 127.000 273.250 143.580 ;
      RECT 271.060 143.580 272.940 143.590 ;
      RECT 271.060 143.590 271.220 172.410 ;
      RECT 272.780 143.590 272.940 172.410 ;
      RECT 271.060 172.410 272.940 172.570 ;
      RECT 100.880 116.365 107.120 116.575 ;
      RECT 100.290 95.580 107.710 95.740 ;
      RECT 100.290 116.760 107.710 116.920 ;
      RECT 100.880 95.925 107.120 96.135 ;
      RECT 46.750 127.000 49.250 143.580 ;
      RECT 118.750 127.000 121.250 143.580 ;
      RECT 134.750 127.000 137.250 143.580 ;
      RECT 140.750 127.000 143.250 143.580 ;
      RECT 146.750 127.000 149.250 143.580 ;
      RECT 153.250 127.000 155.750 143.580 ;
      RECT 141.720 171.595 142.280 171.885 ;
      RECT 147.720 171.595 148.280 171.885 ;
      RECT 154.220 171.595 154.780 171.885 ;
      RECT 135.720 144.115 136.280 144.405 ;
      RECT 141.720 144.115 142.280 144.405 ;
      RECT 119.060 143.580 120.940 143.590 ;
      RECT 119.060 143.590 119.220 172.410 ;
      RECT 120.780 143.590 120.940 172.410 ;
      RECT 119.060 172.410 120.940 172.570 ;
      RECT 147.720 144.115 148.280 144.405 ;
      RECT 135.060 143.580 136.940 143.590 ;
      RECT 135.770 171.555 136.230 171.595 ;
      RECT 135.720 171.595 136.280 171.885 ;
      RECT 135.060 143.590 135.220 172.410 ;
      RECT 135.770 171.885 136.230 172.410 ;
      RECT 136.780 143.590 136.940 172.410 ;
      RECT 135.060 172.410 136.940 172.570 ;
      RECT 154.220 144.115 154.780 144.405 ;
      RECT 141.060 143.580 142.940 143.590 ;
      RECT 141.060 143.590 141.220 172.410 ;
      RECT 142.780 143.590 142.940 172.410 ;
      RECT 141.060 172.410 142.940 172.570 ;
      RECT 119.720 144.115 120.280 144.405 ;
      RECT 147.060 143.580 148.940 143.590 ;
      RECT 147.060 143.590 147.220 172.410 ;
      RECT 148.780 143.590 148.940 172.410 ;
      RECT 147.060 172.410 148.940 172.570 ;
      RECT 119.720 171.595 120.280 171.885 ;
      RECT 153.560 143.580 155.440 143.590 ;
      RECT 153.560 143.590 153.720 172.410 ;
      RECT 155.280 143.590 155.440 172.410 ;
      RECT 153.560 172.410 155.440 172.570 ;
      RECT 48.780 143.590 48.940 172.410 ;
      RECT 47.060 172.410 48.940 172.570 ;
      RECT 47.720 171.595 48.280 171.885 ;
      RECT 47.720 144.115 48.280 144.405 ;
      RECT 47.060 143.580 48.940 143.590 ;
      RECT 47.060 143.590 47.220 172.410 ;
      RECT 82.510 98.720 82.770 113.780 ;
      RECT 83.390 98.720 83.650 113.780 ;
      RECT 84.270 98.720 84.530 113.780 ;
      RECT 52.880 95.925 59.120 96.135 ;
      RECT 85.150 98.720 85.410 113.780 ;
      RECT 74.720 113.965 85.280 114.175 ;
      RECT 74.130 97.980 85.870 98.140 ;
      RECT 74.130 98.140 74.290 108.250 ;
      RECT 85.710 98.140 85.870 108.250 ;
      RECT 71.630 108.250 74.290 111.250 ;
      RECT 74.720 98.325 85.280 98.535 ;
      RECT 74.590 98.720 74.850 113.780 ;
      RECT 85.710 108.250 88.370 111.250 ;
      RECT 74.130 111.250 74.290 114.360 ;
      RECT 85.710 111.250 85.870 114.360 ;
      RECT 74.130 114.360 85.870 114.520 ;
      RECT 52.750 96.320 53.010 116.180 ;
      RECT 53.530 96.320 53.790 116.180 ;
      RECT 54.310 96.320 54.570 116.180 ;
      RECT 55.090 96.320 55.350 116.180 ;
      RECT 55.870 96.320 56.130 116.180 ;
      RECT 56.650 96.320 56.910 116.180 ;
      RECT 57.430 96.320 57.690 116.180 ;
      RECT 58.210 96.320 58.470 116.180 ;
      RECT 58.990 96.320 59.250 116.180 ;
      RECT 100.750 96.320 101.010 116.180 ;
      RECT 101.530 96.320 101.790 116.180 ;
      RECT 102.310 96.320 102.570 116.180 ;
      RECT 103.090 96.320 103.350 116.180 ;
      RECT 52.880 116.365 59.120 116.575 ;
      RECT 77.230 98.720 77.490 113.780 ;
      RECT 52.290 95.580 59.710 95.740 ;
      RECT 59.550 95.740 59.710 108.250 ;
      RECT 59.550 108.250 62.210 111.250 ;
      RECT 52.290 95.740 52.450 116.760 ;
      RECT 59.550 111.250 59.710 116.760 ;
      RECT 52.290 116.760 59.710 116.920 ;
      RECT 78.110 98.720 78.370 113.780 ;
      RECT 100.290 95.740 100.450 108.250 ;
      RECT 97.790 108.250 100.450 111.250 ;
      RECT 100.290 111.250 100.450 116.760 ;
      RECT 78.990 98.720 79.250 113.780 ;
      RECT 79.870 98.720 80.130 113.780 ;
      RECT 80.750 98.720 81.010 113.780 ;
      RECT 81.630 98.720 81.890 113.780 ;
      RECT 75.470 98.720 75.730 113.780 ;
      RECT 76.350 98.720 76.610 113.780 ;
      RECT 103.870 96.320 104.130 116.180 ;
      RECT 104.650 96.320 104.910 116.180 ;
      RECT 107.550 95.740 107.710 116.760 ;
      RECT 105.430 96.320 105.690 116.180 ;
      RECT 106.210 96.320 106.470 116.180 ;
      RECT 106.990 96.320 107.250 116.180 ;
      RECT 94.620 41.925 105.380 42.135 ;
      RECT 124.120 49.865 125.880 50.075 ;
      RECT 145.720 49.865 147.480 50.075 ;
      RECT 123.530 44.240 123.690 50.260 ;
      RECT 126.310 44.240 126.470 50.260 ;
      RECT 145.130 44.240 145.290 50.260 ;
      RECT 147.910 44.240 148.070 50.260 ;
      RECT 94.490 42.320 94.750 52.180 ;
      RECT 99.870 42.320 100.130 52.180 ;
      RECT 105.250 42.320 105.510 52.180 ;
      RECT 94.620 52.365 105.380 52.575 ;
      RECT 94.030 41.580 105.970 41.740 ;
      RECT 94.030 41.740 94.190 52.760 ;
      RECT 105.810 41.740 105.970 52.760 ;
      RECT 94.030 52.760 105.970 52.920 ;
      RECT 145.130 50.260 148.070 50.420 ;
      RECT 159.530 76.525 159.690 80.975 ;
      RECT 144.630 76.080 148.570 76.240 ;
      RECT 144.630 76.240 144.790 81.260 ;
      RECT 148.410 76.240 148.570 81.260 ;
      RECT 144.630 81.260 148.570 81.420 ;
      RECT 123.530 50.260 126.470 50.420 ;
      RECT 146.460 81.420 146.740 81.720 ;
      RECT 145.600 81.720 147.600 84.220 ;
      RECT 123.620 76.425 126.380 76.635 ;
      RECT 130.820 76.425 133.580 76.635 ;
      RECT 138.020 76.425 140.780 76.635 ;
      RECT 145.220 76.425 147.980 76.635 ;
      RECT 123.490 76.820 123.750 80.680 ;
      RECT 124.870 76.820 125.130 80.680 ;
      RECT 126.250 76.820 126.510 80.680 ;
      RECT 130.690 76.820 130.950 80.680 ;
      RECT 132.070 76.820 132.330 80.680 ;
      RECT 133.450 76.820 133.710 80.680 ;
      RECT 137.890 76.820 138.150 80.680 ;
      RECT 139.270 76.820 139.530 80.680 ;
      RECT 140.650 76.820 140.910 80.680 ;
      RECT 145.090 76.820 145.350 80.680 ;
      RECT 146.470 76.820 146.730 80.680 ;
      RECT 147.850 76.820 148.110 80.680 ;
      RECT 123.620 80.865 126.380 81.075 ;
      RECT 130.820 80.865 133.580 81.075 ;
      RECT 138.020 80.865 140.780 81.075 ;
      RECT 145.220 80.865 147.980 81.075 ;
      RECT 123.030 76.080 126.970 76.240 ;
      RECT 123.030 76.240 123.190 81.260 ;
      RECT 126.810 76.240 126.970 81.260 ;
      RECT 123.030 81.260 126.970 81.420 ;
      RECT 124.860 81.420 125.140 81.720 ;
      RECT 124.000 81.720 126.000 84.220 ;
      RECT 130.230 76.080 134.170 76.240 ;
      RECT 130.230 76.240 130.390 81.260 ;
      RECT 134.010 76.240 134.170 81.260 ;
      RECT 130.230 81.260 134.170 81.420 ;
      RECT 132.060 81.420 132.340 81.720 ;
      RECT 131.200 81.720 133.200 84.220 ;
      RECT 137.430 76.080 141.370 76.240 ;
      RECT 137.430 76.240 137.590 81.260 ;
      RECT 141.210 76.240 141.370 81.260 ;
      RECT 137.430 81.260 141.370 81.420 ;
      RECT 139.260 81.420 139.540 81.720 ;
      RECT 138.400 81.720 140.400 84.220 ;
      RECT 66.650 68.820 66.910 88.680 ;
      RECT 67.430 68.820 67.690 88.680 ;
      RECT 68.210 68.820 68.470 88.680 ;
      RECT 68.990 68.820 69.250 88.680 ;
      RECT 76.750 68.820 77.010 88.680 ;
      RECT 77.530 68.820 77.790 88.680 ;
      RECT 78.310 68.820 78.570 88.680 ;
      RECT 79.090 68.820 79.350 88.680 ;
      RECT 79.870 68.820 80.130 88.680 ;
      RECT 80.650 68.820 80.910 88.680 ;
      RECT 81.430 68.820 81.690 88.680 ;
      RECT 82.210 68.820 82.470 88.680 ;
      RECT 62.880 68.425 69.120 68.635 ;
      RECT 76.880 68.425 83.120 68.635 ;
      RECT 90.880 68.425 97.120 68.635 ;
      RECT 82.990 68.820 83.250 88.680 ;
      RECT 90.750 68.820 91.010 88.680 ;
      RECT 91.530 68.820 91.790 88.680 ;
      RECT 92.310 68.820 92.570 88.680 ;
      RECT 93.090 68.820 93.350 88.680 ;
      RECT 93.870 68.820 94.130 88.680 ;
      RECT 94.650 68.820 94.910 88.680 ;
      RECT 95.430 68.820 95.690 88.680 ;
      RECT 96.210 68.820 96.470 88.680 ;
      RECT 96.990 68.820 97.250 88.680 ;
      RECT 62.880 88.865 69.120 89.075 ;
      RECT 76.880 88.865 83.120 89.075 ;
      RECT 90.880 88.865 97.120 89.075 ;
      RECT 62.290 68.080 69.710 68.240 ;
      RECT 69.550 68.240 69.710 69.385 ;
      RECT 69.550 69.385 72.210 72.385 ;
      RECT 62.290 68.240 62.450 89.260 ;
      RECT 69.550 72.385 69.710 89.260 ;
      RECT 62.290 89.260 69.710 89.420 ;
      RECT 76.290 68.080 83.710 68.240 ;
      RECT 76.290 68.240 76.450 69.385 ;
      RECT 83.550 68.240 83.710 69.385 ;
      RECT 73.790 69.385 76.450 72.385 ;
      RECT 83.550 69.385 86.210 72.385 ;
      RECT 76.290 72.385 76.450 89.260 ;
      RECT 83.550 72.385 83.710 89.260 ;
      RECT 76.290 89.260 83.710 89.420 ;
      RECT 90.290 68.080 97.710 68.240 ;
      RECT 90.290 68.240 90.450 69.385 ;
      RECT 87.790 69.385 90.450 72.385 ;
      RECT 90.290 72.385 90.450 89.260 ;
      RECT 97.550 68.240 97.710 89.260 ;
      RECT 90.290 89.260 97.710 89.420 ;
      RECT 62.750 68.820 63.010 88.680 ;
      RECT 63.530 68.820 63.790 88.680 ;
      RECT 64.310 68.820 64.570 88.680 ;
      RECT 65.090 68.820 65.350 88.680 ;
      RECT 65.870 68.820 66.130 88.680 ;
      RECT 99.860 41.280 100.140 41.580 ;
      RECT 99.000 38.780 101.000 41.280 ;
      RECT 139.270 45.320 139.530 49.180 ;
      RECT 141.250 45.320 141.510 49.180 ;
      RECT 152.800 42.330 154.800 44.830 ;
      RECT 153.660 44.830 153.940 45.130 ;
      RECT 152.030 45.130 155.570 45.290 ;
      RECT 152.030 45.290 152.190 49.210 ;
      RECT 155.410 45.290 155.570 49.210 ;
      RECT 152.030 49.210 155.570 49.370 ;
      RECT 145.720 44.425 147.480 44.635 ;
      RECT 130.220 49.365 134.180 49.575 ;
      RECT 137.420 49.365 141.380 49.575 ;
      RECT 123.990 44.820 124.250 49.680 ;
      RECT 124.870 44.820 125.130 49.680 ;
      RECT 130.220 44.925 134.180 45.135 ;
      RECT 125.750 44.820 126.010 49.680 ;
      RECT 145.590 44.820 145.850 49.680 ;
      RECT 146.470 44.820 146.730 49.680 ;
      RECT 147.350 44.820 147.610 49.680 ;
      RECT 131.200 41.780 133.200 44.280 ;
      RECT 132.060 44.280 132.340 44.580 ;
      RECT 129.630 44.580 134.770 44.740 ;
      RECT 129.630 44.740 129.790 49.760 ;
      RECT 134.610 44.740 134.770 49.760 ;
      RECT 129.630 49.760 134.770 49.920 ;
      RECT 138.400 41.780 140.400 44.280 ;
      RECT 139.260 44.280 139.540 44.580 ;
      RECT 136.830 44.580 141.970 44.740 ;
      RECT 136.830 44.740 136.990 49.760 ;
      RECT 141.810 44.740 141.970 49.760 ;
      RECT 136.830 49.760 141.970 49.920 ;
      RECT 137.420 44.925 141.380 45.135 ;
      RECT 152.620 45.475 154.980 45.685 ;
      RECT 159.230 45.290 159.390 49.210 ;
      RECT 124.000 41.280 126.000 43.780 ;
      RECT 124.860 43.780 125.140 44.080 ;
      RECT 123.530 44.080 126.470 44.240 ;
      RECT 152.490 45.870 152.750 48.630 ;
      RECT 153.670 45.870 153.930 48.630 ;
      RECT 154.850 45.870 155.110 48.630 ;
      RECT 145.600 41.280 147.600 43.780 ;
      RECT 146.460 43.780 146.740 44.080 ;
      RECT 145.130 44.080 148.070 44.240 ;
      RECT 159.690 45.870 159.950 48.630 ;
      RECT 152.620 48.815 154.980 49.025 ;
      RECT 124.120 44.425 125.880 44.635 ;
      RECT 130.090 45.320 130.350 49.180 ;
      RECT 132.070 45.320 132.330 49.180 ;
      RECT 134.050 45.320 134.310 49.180 ;
      RECT 137.290 45.320 137.550 49.180 ;
      RECT 212.680 29.865 219.320 30.075 ;
      RECT 212.090 9.080 219.910 9.240 ;
      RECT 212.090 30.260 219.910 30.420 ;
      RECT 222.550 37.320 222.810 57.180 ;
      RECT 223.380 37.320 223.640 57.180 ;
      RECT 224.210 37.320 224.470 57.180 ;
      RECT 225.040 37.320 225.300 57.180 ;
      RECT 225.870 37.320 226.130 57.180 ;
      RECT 226.700 37.320 226.960 57.180 ;
      RECT 227.530 37.320 227.790 57.180 ;
      RECT 228.360 37.320 228.620 57.180 ;
      RECT 229.190 37.320 229.450 57.180 ;
      RECT 250.550 37.320 250.810 57.180 ;
      RECT 251.380 37.320 251.640 57.180 ;
      RECT 252.210 37.320 252.470 57.180 ;
      RECT 253.040 37.320 253.300 57.180 ;
      RECT 253.870 37.320 254.130 57.180 ;
      RECT 254.700 37.320 254.960 57.180 ;
      RECT 255.530 37.320 255.790 57.180 ;
      RECT 256.360 37.320 256.620 57.180 ;
      RECT 257.190 37.320 257.450 57.180 ;
      RECT 222.090 36.740 222.250 57.760 ;
      RECT 229.750 40.885 229.910 57.760 ;
      RECT 250.090 40.885 250.250 57.760 ;
      RECT 257.750 36.740 257.910 57.760 ;
      RECT 212.680 9.425 219.320 9.635 ;
      RECT 250.090 57.760 257.910 57.920 ;
      RECT 222.090 57.760 229.910 57.920 ;
      RECT 239.870 73.820 240.130 83.680 ;
      RECT 240.700 73.820 240.960 83.680 ;
      RECT 241.530 73.820 241.790 83.680 ;
      RECT 238.340 83.865 241.660 84.075 ;
      RECT 222.680 57.365 229.320 57.575 ;
      RECT 250.680 57.365 257.320 57.575 ;
      RECT 237.750 73.080 242.250 73.240 ;
      RECT 237.750 73.240 237.910 73.280 ;
      RECT 235.250 73.280 237.910 75.780 ;
      RECT 237.750 75.780 237.910 84.260 ;
      RECT 242.090 73.240 242.250 84.260 ;
      RECT 237.750 84.260 242.250 84.420 ;
      RECT 238.210 73.820 238.470 83.680 ;
      RECT 238.340 73.425 241.660 73.635 ;
      RECT 239.040 73.820 239.300 83.680 ;
      RECT 160.000 81.435 162.000 83.935 ;
      RECT 162.310 76.525 162.470 80.975 ;
      RECT 160.860 81.135 161.140 81.435 ;
      RECT 176.150 76.320 176.410 81.180 ;
      RECT 181.590 76.320 181.850 81.180 ;
      RECT 182.470 76.320 182.730 81.180 ;
      RECT 183.350 76.320 183.610 81.180 ;
      RECT 174.520 81.365 176.280 81.575 ;
      RECT 181.720 81.365 183.480 81.575 ;
      RECT 189.670 76.820 189.930 80.680 ;
      RECT 191.050 76.820 191.310 80.680 ;
      RECT 195.490 76.820 195.750 80.680 ;
      RECT 196.870 76.820 197.130 80.680 ;
      RECT 198.250 76.820 198.510 80.680 ;
      RECT 166.230 76.360 170.170 76.520 ;
      RECT 166.230 76.520 166.390 80.980 ;
      RECT 170.010 76.520 170.170 80.980 ;
      RECT 166.230 80.980 170.170 81.140 ;
      RECT 168.060 81.140 168.340 81.440 ;
      RECT 167.200 81.440 169.200 83.940 ;
      RECT 160.120 80.580 161.880 80.790 ;
      RECT 187.830 76.080 191.770 76.240 ;
      RECT 187.830 76.240 187.990 81.260 ;
      RECT 191.610 76.240 191.770 81.260 ;
      RECT 187.830 81.260 191.770 81.420 ;
      RECT 189.660 81.420 189.940 81.720 ;
      RECT 188.800 81.720 190.800 84.220 ;
      RECT 195.030 76.080 198.970 76.240 ;
      RECT 195.030 76.240 195.190 81.260 ;
      RECT 198.810 76.240 198.970 81.260 ;
      RECT 195.030 81.260 198.970 81.420 ;
      RECT 196.860 81.420 197.140 81.720 ;
      RECT 196.000 81.720 198.000 84.220 ;
      RECT 166.820 80.585 169.580 80.795 ;
      RECT 173.930 75.580 176.870 75.740 ;
      RECT 173.930 75.740 174.090 81.760 ;
      RECT 176.710 75.740 176.870 81.760 ;
      RECT 173.930 81.760 176.870 81.920 ;
      RECT 175.260 81.920 175.540 82.220 ;
      RECT 174.400 82.220 176.400 84.720 ;
      RECT 181.130 75.580 184.070 75.740 ;
      RECT 181.130 75.740 181.290 81.760 ;
      RECT 183.910 75.740 184.070 81.760 ;
      RECT 181.130 81.760 184.070 81.920 ;
      RECT 182.460 81.920 182.740 82.220 ;
      RECT 181.600 82.220 183.600 84.720 ;
      RECT 188.420 80.865 191.180 81.075 ;
      RECT 195.620 80.865 198.380 81.075 ;
      RECT 174.390 76.320 174.650 81.180 ;
      RECT 174.520 75.925 176.280 76.135 ;
      RECT 181.720 75.925 183.480 76.135 ;
      RECT 175.270 76.320 175.530 81.180 ;
      RECT 188.420 76.425 191.180 76.635 ;
      RECT 195.620 76.425 198.380 76.635 ;
      RECT 166.820 76.705 169.580 76.915 ;
      RECT 160.120 76.710 161.880 76.920 ;
      RECT 160.870 77.105 161.130 80.395 ;
      RECT 161.750 77.105 162.010 80.395 ;
      RECT 166.690 77.100 166.950 80.400 ;
      RECT 168.070 77.100 168.330 80.400 ;
      RECT 169.450 77.100 169.710 80.400 ;
      RECT 188.290 76.820 188.550 80.680 ;
      RECT 160.860 44.830 161.140 45.130 ;
      RECT 162.610 45.290 162.770 49.210 ;
      RECT 160.000 42.330 162.000 44.830 ;
      RECT 212.090 9.240 212.250 30.260 ;
      RECT 196.870 45.320 197.130 49.180 ;
      RECT 198.850 45.320 199.110 49.180 ;
      RECT 173.420 49.365 177.380 49.575 ;
      RECT 180.620 49.365 184.580 49.575 ;
      RECT 187.820 49.365 191.780 49.575 ;
      RECT 195.020 49.365 198.980 49.575 ;
      RECT 174.400 41.780 176.400 44.280 ;
      RECT 175.260 44.280 175.540 44.580 ;
      RECT 172.830 44.580 177.970 44.740 ;
      RECT 172.830 44.740 172.990 49.760 ;
      RECT 177.810 44.740 177.970 49.760 ;
      RECT 172.830 49.760 177.970 49.920 ;
      RECT 181.600 41.780 183.600 44.280 ;
      RECT 182.460 44.280 182.740 44.580 ;
      RECT 180.030 44.580 185.170 44.740 ;
      RECT 180.030 44.740 180.190 49.760 ;
      RECT 185.010 44.740 185.170 49.760 ;
      RECT 180.030 49.760 185.170 49.920 ;
      RECT 188.800 41.780 190.800 44.280 ;
      RECT 189.660 44.280 189.940 44.580 ;
      RECT 187.230 44.580 192.370 44.740 ;
      RECT 187.230 44.740 187.390 49.760 ;
      RECT 192.210 44.740 192.370 49.760 ;
      RECT 187.230 49.760 192.370 49.920 ;
      RECT 196.000 41.780 198.000 44.280 ;
      RECT 196.860 44.280 197.140 44.580 ;
      RECT 194.430 44.580 199.570 44.740 ;
      RECT 194.430 44.740 194.590 49.760 ;
      RECT 199.410 44.740 199.570 49.760 ;
      RECT 194.430 49.760 199.570 49.920 ;
      RECT 215.040 9.820 215.300 29.680 ;
      RECT 215.870 9.820 216.130 29.680 ;
      RECT 162.050 45.870 162.310 48.630 ;
      RECT 214.210 9.820 214.470 29.680 ;
      RECT 173.290 45.320 173.550 49.180 ;
      RECT 175.270 45.320 175.530 49.180 ;
      RECT 177.250 45.320 177.510 49.180 ;
      RECT 180.490 45.320 180.750 49.180 ;
      RECT 162.820 14.425 173.580 14.635 ;
      RECT 182.470 45.320 182.730 49.180 ;
      RECT 184.450 45.320 184.710 49.180 ;
      RECT 187.690 45.320 187.950 49.180 ;
      RECT 189.670 45.320 189.930 49.180 ;
      RECT 191.650 45.320 191.910 49.180 ;
      RECT 162.690 14.820 162.950 24.680 ;
      RECT 173.420 44.925 177.380 45.135 ;
      RECT 180.620 44.925 184.580 45.135 ;
      RECT 187.820 44.925 191.780 45.135 ;
      RECT 195.020 44.925 198.980 45.135 ;
      RECT 168.070 14.820 168.330 24.680 ;
      RECT 173.450 14.820 173.710 24.680 ;
      RECT 162.820 24.865 173.580 25.075 ;
      RECT 167.200 11.280 169.200 13.780 ;
      RECT 168.060 13.780 168.340 14.080 ;
      RECT 162.230 14.080 174.170 14.240 ;
      RECT 162.230 14.240 162.390 25.260 ;
      RECT 174.010 14.240 174.170 25.260 ;
      RECT 162.230 25.260 174.170 25.420 ;
      RECT 212.550 9.820 212.810 29.680 ;
      RECT 213.380 9.820 213.640 29.680 ;
      RECT 160.870 45.870 161.130 48.630 ;
      RECT 194.890 45.320 195.150 49.180 ;
      RECT 219.750 20.750 222.410 23.750 ;
      RECT 250.090 36.580 257.910 36.740 ;
      RECT 250.090 36.740 250.250 37.885 ;
      RECT 247.590 37.885 250.250 40.885 ;
      RECT 222.090 36.580 229.910 36.740 ;
      RECT 229.750 36.740 229.910 37.885 ;
      RECT 229.750 37.885 232.410 40.885 ;
      RECT 219.750 9.240 219.910 20.750 ;
      RECT 219.750 23.750 219.910 30.260 ;
      RECT 260.680 29.865 267.320 30.075 ;
      RECT 218.360 9.820 218.620 29.680 ;
      RECT 219.190 9.820 219.450 29.680 ;
      RECT 250.680 36.925 257.320 37.135 ;
      RECT 235.150 9.820 235.410 29.680 ;
      RECT 235.280 9.425 244.720 9.635 ;
      RECT 260.680 9.425 267.320 9.635 ;
      RECT 216.700 9.820 216.960 29.680 ;
      RECT 241.050 9.820 241.310 29.680 ;
      RECT 242.230 9.820 242.490 29.680 ;
      RECT 243.410 9.820 243.670 29.680 ;
      RECT 244.590 9.820 244.850 29.680 ;
      RECT 260.550 9.820 260.810 29.680 ;
      RECT 261.380 9.820 261.640 29.680 ;
      RECT 262.210 9.820 262.470 29.680 ;
      RECT 263.040 9.820 263.300 29.680 ;
      RECT 217.530 9.820 217.790 29.680 ;
      RECT 236.330 9.820 236.590 29.680 ;
      RECT 237.510 9.820 237.770 29.680 ;
      RECT 238.690 9.820 238.950 29.680 ;
      RECT 263.870 9.820 264.130 29.680 ;
      RECT 264.700 9.820 264.960 29.680 ;
      RECT 265.530 9.820 265.790 29.680 ;
      RECT 266.360 9.820 266.620 29.680 ;
      RECT 267.190 9.820 267.450 29.680 ;
      RECT 239.870 9.820 240.130 29.680 ;
      RECT 235.280 29.865 244.720 30.075 ;
      RECT 234.690 9.080 245.310 9.240 ;
      RECT 234.690 9.240 234.850 21.750 ;
      RECT 245.150 9.240 245.310 21.750 ;
      RECT 232.190 21.750 234.850 24.750 ;
      RECT 245.150 21.750 247.810 24.750 ;
      RECT 234.690 24.750 234.850 30.260 ;
      RECT 245.150 24.750 245.310 30.260 ;
      RECT 234.690 30.260 245.310 30.420 ;
      RECT 260.090 9.080 267.910 9.240 ;
      RECT 260.090 9.240 260.250 20.750 ;
      RECT 257.590 20.750 260.250 23.750 ;
      RECT 260.090 23.750 260.250 30.260 ;
      RECT 267.750 9.240 267.910 30.260 ;
      RECT 260.090 30.260 267.910 30.420 ;
      RECT 222.680 36.925 229.320 37.135 ;
    LAYER Metal2 ;
      RECT 175.150 50.220 190.050 50.720 ;
      RECT 76.880 88.825 83.120 89.115 ;
      RECT 90.880 88.825 97.120 89.115 ;
      RECT 215.750 30.115 216.250 120.000 ;
      RECT 253.750 57.615 254.250 120.000 ;
      RECT 62.880 88.825 69.120 89.115 ;
      RECT 225.750 57.615 226.250 123.000 ;
      RECT 263.750 30.115 264.250 123.000 ;
      RECT 164.350 80.835 164.850 136.000 ;
      RECT 185.950 81.615 186.450 139.450 ;
      RECT 149.950 50.115 150.450 144.075 ;
      RECT 122.150 50.115 122.650 143.910 ;
      RECT 171.550 81.615 172.050 143.910 ;
      RECT 43.000 3.000 45.000 171.555 ;
      RECT 115.000 3.000 117.000 171.555 ;
      RECT 203.000 3.000 205.000 171.555 ;
      RECT 275.000 3.000 277.000 171.555 ;
      RECT 253.400 120.000 254.600 121.000 ;
      RECT 225.400 123.000 226.600 124.000 ;
      RECT 185.850 139.450 186.550 140.150 ;
      RECT 215.400 120.000 216.600 121.000 ;
      RECT 203.000 171.555 208.230 171.925 ;
      RECT 263.400 123.000 264.600 124.000 ;
      RECT 271.770 171.555 277.000 171.925 ;
      RECT 207.770 144.075 208.230 144.445 ;
      RECT 271.770 144.075 272.230 144.445 ;
      RECT 270.750 127.000 273.250 133.000 ;
      RECT 206.750 127.000 209.250 133.000 ;
      RECT 65.750 89.115 66.250 123.000 ;
      RECT 115.000 171.555 120.230 171.925 ;
      RECT 65.400 123.000 66.600 124.000 ;
      RECT 147.770 144.075 154.730 144.445 ;
      RECT 93.400 120.000 94.600 121.000 ;
      RECT 122.050 143.910 122.750 144.610 ;
      RECT 164.000 136.000 165.200 138.000 ;
      RECT 171.450 143.910 172.150 144.610 ;
      RECT 93.750 89.115 94.250 120.000 ;
      RECT 43.000 171.555 48.230 171.925 ;
      RECT 85.180 98.785 85.380 113.715 ;
      RECT 52.780 96.385 52.980 116.115 ;
      RECT 53.560 96.385 53.760 116.115 ;
      RECT 54.340 96.385 54.540 116.115 ;
      RECT 55.120 96.385 55.320 116.115 ;
      RECT 55.900 96.385 56.100 116.115 ;
      RECT 56.680 96.385 56.880 116.115 ;
      RECT 57.460 96.385 57.660 116.115 ;
      RECT 58.240 96.385 58.440 116.115 ;
      RECT 59.020 96.385 59.220 116.115 ;
      RECT 100.780 96.385 100.980 116.115 ;
      RECT 101.560 96.385 101.760 116.115 ;
      RECT 102.340 96.385 102.540 116.115 ;
      RECT 103.120 96.385 103.320 116.115 ;
      RECT 103.900 96.385 104.100 116.115 ;
      RECT 104.680 96.385 104.880 116.115 ;
      RECT 105.460 96.385 105.660 116.115 ;
      RECT 106.240 96.385 106.440 116.115 ;
      RECT 107.020 96.385 107.220 116.115 ;
      RECT 52.880 95.885 59.120 96.175 ;
      RECT 100.880 95.885 107.120 96.175 ;
      RECT 74.720 98.285 85.280 98.575 ;
      RECT 59.710 108.250 62.210 111.250 ;
      RECT 71.630 108.250 74.130 111.250 ;
      RECT 85.870 108.250 88.370 111.250 ;
      RECT 46.750 127.000 49.250 133.000 ;
      RECT 118.750 127.000 121.250 133.000 ;
      RECT 134.750 127.000 137.250 133.000 ;
      RECT 140.750 127.000 143.250 133.000 ;
      RECT 146.750 127.000 149.250 133.000 ;
      RECT 153.250 127.000 155.750 133.000 ;
      RECT 97.790 108.250 100.290 111.250 ;
      RECT 74.620 98.785 74.820 113.715 ;
      RECT 74.720 113.925 85.280 114.215 ;
      RECT 74.750 114.215 75.250 136.000 ;
      RECT 73.500 136.000 76.500 138.000 ;
      RECT 75.500 98.785 75.700 113.715 ;
      RECT 76.380 98.785 76.580 113.715 ;
      RECT 47.770 144.075 48.230 144.445 ;
      RECT 119.770 144.075 120.230 144.445 ;
      RECT 138.650 139.450 139.350 140.150 ;
      RECT 138.750 140.150 139.250 144.075 ;
      RECT 135.770 144.075 142.230 144.445 ;
      RECT 77.260 98.785 77.460 113.715 ;
      RECT 78.140 98.785 78.340 113.715 ;
      RECT 79.020 98.785 79.220 113.715 ;
      RECT 79.900 98.785 80.100 113.715 ;
      RECT 80.780 98.785 80.980 113.715 ;
      RECT 81.660 98.785 81.860 113.715 ;
      RECT 82.540 98.785 82.740 113.715 ;
      RECT 135.770 171.555 136.230 171.925 ;
      RECT 141.770 171.555 148.230 171.925 ;
      RECT 154.270 171.555 154.730 171.925 ;
      RECT 83.420 98.785 83.620 113.715 ;
      RECT 84.300 98.785 84.500 113.715 ;
      RECT 52.880 116.325 59.120 116.615 ;
      RECT 55.750 116.615 56.250 120.000 ;
      RECT 55.400 120.000 56.660 121.000 ;
      RECT 55.660 121.000 56.660 178.000 ;
      RECT 100.880 116.325 107.120 116.615 ;
      RECT 103.750 116.615 104.250 120.000 ;
      RECT 103.660 120.000 104.660 123.000 ;
      RECT 103.400 123.000 104.660 124.000 ;
      RECT 103.660 124.000 104.660 178.000 ;
      RECT 124.120 44.385 125.880 44.675 ;
      RECT 145.720 44.385 147.480 44.675 ;
      RECT 152.800 42.330 154.800 44.830 ;
      RECT 160.000 42.330 162.000 44.830 ;
      RECT 157.150 33.850 157.650 48.775 ;
      RECT 94.520 42.385 94.720 52.115 ;
      RECT 99.900 42.385 100.100 52.115 ;
      RECT 105.280 42.385 105.480 52.115 ;
      RECT 167.950 25.115 168.450 61.000 ;
      RECT 173.420 49.325 177.380 49.615 ;
      RECT 175.150 49.615 175.650 50.220 ;
      RECT 171.550 81.325 176.280 81.615 ;
      RECT 175.300 45.385 175.500 49.325 ;
      RECT 160.120 80.540 164.850 80.545 ;
      RECT 160.900 45.935 161.100 48.775 ;
      RECT 152.620 48.775 162.180 49.065 ;
      RECT 145.720 49.825 150.450 50.115 ;
      RECT 160.120 80.545 169.580 80.830 ;
      RECT 164.350 80.830 169.580 80.835 ;
      RECT 122.150 49.825 125.880 50.115 ;
      RECT 167.600 61.000 168.800 61.800 ;
      RECT 176.180 76.385 176.380 81.115 ;
      RECT 160.000 81.435 162.000 83.935 ;
      RECT 167.200 81.440 169.200 83.940 ;
      RECT 124.000 81.720 126.000 84.220 ;
      RECT 131.200 81.720 133.200 84.220 ;
      RECT 138.400 81.720 140.400 84.220 ;
      RECT 145.600 81.720 147.600 84.220 ;
      RECT 174.400 82.220 176.400 84.720 ;
      RECT 137.920 76.885 138.120 80.615 ;
      RECT 139.300 76.885 139.500 80.615 ;
      RECT 140.680 76.885 140.880 80.615 ;
      RECT 145.120 76.885 145.320 80.615 ;
      RECT 130.220 44.885 134.180 45.175 ;
      RECT 137.420 44.885 141.380 45.175 ;
      RECT 173.420 44.885 177.380 45.175 ;
      RECT 152.620 45.435 154.980 45.725 ;
      RECT 159.820 45.435 162.180 45.725 ;
      RECT 152.520 45.935 152.720 48.565 ;
      RECT 153.700 45.935 153.900 48.565 ;
      RECT 154.880 45.935 155.080 48.565 ;
      RECT 159.720 45.935 159.920 48.565 ;
      RECT 162.080 45.935 162.280 48.565 ;
      RECT 147.880 76.885 148.080 80.615 ;
      RECT 130.120 45.385 130.320 49.115 ;
      RECT 134.080 45.385 134.280 49.115 ;
      RECT 137.320 45.385 137.520 49.115 ;
      RECT 139.300 45.385 139.500 49.115 ;
      RECT 141.280 45.385 141.480 49.115 ;
      RECT 173.320 45.385 173.520 49.115 ;
      RECT 177.280 45.385 177.480 49.115 ;
      RECT 124.020 44.885 124.220 49.615 ;
      RECT 124.900 44.885 125.100 49.615 ;
      RECT 125.780 44.885 125.980 49.615 ;
      RECT 132.100 45.385 132.300 49.325 ;
      RECT 130.220 49.325 141.380 49.615 ;
      RECT 145.620 44.885 145.820 49.615 ;
      RECT 146.500 44.885 146.700 49.615 ;
      RECT 147.380 44.885 147.580 49.615 ;
      RECT 124.900 76.885 125.100 80.825 ;
      RECT 123.620 80.825 133.580 81.115 ;
      RECT 146.500 76.885 146.700 80.825 ;
      RECT 138.020 80.825 147.980 81.115 ;
      RECT 174.420 76.385 174.620 81.115 ;
      RECT 175.300 76.385 175.500 81.115 ;
      RECT 174.520 75.885 176.280 76.175 ;
      RECT 123.620 76.385 126.380 76.675 ;
      RECT 130.820 76.385 133.580 76.675 ;
      RECT 138.020 76.385 140.780 76.675 ;
      RECT 145.220 76.385 147.980 76.675 ;
      RECT 166.820 76.665 169.580 76.955 ;
      RECT 160.120 76.670 161.880 76.960 ;
      RECT 160.020 77.170 160.220 80.330 ;
      RECT 160.900 77.170 161.100 80.330 ;
      RECT 161.780 77.170 161.980 80.330 ;
      RECT 166.720 77.165 166.920 80.335 ;
      RECT 168.100 77.165 168.300 80.335 ;
      RECT 169.480 77.165 169.680 80.335 ;
      RECT 123.520 76.885 123.720 80.615 ;
      RECT 126.280 76.885 126.480 80.615 ;
      RECT 130.720 76.885 130.920 80.615 ;
      RECT 132.100 76.885 132.300 80.615 ;
      RECT 133.480 76.885 133.680 80.615 ;
      RECT 95.460 68.885 95.660 88.615 ;
      RECT 96.240 68.885 96.440 88.615 ;
      RECT 97.020 68.885 97.220 88.615 ;
      RECT 62.780 68.885 62.980 88.615 ;
      RECT 63.560 68.885 63.760 88.615 ;
      RECT 64.340 68.885 64.540 88.615 ;
      RECT 65.120 68.885 65.320 88.615 ;
      RECT 65.900 68.885 66.100 88.615 ;
      RECT 94.620 52.325 105.380 52.615 ;
      RECT 99.750 52.615 100.250 61.000 ;
      RECT 99.400 61.000 100.600 61.800 ;
      RECT 66.680 68.885 66.880 88.615 ;
      RECT 62.880 68.385 69.120 68.675 ;
      RECT 81.900 61.000 83.100 61.800 ;
      RECT 82.250 61.800 82.750 68.385 ;
      RECT 76.880 68.385 83.120 68.675 ;
      RECT 90.880 68.385 97.120 68.675 ;
      RECT 69.710 69.385 72.210 72.385 ;
      RECT 73.790 69.385 76.290 72.385 ;
      RECT 83.710 69.385 86.210 72.385 ;
      RECT 87.790 69.385 90.290 72.385 ;
      RECT 67.460 68.885 67.660 88.615 ;
      RECT 68.240 68.885 68.440 88.615 ;
      RECT 69.020 68.885 69.220 88.615 ;
      RECT 76.780 68.885 76.980 88.615 ;
      RECT 77.560 68.885 77.760 88.615 ;
      RECT 78.340 68.885 78.540 88.615 ;
      RECT 79.120 68.885 79.320 88.615 ;
      RECT 79.900 68.885 80.100 88.615 ;
      RECT 80.680 68.885 80.880 88.615 ;
      RECT 81.460 68.885 81.660 88.615 ;
      RECT 82.240 68.885 82.440 88.615 ;
      RECT 83.020 68.885 83.220 88.615 ;
      RECT 90.780 68.885 90.980 88.615 ;
      RECT 91.560 68.885 91.760 88.615 ;
      RECT 92.340 68.885 92.540 88.615 ;
      RECT 93.120 68.885 93.320 88.615 ;
      RECT 93.900 68.885 94.100 88.615 ;
      RECT 94.680 68.885 94.880 88.615 ;
      RECT 94.620 41.885 105.380 42.175 ;
      RECT 99.000 38.780 101.000 41.280 ;
      RECT 74.680 0.000 75.000 3.000 ;
      RECT 156.900 33.150 157.900 33.850 ;
      RECT 162.820 24.825 173.580 25.115 ;
      RECT 167.200 11.280 169.200 13.780 ;
      RECT 124.000 41.280 126.000 43.780 ;
      RECT 145.600 41.280 147.600 43.780 ;
      RECT 131.200 41.780 133.200 44.280 ;
      RECT 138.400 41.780 140.400 44.280 ;
      RECT 174.400 41.780 176.400 44.280 ;
      RECT 162.820 14.385 173.580 14.675 ;
      RECT 162.720 14.885 162.920 24.615 ;
      RECT 168.100 14.885 168.300 24.615 ;
      RECT 173.480 14.885 173.680 24.615 ;
      RECT 165.000 0.000 165.320 3.000 ;
      RECT 222.580 37.385 222.780 57.115 ;
      RECT 223.410 37.385 223.610 57.115 ;
      RECT 224.240 37.385 224.440 57.115 ;
      RECT 225.070 37.385 225.270 57.115 ;
      RECT 225.900 37.385 226.100 57.115 ;
      RECT 226.730 37.385 226.930 57.115 ;
      RECT 227.560 37.385 227.760 57.115 ;
      RECT 228.390 37.385 228.590 57.115 ;
      RECT 229.220 37.385 229.420 57.115 ;
      RECT 250.580 37.385 250.780 57.115 ;
      RECT 251.410 37.385 251.610 57.115 ;
      RECT 252.240 37.385 252.440 57.115 ;
      RECT 253.070 37.385 253.270 57.115 ;
      RECT 253.900 37.385 254.100 57.115 ;
      RECT 254.730 37.385 254.930 57.115 ;
      RECT 255.560 37.385 255.760 57.115 ;
      RECT 256.390 37.385 256.590 57.115 ;
      RECT 257.220 37.385 257.420 57.115 ;
      RECT 245.310 21.750 247.810 24.750 ;
      RECT 180.620 41.330 181.120 44.885 ;
      RECT 195.020 41.330 195.520 44.885 ;
      RECT 250.680 57.325 257.320 57.615 ;
      RECT 181.720 81.325 186.450 81.615 ;
      RECT 180.620 49.325 184.580 49.615 ;
      RECT 195.020 49.325 198.980 49.615 ;
      RECT 243.400 61.000 244.600 61.800 ;
      RECT 243.750 61.800 244.250 73.385 ;
      RECT 238.340 73.385 244.250 73.675 ;
      RECT 230.750 56.000 233.250 73.280 ;
      RECT 230.750 73.280 237.750 75.780 ;
      RECT 181.720 75.885 183.480 76.175 ;
      RECT 222.680 57.325 229.320 57.615 ;
      RECT 188.420 76.385 191.180 76.675 ;
      RECT 195.620 76.385 198.380 76.675 ;
      RECT 187.820 44.885 191.780 45.175 ;
      RECT 188.320 76.885 188.520 80.615 ;
      RECT 191.080 76.885 191.280 80.615 ;
      RECT 195.520 76.885 195.720 80.615 ;
      RECT 196.900 76.885 197.100 80.615 ;
      RECT 198.280 76.885 198.480 80.615 ;
      RECT 180.520 45.385 180.720 49.115 ;
      RECT 189.550 49.615 190.050 50.220 ;
      RECT 187.820 49.325 191.780 49.615 ;
      RECT 180.620 44.885 184.580 45.175 ;
      RECT 195.020 44.885 198.980 45.175 ;
      RECT 182.500 45.175 182.700 49.115 ;
      RECT 184.480 45.385 184.680 49.115 ;
      RECT 187.720 45.385 187.920 49.115 ;
      RECT 181.620 76.385 181.820 81.115 ;
      RECT 182.500 76.385 182.700 81.115 ;
      RECT 183.380 76.385 183.580 81.115 ;
      RECT 189.700 76.885 189.900 80.825 ;
      RECT 188.420 80.825 198.380 81.115 ;
      RECT 238.240 73.885 238.440 83.615 ;
      RECT 239.070 73.885 239.270 83.615 ;
      RECT 239.900 73.885 240.100 83.615 ;
      RECT 240.730 73.885 240.930 83.615 ;
      RECT 241.560 73.885 241.760 83.615 ;
      RECT 189.700 45.385 189.900 49.115 ;
      RECT 191.680 45.385 191.880 49.115 ;
      RECT 238.340 83.825 241.660 84.115 ;
      RECT 194.920 45.385 195.120 49.115 ;
      RECT 196.900 45.385 197.100 49.115 ;
      RECT 198.880 45.385 199.080 49.115 ;
      RECT 188.800 81.720 190.800 84.220 ;
      RECT 196.000 81.720 198.000 84.220 ;
      RECT 181.600 82.220 183.600 84.720 ;
      RECT 188.800 41.780 190.800 44.280 ;
      RECT 243.750 30.115 244.250 33.150 ;
      RECT 243.500 33.150 244.500 33.850 ;
      RECT 212.680 29.825 219.320 30.115 ;
      RECT 235.280 29.825 244.720 30.115 ;
      RECT 180.620 40.830 195.520 41.330 ;
      RECT 222.680 36.885 229.320 37.175 ;
      RECT 196.000 41.780 198.000 44.280 ;
      RECT 229.910 37.885 232.410 40.885 ;
      RECT 212.680 9.385 219.320 9.675 ;
      RECT 212.580 9.885 212.780 29.615 ;
      RECT 213.410 9.885 213.610 29.615 ;
      RECT 214.240 9.885 214.440 29.615 ;
      RECT 219.910 20.750 222.410 23.750 ;
      RECT 235.280 9.385 244.720 9.675 ;
      RECT 215.070 9.885 215.270 29.615 ;
      RECT 215.900 9.885 216.100 29.615 ;
      RECT 216.730 9.885 216.930 29.615 ;
      RECT 232.190 21.750 234.690 24.750 ;
      RECT 217.560 9.885 217.760 29.615 ;
      RECT 218.390 9.885 218.590 29.615 ;
      RECT 219.220 9.885 219.420 29.615 ;
      RECT 235.180 9.885 235.380 29.615 ;
      RECT 236.360 9.885 236.560 29.615 ;
      RECT 237.540 9.885 237.740 29.615 ;
      RECT 238.720 9.885 238.920 29.615 ;
      RECT 239.900 9.885 240.100 29.615 ;
      RECT 241.080 9.885 241.280 29.615 ;
      RECT 242.260 9.885 242.460 29.615 ;
      RECT 243.440 9.885 243.640 29.615 ;
      RECT 244.620 9.885 244.820 29.615 ;
      RECT 181.600 41.780 183.600 44.280 ;
      RECT 260.580 9.885 260.780 29.615 ;
      RECT 261.410 9.885 261.610 29.615 ;
      RECT 257.590 20.750 260.090 23.750 ;
      RECT 247.590 37.885 250.090 40.885 ;
      RECT 260.680 9.385 267.320 9.675 ;
      RECT 314.680 0.000 315.000 3.000 ;
      RECT 263.070 9.885 263.270 29.615 ;
      RECT 250.680 36.885 257.320 37.175 ;
      RECT 262.240 9.885 262.440 29.615 ;
      RECT 263.900 9.885 264.100 29.615 ;
      RECT 260.680 29.825 267.320 30.115 ;
      RECT 264.730 9.885 264.930 29.615 ;
      RECT 265.560 9.885 265.760 29.615 ;
      RECT 266.390 9.885 266.590 29.615 ;
      RECT 267.220 9.885 267.420 29.615 ;
    LAYER Metal3 ;
      RECT 159.970 79.250 160.270 80.330 ;
      RECT 138.650 139.450 186.550 140.150 ;
      RECT 253.400 120.000 254.600 121.000 ;
      RECT 225.400 123.000 226.600 124.000 ;
      RECT 263.400 123.000 264.600 124.000 ;
      RECT 206.750 127.000 209.250 133.000 ;
      RECT 270.750 127.000 273.250 133.000 ;
      RECT 164.000 136.000 165.200 138.000 ;
      RECT 215.400 120.000 216.600 121.000 ;
      RECT 171.450 143.910 272.350 144.610 ;
      RECT 93.400 120.000 94.600 121.000 ;
      RECT 52.780 98.785 107.220 105.750 ;
      RECT 59.710 108.250 62.210 111.250 ;
      RECT 65.400 123.000 66.600 124.000 ;
      RECT 103.400 123.000 104.600 124.000 ;
      RECT 71.630 108.250 74.130 111.250 ;
      RECT 85.870 108.250 88.370 111.250 ;
      RECT 46.750 127.000 49.250 133.000 ;
      RECT 118.750 127.000 121.250 133.000 ;
      RECT 134.750 127.000 137.250 133.000 ;
      RECT 140.750 127.000 143.250 133.000 ;
      RECT 146.750 127.000 149.250 133.000 ;
      RECT 153.250 127.000 155.750 133.000 ;
      RECT 97.790 108.250 100.290 111.250 ;
      RECT 43.000 106.750 59.220 113.715 ;
      RECT 73.500 136.000 76.500 138.000 ;
      RECT 74.620 106.750 85.380 113.715 ;
      RECT 100.780 106.750 117.000 113.715 ;
      RECT 47.650 143.910 122.750 144.610 ;
      RECT 55.400 120.000 56.600 121.000 ;
      RECT 127.000 116.500 128.000 171.555 ;
      RECT 127.000 171.555 154.730 171.925 ;
      RECT 123.470 79.250 123.770 80.615 ;
      RECT 126.230 79.250 126.530 80.615 ;
      RECT 130.670 79.250 130.970 80.615 ;
      RECT 133.430 79.250 133.730 80.615 ;
      RECT 137.870 79.250 138.170 80.615 ;
      RECT 140.630 79.250 140.930 80.615 ;
      RECT 145.070 79.250 145.370 80.615 ;
      RECT 147.830 79.250 148.130 80.615 ;
      RECT 124.000 81.720 126.000 84.220 ;
      RECT 131.200 81.720 133.200 84.220 ;
      RECT 138.400 81.720 140.400 84.220 ;
      RECT 145.600 81.720 147.600 84.220 ;
      RECT 62.780 79.250 97.220 88.615 ;
      RECT 99.000 38.780 101.000 41.280 ;
      RECT 124.000 41.280 126.000 43.780 ;
      RECT 145.600 41.280 147.600 43.780 ;
      RECT 131.200 41.780 133.200 44.280 ;
      RECT 138.400 41.780 140.400 44.280 ;
      RECT 152.800 42.330 154.800 44.830 ;
      RECT 124.020 45.935 155.080 46.750 ;
      RECT 153.650 47.750 153.950 48.565 ;
      RECT 159.670 47.750 159.970 48.565 ;
      RECT 130.070 47.750 130.370 49.115 ;
      RECT 134.030 47.750 134.330 49.115 ;
      RECT 137.270 47.750 137.570 49.115 ;
      RECT 141.230 47.750 141.530 49.115 ;
      RECT 94.520 42.385 94.720 52.115 ;
      RECT 99.900 42.385 100.100 52.115 ;
      RECT 105.280 42.385 105.480 52.115 ;
      RECT 81.900 61.000 83.100 61.800 ;
      RECT 99.400 61.000 100.600 61.800 ;
      RECT 69.710 69.385 72.210 72.385 ;
      RECT 73.790 69.385 76.290 72.385 ;
      RECT 83.710 69.385 86.210 72.385 ;
      RECT 87.790 69.385 90.290 72.385 ;
      RECT 43.000 68.885 69.220 78.250 ;
      RECT 78.000 63.500 82.000 68.885 ;
      RECT 76.780 68.885 83.220 78.250 ;
      RECT 90.780 68.885 117.000 78.250 ;
      RECT 124.850 47.750 125.150 78.250 ;
      RECT 132.050 47.750 132.350 78.250 ;
      RECT 139.250 47.750 139.550 61.000 ;
      RECT 139.050 61.000 139.750 61.800 ;
      RECT 139.250 61.800 139.550 78.250 ;
      RECT 146.450 47.750 146.750 78.250 ;
      RECT 156.900 33.150 157.900 33.850 ;
      RECT 203.000 20.250 219.420 29.615 ;
      RECT 162.030 47.750 162.330 48.565 ;
      RECT 235.180 20.250 244.820 29.615 ;
      RECT 260.580 20.250 277.000 29.615 ;
      RECT 167.200 11.280 169.200 13.780 ;
      RECT 243.500 33.150 244.500 33.850 ;
      RECT 173.270 47.750 173.570 49.115 ;
      RECT 177.230 47.750 177.530 49.115 ;
      RECT 188.270 79.250 188.570 80.615 ;
      RECT 191.030 79.250 191.330 80.615 ;
      RECT 195.470 79.250 195.770 80.615 ;
      RECT 198.230 79.250 198.530 80.615 ;
      RECT 238.240 79.250 241.760 83.615 ;
      RECT 160.000 81.435 162.000 83.935 ;
      RECT 167.200 81.440 169.200 83.940 ;
      RECT 180.470 47.750 180.770 49.115 ;
      RECT 184.430 47.750 184.730 49.115 ;
      RECT 187.670 47.750 187.970 49.115 ;
      RECT 191.630 47.750 191.930 49.115 ;
      RECT 188.800 81.720 190.800 84.220 ;
      RECT 196.000 81.720 198.000 84.220 ;
      RECT 174.400 82.220 176.400 84.720 ;
      RECT 181.600 82.220 183.600 84.720 ;
      RECT 194.870 47.750 195.170 49.115 ;
      RECT 198.830 47.750 199.130 49.115 ;
      RECT 229.910 37.885 232.410 40.885 ;
      RECT 247.590 37.885 250.090 40.885 ;
      RECT 212.580 9.885 267.420 19.250 ;
      RECT 230.750 56.000 233.250 59.500 ;
      RECT 219.910 20.750 222.410 23.750 ;
      RECT 257.590 20.750 260.090 23.750 ;
      RECT 167.600 61.000 168.800 61.800 ;
      RECT 243.400 61.000 244.600 61.800 ;
      RECT 162.720 14.885 162.920 24.615 ;
      RECT 168.100 14.885 168.300 24.615 ;
      RECT 174.400 41.780 176.400 44.280 ;
      RECT 181.600 41.780 183.600 44.280 ;
      RECT 188.800 41.780 190.800 44.280 ;
      RECT 196.000 41.780 198.000 44.280 ;
      RECT 173.480 14.885 173.680 24.615 ;
      RECT 160.000 42.330 162.000 44.830 ;
      RECT 232.190 21.750 234.690 24.750 ;
      RECT 203.000 37.385 229.420 46.750 ;
      RECT 250.580 37.385 277.000 46.750 ;
      RECT 160.850 47.750 161.150 78.250 ;
      RECT 168.050 77.165 168.350 78.250 ;
      RECT 175.250 47.750 175.550 78.250 ;
      RECT 182.450 47.750 182.750 78.250 ;
      RECT 189.650 47.750 189.950 78.250 ;
      RECT 196.850 47.750 197.150 61.000 ;
      RECT 196.650 61.000 197.350 61.800 ;
      RECT 196.850 61.800 197.150 78.250 ;
      RECT 222.580 47.750 257.420 53.250 ;
      RECT 238.500 53.250 241.500 73.885 ;
      RECT 238.240 73.885 241.760 78.250 ;
      RECT 245.310 21.750 247.810 24.750 ;
      RECT 161.730 79.250 162.030 80.330 ;
      RECT 166.720 79.250 183.580 80.335 ;
    LAYER Metal4 ;
      RECT 156.900 33.150 244.500 33.850 ;
      RECT 81.900 61.000 139.750 61.800 ;
      RECT 167.600 61.000 244.600 61.800 ;
      RECT 78.000 63.500 241.500 65.300 ;
      RECT 55.400 120.000 254.600 121.000 ;
      RECT 65.400 123.000 264.600 124.000 ;
      RECT 73.500 136.000 165.200 138.000 ;
    LAYER Metal5 ;
      RECT 73.500 136.000 76.500 138.000 ;
    LAYER TopMetal1 ;
      RECT 73.500 136.000 76.500 138.000 ;
  END
END lvds_c

END LIBRARY
