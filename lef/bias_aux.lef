VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_aux
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias_aux 0 0 ;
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
  PIN VBNEA
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 16.000 62.000 64.000 64.000 ;
    END
  END VBNEA
  PIN VCM
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 16.000 121.500 64.000 123.500 ;
    END
  END VCM
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.260 178.000 30.260 180.000 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 67.770 10.115 68.230 10.405 ;
      RECT 59.770 12.365 60.230 12.655 ;
      RECT 59.770 27.345 60.230 27.635 ;
      RECT 59.110 11.680 60.890 11.840 ;
      RECT 59.110 11.840 59.270 18.500 ;
      RECT 56.610 18.500 59.270 21.500 ;
      RECT 59.110 21.500 59.270 28.160 ;
      RECT 60.730 11.840 60.890 28.160 ;
      RECT 59.110 28.160 60.890 28.320 ;
      RECT 67.770 29.595 68.230 29.885 ;
      RECT 67.110 9.430 68.890 9.590 ;
      RECT 68.730 9.590 68.890 18.500 ;
      RECT 68.730 18.500 71.390 21.500 ;
      RECT 67.110 9.590 67.270 30.410 ;
      RECT 68.730 21.500 68.890 30.410 ;
      RECT 67.110 30.410 68.890 30.570 ;
      RECT 18.620 44.425 21.380 44.635 ;
      RECT 39.170 44.425 40.830 44.635 ;
      RECT 18.490 44.820 18.750 49.680 ;
      RECT 19.870 44.820 20.130 49.680 ;
      RECT 21.250 44.820 21.510 49.680 ;
      RECT 39.040 44.820 39.300 49.680 ;
      RECT 39.870 44.820 40.130 49.680 ;
      RECT 40.700 44.820 40.960 49.680 ;
      RECT 18.620 49.865 21.380 50.075 ;
      RECT 39.170 49.865 40.830 50.075 ;
      RECT 18.030 44.080 21.970 44.240 ;
      RECT 18.030 44.240 18.190 45.750 ;
      RECT 15.530 45.750 18.190 48.750 ;
      RECT 18.030 48.750 18.190 50.260 ;
      RECT 21.810 44.240 21.970 50.260 ;
      RECT 18.030 50.260 21.970 50.420 ;
      RECT 38.580 44.080 41.420 44.240 ;
      RECT 38.580 44.240 38.740 45.750 ;
      RECT 36.080 45.750 38.740 48.750 ;
      RECT 38.580 48.750 38.740 50.260 ;
      RECT 41.260 44.240 41.420 50.260 ;
      RECT 38.580 50.260 41.420 50.420 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 78.380 6.000 80.000 61.000 ;
      RECT 19.120 76.985 20.880 77.195 ;
      RECT 39.120 77.565 40.880 77.775 ;
      RECT 38.990 77.960 39.250 79.540 ;
      RECT 39.870 77.960 40.130 79.540 ;
      RECT 40.750 77.960 41.010 79.540 ;
      RECT 39.120 79.725 40.880 79.935 ;
      RECT 18.990 77.380 19.250 80.120 ;
      RECT 19.870 77.380 20.130 80.120 ;
      RECT 20.750 77.380 21.010 80.120 ;
      RECT 38.530 77.220 41.470 77.250 ;
      RECT 38.530 77.250 43.970 77.380 ;
      RECT 38.530 77.380 38.690 80.120 ;
      RECT 41.310 77.380 43.970 80.120 ;
      RECT 38.530 80.120 43.970 80.250 ;
      RECT 38.530 80.250 41.470 80.280 ;
      RECT 19.120 80.305 20.880 80.515 ;
      RECT 18.530 76.640 21.470 76.800 ;
      RECT 18.530 76.800 18.690 77.250 ;
      RECT 16.030 77.250 18.690 80.250 ;
      RECT 18.530 80.250 18.690 80.700 ;
      RECT 21.310 76.800 21.470 80.700 ;
      RECT 18.530 80.700 21.470 80.860 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 78.380 65.000 80.000 140.170 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 78.380 148.420 80.000 148.580 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 78.380 156.920 80.000 157.080 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 78.380 166.920 80.000 167.080 ;
    LAYER Via1 ;
      RECT 67.905 10.165 68.095 10.355 ;
      RECT 59.905 12.415 60.095 12.605 ;
      RECT 56.805 18.705 58.915 21.295 ;
      RECT 69.085 18.705 71.195 21.295 ;
      RECT 59.905 27.395 60.095 27.585 ;
      RECT 67.905 29.645 68.095 29.835 ;
      RECT 19.215 44.435 19.405 44.625 ;
      RECT 20.595 44.435 20.785 44.625 ;
      RECT 39.490 44.435 39.680 44.625 ;
      RECT 40.320 44.435 40.510 44.625 ;
      RECT 15.725 45.955 17.835 48.545 ;
      RECT 36.275 45.955 38.385 48.545 ;
      RECT 18.525 44.995 18.715 49.505 ;
      RECT 19.905 44.995 20.095 49.505 ;
      RECT 21.285 44.995 21.475 49.505 ;
      RECT 39.075 44.995 39.265 49.505 ;
      RECT 39.905 44.995 40.095 49.505 ;
      RECT 40.735 44.995 40.925 49.505 ;
      RECT 19.215 49.875 19.405 50.065 ;
      RECT 20.595 49.875 20.785 50.065 ;
      RECT 39.490 49.875 39.680 50.065 ;
      RECT 40.320 49.875 40.510 50.065 ;
      RECT 19.465 76.995 19.655 77.185 ;
      RECT 20.345 76.995 20.535 77.185 ;
      RECT 39.465 77.575 39.655 77.765 ;
      RECT 40.345 77.575 40.535 77.765 ;
      RECT 39.025 78.175 39.215 79.325 ;
      RECT 39.905 78.175 40.095 79.325 ;
      RECT 40.785 78.175 40.975 79.325 ;
      RECT 19.025 77.695 19.215 79.805 ;
      RECT 19.905 77.695 20.095 79.805 ;
      RECT 20.785 77.695 20.975 79.805 ;
      RECT 39.465 79.735 39.655 79.925 ;
      RECT 40.345 79.735 40.535 79.925 ;
      RECT 16.225 77.455 18.335 80.045 ;
      RECT 41.665 77.455 43.775 80.045 ;
      RECT 19.465 80.315 19.655 80.505 ;
      RECT 20.345 80.315 20.535 80.505 ;
    LAYER Metal2 ;
      RECT 69.190 7.500 71.390 10.075 ;
      RECT 67.820 10.075 71.390 10.445 ;
      RECT 56.610 18.500 59.110 21.500 ;
      RECT 68.890 18.500 71.390 21.500 ;
      RECT 59.820 12.325 64.250 12.695 ;
      RECT 63.750 12.695 64.250 29.555 ;
      RECT 63.750 29.555 68.180 29.925 ;
      RECT 18.620 44.385 21.380 44.675 ;
      RECT 39.170 44.385 40.830 44.675 ;
      RECT 15.530 45.750 18.030 48.750 ;
      RECT 36.080 45.750 38.580 48.750 ;
      RECT 18.520 44.885 18.720 49.615 ;
      RECT 21.280 44.885 21.480 49.615 ;
      RECT 39.070 44.885 39.270 49.615 ;
      RECT 40.730 44.885 40.930 49.615 ;
      RECT 19.900 44.885 20.100 49.825 ;
      RECT 18.620 49.825 21.380 50.115 ;
      RECT 39.900 44.885 40.100 49.825 ;
      RECT 39.170 49.825 40.830 50.115 ;
      RECT 18.500 62.000 21.500 64.000 ;
      RECT 59.750 27.305 60.250 66.500 ;
      RECT 58.750 66.500 61.250 69.000 ;
      RECT 19.120 76.945 20.880 77.235 ;
      RECT 39.120 77.525 40.880 77.815 ;
      RECT 39.020 78.025 39.220 79.475 ;
      RECT 39.900 78.025 40.100 79.475 ;
      RECT 40.780 78.025 40.980 79.475 ;
      RECT 19.020 77.445 19.220 80.055 ;
      RECT 19.900 77.445 20.100 80.055 ;
      RECT 20.780 77.445 20.980 80.055 ;
      RECT 16.030 77.250 18.530 80.250 ;
      RECT 41.470 77.250 43.970 80.250 ;
      RECT 38.500 121.500 41.500 123.500 ;
      RECT 39.120 79.685 40.880 79.975 ;
      RECT 40.380 79.975 40.880 80.265 ;
      RECT 19.120 80.265 40.880 80.555 ;
      RECT 29.260 80.555 30.260 178.000 ;
    LAYER Via2 ;
      RECT 69.475 7.680 71.105 10.270 ;
      RECT 63.905 18.185 64.095 19.815 ;
      RECT 56.805 18.705 58.915 21.295 ;
      RECT 69.085 18.705 71.195 21.295 ;
      RECT 39.075 45.050 39.265 45.720 ;
      RECT 40.735 45.050 40.925 45.720 ;
      RECT 15.725 45.955 17.835 48.545 ;
      RECT 36.275 45.955 38.385 48.545 ;
      RECT 39.905 46.365 40.095 49.435 ;
      RECT 18.525 44.995 18.715 49.505 ;
      RECT 19.905 44.995 20.095 49.505 ;
      RECT 21.285 44.995 21.475 49.505 ;
      RECT 18.705 62.185 21.295 63.815 ;
      RECT 58.945 66.695 61.055 68.805 ;
      RECT 39.025 78.175 39.215 79.325 ;
      RECT 39.905 78.175 40.095 79.325 ;
      RECT 40.785 78.175 40.975 79.325 ;
      RECT 19.025 77.695 19.215 79.805 ;
      RECT 19.905 77.695 20.095 79.805 ;
      RECT 20.785 77.695 20.975 79.805 ;
      RECT 16.225 77.455 18.335 80.045 ;
      RECT 41.665 77.455 43.775 80.045 ;
      RECT 38.705 121.685 41.295 123.315 ;
    LAYER Metal3 ;
      RECT 69.190 7.500 71.390 10.445 ;
      RECT 56.610 18.500 59.110 21.500 ;
      RECT 68.890 18.500 71.390 21.500 ;
      RECT 63.750 18.000 64.250 44.885 ;
      RECT 39.070 44.885 64.250 45.885 ;
      RECT 15.530 45.750 18.030 48.750 ;
      RECT 36.080 45.750 38.580 48.750 ;
      RECT 18.520 44.885 18.720 49.615 ;
      RECT 21.280 44.885 21.480 49.615 ;
      RECT 58.750 66.500 61.250 69.000 ;
      RECT 39.020 78.025 39.220 79.475 ;
      RECT 40.780 78.025 40.980 79.475 ;
      RECT 19.020 77.445 19.220 80.055 ;
      RECT 19.850 44.885 20.150 62.000 ;
      RECT 18.500 62.000 21.500 64.000 ;
      RECT 19.850 64.000 20.150 80.055 ;
      RECT 20.780 77.445 20.980 80.055 ;
      RECT 16.030 77.250 18.530 80.250 ;
      RECT 41.470 77.250 43.970 80.250 ;
      RECT 39.850 46.185 40.150 121.500 ;
      RECT 38.500 121.500 41.500 123.500 ;
    LAYER Via3 ;
      RECT 69.475 7.680 71.105 10.270 ;
      RECT 56.805 18.705 58.915 21.295 ;
      RECT 69.085 18.705 71.195 21.295 ;
      RECT 0.360 7.175 4.390 32.325 ;
      RECT 75.610 7.175 79.640 32.325 ;
      RECT 15.725 45.955 17.835 48.545 ;
      RECT 36.275 45.955 38.385 48.545 ;
      RECT 18.525 44.995 18.715 49.505 ;
      RECT 21.285 44.995 21.475 49.505 ;
      RECT 0.360 34.675 4.390 59.825 ;
      RECT 75.610 34.675 79.640 59.825 ;
      RECT 18.705 62.185 21.295 63.815 ;
      RECT 58.945 66.695 61.055 68.805 ;
      RECT 39.025 78.175 39.215 79.325 ;
      RECT 40.785 78.175 40.975 79.325 ;
      RECT 19.025 77.695 19.215 79.805 ;
      RECT 20.785 77.695 20.975 79.805 ;
      RECT 16.225 77.455 18.335 80.045 ;
      RECT 41.665 77.455 43.775 80.045 ;
      RECT 0.410 66.175 2.040 91.325 ;
      RECT 77.960 66.175 79.590 91.325 ;
      RECT 0.410 93.675 2.040 118.825 ;
      RECT 77.960 93.675 79.590 118.825 ;
      RECT 38.705 121.685 41.295 123.315 ;
      RECT 0.360 126.065 4.390 133.935 ;
      RECT 75.610 126.065 79.640 133.935 ;
      RECT 3.175 140.125 4.325 155.675 ;
      RECT 75.675 140.125 76.825 155.675 ;
      RECT 0.410 156.625 2.040 157.775 ;
      RECT 77.960 156.625 79.590 157.775 ;
    LAYER Metal4 ;
      RECT 18.500 62.000 21.500 64.000 ;
      RECT 38.500 121.500 41.500 123.500 ;
    LAYER Via4 ;
      RECT 2.185 7.655 3.815 31.845 ;
      RECT 39.185 7.655 40.815 31.845 ;
      RECT 76.185 7.655 77.815 31.845 ;
      RECT 2.185 35.155 3.815 59.345 ;
      RECT 39.185 35.155 40.815 59.345 ;
      RECT 76.185 35.155 77.815 59.345 ;
      RECT 18.705 62.185 21.295 63.815 ;
      RECT 2.185 66.655 3.815 90.845 ;
      RECT 39.185 66.655 40.815 90.845 ;
      RECT 76.185 66.655 77.815 90.845 ;
      RECT 2.185 94.155 3.815 118.345 ;
      RECT 39.185 94.155 40.815 118.345 ;
      RECT 76.185 94.155 77.815 118.345 ;
      RECT 38.705 121.685 41.295 123.315 ;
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
      RECT 18.500 62.000 21.500 64.000 ;
      RECT 38.500 121.500 41.500 123.500 ;
    LAYER TopVia1 ;
      RECT 2.790 8.200 3.210 31.300 ;
      RECT 39.790 8.200 40.210 31.300 ;
      RECT 76.790 8.200 77.210 31.300 ;
      RECT 2.790 35.700 3.210 58.800 ;
      RECT 39.790 35.700 40.210 58.800 ;
      RECT 76.790 35.700 77.210 58.800 ;
      RECT 18.950 62.790 21.050 63.210 ;
      RECT 2.790 67.200 3.210 90.300 ;
      RECT 39.790 67.200 40.210 90.300 ;
      RECT 76.790 67.200 77.210 90.300 ;
      RECT 2.790 94.700 3.210 117.800 ;
      RECT 39.790 94.700 40.210 117.800 ;
      RECT 76.790 94.700 77.210 117.800 ;
      RECT 38.950 122.290 41.050 122.710 ;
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
      RECT 18.500 62.000 21.500 64.000 ;
      RECT 38.500 121.500 41.500 123.500 ;
    LAYER TopVia2 ;
      RECT 2.550 10.480 3.450 29.020 ;
      RECT 39.550 10.480 40.450 29.020 ;
      RECT 76.550 10.480 77.450 29.020 ;
      RECT 2.550 37.980 3.450 56.520 ;
      RECT 39.550 37.980 40.450 56.520 ;
      RECT 76.550 37.980 77.450 56.520 ;
      RECT 19.550 62.550 20.450 63.450 ;
      RECT 2.550 69.480 3.450 88.020 ;
      RECT 39.550 69.480 40.450 88.020 ;
      RECT 76.550 69.480 77.450 88.020 ;
      RECT 2.550 96.980 3.450 115.520 ;
      RECT 39.550 96.980 40.450 115.520 ;
      RECT 76.550 96.980 77.450 115.520 ;
      RECT 39.550 122.050 40.450 122.950 ;
      RECT 2.550 128.570 3.450 131.430 ;
      RECT 39.550 128.570 40.450 131.430 ;
      RECT 76.550 128.570 77.450 131.430 ;
  END
END bias_aux

END LIBRARY
