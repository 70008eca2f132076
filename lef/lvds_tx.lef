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
      RECT 79.870 68.820 80.130 88.680 ;
      RECT 74.720 88.865 85.280 89.075 ;
      RECT 74.130 68.080 85.870 68.240 ;
      RECT 74.130 89.260 85.870 89.420 ;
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
      RECT 96.880 68.425 103.120 68.635 ;
      RECT 96.880 88.865 103.120 89.075 ;
      RECT 80.750 68.820 81.010 88.680 ;
      RECT 85.710 68.240 85.870 80.750 ;
      RECT 85.710 80.750 88.370 83.750 ;
      RECT 85.710 83.750 85.870 89.260 ;
      RECT 81.630 68.820 81.890 88.680 ;
      RECT 96.290 68.080 103.710 68.240 ;
      RECT 96.290 68.240 96.450 80.750 ;
      RECT 93.790 80.750 96.450 83.750 ;
      RECT 96.290 83.750 96.450 89.260 ;
      RECT 103.550 68.240 103.710 89.260 ;
      RECT 96.290 89.260 103.710 89.420 ;
      RECT 77.230 68.820 77.490 88.680 ;
      RECT 78.110 68.820 78.370 88.680 ;
      RECT 78.990 68.820 79.250 88.680 ;
      RECT 56.880 88.865 63.120 89.075 ;
      RECT 56.880 68.425 63.120 68.635 ;
      RECT 56.750 68.820 57.010 88.680 ;
      RECT 56.290 68.080 63.710 68.240 ;
      RECT 63.550 68.240 63.710 80.750 ;
      RECT 63.550 80.750 66.210 83.750 ;
      RECT 56.290 68.240 56.450 89.260 ;
      RECT 63.550 83.750 63.710 89.260 ;
      RECT 56.290 89.260 63.710 89.420 ;
      RECT 57.530 68.820 57.790 88.680 ;
      RECT 74.130 68.240 74.290 80.750 ;
      RECT 58.310 68.820 58.570 88.680 ;
      RECT 71.630 80.750 74.290 83.750 ;
      RECT 59.090 68.820 59.350 88.680 ;
      RECT 74.130 83.750 74.290 89.260 ;
      RECT 59.870 68.820 60.130 88.680 ;
      RECT 60.650 68.820 60.910 88.680 ;
      RECT 61.430 68.820 61.690 88.680 ;
      RECT 62.210 68.820 62.470 88.680 ;
      RECT 62.990 68.820 63.250 88.680 ;
      RECT 74.590 68.820 74.850 88.680 ;
      RECT 75.470 68.820 75.730 88.680 ;
      RECT 76.350 68.820 76.610 88.680 ;
      RECT 72.190 49.250 74.850 52.250 ;
      RECT 74.690 52.250 74.850 55.260 ;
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
      RECT 58.340 41.925 61.660 42.135 ;
      RECT 58.210 42.320 58.470 52.180 ;
      RECT 59.040 42.320 59.300 52.180 ;
      RECT 74.690 39.240 74.850 49.250 ;
      RECT 95.250 48.250 97.910 51.250 ;
      RECT 85.150 52.250 85.310 55.260 ;
      RECT 97.750 51.250 97.910 52.760 ;
      RECT 102.090 41.740 102.250 52.760 ;
      RECT 97.750 52.760 102.250 52.920 ;
      RECT 98.340 52.365 101.660 52.575 ;
      RECT 98.210 42.320 98.470 52.180 ;
      RECT 99.040 42.320 99.300 52.180 ;
      RECT 99.870 42.320 100.130 52.180 ;
      RECT 100.700 42.320 100.960 52.180 ;
      RECT 81.050 39.820 81.310 54.680 ;
      RECT 82.230 39.820 82.490 54.680 ;
      RECT 83.410 39.820 83.670 54.680 ;
      RECT 84.590 39.820 84.850 54.680 ;
      RECT 101.530 42.320 101.790 52.180 ;
      RECT 98.340 41.925 101.660 42.135 ;
      RECT 97.750 41.580 102.250 41.740 ;
      RECT 85.150 39.240 85.310 49.250 ;
      RECT 97.750 41.740 97.910 48.250 ;
      RECT 85.150 49.250 87.810 52.250 ;
    LAYER Metal2 ;
      RECT 74.680 0.000 75.000 3.000 ;
      RECT 75.280 39.385 84.720 39.675 ;
      RECT 58.340 41.885 61.660 42.175 ;
      RECT 98.340 41.885 101.660 42.175 ;
      RECT 62.250 48.250 64.750 51.250 ;
      RECT 95.250 48.250 97.750 51.250 ;
      RECT 58.240 42.385 58.440 52.115 ;
      RECT 59.070 42.385 59.270 52.115 ;
      RECT 59.900 42.385 60.100 52.115 ;
      RECT 60.730 42.385 60.930 52.115 ;
      RECT 61.560 42.385 61.760 52.115 ;
      RECT 98.240 42.385 98.440 52.115 ;
      RECT 99.070 42.385 99.270 52.115 ;
      RECT 99.900 42.385 100.100 52.115 ;
      RECT 100.730 42.385 100.930 52.115 ;
      RECT 101.560 42.385 101.760 52.115 ;
      RECT 72.190 49.250 74.690 52.250 ;
      RECT 85.310 49.250 87.810 52.250 ;
      RECT 75.180 39.885 75.380 54.615 ;
      RECT 76.360 39.885 76.560 54.615 ;
      RECT 77.540 39.885 77.740 54.615 ;
      RECT 78.720 39.885 78.920 54.615 ;
      RECT 79.900 39.885 80.100 54.615 ;
      RECT 81.080 39.885 81.280 54.615 ;
      RECT 82.260 39.885 82.460 54.615 ;
      RECT 83.440 39.885 83.640 54.615 ;
      RECT 84.620 39.885 84.820 54.615 ;
      RECT 75.280 54.825 84.720 55.115 ;
      RECT 79.500 55.115 80.500 62.000 ;
      RECT 78.500 62.000 81.500 64.000 ;
      RECT 58.340 52.325 61.660 52.615 ;
      RECT 59.500 52.615 60.500 68.385 ;
      RECT 56.880 68.385 63.120 68.675 ;
      RECT 74.720 68.385 85.280 68.675 ;
      RECT 98.340 52.325 101.660 52.615 ;
      RECT 99.500 52.615 100.500 68.385 ;
      RECT 96.880 68.385 103.120 68.675 ;
      RECT 63.710 80.750 66.210 83.750 ;
      RECT 71.630 80.750 74.130 83.750 ;
      RECT 85.870 80.750 88.370 83.750 ;
      RECT 93.790 80.750 96.290 83.750 ;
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
      RECT 79.900 68.885 80.100 88.615 ;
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
      RECT 74.720 88.825 85.280 89.115 ;
      RECT 79.500 89.115 80.500 136.000 ;
      RECT 78.500 136.000 81.500 138.000 ;
      RECT 46.200 3.000 48.200 178.000 ;
      RECT 45.960 178.000 46.200 180.000 ;
      RECT 47.880 178.000 48.440 180.000 ;
      RECT 56.880 88.825 63.120 89.115 ;
      RECT 59.500 89.115 60.500 178.000 ;
      RECT 59.260 178.000 59.660 180.000 ;
      RECT 60.340 178.000 60.740 180.000 ;
      RECT 96.880 88.825 103.120 89.115 ;
      RECT 99.500 89.115 100.500 178.000 ;
      RECT 99.260 178.000 99.500 180.000 ;
      RECT 100.180 178.000 100.740 180.000 ;
      RECT 111.800 3.000 113.800 178.000 ;
      RECT 111.560 178.000 111.960 180.000 ;
      RECT 113.640 178.000 114.040 180.000 ;
    LAYER Metal3 ;
      RECT 58.240 42.385 101.760 46.750 ;
      RECT 62.250 48.250 64.750 51.250 ;
      RECT 95.250 48.250 97.750 51.250 ;
      RECT 46.200 47.750 61.760 52.115 ;
      RECT 75.180 47.750 84.820 52.115 ;
      RECT 98.240 47.750 113.800 52.115 ;
      RECT 72.190 49.250 74.690 52.250 ;
      RECT 85.310 49.250 87.810 52.250 ;
      RECT 78.500 62.000 81.500 64.000 ;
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
