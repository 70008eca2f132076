VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vm_ea
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN vm_ea 0 0 ;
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
  PIN GN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 65.740 178.000 66.740 180.000 ;
    END
  END GN
  PIN VA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.460 178.000 25.460 180.000 ;
    END
  END VA
  PIN VC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 54.700 178.000 55.700 180.000 ;
    END
  END VC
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
      RECT 34.480 68.425 45.520 68.635 ;
      RECT 20.970 68.820 21.230 88.680 ;
      RECT 21.750 68.820 22.010 88.680 ;
      RECT 22.530 68.820 22.790 88.680 ;
      RECT 23.310 68.820 23.570 88.680 ;
      RECT 24.090 68.820 24.350 88.680 ;
      RECT 24.870 68.820 25.130 88.680 ;
      RECT 25.650 68.820 25.910 88.680 ;
      RECT 26.430 68.820 26.690 88.680 ;
      RECT 27.210 68.820 27.470 88.680 ;
      RECT 27.990 68.820 28.250 88.680 ;
      RECT 28.770 68.820 29.030 88.680 ;
      RECT 34.350 68.820 34.610 88.680 ;
      RECT 35.730 68.820 35.990 88.680 ;
      RECT 37.110 68.820 37.370 88.680 ;
      RECT 38.490 68.820 38.750 88.680 ;
      RECT 39.870 68.820 40.130 88.680 ;
      RECT 41.250 68.820 41.510 88.680 ;
      RECT 42.630 68.820 42.890 88.680 ;
      RECT 44.010 68.820 44.270 88.680 ;
      RECT 45.390 68.820 45.650 88.680 ;
      RECT 50.970 68.820 51.230 88.680 ;
      RECT 51.750 68.820 52.010 88.680 ;
      RECT 52.530 68.820 52.790 88.680 ;
      RECT 53.310 68.820 53.570 88.680 ;
      RECT 54.090 68.820 54.350 88.680 ;
      RECT 54.870 68.820 55.130 88.680 ;
      RECT 55.650 68.820 55.910 88.680 ;
      RECT 56.430 68.820 56.690 88.680 ;
      RECT 57.210 68.820 57.470 88.680 ;
      RECT 57.990 68.820 58.250 88.680 ;
      RECT 58.770 68.820 59.030 88.680 ;
      RECT 34.480 88.865 45.520 89.075 ;
      RECT 20.510 83.750 20.670 89.260 ;
      RECT 29.330 68.240 29.490 89.260 ;
      RECT 33.890 68.080 46.110 68.240 ;
      RECT 33.890 76.750 34.050 89.260 ;
      RECT 45.950 76.750 46.110 89.260 ;
      RECT 33.890 89.260 46.110 89.420 ;
      RECT 50.510 68.240 50.670 89.260 ;
      RECT 59.330 83.750 59.490 89.260 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 78.380 65.000 80.000 140.170 ;
      RECT 50.510 89.260 59.490 89.420 ;
      RECT 51.100 88.865 58.900 89.075 ;
      RECT 78.380 148.420 80.000 148.580 ;
      RECT 78.380 156.920 80.000 157.080 ;
      RECT 78.380 166.920 80.000 167.080 ;
      RECT 20.510 89.260 29.490 89.420 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 21.100 88.865 28.900 89.075 ;
      RECT 18.010 80.750 20.670 83.750 ;
      RECT 20.510 68.080 29.490 68.240 ;
      RECT 33.890 68.240 34.050 73.750 ;
      RECT 31.390 73.750 34.050 76.750 ;
      RECT 20.510 68.240 20.670 80.750 ;
      RECT 32.340 46.820 32.600 47.680 ;
      RECT 33.170 46.820 33.430 47.680 ;
      RECT 16.700 47.865 33.300 48.075 ;
      RECT 16.110 46.080 33.890 46.240 ;
      RECT 33.730 46.240 33.890 46.950 ;
      RECT 16.110 46.240 16.270 48.260 ;
      RECT 33.730 46.950 36.390 48.260 ;
      RECT 16.110 48.260 36.390 48.420 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 21.100 68.425 28.900 68.635 ;
      RECT 16.700 46.425 33.300 46.635 ;
      RECT 16.570 46.820 16.830 47.680 ;
      RECT 17.400 46.820 17.660 47.680 ;
      RECT 18.230 46.820 18.490 47.680 ;
      RECT 19.060 46.820 19.320 47.680 ;
      RECT 19.890 46.820 20.150 47.680 ;
      RECT 20.720 46.820 20.980 47.680 ;
      RECT 21.550 46.820 21.810 47.680 ;
      RECT 22.380 46.820 22.640 47.680 ;
      RECT 23.210 46.820 23.470 47.680 ;
      RECT 24.040 46.820 24.300 47.680 ;
      RECT 24.870 46.820 25.130 47.680 ;
      RECT 25.700 46.820 25.960 47.680 ;
      RECT 26.530 46.820 26.790 47.680 ;
      RECT 27.360 46.820 27.620 47.680 ;
      RECT 28.190 46.820 28.450 47.680 ;
      RECT 29.020 46.820 29.280 47.680 ;
      RECT 29.850 46.820 30.110 47.680 ;
      RECT 30.680 46.820 30.940 47.680 ;
      RECT 31.510 46.820 31.770 47.680 ;
      RECT 59.330 68.240 59.490 80.750 ;
      RECT 59.330 80.750 61.990 83.750 ;
      RECT 45.950 73.750 48.610 76.750 ;
      RECT 45.950 68.240 46.110 73.750 ;
      RECT 50.510 68.080 59.490 68.240 ;
      RECT 62.340 46.820 62.600 47.680 ;
      RECT 69.040 46.820 69.300 47.680 ;
      RECT 69.870 46.820 70.130 47.680 ;
      RECT 70.700 46.820 70.960 47.680 ;
      RECT 69.170 46.425 70.830 46.635 ;
      RECT 47.530 47.865 62.470 48.075 ;
      RECT 69.170 47.865 70.830 48.075 ;
      RECT 47.530 46.425 62.470 46.635 ;
      RECT 46.940 46.080 63.060 46.240 ;
      RECT 46.940 46.240 47.100 46.950 ;
      RECT 44.440 46.950 47.100 48.260 ;
      RECT 62.900 46.240 63.060 48.260 ;
      RECT 44.440 48.260 63.060 48.420 ;
      RECT 68.580 46.080 71.420 46.240 ;
      RECT 71.260 46.240 71.420 46.950 ;
      RECT 68.580 46.240 68.740 48.260 ;
      RECT 71.260 46.950 73.920 48.260 ;
      RECT 68.580 48.260 73.920 48.420 ;
      RECT 47.400 46.820 47.660 47.680 ;
      RECT 78.380 6.000 80.000 61.000 ;
      RECT 48.230 46.820 48.490 47.680 ;
      RECT 49.060 46.820 49.320 47.680 ;
      RECT 51.100 68.425 58.900 68.635 ;
      RECT 49.890 46.820 50.150 47.680 ;
      RECT 50.720 46.820 50.980 47.680 ;
      RECT 51.550 46.820 51.810 47.680 ;
      RECT 52.380 46.820 52.640 47.680 ;
      RECT 53.210 46.820 53.470 47.680 ;
      RECT 54.040 46.820 54.300 47.680 ;
      RECT 54.870 46.820 55.130 47.680 ;
      RECT 55.700 46.820 55.960 47.680 ;
      RECT 56.530 46.820 56.790 47.680 ;
      RECT 57.360 46.820 57.620 47.680 ;
      RECT 58.190 46.820 58.450 47.680 ;
      RECT 59.020 46.820 59.280 47.680 ;
      RECT 59.850 46.820 60.110 47.680 ;
      RECT 60.680 46.820 60.940 47.680 ;
      RECT 61.510 46.820 61.770 47.680 ;
    LAYER Metal2 ;
      RECT 16.700 46.385 62.470 46.675 ;
      RECT 34.480 68.385 45.520 68.675 ;
      RECT 34.480 88.825 45.520 89.115 ;
      RECT 39.500 89.115 40.500 121.500 ;
      RECT 24.500 89.115 25.500 178.000 ;
      RECT 54.500 89.115 55.500 178.000 ;
      RECT 65.580 49.250 66.580 178.000 ;
      RECT 55.700 178.000 55.740 180.000 ;
      RECT 54.260 178.000 54.700 180.000 ;
      RECT 65.580 178.000 65.740 180.000 ;
      RECT 25.460 178.000 25.740 180.000 ;
      RECT 24.260 178.000 24.460 180.000 ;
      RECT 38.500 121.500 41.500 123.500 ;
      RECT 26.560 46.885 26.760 47.615 ;
      RECT 27.390 46.885 27.590 47.615 ;
      RECT 28.220 46.885 28.420 47.615 ;
      RECT 29.050 46.885 29.250 47.615 ;
      RECT 29.880 46.885 30.080 47.615 ;
      RECT 30.710 46.885 30.910 47.615 ;
      RECT 31.540 46.885 31.740 47.615 ;
      RECT 32.370 46.885 32.570 47.615 ;
      RECT 33.200 46.885 33.400 47.615 ;
      RECT 16.700 47.825 33.300 48.115 ;
      RECT 33.890 46.950 36.390 48.420 ;
      RECT 21.100 68.385 28.900 68.675 ;
      RECT 16.600 46.885 16.800 47.615 ;
      RECT 31.390 73.750 33.890 76.750 ;
      RECT 13.420 49.250 14.420 78.250 ;
      RECT 18.010 80.750 20.510 83.750 ;
      RECT 21.000 68.885 21.200 88.615 ;
      RECT 21.780 68.885 21.980 88.615 ;
      RECT 22.560 68.885 22.760 88.615 ;
      RECT 23.340 68.885 23.540 88.615 ;
      RECT 24.120 68.885 24.320 88.615 ;
      RECT 24.900 68.885 25.100 88.615 ;
      RECT 25.680 68.885 25.880 88.615 ;
      RECT 26.460 68.885 26.660 88.615 ;
      RECT 27.240 68.885 27.440 88.615 ;
      RECT 28.020 68.885 28.220 88.615 ;
      RECT 28.800 68.885 29.000 88.615 ;
      RECT 34.380 68.885 34.580 88.615 ;
      RECT 35.760 68.885 35.960 88.615 ;
      RECT 37.140 68.885 37.340 88.615 ;
      RECT 38.520 68.885 38.720 88.615 ;
      RECT 39.900 68.885 40.100 88.615 ;
      RECT 41.280 68.885 41.480 88.615 ;
      RECT 42.660 68.885 42.860 88.615 ;
      RECT 17.430 46.885 17.630 47.615 ;
      RECT 18.260 46.885 18.460 47.615 ;
      RECT 19.090 46.885 19.290 47.615 ;
      RECT 19.920 46.885 20.120 47.615 ;
      RECT 21.100 88.825 28.900 89.115 ;
      RECT 20.750 46.885 20.950 47.615 ;
      RECT 21.580 46.885 21.780 47.615 ;
      RECT 22.410 46.885 22.610 47.615 ;
      RECT 23.240 46.885 23.440 47.615 ;
      RECT 24.070 46.885 24.270 47.615 ;
      RECT 24.900 46.885 25.100 47.615 ;
      RECT 25.730 46.885 25.930 47.615 ;
      RECT 52.410 46.885 52.610 47.615 ;
      RECT 53.240 46.885 53.440 47.615 ;
      RECT 54.070 46.885 54.270 47.615 ;
      RECT 54.900 46.885 55.100 47.615 ;
      RECT 55.730 46.885 55.930 47.615 ;
      RECT 56.560 46.885 56.760 47.615 ;
      RECT 57.390 46.885 57.590 47.615 ;
      RECT 58.220 46.885 58.420 47.615 ;
      RECT 59.050 46.885 59.250 47.615 ;
      RECT 59.880 46.885 60.080 47.615 ;
      RECT 60.710 46.885 60.910 47.615 ;
      RECT 61.540 46.885 61.740 47.615 ;
      RECT 62.370 46.885 62.570 47.615 ;
      RECT 69.070 46.885 69.270 47.615 ;
      RECT 69.900 46.885 70.100 47.615 ;
      RECT 70.730 46.885 70.930 47.615 ;
      RECT 69.170 46.385 70.830 46.675 ;
      RECT 47.530 47.825 62.470 48.115 ;
      RECT 44.040 68.885 44.240 88.615 ;
      RECT 45.420 68.885 45.620 88.615 ;
      RECT 51.000 68.885 51.200 88.615 ;
      RECT 51.780 68.885 51.980 88.615 ;
      RECT 52.560 68.885 52.760 88.615 ;
      RECT 53.340 68.885 53.540 88.615 ;
      RECT 54.120 68.885 54.320 88.615 ;
      RECT 54.900 68.885 55.100 88.615 ;
      RECT 55.680 68.885 55.880 88.615 ;
      RECT 56.460 68.885 56.660 88.615 ;
      RECT 57.240 68.885 57.440 88.615 ;
      RECT 58.020 68.885 58.220 88.615 ;
      RECT 58.800 68.885 59.000 88.615 ;
      RECT 69.170 47.825 70.830 48.115 ;
      RECT 47.430 46.885 47.630 47.615 ;
      RECT 44.440 46.950 46.940 48.420 ;
      RECT 71.420 46.950 73.920 48.420 ;
      RECT 48.260 46.885 48.460 47.615 ;
      RECT 49.090 46.885 49.290 47.615 ;
      RECT 51.100 68.385 58.900 68.675 ;
      RECT 51.100 88.825 58.900 89.115 ;
      RECT 49.920 46.885 50.120 47.615 ;
      RECT 46.110 73.750 48.610 76.750 ;
      RECT 50.750 46.885 50.950 47.615 ;
      RECT 51.580 46.885 51.780 47.615 ;
      RECT 59.490 80.750 61.990 83.750 ;
    LAYER Metal3 ;
      RECT 16.550 46.885 16.850 47.615 ;
      RECT 18.210 46.885 18.510 47.615 ;
      RECT 19.870 46.885 20.170 47.615 ;
      RECT 21.530 46.885 21.830 47.615 ;
      RECT 23.190 46.885 23.490 47.615 ;
      RECT 24.850 46.885 25.150 47.615 ;
      RECT 26.510 46.885 26.810 47.615 ;
      RECT 28.170 46.885 28.470 47.615 ;
      RECT 29.830 46.885 30.130 47.615 ;
      RECT 31.490 46.885 31.790 47.615 ;
      RECT 33.150 46.885 33.450 47.615 ;
      RECT 47.380 46.885 47.680 47.615 ;
      RECT 49.040 46.885 49.340 47.615 ;
      RECT 50.700 46.885 51.000 47.615 ;
      RECT 52.360 46.885 52.660 47.615 ;
      RECT 54.020 46.885 54.320 47.615 ;
      RECT 55.680 46.885 55.980 47.615 ;
      RECT 57.340 46.885 57.640 47.615 ;
      RECT 59.000 46.885 59.300 47.615 ;
      RECT 60.660 46.885 60.960 47.615 ;
      RECT 62.320 46.885 62.620 47.615 ;
      RECT 69.020 46.885 69.320 47.615 ;
      RECT 70.680 46.885 70.980 47.615 ;
      RECT 33.890 46.950 36.390 48.420 ;
      RECT 44.440 46.950 46.940 48.420 ;
      RECT 71.420 46.950 73.920 48.420 ;
      RECT 17.380 46.885 17.680 49.250 ;
      RECT 19.040 46.885 19.340 49.250 ;
      RECT 20.700 46.885 21.000 49.250 ;
      RECT 22.360 46.885 22.660 49.250 ;
      RECT 24.020 46.885 24.320 49.250 ;
      RECT 25.680 46.885 25.980 49.250 ;
      RECT 27.340 46.885 27.640 49.250 ;
      RECT 29.000 46.885 29.300 49.250 ;
      RECT 30.660 46.885 30.960 49.250 ;
      RECT 32.320 46.885 32.620 49.250 ;
      RECT 13.420 49.250 32.620 49.650 ;
      RECT 48.210 46.885 48.510 49.250 ;
      RECT 49.870 46.885 50.170 49.250 ;
      RECT 51.530 46.885 51.830 49.250 ;
      RECT 53.190 46.885 53.490 49.250 ;
      RECT 54.850 46.885 55.150 49.250 ;
      RECT 56.510 46.885 56.810 49.250 ;
      RECT 58.170 46.885 58.470 49.250 ;
      RECT 59.830 46.885 60.130 49.250 ;
      RECT 61.490 46.885 61.790 49.250 ;
      RECT 69.850 46.885 70.150 49.250 ;
      RECT 48.210 49.250 70.150 49.650 ;
      RECT 31.390 73.750 33.890 76.750 ;
      RECT 46.110 73.750 48.610 76.750 ;
      RECT 13.420 68.885 29.000 78.250 ;
      RECT 34.380 68.885 45.620 78.250 ;
      RECT 51.000 68.885 66.580 78.250 ;
      RECT 18.010 80.750 20.510 83.750 ;
      RECT 59.490 80.750 61.990 83.750 ;
      RECT 21.000 79.250 59.000 88.615 ;
      RECT 38.500 121.500 41.500 123.500 ;
    LAYER Metal4 ;
      RECT 38.500 121.500 41.500 123.500 ;
    LAYER Metal5 ;
      RECT 38.500 121.500 41.500 123.500 ;
    LAYER TopMetal1 ;
      RECT 38.500 121.500 41.500 123.500 ;
  END
END vm_ea

END LIBRARY
