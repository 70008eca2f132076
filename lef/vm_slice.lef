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
    LAYER Via1 ;
      RECT 13.700 18.415 14.300 18.605 ;
      RECT 10.555 18.455 12.665 21.045 ;
      RECT 13.700 20.895 14.300 21.085 ;
      RECT 37.000 37.560 37.190 37.750 ;
      RECT 37.830 37.560 38.020 37.750 ;
      RECT 38.660 37.560 38.850 37.750 ;
      RECT 39.490 37.560 39.680 37.750 ;
      RECT 40.320 37.560 40.510 37.750 ;
      RECT 41.150 37.560 41.340 37.750 ;
      RECT 41.980 37.560 42.170 37.750 ;
      RECT 42.810 37.560 43.000 37.750 ;
      RECT 33.785 45.955 35.895 48.545 ;
      RECT 36.585 38.275 36.775 56.225 ;
      RECT 37.415 38.275 37.605 56.225 ;
      RECT 38.245 38.275 38.435 56.225 ;
      RECT 39.075 38.275 39.265 56.225 ;
      RECT 39.905 38.275 40.095 56.225 ;
      RECT 40.735 38.275 40.925 56.225 ;
      RECT 41.565 38.275 41.755 56.225 ;
      RECT 42.395 38.275 42.585 56.225 ;
      RECT 43.225 38.275 43.415 56.225 ;
      RECT 37.000 56.750 37.190 56.940 ;
      RECT 37.830 56.750 38.020 56.940 ;
      RECT 38.660 56.750 38.850 56.940 ;
      RECT 39.490 56.750 39.680 56.940 ;
      RECT 40.320 56.750 40.510 56.940 ;
      RECT 41.150 56.750 41.340 56.940 ;
      RECT 41.980 56.750 42.170 56.940 ;
      RECT 42.810 56.750 43.000 56.940 ;
      RECT 34.445 95.935 34.635 96.125 ;
      RECT 35.225 95.935 35.415 96.125 ;
      RECT 36.005 95.935 36.195 96.125 ;
      RECT 36.785 95.935 36.975 96.125 ;
      RECT 37.565 95.935 37.755 96.125 ;
      RECT 38.345 95.935 38.535 96.125 ;
      RECT 39.125 95.935 39.315 96.125 ;
      RECT 39.905 95.935 40.095 96.125 ;
      RECT 40.685 95.935 40.875 96.125 ;
      RECT 41.465 95.935 41.655 96.125 ;
      RECT 42.245 95.935 42.435 96.125 ;
      RECT 43.025 95.935 43.215 96.125 ;
      RECT 43.805 95.935 43.995 96.125 ;
      RECT 44.585 95.935 44.775 96.125 ;
      RECT 45.365 95.935 45.555 96.125 ;
      RECT 31.255 104.955 33.365 107.545 ;
      RECT 34.055 96.555 34.245 115.945 ;
      RECT 34.835 96.555 35.025 115.945 ;
      RECT 35.615 96.555 35.805 115.945 ;
      RECT 36.395 96.555 36.585 115.945 ;
      RECT 37.175 96.555 37.365 115.945 ;
      RECT 37.955 96.555 38.145 115.945 ;
      RECT 38.735 96.555 38.925 115.945 ;
      RECT 39.515 96.555 39.705 115.945 ;
      RECT 40.295 96.555 40.485 115.945 ;
      RECT 41.075 96.555 41.265 115.945 ;
      RECT 41.855 96.555 42.045 115.945 ;
      RECT 42.635 96.555 42.825 115.945 ;
      RECT 43.415 96.555 43.605 115.945 ;
      RECT 44.195 96.555 44.385 115.945 ;
      RECT 44.975 96.555 45.165 115.945 ;
      RECT 45.755 96.555 45.945 115.945 ;
      RECT 34.445 116.375 34.635 116.565 ;
      RECT 35.225 116.375 35.415 116.565 ;
      RECT 36.005 116.375 36.195 116.565 ;
      RECT 36.785 116.375 36.975 116.565 ;
      RECT 37.565 116.375 37.755 116.565 ;
      RECT 38.345 116.375 38.535 116.565 ;
      RECT 39.125 116.375 39.315 116.565 ;
      RECT 39.905 116.375 40.095 116.565 ;
      RECT 40.685 116.375 40.875 116.565 ;
      RECT 41.465 116.375 41.655 116.565 ;
      RECT 42.245 116.375 42.435 116.565 ;
      RECT 43.025 116.375 43.215 116.565 ;
      RECT 43.805 116.375 43.995 116.565 ;
      RECT 44.585 116.375 44.775 116.565 ;
      RECT 45.365 116.375 45.555 116.565 ;
      RECT 13.700 128.665 14.300 128.855 ;
      RECT 10.555 128.705 12.665 131.295 ;
      RECT 13.700 131.145 14.300 131.335 ;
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
    LAYER Via2 ;
      RECT 12.225 1.715 15.775 4.785 ;
      RECT 55.825 1.715 64.175 4.785 ;
      RECT 10.555 18.455 12.665 21.045 ;
      RECT 37.415 38.205 37.605 46.555 ;
      RECT 39.075 38.205 39.265 46.555 ;
      RECT 40.735 38.205 40.925 46.555 ;
      RECT 42.395 38.205 42.585 46.555 ;
      RECT 33.785 45.955 35.895 48.545 ;
      RECT 36.585 47.945 36.775 56.295 ;
      RECT 38.245 47.945 38.435 56.295 ;
      RECT 39.905 47.945 40.095 56.295 ;
      RECT 41.565 47.945 41.755 56.295 ;
      RECT 43.225 47.945 43.415 56.295 ;
      RECT 55.825 47.945 64.175 56.295 ;
      RECT 12.225 61.705 15.775 64.295 ;
      RECT 55.825 61.705 64.175 64.295 ;
      RECT 34.055 96.650 34.245 105.480 ;
      RECT 35.615 96.650 35.805 105.480 ;
      RECT 37.175 96.650 37.365 105.480 ;
      RECT 38.735 96.650 38.925 105.480 ;
      RECT 40.295 96.650 40.485 105.480 ;
      RECT 41.855 96.650 42.045 105.480 ;
      RECT 43.415 96.650 43.605 105.480 ;
      RECT 44.975 96.650 45.165 105.480 ;
      RECT 55.825 96.650 64.175 105.480 ;
      RECT 31.255 104.955 33.365 107.545 ;
      RECT 34.835 107.020 35.025 115.850 ;
      RECT 36.395 107.020 36.585 115.850 ;
      RECT 37.955 107.020 38.145 115.850 ;
      RECT 39.515 107.020 39.705 115.850 ;
      RECT 41.075 107.020 41.265 115.850 ;
      RECT 42.635 107.020 42.825 115.850 ;
      RECT 44.195 107.020 44.385 115.850 ;
      RECT 45.755 107.020 45.945 115.850 ;
      RECT 10.555 128.705 12.665 131.295 ;
      RECT 13.665 136.165 14.335 136.835 ;
      RECT 39.665 136.165 40.335 136.835 ;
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
    LAYER Via3 ;
      RECT 12.225 1.715 15.775 4.785 ;
      RECT 55.825 1.715 64.175 4.785 ;
      RECT 10.555 18.455 12.665 21.045 ;
      RECT 0.360 7.175 4.390 32.325 ;
      RECT 75.610 7.175 79.640 32.325 ;
      RECT 36.785 38.205 43.215 46.555 ;
      RECT 33.785 45.955 35.895 48.545 ;
      RECT 0.360 34.675 4.390 59.825 ;
      RECT 75.610 34.675 79.640 59.825 ;
      RECT 12.225 61.705 15.775 64.295 ;
      RECT 55.825 61.705 64.175 64.295 ;
      RECT 0.410 66.175 2.040 91.325 ;
      RECT 77.960 66.175 79.590 91.325 ;
      RECT 31.255 104.955 33.365 107.545 ;
      RECT 34.145 107.020 45.855 115.850 ;
      RECT 0.410 93.675 2.040 118.825 ;
      RECT 77.960 93.675 79.590 118.825 ;
      RECT 10.555 128.705 12.665 131.295 ;
      RECT 0.360 126.065 4.390 133.935 ;
      RECT 75.610 126.065 79.640 133.935 ;
      RECT 3.175 140.125 4.325 155.675 ;
      RECT 75.675 140.125 76.825 155.675 ;
      RECT 0.410 156.625 2.040 157.775 ;
      RECT 77.960 156.625 79.590 157.775 ;
    LAYER Metal4 ;
      RECT 12.000 1.500 16.000 5.000 ;
      RECT 55.750 1.500 64.250 5.000 ;
      RECT 12.000 61.640 16.000 64.360 ;
      RECT 55.750 61.640 64.250 64.360 ;
    LAYER Via4 ;
      RECT 12.225 1.715 15.775 4.785 ;
      RECT 55.825 1.715 64.175 4.785 ;
      RECT 2.185 7.655 3.815 31.845 ;
      RECT 76.185 7.655 77.815 31.845 ;
      RECT 2.185 35.155 3.815 59.345 ;
      RECT 39.185 35.155 40.815 59.345 ;
      RECT 76.185 35.155 77.815 59.345 ;
      RECT 12.225 61.705 15.775 64.295 ;
      RECT 55.825 61.705 64.175 64.295 ;
      RECT 2.185 66.655 3.815 90.845 ;
      RECT 76.185 66.655 77.815 90.845 ;
      RECT 2.185 94.155 3.815 118.345 ;
      RECT 39.185 94.155 40.815 118.345 ;
      RECT 76.185 94.155 77.815 118.345 ;
      RECT 2.185 126.785 3.815 133.215 ;
      RECT 39.185 126.785 40.815 133.215 ;
      RECT 76.185 126.785 77.815 133.215 ;
      RECT 2.185 140.605 3.815 155.195 ;
      RECT 39.185 140.605 40.815 155.195 ;
      RECT 76.185 140.605 77.815 155.195 ;
      RECT 2.185 162.805 3.815 177.395 ;
      RECT 39.185 162.805 40.815 177.395 ;
      RECT 76.185 162.805 77.815 177.395 ;
    LAYER Metal5 ;
      RECT 12.000 1.500 16.000 5.000 ;
      RECT 55.750 1.500 64.250 7.150 ;
      RECT 13.300 7.150 66.700 32.350 ;
      RECT 12.000 61.640 16.000 64.360 ;
      RECT 55.750 61.640 64.250 66.150 ;
      RECT 10.800 66.150 69.200 91.350 ;
    LAYER TopVia1 ;
      RECT 12.530 2.200 15.470 4.300 ;
      RECT 2.790 8.200 3.210 31.300 ;
      RECT 76.790 8.200 77.210 31.300 ;
      RECT 2.790 35.700 3.210 58.800 ;
      RECT 39.790 35.700 40.210 58.800 ;
      RECT 76.790 35.700 77.210 58.800 ;
      RECT 12.530 62.370 15.470 63.630 ;
      RECT 2.790 67.200 3.210 90.300 ;
      RECT 76.790 67.200 77.210 90.300 ;
      RECT 2.790 94.700 3.210 117.800 ;
      RECT 39.790 94.700 40.210 117.800 ;
      RECT 76.790 94.700 77.210 117.800 ;
      RECT 2.790 127.270 3.210 132.730 ;
      RECT 39.790 127.270 40.210 132.730 ;
      RECT 76.790 127.270 77.210 132.730 ;
      RECT 2.790 141.230 3.210 156.770 ;
      RECT 39.790 141.230 40.210 156.770 ;
      RECT 76.790 141.230 77.210 156.770 ;
      RECT 2.790 161.230 3.210 176.770 ;
      RECT 39.790 161.230 40.210 176.770 ;
      RECT 76.790 161.230 77.210 176.770 ;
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
    LAYER TopVia2 ;
      RECT 2.550 10.480 3.450 29.020 ;
      RECT 76.550 10.480 77.450 29.020 ;
      RECT 2.550 37.980 3.450 56.520 ;
      RECT 39.550 37.980 40.450 56.520 ;
      RECT 76.550 37.980 77.450 56.520 ;
      RECT 2.550 69.480 3.450 88.020 ;
      RECT 76.550 69.480 77.450 88.020 ;
      RECT 2.550 96.980 3.450 115.520 ;
      RECT 39.550 96.980 40.450 115.520 ;
      RECT 76.550 96.980 77.450 115.520 ;
      RECT 2.550 128.570 3.450 131.430 ;
      RECT 39.550 128.570 40.450 131.430 ;
      RECT 76.550 128.570 77.450 131.430 ;
  END
END vm_slice

END LIBRARY
