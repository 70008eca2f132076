VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vm_ea_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN vm_ea_p 0 0 ;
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
  PIN GP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 63.820 178.000 64.820 180.000 ;
    END
  END GP
  PIN VA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.260 178.000 6.260 180.000 ;
    END
  END VA
  PIN VC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 73.420 178.000 74.420 180.000 ;
    END
  END VC
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 16.000 62.000 64.000 64.000 ;
    END
  END VBN
  OBS
    LAYER Metal1 ;
      RECT 37.240 41.925 42.760 42.135 ;
      RECT 39.870 42.320 40.130 52.180 ;
      RECT 37.240 52.365 42.760 52.575 ;
      RECT 36.650 41.580 43.350 41.740 ;
      RECT 36.650 52.760 43.350 52.920 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 78.380 65.000 80.000 140.170 ;
      RECT 78.380 148.420 80.000 148.580 ;
      RECT 78.380 156.920 80.000 157.080 ;
      RECT 78.380 166.920 80.000 167.080 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 22.380 39.820 22.640 54.680 ;
      RECT 23.210 39.820 23.470 54.680 ;
      RECT 24.040 39.820 24.300 54.680 ;
      RECT 24.870 39.820 25.130 54.680 ;
      RECT 25.700 39.820 25.960 54.680 ;
      RECT 26.530 39.820 26.790 54.680 ;
      RECT 27.360 39.820 27.620 54.680 ;
      RECT 28.190 39.820 28.450 54.680 ;
      RECT 29.020 39.820 29.280 54.680 ;
      RECT 20.850 54.865 29.150 55.075 ;
      RECT 20.260 39.080 29.740 39.240 ;
      RECT 20.260 39.240 20.420 42.250 ;
      RECT 17.760 42.250 20.420 45.250 ;
      RECT 20.260 45.250 20.420 55.260 ;
      RECT 29.580 39.240 29.740 55.260 ;
      RECT 20.260 55.260 29.740 55.420 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 17.200 77.425 32.800 77.635 ;
      RECT 17.070 77.820 17.330 79.680 ;
      RECT 17.850 77.820 18.110 79.680 ;
      RECT 18.630 77.820 18.890 79.680 ;
      RECT 19.410 77.820 19.670 79.680 ;
      RECT 20.190 77.820 20.450 79.680 ;
      RECT 20.970 77.820 21.230 79.680 ;
      RECT 21.750 77.820 22.010 79.680 ;
      RECT 22.530 77.820 22.790 79.680 ;
      RECT 23.310 77.820 23.570 79.680 ;
      RECT 24.090 77.820 24.350 79.680 ;
      RECT 24.870 77.820 25.130 79.680 ;
      RECT 25.650 77.820 25.910 79.680 ;
      RECT 26.430 77.820 26.690 79.680 ;
      RECT 27.210 77.820 27.470 79.680 ;
      RECT 27.990 77.820 28.250 79.680 ;
      RECT 28.770 77.820 29.030 79.680 ;
      RECT 29.550 77.820 29.810 79.680 ;
      RECT 30.330 77.820 30.590 79.680 ;
      RECT 31.110 77.820 31.370 79.680 ;
      RECT 31.890 77.820 32.150 79.680 ;
      RECT 32.670 77.820 32.930 79.680 ;
      RECT 17.200 79.865 32.800 80.075 ;
      RECT 16.610 77.080 35.890 77.240 ;
      RECT 33.230 77.240 35.890 79.050 ;
      RECT 16.610 77.240 16.770 80.260 ;
      RECT 33.230 79.050 33.390 80.260 ;
      RECT 16.610 80.260 33.390 80.420 ;
      RECT 37.110 42.320 37.370 52.180 ;
      RECT 38.490 42.320 38.750 52.180 ;
      RECT 36.650 41.740 36.810 49.250 ;
      RECT 34.150 49.250 36.810 52.250 ;
      RECT 36.650 52.250 36.810 52.760 ;
      RECT 20.850 39.425 29.150 39.635 ;
      RECT 20.720 39.820 20.980 54.680 ;
      RECT 21.550 39.820 21.810 54.680 ;
      RECT 42.630 42.320 42.890 52.180 ;
      RECT 50.850 54.865 59.150 55.075 ;
      RECT 43.190 41.740 43.350 49.250 ;
      RECT 50.850 39.425 59.150 39.635 ;
      RECT 43.190 49.250 45.850 52.250 ;
      RECT 41.250 42.320 41.510 52.180 ;
      RECT 43.190 52.250 43.350 52.760 ;
      RECT 50.720 39.820 50.980 54.680 ;
      RECT 50.260 39.080 59.740 39.240 ;
      RECT 59.580 39.240 59.740 42.250 ;
      RECT 59.580 42.250 62.240 45.250 ;
      RECT 50.260 39.240 50.420 55.260 ;
      RECT 59.580 45.250 59.740 55.260 ;
      RECT 47.850 77.820 48.110 79.680 ;
      RECT 48.630 77.820 48.890 79.680 ;
      RECT 49.410 77.820 49.670 79.680 ;
      RECT 50.190 77.820 50.450 79.680 ;
      RECT 50.970 77.820 51.230 79.680 ;
      RECT 51.750 77.820 52.010 79.680 ;
      RECT 52.530 77.820 52.790 79.680 ;
      RECT 53.310 77.820 53.570 79.680 ;
      RECT 54.090 77.820 54.350 79.680 ;
      RECT 54.870 77.820 55.130 79.680 ;
      RECT 55.650 77.820 55.910 79.680 ;
      RECT 56.430 77.820 56.690 79.680 ;
      RECT 57.210 77.820 57.470 79.680 ;
      RECT 57.990 77.820 58.250 79.680 ;
      RECT 58.770 77.820 59.030 79.680 ;
      RECT 59.550 77.820 59.810 79.680 ;
      RECT 60.330 77.820 60.590 79.680 ;
      RECT 61.110 77.820 61.370 79.680 ;
      RECT 61.890 77.820 62.150 79.680 ;
      RECT 67.090 77.820 67.350 79.680 ;
      RECT 67.870 77.820 68.130 79.680 ;
      RECT 68.650 77.820 68.910 79.680 ;
      RECT 50.260 55.260 59.740 55.420 ;
      RECT 47.980 79.865 62.020 80.075 ;
      RECT 67.220 79.865 68.780 80.075 ;
      RECT 51.550 39.820 51.810 54.680 ;
      RECT 78.380 6.000 80.000 61.000 ;
      RECT 52.380 39.820 52.640 54.680 ;
      RECT 47.980 77.425 62.020 77.635 ;
      RECT 67.220 77.425 68.780 77.635 ;
      RECT 44.890 77.080 62.610 77.240 ;
      RECT 44.890 77.240 47.550 79.050 ;
      RECT 47.390 79.050 47.550 80.260 ;
      RECT 62.450 77.240 62.610 80.260 ;
      RECT 47.390 80.260 62.610 80.420 ;
      RECT 66.630 77.080 71.870 77.240 ;
      RECT 69.210 77.240 71.870 79.050 ;
      RECT 66.630 77.240 66.790 80.260 ;
      RECT 69.210 79.050 69.370 80.260 ;
      RECT 66.630 80.260 69.370 80.420 ;
      RECT 53.210 39.820 53.470 54.680 ;
      RECT 54.040 39.820 54.300 54.680 ;
      RECT 54.870 39.820 55.130 54.680 ;
      RECT 55.700 39.820 55.960 54.680 ;
      RECT 56.530 39.820 56.790 54.680 ;
      RECT 57.360 39.820 57.620 54.680 ;
      RECT 58.190 39.820 58.450 54.680 ;
      RECT 59.020 39.820 59.280 54.680 ;
    LAYER Metal2 ;
      RECT 20.850 39.385 29.150 39.675 ;
      RECT 50.850 39.385 59.150 39.675 ;
      RECT 37.240 41.885 42.760 42.175 ;
      RECT 17.760 42.250 20.260 45.250 ;
      RECT 59.740 42.250 62.240 45.250 ;
      RECT 37.140 42.385 37.340 52.115 ;
      RECT 38.520 42.385 38.720 52.115 ;
      RECT 39.900 42.385 40.100 52.115 ;
      RECT 41.280 42.385 41.480 52.115 ;
      RECT 42.660 42.385 42.860 52.115 ;
      RECT 34.150 49.250 36.650 52.250 ;
      RECT 43.350 49.250 45.850 52.250 ;
      RECT 20.750 39.885 20.950 54.615 ;
      RECT 21.580 39.885 21.780 54.615 ;
      RECT 22.410 39.885 22.610 54.615 ;
      RECT 23.240 39.885 23.440 54.615 ;
      RECT 24.070 39.885 24.270 54.615 ;
      RECT 24.900 39.885 25.100 54.615 ;
      RECT 25.730 39.885 25.930 54.615 ;
      RECT 26.560 39.885 26.760 54.615 ;
      RECT 27.390 39.885 27.590 54.615 ;
      RECT 28.220 39.885 28.420 54.615 ;
      RECT 29.050 39.885 29.250 54.615 ;
      RECT 50.750 39.885 50.950 54.615 ;
      RECT 51.580 39.885 51.780 54.615 ;
      RECT 52.410 39.885 52.610 54.615 ;
      RECT 53.240 39.885 53.440 54.615 ;
      RECT 54.070 39.885 54.270 54.615 ;
      RECT 54.900 39.885 55.100 54.615 ;
      RECT 55.730 39.885 55.930 54.615 ;
      RECT 56.560 39.885 56.760 54.615 ;
      RECT 57.390 39.885 57.590 54.615 ;
      RECT 58.220 39.885 58.420 54.615 ;
      RECT 59.050 39.885 59.250 54.615 ;
      RECT 37.240 52.325 42.760 52.615 ;
      RECT 39.500 52.615 40.500 62.000 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 17.200 77.385 32.800 77.675 ;
      RECT 47.980 77.385 62.020 77.675 ;
      RECT 67.220 77.385 68.780 77.675 ;
      RECT 33.390 77.080 35.890 79.050 ;
      RECT 44.890 77.080 47.390 79.050 ;
      RECT 69.370 77.080 71.870 79.050 ;
      RECT 17.100 77.885 17.300 79.615 ;
      RECT 17.880 77.885 18.080 79.615 ;
      RECT 18.660 77.885 18.860 79.615 ;
      RECT 19.440 77.885 19.640 79.615 ;
      RECT 20.220 77.885 20.420 79.615 ;
      RECT 21.000 77.885 21.200 79.615 ;
      RECT 21.780 77.885 21.980 79.615 ;
      RECT 22.560 77.885 22.760 79.615 ;
      RECT 23.340 77.885 23.540 79.615 ;
      RECT 24.120 77.885 24.320 79.615 ;
      RECT 24.900 77.885 25.100 79.615 ;
      RECT 25.680 77.885 25.880 79.615 ;
      RECT 26.460 77.885 26.660 79.615 ;
      RECT 27.240 77.885 27.440 79.615 ;
      RECT 28.020 77.885 28.220 79.615 ;
      RECT 28.800 77.885 29.000 79.615 ;
      RECT 29.580 77.885 29.780 79.615 ;
      RECT 30.360 77.885 30.560 79.615 ;
      RECT 31.140 77.885 31.340 79.615 ;
      RECT 31.920 77.885 32.120 79.615 ;
      RECT 32.700 77.885 32.900 79.615 ;
      RECT 47.880 77.885 48.080 79.615 ;
      RECT 48.660 77.885 48.860 79.615 ;
      RECT 49.440 77.885 49.640 79.615 ;
      RECT 50.220 77.885 50.420 79.615 ;
      RECT 51.000 77.885 51.200 79.615 ;
      RECT 51.780 77.885 51.980 79.615 ;
      RECT 52.560 77.885 52.760 79.615 ;
      RECT 53.340 77.885 53.540 79.615 ;
      RECT 54.120 77.885 54.320 79.615 ;
      RECT 54.900 77.885 55.100 79.615 ;
      RECT 55.680 77.885 55.880 79.615 ;
      RECT 56.460 77.885 56.660 79.615 ;
      RECT 57.240 77.885 57.440 79.615 ;
      RECT 58.020 77.885 58.220 79.615 ;
      RECT 58.800 77.885 59.000 79.615 ;
      RECT 59.580 77.885 59.780 79.615 ;
      RECT 60.360 77.885 60.560 79.615 ;
      RECT 61.140 77.885 61.340 79.615 ;
      RECT 61.920 77.885 62.120 79.615 ;
      RECT 67.120 77.885 67.320 79.615 ;
      RECT 67.900 77.885 68.100 79.615 ;
      RECT 68.680 77.885 68.880 79.615 ;
      RECT 17.200 79.825 62.020 80.115 ;
      RECT 67.220 79.825 68.780 80.115 ;
      RECT 63.820 76.350 64.820 178.000 ;
      RECT 5.500 54.825 29.150 55.325 ;
      RECT 5.500 55.325 6.500 178.000 ;
      RECT 6.260 178.000 6.740 180.000 ;
      RECT 73.260 178.000 73.420 180.000 ;
      RECT 50.850 54.825 74.500 55.325 ;
      RECT 73.500 55.325 74.500 178.000 ;
      RECT 74.420 178.000 74.740 180.000 ;
    LAYER Metal3 ;
      RECT 17.760 42.250 20.260 45.250 ;
      RECT 59.740 42.250 62.240 45.250 ;
      RECT 20.750 42.385 59.250 46.750 ;
      RECT 37.140 47.750 42.860 52.115 ;
      RECT 34.150 49.250 36.650 52.250 ;
      RECT 43.350 49.250 45.850 52.250 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 33.390 77.080 35.890 79.050 ;
      RECT 44.890 77.080 47.390 79.050 ;
      RECT 69.370 77.080 71.870 79.050 ;
      RECT 17.050 77.885 17.350 79.615 ;
      RECT 18.610 77.885 18.910 79.615 ;
      RECT 20.170 77.885 20.470 79.615 ;
      RECT 21.730 77.885 22.030 79.615 ;
      RECT 23.290 77.885 23.590 79.615 ;
      RECT 24.850 77.885 25.150 79.615 ;
      RECT 26.410 77.885 26.710 79.615 ;
      RECT 27.970 77.885 28.270 79.615 ;
      RECT 29.530 77.885 29.830 79.615 ;
      RECT 31.090 77.885 31.390 79.615 ;
      RECT 20.750 47.750 29.250 52.115 ;
      RECT 24.500 52.115 25.500 76.350 ;
      RECT 17.830 76.350 32.170 76.750 ;
      RECT 17.830 76.750 18.130 79.615 ;
      RECT 19.390 76.750 19.690 79.615 ;
      RECT 20.950 76.750 21.250 79.615 ;
      RECT 22.510 76.750 22.810 79.615 ;
      RECT 24.070 76.750 24.370 79.615 ;
      RECT 25.630 76.750 25.930 79.615 ;
      RECT 27.190 76.750 27.490 79.615 ;
      RECT 28.750 76.750 29.050 79.615 ;
      RECT 30.310 76.750 30.610 79.615 ;
      RECT 31.870 76.750 32.170 79.615 ;
      RECT 32.650 77.885 32.950 79.615 ;
      RECT 47.830 77.885 48.130 79.615 ;
      RECT 49.390 77.885 49.690 79.615 ;
      RECT 50.950 77.885 51.250 79.615 ;
      RECT 52.510 77.885 52.810 79.615 ;
      RECT 54.070 77.885 54.370 79.615 ;
      RECT 55.630 77.885 55.930 79.615 ;
      RECT 57.190 77.885 57.490 79.615 ;
      RECT 58.750 77.885 59.050 79.615 ;
      RECT 60.310 77.885 60.610 79.615 ;
      RECT 61.870 77.885 62.170 79.615 ;
      RECT 67.070 77.885 67.370 79.615 ;
      RECT 50.750 47.750 59.250 52.115 ;
      RECT 54.500 52.115 55.500 76.350 ;
      RECT 48.610 76.350 68.150 76.750 ;
      RECT 48.610 76.750 48.910 79.615 ;
      RECT 50.170 76.750 50.470 79.615 ;
      RECT 51.730 76.750 52.030 79.615 ;
      RECT 53.290 76.750 53.590 79.615 ;
      RECT 54.850 76.750 55.150 79.615 ;
      RECT 56.410 76.750 56.710 79.615 ;
      RECT 57.970 76.750 58.270 79.615 ;
      RECT 59.530 76.750 59.830 79.615 ;
      RECT 61.090 76.750 61.390 79.615 ;
      RECT 67.850 76.750 68.150 79.615 ;
      RECT 68.630 77.885 68.930 79.615 ;
    LAYER Metal4 ;
      RECT 38.500 62.000 41.500 64.000 ;
    LAYER Metal5 ;
      RECT 38.500 62.000 41.500 64.000 ;
    LAYER TopMetal1 ;
      RECT 38.500 62.000 41.500 64.000 ;
  END
END vm_ea_p

END LIBRARY
