VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvds_tx
  CLASS PAD OUTPUT ;
  ORIGIN 0 0 ;
  FOREIGN lvds_tx 0 0 ;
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
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.200 178.000 47.880 180.000 ;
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
  END OUTP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.660 178.000 60.340 180.000 ;
    END
  END DN
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 111.960 178.000 113.640 180.000 ;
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
  END OUTN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 99.500 178.000 100.180 180.000 ;
    END
  END DP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 56.000 62.000 104.000 64.000 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 42.000 136.000 118.000 138.000 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 75.280 39.425 84.720 39.635 ;
      RECT 79.870 39.820 80.130 54.680 ;
      RECT 75.280 54.865 84.720 55.075 ;
      RECT 74.690 39.080 85.310 39.240 ;
      RECT 74.690 55.260 85.310 55.420 ;
      RECT 74.720 68.425 85.280 68.635 ;
      RECT 56.750 68.820 57.010 88.680 ;
      RECT 57.530 68.820 57.790 88.680 ;
      RECT 58.310 68.820 58.570 88.680 ;
      RECT 59.090 68.820 59.350 88.680 ;
      RECT 59.870 68.820 60.130 88.680 ;
      RECT 60.650 68.820 60.910 88.680 ;
      RECT 61.430 68.820 61.690 88.680 ;
      RECT 62.210 68.820 62.470 88.680 ;
      RECT 62.990 68.820 63.250 88.680 ;
      RECT 74.590 68.820 74.850 88.680 ;
      RECT 75.470 68.820 75.730 88.680 ;
      RECT 76.350 68.820 76.610 88.680 ;
      RECT 77.230 68.820 77.490 88.680 ;
      RECT 78.110 68.820 78.370 88.680 ;
      RECT 78.990 68.820 79.250 88.680 ;
      RECT 79.870 68.820 80.130 88.680 ;
      RECT 80.750 68.820 81.010 88.680 ;
      RECT 81.630 68.820 81.890 88.680 ;
      RECT 82.510 68.820 82.770 88.680 ;
      RECT 83.390 68.820 83.650 88.680 ;
      RECT 84.270 68.820 84.530 88.680 ;
      RECT 85.150 68.820 85.410 88.680 ;
      RECT 96.750 68.820 97.010 88.680 ;
      RECT 97.530 68.820 97.790 88.680 ;
      RECT 98.310 68.820 98.570 88.680 ;
      RECT 99.090 68.820 99.350 88.680 ;
      RECT 99.870 68.820 100.130 88.680 ;
      RECT 100.650 68.820 100.910 88.680 ;
      RECT 101.430 68.820 101.690 88.680 ;
      RECT 102.210 68.820 102.470 88.680 ;
      RECT 102.990 68.820 103.250 88.680 ;
      RECT 74.720 88.865 85.280 89.075 ;
      RECT 56.290 68.240 56.450 89.260 ;
      RECT 63.550 83.750 63.710 89.260 ;
      RECT 74.130 68.080 85.870 68.240 ;
      RECT 74.130 83.750 74.290 89.260 ;
      RECT 85.710 83.750 85.870 89.260 ;
      RECT 74.130 89.260 85.870 89.420 ;
      RECT 96.290 83.750 96.450 89.260 ;
      RECT 103.550 68.240 103.710 89.260 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 158.380 65.000 160.000 140.170 ;
      RECT 96.880 88.865 103.120 89.075 ;
      RECT 96.290 89.260 103.710 89.420 ;
      RECT 158.380 148.420 160.000 148.580 ;
      RECT 158.380 156.920 160.000 157.080 ;
      RECT 158.380 166.920 160.000 167.080 ;
      RECT 56.290 89.260 63.710 89.420 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 56.880 88.865 63.120 89.075 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 26.150 38.250 36.780 39.660 ;
      RECT 7.000 4.500 21.320 5.850 ;
      RECT 7.000 5.850 8.320 40.200 ;
      RECT 19.970 5.850 21.320 40.200 ;
      RECT 7.000 40.200 21.320 41.550 ;
      RECT 24.320 4.500 38.640 5.850 ;
      RECT 24.320 5.850 25.670 40.200 ;
      RECT 37.320 5.850 38.640 40.200 ;
      RECT 24.320 40.200 38.640 41.550 ;
      RECT 58.340 41.925 61.660 42.135 ;
      RECT 58.210 42.320 58.470 52.180 ;
      RECT 59.040 42.320 59.300 52.180 ;
      RECT 59.870 42.320 60.130 52.180 ;
      RECT 60.700 42.320 60.960 52.180 ;
      RECT 61.530 42.320 61.790 52.180 ;
      RECT 58.340 52.365 61.660 52.575 ;
      RECT 57.750 41.580 62.250 41.740 ;
      RECT 62.090 41.740 62.250 48.250 ;
      RECT 62.090 48.250 64.750 51.250 ;
      RECT 57.750 41.740 57.910 52.760 ;
      RECT 62.090 51.250 62.250 52.760 ;
      RECT 57.750 52.760 62.250 52.920 ;
      RECT 75.150 39.820 75.410 54.680 ;
      RECT 76.330 39.820 76.590 54.680 ;
      RECT 77.510 39.820 77.770 54.680 ;
      RECT 78.690 39.820 78.950 54.680 ;
      RECT 56.290 68.080 63.710 68.240 ;
      RECT 63.550 68.240 63.710 80.750 ;
      RECT 63.550 80.750 66.210 83.750 ;
      RECT 15.680 8.850 17.210 37.200 ;
      RECT 28.280 8.850 30.080 37.200 ;
      RECT 32.810 8.850 34.610 37.200 ;
      RECT 74.690 39.240 74.850 49.250 ;
      RECT 74.130 68.240 74.290 80.750 ;
      RECT 71.630 80.750 74.290 83.750 ;
      RECT 72.190 49.250 74.850 52.250 ;
      RECT 74.690 52.250 74.850 55.260 ;
      RECT 11.150 8.850 12.680 37.200 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 56.880 68.425 63.120 68.635 ;
      RECT 8.860 6.390 19.490 7.800 ;
      RECT 8.860 7.800 10.420 38.250 ;
      RECT 13.400 7.800 14.960 38.250 ;
      RECT 17.960 7.800 19.490 38.250 ;
      RECT 8.860 38.250 19.490 39.660 ;
      RECT 26.150 6.390 36.780 7.800 ;
      RECT 26.150 7.800 27.680 38.250 ;
      RECT 30.680 7.800 32.240 38.250 ;
      RECT 35.220 7.800 36.780 38.250 ;
      RECT 123.220 7.800 124.780 38.250 ;
      RECT 127.760 7.800 129.320 38.250 ;
      RECT 97.750 41.580 102.250 41.740 ;
      RECT 97.750 41.740 97.910 48.250 ;
      RECT 95.250 48.250 97.910 51.250 ;
      RECT 97.750 51.250 97.910 52.760 ;
      RECT 102.090 41.740 102.250 52.760 ;
      RECT 97.750 52.760 102.250 52.920 ;
      RECT 132.320 7.800 133.850 38.250 ;
      RECT 121.360 4.500 135.680 5.850 ;
      RECT 121.360 5.850 122.680 40.200 ;
      RECT 134.330 5.850 135.680 40.200 ;
      RECT 121.360 40.200 135.680 41.550 ;
      RECT 81.050 39.820 81.310 54.680 ;
      RECT 82.230 39.820 82.490 54.680 ;
      RECT 83.410 39.820 83.670 54.680 ;
      RECT 84.590 39.820 84.850 54.680 ;
      RECT 138.680 4.500 153.000 5.850 ;
      RECT 138.680 5.850 140.030 40.200 ;
      RECT 151.680 5.850 153.000 40.200 ;
      RECT 85.150 39.240 85.310 49.250 ;
      RECT 138.680 40.200 153.000 41.550 ;
      RECT 85.150 49.250 87.810 52.250 ;
      RECT 123.220 38.250 133.850 39.660 ;
      RECT 85.150 52.250 85.310 55.260 ;
      RECT 98.340 41.925 101.660 42.135 ;
      RECT 140.510 6.390 151.140 7.800 ;
      RECT 158.380 6.000 160.000 61.000 ;
      RECT 140.510 7.800 142.040 38.250 ;
      RECT 85.710 68.240 85.870 80.750 ;
      RECT 145.040 7.800 146.600 38.250 ;
      RECT 85.710 80.750 88.370 83.750 ;
      RECT 96.880 68.425 103.120 68.635 ;
      RECT 149.580 7.800 151.140 38.250 ;
      RECT 140.510 38.250 151.140 39.660 ;
      RECT 96.290 68.080 103.710 68.240 ;
      RECT 96.290 68.240 96.450 80.750 ;
      RECT 93.790 80.750 96.450 83.750 ;
      RECT 98.210 42.320 98.470 52.180 ;
      RECT 99.040 42.320 99.300 52.180 ;
      RECT 99.870 42.320 100.130 52.180 ;
      RECT 100.700 42.320 100.960 52.180 ;
      RECT 101.530 42.320 101.790 52.180 ;
      RECT 147.320 8.850 148.850 37.200 ;
      RECT 98.340 52.365 101.660 52.575 ;
      RECT 125.390 8.850 127.190 37.200 ;
      RECT 129.920 8.850 131.720 37.200 ;
      RECT 142.790 8.850 144.320 37.200 ;
      RECT 123.220 6.390 133.850 7.800 ;
    LAYER Metal2 ;
      RECT 75.280 39.385 84.720 39.675 ;
      RECT 79.900 39.885 80.100 54.615 ;
      RECT 75.280 54.825 84.720 55.115 ;
      RECT 79.500 55.115 80.500 62.000 ;
      RECT 78.500 62.000 81.500 64.000 ;
      RECT 74.720 68.385 85.280 68.675 ;
      RECT 79.900 68.885 80.100 88.615 ;
      RECT 74.720 88.825 85.280 89.115 ;
      RECT 79.500 89.115 80.500 136.000 ;
      RECT 78.500 136.000 81.500 138.000 ;
      RECT 46.200 3.000 48.200 178.000 ;
      RECT 59.500 89.115 60.500 178.000 ;
      RECT 99.500 89.115 100.500 178.000 ;
      RECT 111.800 3.000 113.800 178.000 ;
      RECT 100.180 178.000 100.740 180.000 ;
      RECT 99.260 178.000 99.500 180.000 ;
      RECT 111.560 178.000 111.960 180.000 ;
      RECT 113.640 178.000 114.040 180.000 ;
      RECT 59.260 178.000 59.660 180.000 ;
      RECT 60.340 178.000 60.740 180.000 ;
      RECT 47.880 178.000 48.440 180.000 ;
      RECT 45.960 178.000 46.200 180.000 ;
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
      RECT 74.680 0.000 75.000 3.000 ;
      RECT 25.320 40.200 34.680 41.550 ;
      RECT 58.340 41.885 61.660 42.175 ;
      RECT 62.250 48.250 64.750 51.250 ;
      RECT 58.240 42.385 58.440 52.115 ;
      RECT 59.070 42.385 59.270 52.115 ;
      RECT 59.900 42.385 60.100 52.115 ;
      RECT 60.730 42.385 60.930 52.115 ;
      RECT 61.560 42.385 61.760 52.115 ;
      RECT 72.190 49.250 74.690 52.250 ;
      RECT 75.180 39.885 75.380 54.615 ;
      RECT 76.360 39.885 76.560 54.615 ;
      RECT 77.540 39.885 77.740 54.615 ;
      RECT 78.720 39.885 78.920 54.615 ;
      RECT 21.620 3.000 24.020 12.160 ;
      RECT 11.305 12.160 24.020 12.235 ;
      RECT 28.575 12.175 29.825 12.235 ;
      RECT 33.105 12.175 34.355 12.235 ;
      RECT 58.340 52.325 61.660 52.615 ;
      RECT 59.500 52.615 60.500 68.385 ;
      RECT 56.880 68.385 63.120 68.675 ;
      RECT 11.305 12.235 34.355 15.720 ;
      RECT 11.000 40.200 17.000 70.500 ;
      RECT 26.275 8.215 39.825 10.815 ;
      RECT 36.180 10.815 39.825 17.215 ;
      RECT 26.275 17.215 39.825 19.815 ;
      RECT 36.180 19.815 39.825 26.215 ;
      RECT 26.275 26.215 39.825 28.815 ;
      RECT 36.180 28.815 39.825 35.215 ;
      RECT 26.275 35.215 39.825 37.815 ;
      RECT 36.180 37.815 39.225 70.500 ;
      RECT 63.710 80.750 66.210 83.750 ;
      RECT 71.630 80.750 74.130 83.750 ;
      RECT 56.780 68.885 56.980 88.615 ;
      RECT 57.560 68.885 57.760 88.615 ;
      RECT 58.340 68.885 58.540 88.615 ;
      RECT 59.120 68.885 59.320 88.615 ;
      RECT 59.900 68.885 60.100 88.615 ;
      RECT 60.680 68.885 60.880 88.615 ;
      RECT 61.460 68.885 61.660 88.615 ;
      RECT 62.240 68.885 62.440 88.615 ;
      RECT 63.020 68.885 63.220 88.615 ;
      RECT 74.620 68.885 74.820 88.615 ;
      RECT 75.500 68.885 75.700 88.615 ;
      RECT 76.380 68.885 76.580 88.615 ;
      RECT 77.260 68.885 77.460 88.615 ;
      RECT 78.140 68.885 78.340 88.615 ;
      RECT 79.020 68.885 79.220 88.615 ;
      RECT 20.025 15.720 34.355 15.735 ;
      RECT 20.025 15.735 33.860 15.795 ;
      RECT 20.025 15.795 25.625 21.160 ;
      RECT 11.305 21.160 25.625 21.235 ;
      RECT 28.575 21.175 29.825 21.235 ;
      RECT 33.105 21.175 34.355 21.235 ;
      RECT 11.305 21.235 34.355 24.720 ;
      RECT 56.880 88.825 63.120 89.115 ;
      RECT 20.025 24.720 34.355 24.735 ;
      RECT 20.025 24.735 33.860 24.795 ;
      RECT 20.025 24.795 25.625 30.160 ;
      RECT 11.305 30.160 25.625 30.235 ;
      RECT 28.575 30.175 29.825 30.235 ;
      RECT 33.105 30.175 34.355 30.235 ;
      RECT 11.305 30.235 34.355 33.720 ;
      RECT 22.020 33.720 34.355 33.735 ;
      RECT 22.020 33.735 33.860 33.795 ;
      RECT 134.375 21.160 148.695 21.235 ;
      RECT 125.645 21.235 148.695 24.720 ;
      RECT 125.645 24.720 139.975 24.735 ;
      RECT 126.140 24.735 139.975 24.795 ;
      RECT 134.375 24.795 139.975 30.160 ;
      RECT 141.140 8.220 154.140 8.225 ;
      RECT 98.340 52.325 101.660 52.615 ;
      RECT 99.500 52.615 100.500 68.385 ;
      RECT 96.880 68.385 103.120 68.675 ;
      RECT 140.640 8.225 154.140 10.825 ;
      RECT 141.140 10.825 154.140 10.830 ;
      RECT 150.500 10.830 154.140 17.220 ;
      RECT 141.140 17.220 154.140 17.225 ;
      RECT 140.640 17.225 154.140 19.825 ;
      RECT 141.140 19.825 154.140 19.830 ;
      RECT 150.500 19.830 154.140 26.220 ;
      RECT 141.140 26.220 154.140 26.225 ;
      RECT 140.640 26.225 154.140 28.825 ;
      RECT 120.175 8.215 133.725 10.815 ;
      RECT 120.175 10.815 123.820 17.215 ;
      RECT 120.175 17.215 133.725 19.815 ;
      RECT 120.175 19.815 123.820 26.215 ;
      RECT 120.175 26.215 133.725 28.815 ;
      RECT 120.175 28.815 123.820 35.215 ;
      RECT 120.175 35.215 133.725 37.815 ;
      RECT 120.775 37.815 123.820 70.500 ;
      RECT 143.000 40.200 149.000 70.500 ;
      RECT 141.140 28.825 154.140 28.830 ;
      RECT 150.500 28.830 154.140 35.220 ;
      RECT 85.870 80.750 88.370 83.750 ;
      RECT 93.790 80.750 96.290 83.750 ;
      RECT 141.140 35.220 154.140 35.225 ;
      RECT 140.640 35.225 154.140 37.825 ;
      RECT 141.140 37.825 154.140 37.830 ;
      RECT 125.645 30.175 126.895 30.235 ;
      RECT 130.175 30.175 131.425 30.235 ;
      RECT 125.320 40.200 134.680 41.550 ;
      RECT 134.375 30.160 148.695 30.235 ;
      RECT 98.340 41.885 101.660 42.175 ;
      RECT 125.645 30.235 148.695 33.720 ;
      RECT 95.250 48.250 97.750 51.250 ;
      RECT 125.645 33.720 137.980 33.735 ;
      RECT 126.140 33.735 137.980 33.795 ;
      RECT 135.980 3.000 138.380 12.160 ;
      RECT 125.645 12.175 126.895 12.235 ;
      RECT 130.175 12.175 131.425 12.235 ;
      RECT 98.240 42.385 98.440 52.115 ;
      RECT 80.780 68.885 80.980 88.615 ;
      RECT 81.660 68.885 81.860 88.615 ;
      RECT 82.540 68.885 82.740 88.615 ;
      RECT 83.420 68.885 83.620 88.615 ;
      RECT 84.300 68.885 84.500 88.615 ;
      RECT 85.180 68.885 85.380 88.615 ;
      RECT 96.780 68.885 96.980 88.615 ;
      RECT 97.560 68.885 97.760 88.615 ;
      RECT 98.340 68.885 98.540 88.615 ;
      RECT 99.120 68.885 99.320 88.615 ;
      RECT 99.900 68.885 100.100 88.615 ;
      RECT 100.680 68.885 100.880 88.615 ;
      RECT 101.460 68.885 101.660 88.615 ;
      RECT 102.240 68.885 102.440 88.615 ;
      RECT 103.020 68.885 103.220 88.615 ;
      RECT 99.070 42.385 99.270 52.115 ;
      RECT 99.900 42.385 100.100 52.115 ;
      RECT 100.730 42.385 100.930 52.115 ;
      RECT 101.560 42.385 101.760 52.115 ;
      RECT 135.980 12.160 148.695 12.235 ;
      RECT 85.310 49.250 87.810 52.250 ;
      RECT 125.645 12.235 148.695 15.720 ;
      RECT 125.645 15.720 139.975 15.735 ;
      RECT 126.140 15.735 139.975 15.795 ;
      RECT 134.375 15.795 139.975 21.160 ;
      RECT 96.880 88.825 103.120 89.115 ;
      RECT 125.645 21.175 126.895 21.235 ;
      RECT 81.080 39.885 81.280 54.615 ;
      RECT 82.260 39.885 82.460 54.615 ;
      RECT 83.440 39.885 83.640 54.615 ;
      RECT 84.620 39.885 84.820 54.615 ;
      RECT 130.175 21.175 131.425 21.235 ;
    LAYER Metal3 ;
      RECT 5.860 8.520 9.500 32.200 ;
      RECT 150.500 8.520 154.140 32.200 ;
      RECT 5.860 34.800 9.500 37.530 ;
      RECT 150.500 34.800 154.140 37.530 ;
      RECT 25.320 40.200 34.680 41.550 ;
      RECT 125.320 40.200 134.680 41.550 ;
      RECT 58.240 42.385 101.760 46.750 ;
      RECT 62.250 48.250 64.750 51.250 ;
      RECT 95.250 48.250 97.750 51.250 ;
      RECT 46.200 47.750 61.760 52.115 ;
      RECT 75.180 47.750 84.820 52.115 ;
      RECT 98.240 47.750 113.800 52.115 ;
      RECT 72.190 49.250 74.690 52.250 ;
      RECT 85.310 49.250 87.810 52.250 ;
      RECT 78.500 62.000 81.500 64.000 ;
      RECT 11.000 66.500 17.000 70.500 ;
      RECT 36.180 66.500 39.225 70.500 ;
      RECT 120.775 66.500 123.820 70.500 ;
      RECT 143.000 66.500 149.000 70.500 ;
      RECT 56.780 68.885 103.220 78.250 ;
      RECT 63.710 80.750 66.210 83.750 ;
      RECT 71.630 80.750 74.130 83.750 ;
      RECT 85.870 80.750 88.370 83.750 ;
      RECT 93.790 80.750 96.290 83.750 ;
      RECT 46.200 79.250 63.220 88.615 ;
      RECT 74.620 79.250 85.380 88.615 ;
      RECT 96.780 79.250 113.800 88.615 ;
      RECT 40.000 66.000 42.300 119.000 ;
      RECT 117.700 66.000 120.000 119.000 ;
      RECT 40.000 7.000 44.600 60.000 ;
      RECT 42.900 60.000 44.600 126.000 ;
      RECT 40.000 126.000 44.600 134.000 ;
      RECT 115.400 7.000 120.000 60.000 ;
      RECT 115.400 60.000 117.100 126.000 ;
      RECT 115.400 126.000 120.000 134.000 ;
      RECT 78.500 136.000 81.500 138.000 ;
    LAYER Metal4 ;
      RECT 78.500 62.000 81.500 64.000 ;
      RECT 78.500 136.000 81.500 138.000 ;
    LAYER Metal5 ;
      RECT 78.500 62.000 81.500 64.000 ;
      RECT 78.500 136.000 81.500 138.000 ;
    LAYER TopMetal1 ;
      RECT 78.500 62.000 81.500 64.000 ;
      RECT 78.500 136.000 81.500 138.000 ;
  END
END lvds_tx

END LIBRARY
