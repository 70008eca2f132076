VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO vm_slice
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN vm_slice 0 0 ;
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
        RECT 0.000 66.000 6.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 74.000 66.000 80.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 80.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 6.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 74.000 66.000 80.000 91.500 ;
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
        RECT 0.000 7.000 6.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 74.000 7.000 80.000 32.500 ;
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
        RECT 0.000 7.000 6.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 74.000 7.000 80.000 32.500 ;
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
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.750 178.000 64.250 180.000 ;
    END
  END OUT
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.340 178.000 40.340 180.000 ;
    END
  END GP
  PIN GN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.860 178.000 27.860 180.000 ;
    END
  END GN
  OBS
    LAYER Metal1 ;
      RECT 13.520 18.365 14.480 18.655 ;
      RECT 13.520 20.845 14.480 21.135 ;
      RECT 12.860 17.680 15.140 17.840 ;
      RECT 12.860 17.840 13.020 18.250 ;
      RECT 10.360 18.250 13.020 21.250 ;
      RECT 12.860 21.250 13.020 21.660 ;
      RECT 14.980 17.840 15.140 21.660 ;
      RECT 12.860 21.660 15.140 21.820 ;
      RECT 36.680 37.550 43.320 37.760 ;
      RECT 36.550 37.945 36.810 56.555 ;
      RECT 37.380 37.945 37.640 56.555 ;
      RECT 38.210 37.945 38.470 56.555 ;
      RECT 39.040 37.945 39.300 56.555 ;
      RECT 39.870 37.945 40.130 56.555 ;
      RECT 40.700 37.945 40.960 56.555 ;
      RECT 41.530 37.945 41.790 56.555 ;
      RECT 42.360 37.945 42.620 56.555 ;
      RECT 43.190 37.945 43.450 56.555 ;
      RECT 36.680 56.740 43.320 56.950 ;
      RECT 36.090 37.205 43.910 37.365 ;
      RECT 36.090 37.365 36.250 45.750 ;
      RECT 33.590 45.750 36.250 48.750 ;
      RECT 36.090 48.750 36.250 57.135 ;
      RECT 43.750 37.365 43.910 57.135 ;
      RECT 36.090 57.135 43.910 57.295 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 78.380 6.000 80.000 61.000 ;
      RECT 34.150 95.925 45.850 96.135 ;
      RECT 34.020 96.320 34.280 116.180 ;
      RECT 34.800 96.320 35.060 116.180 ;
      RECT 35.580 96.320 35.840 116.180 ;
      RECT 36.360 96.320 36.620 116.180 ;
      RECT 37.140 96.320 37.400 116.180 ;
      RECT 37.920 96.320 38.180 116.180 ;
      RECT 38.700 96.320 38.960 116.180 ;
      RECT 39.480 96.320 39.740 116.180 ;
      RECT 40.260 96.320 40.520 116.180 ;
      RECT 41.040 96.320 41.300 116.180 ;
      RECT 41.820 96.320 42.080 116.180 ;
      RECT 42.600 96.320 42.860 116.180 ;
      RECT 43.380 96.320 43.640 116.180 ;
      RECT 44.160 96.320 44.420 116.180 ;
      RECT 44.940 96.320 45.200 116.180 ;
      RECT 45.720 96.320 45.980 116.180 ;
      RECT 34.150 116.365 45.850 116.575 ;
      RECT 33.560 95.580 46.440 95.740 ;
      RECT 33.560 95.740 33.720 104.750 ;
      RECT 31.060 104.750 33.720 107.750 ;
      RECT 33.560 107.750 33.720 116.760 ;
      RECT 46.280 95.740 46.440 116.760 ;
      RECT 33.560 116.760 46.440 116.920 ;
      RECT 13.520 128.615 14.480 128.905 ;
      RECT 13.520 131.095 14.480 131.385 ;
      RECT 12.860 127.930 15.140 128.090 ;
      RECT 12.860 128.090 13.020 128.500 ;
      RECT 10.360 128.500 13.020 131.500 ;
      RECT 12.860 131.500 13.020 131.910 ;
      RECT 14.980 128.090 15.140 131.910 ;
      RECT 12.860 131.910 15.140 132.070 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 78.380 65.000 80.000 140.170 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 78.380 148.420 80.000 148.580 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 78.380 156.920 80.000 157.080 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 78.380 166.920 80.000 167.080 ;
    LAYER Metal2 ;
      RECT 12.000 1.500 16.000 5.000 ;
      RECT 13.500 5.000 14.500 18.695 ;
      RECT 10.360 18.250 12.860 21.250 ;
      RECT 36.680 37.510 43.320 37.800 ;
      RECT 33.590 45.750 36.090 48.750 ;
      RECT 36.580 38.010 36.780 56.490 ;
      RECT 37.410 38.010 37.610 56.490 ;
      RECT 38.240 38.010 38.440 56.490 ;
      RECT 39.070 38.010 39.270 56.490 ;
      RECT 39.900 38.010 40.100 56.490 ;
      RECT 40.730 38.010 40.930 56.490 ;
      RECT 41.560 38.010 41.760 56.490 ;
      RECT 42.390 38.010 42.590 56.490 ;
      RECT 43.220 38.010 43.420 56.490 ;
      RECT 34.150 95.885 45.850 96.175 ;
      RECT 31.060 104.750 33.560 107.750 ;
      RECT 34.050 96.385 34.250 116.115 ;
      RECT 34.830 96.385 35.030 116.115 ;
      RECT 35.610 96.385 35.810 116.115 ;
      RECT 36.390 96.385 36.590 116.115 ;
      RECT 37.170 96.385 37.370 116.115 ;
      RECT 37.950 96.385 38.150 116.115 ;
      RECT 38.730 96.385 38.930 116.115 ;
      RECT 39.510 96.385 39.710 116.115 ;
      RECT 40.290 96.385 40.490 116.115 ;
      RECT 41.070 96.385 41.270 116.115 ;
      RECT 41.850 96.385 42.050 116.115 ;
      RECT 42.630 96.385 42.830 116.115 ;
      RECT 43.410 96.385 43.610 116.115 ;
      RECT 44.190 96.385 44.390 116.115 ;
      RECT 44.970 96.385 45.170 116.115 ;
      RECT 45.750 96.385 45.950 116.115 ;
      RECT 12.000 61.640 16.000 64.360 ;
      RECT 13.500 64.360 14.500 128.945 ;
      RECT 10.360 128.500 12.860 131.500 ;
      RECT 13.500 131.055 14.500 137.000 ;
      RECT 13.500 20.805 14.500 24.750 ;
      RECT 13.500 24.750 27.860 25.750 ;
      RECT 26.860 25.750 27.860 56.700 ;
      RECT 26.860 56.700 43.320 57.200 ;
      RECT 26.860 57.200 27.860 178.000 ;
      RECT 34.150 116.325 45.850 116.615 ;
      RECT 39.340 116.615 40.340 178.000 ;
      RECT 55.750 1.500 64.250 178.000 ;
    LAYER Metal3 ;
      RECT 12.000 1.500 16.000 5.000 ;
      RECT 55.750 1.500 64.250 5.000 ;
      RECT 10.360 18.250 12.860 21.250 ;
      RECT 36.580 38.010 43.420 46.750 ;
      RECT 33.590 45.750 36.090 48.750 ;
      RECT 36.580 47.750 64.250 56.490 ;
      RECT 12.000 61.640 16.000 64.360 ;
      RECT 55.750 61.640 64.250 64.360 ;
      RECT 34.050 96.385 64.250 105.750 ;
      RECT 31.060 104.750 33.560 107.750 ;
      RECT 34.050 106.750 45.950 116.115 ;
      RECT 10.360 128.500 12.860 131.500 ;
      RECT 13.500 136.000 40.500 137.000 ;
    LAYER Metal4 ;
      RECT 12.000 1.500 16.000 5.000 ;
      RECT 55.750 1.500 64.250 5.000 ;
      RECT 12.000 61.640 16.000 64.360 ;
      RECT 55.750 61.640 64.250 64.360 ;
    LAYER Metal5 ;
      RECT 12.000 1.500 16.000 5.000 ;
      RECT 55.750 1.500 64.250 7.150 ;
      RECT 13.300 7.150 66.700 32.350 ;
      RECT 12.000 61.640 16.000 64.360 ;
      RECT 55.750 61.640 64.250 66.150 ;
      RECT 10.800 66.150 69.200 91.350 ;
    LAYER TopMetal1 ;
      RECT 12.000 1.500 16.000 7.950 ;
      RECT 14.100 7.950 33.700 17.750 ;
      RECT 46.300 7.950 65.900 17.750 ;
      RECT 14.100 17.750 65.900 21.750 ;
      RECT 14.100 21.750 33.700 31.550 ;
      RECT 46.300 21.750 65.900 31.550 ;
      RECT 12.000 61.640 16.000 66.950 ;
      RECT 11.600 66.950 36.200 76.750 ;
      RECT 43.800 66.950 68.400 76.750 ;
      RECT 11.600 76.750 68.400 80.750 ;
      RECT 11.600 80.750 36.200 90.550 ;
      RECT 43.800 80.750 68.400 90.550 ;
  END
END vm_slice

END LIBRARY
