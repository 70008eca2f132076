VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvds_c
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN lvds_c 0 0 ;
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
  PIN OUTUP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.560 178.000 11.560 180.000 ;
    END
  END OUTUP
  PIN OUTDP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.200 178.000 8.200 180.000 ;
    END
  END OUTDP
  PIN OUTUN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 68.600 178.000 70.600 180.000 ;
    END
  END OUTUN
  PIN OUTDN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 71.960 178.000 73.960 180.000 ;
    END
  END OUTDN
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.660 178.000 20.660 180.000 ;
    END
  END DN
  PIN DP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.500 178.000 60.500 180.000 ;
    END
  END DP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 16.000 2.500 64.000 4.500 ;
    END
  END VBN
  PIN VCM
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 16.000 62.000 64.000 64.000 ;
    END
  END VCM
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
      RECT 35.280 9.425 44.720 9.635 ;
      RECT 39.870 9.820 40.130 29.680 ;
      RECT 35.280 29.865 44.720 30.075 ;
      RECT 34.690 9.080 45.310 9.240 ;
      RECT 34.690 30.260 45.310 30.420 ;
      RECT 38.340 73.425 41.660 73.635 ;
      RECT 39.870 73.820 40.130 83.680 ;
      RECT 38.340 83.865 41.660 84.075 ;
      RECT 37.750 73.080 42.250 73.240 ;
      RECT 37.750 84.260 42.250 84.420 ;
      RECT 34.720 95.925 45.280 96.135 ;
      RECT 39.870 96.320 40.130 116.180 ;
      RECT 34.720 116.365 45.280 116.575 ;
      RECT 34.130 95.580 45.870 95.740 ;
      RECT 34.130 116.760 45.870 116.920 ;
      RECT 42.090 73.240 42.250 73.280 ;
      RECT 42.090 73.280 44.750 75.780 ;
      RECT 45.710 95.740 45.870 108.250 ;
      RECT 45.710 108.250 48.370 111.250 ;
      RECT 45.710 111.250 45.870 116.760 ;
      RECT 42.090 75.780 42.250 84.260 ;
      RECT 54.410 68.820 54.670 88.680 ;
      RECT 55.190 68.820 55.450 88.680 ;
      RECT 55.970 68.820 56.230 88.680 ;
      RECT 56.750 68.820 57.010 88.680 ;
      RECT 57.530 68.820 57.790 88.680 ;
      RECT 58.310 68.820 58.570 88.680 ;
      RECT 59.090 68.820 59.350 88.680 ;
      RECT 59.870 68.820 60.130 88.680 ;
      RECT 60.650 68.820 60.910 88.680 ;
      RECT 61.430 68.820 61.690 88.680 ;
      RECT 62.210 68.820 62.470 88.680 ;
      RECT 62.990 68.820 63.250 88.680 ;
      RECT 63.770 68.820 64.030 88.680 ;
      RECT 64.550 68.820 64.810 88.680 ;
      RECT 65.330 68.820 65.590 88.680 ;
      RECT 66.110 68.820 66.370 88.680 ;
      RECT 53.760 88.865 66.240 89.075 ;
      RECT 53.170 68.080 66.830 68.240 ;
      RECT 53.170 68.240 53.330 80.250 ;
      RECT 50.670 80.250 53.330 83.250 ;
      RECT 53.170 83.250 53.330 89.260 ;
      RECT 66.670 68.240 66.830 89.260 ;
      RECT 53.170 89.260 66.830 89.420 ;
      RECT 41.530 73.820 41.790 83.680 ;
      RECT 56.880 95.925 63.120 96.135 ;
      RECT 53.760 68.425 66.240 68.635 ;
      RECT 40.750 96.320 41.010 116.180 ;
      RECT 41.630 96.320 41.890 116.180 ;
      RECT 42.510 96.320 42.770 116.180 ;
      RECT 43.390 96.320 43.650 116.180 ;
      RECT 44.270 96.320 44.530 116.180 ;
      RECT 45.150 96.320 45.410 116.180 ;
      RECT 56.750 96.320 57.010 116.180 ;
      RECT 57.530 96.320 57.790 116.180 ;
      RECT 58.310 96.320 58.570 116.180 ;
      RECT 59.090 96.320 59.350 116.180 ;
      RECT 59.870 96.320 60.130 116.180 ;
      RECT 60.650 96.320 60.910 116.180 ;
      RECT 61.430 96.320 61.690 116.180 ;
      RECT 62.210 96.320 62.470 116.180 ;
      RECT 62.990 96.320 63.250 116.180 ;
      RECT 40.700 73.820 40.960 83.680 ;
      RECT 56.880 116.365 63.120 116.575 ;
      RECT 53.630 68.820 53.890 88.680 ;
      RECT 56.290 95.580 63.710 95.740 ;
      RECT 56.290 95.740 56.450 108.250 ;
      RECT 53.790 108.250 56.450 111.250 ;
      RECT 56.290 111.250 56.450 116.760 ;
      RECT 63.550 95.740 63.710 116.760 ;
      RECT 56.290 116.760 63.710 116.920 ;
      RECT 37.750 73.240 37.910 73.280 ;
      RECT 34.130 111.250 34.290 116.760 ;
      RECT 37.750 75.780 37.910 84.260 ;
      RECT 34.130 95.740 34.290 108.250 ;
      RECT 35.250 73.280 37.910 75.780 ;
      RECT 31.630 108.250 34.290 111.250 ;
      RECT 16.880 95.925 23.120 96.135 ;
      RECT 26.110 68.820 26.370 88.680 ;
      RECT 39.040 73.820 39.300 83.680 ;
      RECT 16.750 96.320 17.010 116.180 ;
      RECT 17.530 96.320 17.790 116.180 ;
      RECT 18.310 96.320 18.570 116.180 ;
      RECT 19.090 96.320 19.350 116.180 ;
      RECT 19.870 96.320 20.130 116.180 ;
      RECT 20.650 96.320 20.910 116.180 ;
      RECT 21.430 96.320 21.690 116.180 ;
      RECT 22.210 96.320 22.470 116.180 ;
      RECT 22.990 96.320 23.250 116.180 ;
      RECT 34.590 96.320 34.850 116.180 ;
      RECT 35.470 96.320 35.730 116.180 ;
      RECT 36.350 96.320 36.610 116.180 ;
      RECT 37.230 96.320 37.490 116.180 ;
      RECT 38.110 96.320 38.370 116.180 ;
      RECT 38.990 96.320 39.250 116.180 ;
      RECT 13.760 68.425 26.240 68.635 ;
      RECT 38.210 73.820 38.470 83.680 ;
      RECT 13.630 68.820 13.890 88.680 ;
      RECT 14.410 68.820 14.670 88.680 ;
      RECT 15.190 68.820 15.450 88.680 ;
      RECT 15.970 68.820 16.230 88.680 ;
      RECT 16.750 68.820 17.010 88.680 ;
      RECT 17.530 68.820 17.790 88.680 ;
      RECT 18.310 68.820 18.570 88.680 ;
      RECT 19.090 68.820 19.350 88.680 ;
      RECT 19.870 68.820 20.130 88.680 ;
      RECT 20.650 68.820 20.910 88.680 ;
      RECT 21.430 68.820 21.690 88.680 ;
      RECT 22.210 68.820 22.470 88.680 ;
      RECT 22.990 68.820 23.250 88.680 ;
      RECT 23.770 68.820 24.030 88.680 ;
      RECT 16.880 116.365 23.120 116.575 ;
      RECT 13.760 88.865 26.240 89.075 ;
      RECT 24.550 68.820 24.810 88.680 ;
      RECT 16.290 95.580 23.710 95.740 ;
      RECT 23.550 95.740 23.710 108.250 ;
      RECT 23.550 108.250 26.210 111.250 ;
      RECT 16.290 95.740 16.450 116.760 ;
      RECT 23.550 111.250 23.710 116.760 ;
      RECT 16.290 116.760 23.710 116.920 ;
      RECT 13.170 68.080 26.830 68.240 ;
      RECT 26.670 68.240 26.830 80.250 ;
      RECT 26.670 80.250 29.330 83.250 ;
      RECT 13.170 68.240 13.330 89.260 ;
      RECT 26.670 83.250 26.830 89.260 ;
      RECT 13.170 89.260 26.830 89.420 ;
      RECT 25.330 68.820 25.590 88.680 ;
      RECT 34.690 9.240 34.850 21.750 ;
      RECT 32.190 21.750 34.850 24.750 ;
      RECT 34.690 24.750 34.850 30.260 ;
      RECT 20.700 37.320 20.960 57.180 ;
      RECT 21.530 37.320 21.790 57.180 ;
      RECT 22.360 37.320 22.620 57.180 ;
      RECT 23.190 37.320 23.450 57.180 ;
      RECT 24.020 37.320 24.280 57.180 ;
      RECT 24.850 37.320 25.110 57.180 ;
      RECT 15.020 57.365 24.980 57.575 ;
      RECT 14.430 36.580 25.570 36.740 ;
      RECT 25.410 36.740 25.570 37.885 ;
      RECT 25.410 37.885 28.070 40.885 ;
      RECT 14.430 36.740 14.590 57.760 ;
      RECT 25.410 40.885 25.570 57.760 ;
      RECT 14.430 57.760 25.570 57.920 ;
      RECT 18.210 14.820 18.470 24.680 ;
      RECT 19.040 14.820 19.300 24.680 ;
      RECT 19.870 14.820 20.130 24.680 ;
      RECT 20.700 14.820 20.960 24.680 ;
      RECT 21.530 14.820 21.790 24.680 ;
      RECT 22.360 14.820 22.620 24.680 ;
      RECT 23.190 14.820 23.450 24.680 ;
      RECT 16.680 24.865 23.320 25.075 ;
      RECT 16.090 14.080 23.910 14.240 ;
      RECT 23.750 14.240 23.910 20.750 ;
      RECT 23.750 20.750 26.410 23.750 ;
      RECT 16.090 14.240 16.250 25.260 ;
      RECT 23.750 23.750 23.910 25.260 ;
      RECT 16.090 25.260 23.910 25.420 ;
      RECT 35.150 9.820 35.410 29.680 ;
      RECT 36.330 9.820 36.590 29.680 ;
      RECT 37.510 9.820 37.770 29.680 ;
      RECT 38.690 9.820 38.950 29.680 ;
      RECT 16.680 14.425 23.320 14.635 ;
      RECT 16.550 14.820 16.810 24.680 ;
      RECT 17.380 14.820 17.640 24.680 ;
      RECT 15.020 36.925 24.980 37.135 ;
      RECT 14.890 37.320 15.150 57.180 ;
      RECT 15.720 37.320 15.980 57.180 ;
      RECT 16.550 37.320 16.810 57.180 ;
      RECT 17.380 37.320 17.640 57.180 ;
      RECT 18.210 37.320 18.470 57.180 ;
      RECT 19.040 37.320 19.300 57.180 ;
      RECT 19.870 37.320 20.130 57.180 ;
      RECT 45.150 21.750 47.810 24.750 ;
      RECT 45.150 9.240 45.310 21.750 ;
      RECT 45.150 24.750 45.310 30.260 ;
      RECT 62.360 37.320 62.620 57.180 ;
      RECT 63.190 37.320 63.450 57.180 ;
      RECT 64.020 37.320 64.280 57.180 ;
      RECT 64.850 37.320 65.110 57.180 ;
      RECT 61.530 14.820 61.790 24.680 ;
      RECT 55.020 57.365 64.980 57.575 ;
      RECT 62.360 14.820 62.620 24.680 ;
      RECT 54.430 36.580 65.570 36.740 ;
      RECT 54.430 36.740 54.590 37.885 ;
      RECT 51.930 37.885 54.590 40.885 ;
      RECT 54.430 40.885 54.590 57.760 ;
      RECT 65.410 36.740 65.570 57.760 ;
      RECT 54.430 57.760 65.570 57.920 ;
      RECT 63.190 14.820 63.450 24.680 ;
      RECT 55.020 36.925 64.980 37.135 ;
      RECT 56.680 14.425 63.320 14.635 ;
      RECT 56.680 24.865 63.320 25.075 ;
      RECT 56.550 14.820 56.810 24.680 ;
      RECT 56.090 14.080 63.910 14.240 ;
      RECT 56.090 14.240 56.250 20.750 ;
      RECT 53.590 20.750 56.250 23.750 ;
      RECT 56.090 23.750 56.250 25.260 ;
      RECT 63.750 14.240 63.910 25.260 ;
      RECT 56.090 25.260 63.910 25.420 ;
      RECT 57.380 14.820 57.640 24.680 ;
      RECT 58.210 14.820 58.470 24.680 ;
      RECT 59.040 14.820 59.300 24.680 ;
      RECT 59.870 14.820 60.130 24.680 ;
      RECT 60.700 14.820 60.960 24.680 ;
      RECT 41.050 9.820 41.310 29.680 ;
      RECT 42.230 9.820 42.490 29.680 ;
      RECT 43.410 9.820 43.670 29.680 ;
      RECT 44.590 9.820 44.850 29.680 ;
      RECT 54.890 37.320 55.150 57.180 ;
      RECT 55.720 37.320 55.980 57.180 ;
      RECT 56.550 37.320 56.810 57.180 ;
      RECT 57.380 37.320 57.640 57.180 ;
      RECT 58.210 37.320 58.470 57.180 ;
      RECT 59.040 37.320 59.300 57.180 ;
      RECT 59.870 37.320 60.130 57.180 ;
      RECT 60.700 37.320 60.960 57.180 ;
      RECT 61.530 37.320 61.790 57.180 ;
    LAYER Metal2 ;
      RECT 38.500 2.500 41.500 4.500 ;
      RECT 39.500 4.500 40.500 9.385 ;
      RECT 35.280 9.385 44.720 9.675 ;
      RECT 39.900 9.885 40.100 29.615 ;
      RECT 35.280 29.825 44.720 30.115 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 39.500 64.000 40.500 73.385 ;
      RECT 38.340 73.385 41.660 73.675 ;
      RECT 39.900 73.885 40.100 83.615 ;
      RECT 38.340 83.825 41.660 84.115 ;
      RECT 19.500 89.115 20.500 95.885 ;
      RECT 34.720 95.885 45.280 96.175 ;
      RECT 59.500 89.115 60.500 95.885 ;
      RECT 39.900 96.385 40.100 116.115 ;
      RECT 34.720 116.325 45.280 116.615 ;
      RECT 39.500 116.615 40.500 136.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
      RECT 6.000 20.250 8.000 178.000 ;
      RECT 9.500 37.385 11.500 178.000 ;
      RECT 68.500 37.385 70.500 178.000 ;
      RECT 72.000 20.250 74.000 178.000 ;
      RECT 68.260 178.000 68.600 180.000 ;
      RECT 56.880 95.885 63.120 96.175 ;
      RECT 73.960 178.000 74.240 180.000 ;
      RECT 43.420 96.385 43.620 116.115 ;
      RECT 44.300 96.385 44.500 116.115 ;
      RECT 45.180 96.385 45.380 116.115 ;
      RECT 56.780 96.385 56.980 116.115 ;
      RECT 57.560 96.385 57.760 116.115 ;
      RECT 58.340 96.385 58.540 116.115 ;
      RECT 59.120 96.385 59.320 116.115 ;
      RECT 59.900 96.385 60.100 116.115 ;
      RECT 60.680 96.385 60.880 116.115 ;
      RECT 61.460 96.385 61.660 116.115 ;
      RECT 62.240 96.385 62.440 116.115 ;
      RECT 63.020 96.385 63.220 116.115 ;
      RECT 53.790 108.250 56.290 111.250 ;
      RECT 45.870 108.250 48.370 111.250 ;
      RECT 40.780 96.385 40.980 116.115 ;
      RECT 56.880 116.325 63.120 116.615 ;
      RECT 59.500 116.615 60.500 178.000 ;
      RECT 59.260 178.000 59.500 180.000 ;
      RECT 60.500 178.000 60.740 180.000 ;
      RECT 41.660 96.385 41.860 116.115 ;
      RECT 70.600 178.000 70.740 180.000 ;
      RECT 71.760 178.000 71.960 180.000 ;
      RECT 42.540 96.385 42.740 116.115 ;
      RECT 5.760 178.000 6.200 180.000 ;
      RECT 16.880 95.885 23.120 96.175 ;
      RECT 9.260 178.000 9.560 180.000 ;
      RECT 20.680 96.385 20.880 116.115 ;
      RECT 21.460 96.385 21.660 116.115 ;
      RECT 22.240 96.385 22.440 116.115 ;
      RECT 23.020 96.385 23.220 116.115 ;
      RECT 34.620 96.385 34.820 116.115 ;
      RECT 35.500 96.385 35.700 116.115 ;
      RECT 36.380 96.385 36.580 116.115 ;
      RECT 37.260 96.385 37.460 116.115 ;
      RECT 38.140 96.385 38.340 116.115 ;
      RECT 39.020 96.385 39.220 116.115 ;
      RECT 23.710 108.250 26.210 111.250 ;
      RECT 8.200 178.000 8.240 180.000 ;
      RECT 31.630 108.250 34.130 111.250 ;
      RECT 11.560 178.000 11.740 180.000 ;
      RECT 16.880 116.325 23.120 116.615 ;
      RECT 19.500 116.615 20.500 178.000 ;
      RECT 19.260 178.000 19.660 180.000 ;
      RECT 20.660 178.000 20.740 180.000 ;
      RECT 16.780 96.385 16.980 116.115 ;
      RECT 17.560 96.385 17.760 116.115 ;
      RECT 18.340 96.385 18.540 116.115 ;
      RECT 19.120 96.385 19.320 116.115 ;
      RECT 19.900 96.385 20.100 116.115 ;
      RECT 13.760 88.825 26.240 89.115 ;
      RECT 24.580 68.885 24.780 88.615 ;
      RECT 25.360 68.885 25.560 88.615 ;
      RECT 26.140 68.885 26.340 88.615 ;
      RECT 19.070 14.885 19.270 24.615 ;
      RECT 19.900 14.885 20.100 24.615 ;
      RECT 20.730 14.885 20.930 24.615 ;
      RECT 21.560 14.885 21.760 24.615 ;
      RECT 22.390 14.885 22.590 24.615 ;
      RECT 23.220 14.885 23.420 24.615 ;
      RECT 32.190 21.750 34.690 24.750 ;
      RECT 35.180 9.885 35.380 29.615 ;
      RECT 36.360 9.885 36.560 29.615 ;
      RECT 37.540 9.885 37.740 29.615 ;
      RECT 38.720 9.885 38.920 29.615 ;
      RECT 16.680 14.385 23.320 14.675 ;
      RECT 23.910 20.750 26.410 23.750 ;
      RECT 16.680 24.825 23.320 25.115 ;
      RECT 19.500 25.115 20.500 36.885 ;
      RECT 15.020 36.885 24.980 37.175 ;
      RECT 25.570 37.885 28.070 40.885 ;
      RECT 14.920 37.385 15.120 57.115 ;
      RECT 15.750 37.385 15.950 57.115 ;
      RECT 16.580 37.385 16.780 57.115 ;
      RECT 17.410 37.385 17.610 57.115 ;
      RECT 18.240 37.385 18.440 57.115 ;
      RECT 19.070 37.385 19.270 57.115 ;
      RECT 19.900 37.385 20.100 57.115 ;
      RECT 20.730 37.385 20.930 57.115 ;
      RECT 21.560 37.385 21.760 57.115 ;
      RECT 22.390 37.385 22.590 57.115 ;
      RECT 23.220 37.385 23.420 57.115 ;
      RECT 24.050 37.385 24.250 57.115 ;
      RECT 24.880 37.385 25.080 57.115 ;
      RECT 15.020 57.325 24.980 57.615 ;
      RECT 19.500 57.615 20.500 68.385 ;
      RECT 13.760 68.385 26.240 68.675 ;
      RECT 16.580 14.885 16.780 24.615 ;
      RECT 28.750 56.000 31.250 73.280 ;
      RECT 28.750 73.280 37.750 75.780 ;
      RECT 26.830 80.250 29.330 83.250 ;
      RECT 38.240 73.885 38.440 83.615 ;
      RECT 39.070 73.885 39.270 83.615 ;
      RECT 17.410 14.885 17.610 24.615 ;
      RECT 18.240 14.885 18.440 24.615 ;
      RECT 13.660 68.885 13.860 88.615 ;
      RECT 14.440 68.885 14.640 88.615 ;
      RECT 15.220 68.885 15.420 88.615 ;
      RECT 16.000 68.885 16.200 88.615 ;
      RECT 16.780 68.885 16.980 88.615 ;
      RECT 17.560 68.885 17.760 88.615 ;
      RECT 18.340 68.885 18.540 88.615 ;
      RECT 19.120 68.885 19.320 88.615 ;
      RECT 19.900 68.885 20.100 88.615 ;
      RECT 20.680 68.885 20.880 88.615 ;
      RECT 21.460 68.885 21.660 88.615 ;
      RECT 22.240 68.885 22.440 88.615 ;
      RECT 23.020 68.885 23.220 88.615 ;
      RECT 23.800 68.885 24.000 88.615 ;
      RECT 53.760 88.825 66.240 89.115 ;
      RECT 64.580 68.885 64.780 88.615 ;
      RECT 65.360 68.885 65.560 88.615 ;
      RECT 66.140 68.885 66.340 88.615 ;
      RECT 60.730 37.385 60.930 57.115 ;
      RECT 61.560 37.385 61.760 57.115 ;
      RECT 62.390 37.385 62.590 57.115 ;
      RECT 63.220 37.385 63.420 57.115 ;
      RECT 64.050 37.385 64.250 57.115 ;
      RECT 64.880 37.385 65.080 57.115 ;
      RECT 59.900 14.885 60.100 24.615 ;
      RECT 55.020 57.325 64.980 57.615 ;
      RECT 59.500 57.615 60.500 68.385 ;
      RECT 53.760 68.385 66.240 68.675 ;
      RECT 60.730 14.885 60.930 24.615 ;
      RECT 56.680 24.825 63.320 25.115 ;
      RECT 59.500 25.115 60.500 36.885 ;
      RECT 55.020 36.885 64.980 37.175 ;
      RECT 48.750 56.000 51.250 73.280 ;
      RECT 42.250 73.280 51.250 75.780 ;
      RECT 61.560 14.885 61.760 24.615 ;
      RECT 50.670 80.250 53.170 83.250 ;
      RECT 51.930 37.885 54.430 40.885 ;
      RECT 62.390 14.885 62.590 24.615 ;
      RECT 63.220 14.885 63.420 24.615 ;
      RECT 40.730 73.885 40.930 83.615 ;
      RECT 41.560 73.885 41.760 83.615 ;
      RECT 53.590 20.750 56.090 23.750 ;
      RECT 45.310 21.750 47.810 24.750 ;
      RECT 56.680 14.385 63.320 14.675 ;
      RECT 56.580 14.885 56.780 24.615 ;
      RECT 57.410 14.885 57.610 24.615 ;
      RECT 58.240 14.885 58.440 24.615 ;
      RECT 59.070 14.885 59.270 24.615 ;
      RECT 41.080 9.885 41.280 29.615 ;
      RECT 42.260 9.885 42.460 29.615 ;
      RECT 43.440 9.885 43.640 29.615 ;
      RECT 44.620 9.885 44.820 29.615 ;
      RECT 54.920 37.385 55.120 57.115 ;
      RECT 55.750 37.385 55.950 57.115 ;
      RECT 56.580 37.385 56.780 57.115 ;
      RECT 57.410 37.385 57.610 57.115 ;
      RECT 58.240 37.385 58.440 57.115 ;
      RECT 59.070 37.385 59.270 57.115 ;
      RECT 59.900 37.385 60.100 57.115 ;
      RECT 53.660 68.885 53.860 88.615 ;
      RECT 54.440 68.885 54.640 88.615 ;
      RECT 55.220 68.885 55.420 88.615 ;
      RECT 56.000 68.885 56.200 88.615 ;
      RECT 56.780 68.885 56.980 88.615 ;
      RECT 57.560 68.885 57.760 88.615 ;
      RECT 58.340 68.885 58.540 88.615 ;
      RECT 59.120 68.885 59.320 88.615 ;
      RECT 59.900 68.885 60.100 88.615 ;
      RECT 60.680 68.885 60.880 88.615 ;
      RECT 61.460 68.885 61.660 88.615 ;
      RECT 62.240 68.885 62.440 88.615 ;
      RECT 63.020 68.885 63.220 88.615 ;
      RECT 63.800 68.885 64.000 88.615 ;
    LAYER Metal3 ;
      RECT 38.500 2.500 41.500 4.500 ;
      RECT 16.580 14.885 63.420 19.250 ;
      RECT 23.910 20.750 26.410 23.750 ;
      RECT 53.590 20.750 56.090 23.750 ;
      RECT 6.000 20.250 23.420 24.615 ;
      RECT 35.180 20.250 44.820 24.615 ;
      RECT 56.580 20.250 74.000 24.615 ;
      RECT 32.190 21.750 34.690 24.750 ;
      RECT 45.310 21.750 47.810 24.750 ;
      RECT 25.570 37.885 28.070 40.885 ;
      RECT 51.930 37.885 54.430 40.885 ;
      RECT 9.500 37.385 25.080 46.750 ;
      RECT 54.920 37.385 70.500 46.750 ;
      RECT 28.750 56.000 31.250 59.500 ;
      RECT 48.750 56.000 51.250 59.500 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 14.920 47.750 65.080 53.250 ;
      RECT 33.000 53.250 37.000 73.885 ;
      RECT 43.000 53.250 47.000 73.885 ;
      RECT 13.660 73.885 66.340 78.250 ;
      RECT 26.830 80.250 29.330 83.250 ;
      RECT 50.670 80.250 53.170 83.250 ;
      RECT 6.000 79.250 26.340 83.615 ;
      RECT 38.240 79.250 41.760 83.615 ;
      RECT 53.660 79.250 74.000 83.615 ;
      RECT 16.780 96.385 63.220 105.750 ;
      RECT 23.710 108.250 26.210 111.250 ;
      RECT 31.630 108.250 34.130 111.250 ;
      RECT 45.870 108.250 48.370 111.250 ;
      RECT 53.790 108.250 56.290 111.250 ;
      RECT 9.500 106.750 23.220 116.115 ;
      RECT 34.620 106.750 45.380 116.115 ;
      RECT 56.780 106.750 70.500 116.115 ;
      RECT 38.500 136.000 41.500 138.000 ;
    LAYER Metal4 ;
      RECT 38.500 2.500 41.500 4.500 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
    LAYER Metal5 ;
      RECT 38.500 2.500 41.500 4.500 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
    LAYER TopMetal1 ;
      RECT 38.500 2.500 41.500 4.500 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
  END
END lvds_c

END LIBRARY
