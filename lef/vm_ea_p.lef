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
    LAYER Via1 ;
      RECT 43.545 49.455 45.655 52.045 ;
      RECT 48.275 77.435 48.465 77.625 ;
      RECT 49.055 77.435 49.245 77.625 ;
      RECT 49.835 77.435 50.025 77.625 ;
      RECT 50.615 77.435 50.805 77.625 ;
      RECT 51.395 77.435 51.585 77.625 ;
      RECT 52.175 77.435 52.365 77.625 ;
      RECT 52.955 77.435 53.145 77.625 ;
      RECT 53.735 77.435 53.925 77.625 ;
      RECT 54.515 77.435 54.705 77.625 ;
      RECT 55.295 77.435 55.485 77.625 ;
      RECT 56.075 77.435 56.265 77.625 ;
      RECT 56.855 77.435 57.045 77.625 ;
      RECT 57.635 77.435 57.825 77.625 ;
      RECT 58.415 77.435 58.605 77.625 ;
      RECT 59.195 77.435 59.385 77.625 ;
      RECT 59.975 77.435 60.165 77.625 ;
      RECT 60.755 77.435 60.945 77.625 ;
      RECT 61.535 77.435 61.725 77.625 ;
      RECT 67.515 77.435 67.705 77.625 ;
      RECT 68.295 77.435 68.485 77.625 ;
      RECT 45.085 77.250 47.195 78.880 ;
      RECT 69.565 77.250 71.675 78.880 ;
      RECT 47.885 78.175 48.075 79.325 ;
      RECT 48.665 78.175 48.855 79.325 ;
      RECT 49.445 78.175 49.635 79.325 ;
      RECT 50.225 78.175 50.415 79.325 ;
      RECT 51.005 78.175 51.195 79.325 ;
      RECT 51.785 78.175 51.975 79.325 ;
      RECT 52.565 78.175 52.755 79.325 ;
      RECT 53.345 78.175 53.535 79.325 ;
      RECT 54.125 78.175 54.315 79.325 ;
      RECT 54.905 78.175 55.095 79.325 ;
      RECT 55.685 78.175 55.875 79.325 ;
      RECT 56.465 78.175 56.655 79.325 ;
      RECT 57.245 78.175 57.435 79.325 ;
      RECT 58.025 78.175 58.215 79.325 ;
      RECT 58.805 78.175 58.995 79.325 ;
      RECT 59.585 78.175 59.775 79.325 ;
      RECT 60.365 78.175 60.555 79.325 ;
      RECT 61.145 78.175 61.335 79.325 ;
      RECT 61.925 78.175 62.115 79.325 ;
      RECT 67.125 78.175 67.315 79.325 ;
      RECT 67.905 78.175 68.095 79.325 ;
      RECT 68.685 78.175 68.875 79.325 ;
      RECT 48.275 79.875 48.465 80.065 ;
      RECT 49.055 79.875 49.245 80.065 ;
      RECT 49.835 79.875 50.025 80.065 ;
      RECT 50.615 79.875 50.805 80.065 ;
      RECT 51.395 79.875 51.585 80.065 ;
      RECT 52.175 79.875 52.365 80.065 ;
      RECT 52.955 79.875 53.145 80.065 ;
      RECT 53.735 79.875 53.925 80.065 ;
      RECT 54.515 79.875 54.705 80.065 ;
      RECT 55.295 79.875 55.485 80.065 ;
      RECT 56.075 79.875 56.265 80.065 ;
      RECT 56.855 79.875 57.045 80.065 ;
      RECT 57.635 79.875 57.825 80.065 ;
      RECT 58.415 79.875 58.605 80.065 ;
      RECT 59.195 79.875 59.385 80.065 ;
      RECT 59.975 79.875 60.165 80.065 ;
      RECT 60.755 79.875 60.945 80.065 ;
      RECT 61.535 79.875 61.725 80.065 ;
      RECT 67.515 79.875 67.705 80.065 ;
      RECT 68.295 79.875 68.485 80.065 ;
      RECT 19.055 77.435 19.245 77.625 ;
      RECT 19.835 77.435 20.025 77.625 ;
      RECT 20.615 77.435 20.805 77.625 ;
      RECT 21.395 77.435 21.585 77.625 ;
      RECT 22.175 77.435 22.365 77.625 ;
      RECT 22.955 77.435 23.145 77.625 ;
      RECT 23.735 77.435 23.925 77.625 ;
      RECT 24.515 77.435 24.705 77.625 ;
      RECT 25.295 77.435 25.485 77.625 ;
      RECT 26.075 77.435 26.265 77.625 ;
      RECT 26.855 77.435 27.045 77.625 ;
      RECT 27.635 77.435 27.825 77.625 ;
      RECT 28.415 77.435 28.605 77.625 ;
      RECT 29.195 77.435 29.385 77.625 ;
      RECT 29.975 77.435 30.165 77.625 ;
      RECT 30.755 77.435 30.945 77.625 ;
      RECT 31.535 77.435 31.725 77.625 ;
      RECT 32.315 77.435 32.505 77.625 ;
      RECT 33.585 77.250 35.695 78.880 ;
      RECT 17.495 77.435 17.685 77.625 ;
      RECT 18.275 77.435 18.465 77.625 ;
      RECT 17.105 78.175 17.295 79.325 ;
      RECT 17.495 79.875 17.685 80.065 ;
      RECT 18.275 79.875 18.465 80.065 ;
      RECT 19.055 79.875 19.245 80.065 ;
      RECT 19.835 79.875 20.025 80.065 ;
      RECT 20.615 79.875 20.805 80.065 ;
      RECT 21.395 79.875 21.585 80.065 ;
      RECT 22.175 79.875 22.365 80.065 ;
      RECT 22.955 79.875 23.145 80.065 ;
      RECT 23.735 79.875 23.925 80.065 ;
      RECT 24.515 79.875 24.705 80.065 ;
      RECT 25.295 79.875 25.485 80.065 ;
      RECT 26.075 79.875 26.265 80.065 ;
      RECT 26.855 79.875 27.045 80.065 ;
      RECT 27.635 79.875 27.825 80.065 ;
      RECT 28.415 79.875 28.605 80.065 ;
      RECT 29.195 79.875 29.385 80.065 ;
      RECT 29.975 79.875 30.165 80.065 ;
      RECT 30.755 79.875 30.945 80.065 ;
      RECT 31.535 79.875 31.725 80.065 ;
      RECT 32.315 79.875 32.505 80.065 ;
      RECT 17.885 78.175 18.075 79.325 ;
      RECT 18.665 78.175 18.855 79.325 ;
      RECT 19.445 78.175 19.635 79.325 ;
      RECT 20.225 78.175 20.415 79.325 ;
      RECT 21.005 78.175 21.195 79.325 ;
      RECT 21.785 78.175 21.975 79.325 ;
      RECT 22.565 78.175 22.755 79.325 ;
      RECT 23.345 78.175 23.535 79.325 ;
      RECT 24.125 78.175 24.315 79.325 ;
      RECT 24.905 78.175 25.095 79.325 ;
      RECT 25.685 78.175 25.875 79.325 ;
      RECT 26.465 78.175 26.655 79.325 ;
      RECT 27.245 78.175 27.435 79.325 ;
      RECT 28.025 78.175 28.215 79.325 ;
      RECT 28.805 78.175 28.995 79.325 ;
      RECT 29.585 78.175 29.775 79.325 ;
      RECT 30.365 78.175 30.555 79.325 ;
      RECT 31.145 78.175 31.335 79.325 ;
      RECT 31.925 78.175 32.115 79.325 ;
      RECT 32.705 78.175 32.895 79.325 ;
      RECT 28.225 39.955 28.415 54.545 ;
      RECT 29.055 39.955 29.245 54.545 ;
      RECT 21.170 54.875 21.360 55.065 ;
      RECT 22.000 54.875 22.190 55.065 ;
      RECT 22.830 54.875 23.020 55.065 ;
      RECT 23.660 54.875 23.850 55.065 ;
      RECT 24.490 54.875 24.680 55.065 ;
      RECT 25.320 54.875 25.510 55.065 ;
      RECT 26.150 54.875 26.340 55.065 ;
      RECT 26.980 54.875 27.170 55.065 ;
      RECT 27.810 54.875 28.000 55.065 ;
      RECT 28.640 54.875 28.830 55.065 ;
      RECT 22.000 39.435 22.190 39.625 ;
      RECT 22.830 39.435 23.020 39.625 ;
      RECT 23.660 39.435 23.850 39.625 ;
      RECT 24.490 39.435 24.680 39.625 ;
      RECT 25.320 39.435 25.510 39.625 ;
      RECT 26.150 39.435 26.340 39.625 ;
      RECT 26.980 39.435 27.170 39.625 ;
      RECT 27.810 39.435 28.000 39.625 ;
      RECT 28.640 39.435 28.830 39.625 ;
      RECT 37.835 41.935 38.025 42.125 ;
      RECT 39.215 41.935 39.405 42.125 ;
      RECT 40.595 41.935 40.785 42.125 ;
      RECT 41.975 41.935 42.165 42.125 ;
      RECT 17.955 42.455 20.065 45.045 ;
      RECT 37.145 42.595 37.335 51.905 ;
      RECT 38.525 42.595 38.715 51.905 ;
      RECT 39.905 42.595 40.095 51.905 ;
      RECT 41.285 42.595 41.475 51.905 ;
      RECT 42.665 42.595 42.855 51.905 ;
      RECT 34.345 49.455 36.455 52.045 ;
      RECT 21.170 39.435 21.360 39.625 ;
      RECT 37.835 52.375 38.025 52.565 ;
      RECT 39.215 52.375 39.405 52.565 ;
      RECT 40.595 52.375 40.785 52.565 ;
      RECT 41.975 52.375 42.165 52.565 ;
      RECT 20.755 39.955 20.945 54.545 ;
      RECT 21.585 39.955 21.775 54.545 ;
      RECT 22.415 39.955 22.605 54.545 ;
      RECT 23.245 39.955 23.435 54.545 ;
      RECT 24.075 39.955 24.265 54.545 ;
      RECT 24.905 39.955 25.095 54.545 ;
      RECT 25.735 39.955 25.925 54.545 ;
      RECT 26.565 39.955 26.755 54.545 ;
      RECT 27.395 39.955 27.585 54.545 ;
      RECT 57.810 54.875 58.000 55.065 ;
      RECT 58.640 54.875 58.830 55.065 ;
      RECT 59.935 42.455 62.045 45.045 ;
      RECT 50.755 39.955 50.945 54.545 ;
      RECT 51.585 39.955 51.775 54.545 ;
      RECT 52.415 39.955 52.605 54.545 ;
      RECT 53.245 39.955 53.435 54.545 ;
      RECT 54.075 39.955 54.265 54.545 ;
      RECT 54.905 39.955 55.095 54.545 ;
      RECT 55.735 39.955 55.925 54.545 ;
      RECT 56.565 39.955 56.755 54.545 ;
      RECT 57.395 39.955 57.585 54.545 ;
      RECT 58.225 39.955 58.415 54.545 ;
      RECT 59.055 39.955 59.245 54.545 ;
      RECT 55.320 39.435 55.510 39.625 ;
      RECT 56.150 39.435 56.340 39.625 ;
      RECT 56.980 39.435 57.170 39.625 ;
      RECT 57.810 39.435 58.000 39.625 ;
      RECT 58.640 39.435 58.830 39.625 ;
      RECT 51.170 39.435 51.360 39.625 ;
      RECT 52.000 39.435 52.190 39.625 ;
      RECT 52.830 39.435 53.020 39.625 ;
      RECT 53.660 39.435 53.850 39.625 ;
      RECT 54.490 39.435 54.680 39.625 ;
      RECT 51.170 54.875 51.360 55.065 ;
      RECT 52.000 54.875 52.190 55.065 ;
      RECT 52.830 54.875 53.020 55.065 ;
      RECT 53.660 54.875 53.850 55.065 ;
      RECT 54.490 54.875 54.680 55.065 ;
      RECT 55.320 54.875 55.510 55.065 ;
      RECT 56.150 54.875 56.340 55.065 ;
      RECT 56.980 54.875 57.170 55.065 ;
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
    LAYER Via2 ;
      RECT 17.955 42.455 20.065 45.045 ;
      RECT 59.935 42.455 62.045 45.045 ;
      RECT 20.755 42.550 20.945 46.580 ;
      RECT 22.415 42.550 22.605 46.580 ;
      RECT 24.075 42.550 24.265 46.580 ;
      RECT 25.735 42.550 25.925 46.580 ;
      RECT 27.395 42.550 27.585 46.580 ;
      RECT 29.055 42.550 29.245 46.580 ;
      RECT 38.525 42.550 38.715 46.580 ;
      RECT 41.285 42.550 41.475 46.580 ;
      RECT 50.755 42.550 50.945 46.580 ;
      RECT 52.415 42.550 52.605 46.580 ;
      RECT 54.075 42.550 54.265 46.580 ;
      RECT 55.735 42.550 55.925 46.580 ;
      RECT 57.395 42.550 57.585 46.580 ;
      RECT 59.055 42.550 59.245 46.580 ;
      RECT 21.585 47.920 21.775 51.950 ;
      RECT 23.245 47.920 23.435 51.950 ;
      RECT 24.905 47.920 25.095 51.950 ;
      RECT 26.565 47.920 26.755 51.950 ;
      RECT 28.225 47.920 28.415 51.950 ;
      RECT 37.145 47.920 37.335 51.950 ;
      RECT 39.905 47.920 40.095 51.950 ;
      RECT 42.665 47.920 42.855 51.950 ;
      RECT 51.585 47.920 51.775 51.950 ;
      RECT 53.245 47.920 53.435 51.950 ;
      RECT 54.905 47.920 55.095 51.950 ;
      RECT 56.565 47.920 56.755 51.950 ;
      RECT 58.225 47.920 58.415 51.950 ;
      RECT 34.345 49.455 36.455 52.045 ;
      RECT 43.545 49.455 45.655 52.045 ;
      RECT 38.705 62.185 41.295 63.815 ;
      RECT 63.985 76.455 64.655 76.645 ;
      RECT 17.885 77.435 18.075 77.625 ;
      RECT 19.445 77.435 19.635 77.625 ;
      RECT 21.005 77.435 21.195 77.625 ;
      RECT 22.565 77.435 22.755 77.625 ;
      RECT 24.125 77.435 24.315 77.625 ;
      RECT 25.685 77.435 25.875 77.625 ;
      RECT 27.245 77.435 27.435 77.625 ;
      RECT 28.805 77.435 28.995 77.625 ;
      RECT 30.365 77.435 30.555 77.625 ;
      RECT 31.925 77.435 32.115 77.625 ;
      RECT 67.905 77.435 68.095 77.625 ;
      RECT 33.585 77.250 35.695 78.880 ;
      RECT 45.085 77.250 47.195 78.880 ;
      RECT 69.565 77.250 71.675 78.880 ;
      RECT 17.105 78.175 17.295 79.325 ;
      RECT 17.885 78.175 18.075 79.325 ;
      RECT 18.665 78.175 18.855 79.325 ;
      RECT 19.445 78.175 19.635 79.325 ;
      RECT 20.225 78.175 20.415 79.325 ;
      RECT 21.005 78.175 21.195 79.325 ;
      RECT 21.785 78.175 21.975 79.325 ;
      RECT 22.565 78.175 22.755 79.325 ;
      RECT 23.345 78.175 23.535 79.325 ;
      RECT 24.125 78.175 24.315 79.325 ;
      RECT 24.905 78.175 25.095 79.325 ;
      RECT 25.685 78.175 25.875 79.325 ;
      RECT 26.465 78.175 26.655 79.325 ;
      RECT 27.245 78.175 27.435 79.325 ;
      RECT 28.025 78.175 28.215 79.325 ;
      RECT 28.805 78.175 28.995 79.325 ;
      RECT 29.585 78.175 29.775 79.325 ;
      RECT 30.365 78.175 30.555 79.325 ;
      RECT 31.145 78.175 31.335 79.325 ;
      RECT 31.925 78.175 32.115 79.325 ;
      RECT 32.705 78.175 32.895 79.325 ;
      RECT 47.885 78.175 48.075 79.325 ;
      RECT 48.665 78.175 48.855 79.325 ;
      RECT 49.445 78.175 49.635 79.325 ;
      RECT 50.225 78.175 50.415 79.325 ;
      RECT 51.005 78.175 51.195 79.325 ;
      RECT 51.785 78.175 51.975 79.325 ;
      RECT 52.565 78.175 52.755 79.325 ;
      RECT 53.345 78.175 53.535 79.325 ;
      RECT 54.125 78.175 54.315 79.325 ;
      RECT 54.905 78.175 55.095 79.325 ;
      RECT 55.685 78.175 55.875 79.325 ;
      RECT 56.465 78.175 56.655 79.325 ;
      RECT 57.245 78.175 57.435 79.325 ;
      RECT 58.025 78.175 58.215 79.325 ;
      RECT 58.805 78.175 58.995 79.325 ;
      RECT 59.585 78.175 59.775 79.325 ;
      RECT 60.365 78.175 60.555 79.325 ;
      RECT 61.145 78.175 61.335 79.325 ;
      RECT 61.925 78.175 62.115 79.325 ;
      RECT 67.125 78.175 67.315 79.325 ;
      RECT 67.905 78.175 68.095 79.325 ;
      RECT 68.685 78.175 68.875 79.325 ;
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
    LAYER Via3 ;
      RECT 0.360 7.175 4.390 32.325 ;
      RECT 75.610 7.175 79.640 32.325 ;
      RECT 17.955 42.455 20.065 45.045 ;
      RECT 59.935 42.455 62.045 45.045 ;
      RECT 37.265 47.920 42.735 51.950 ;
      RECT 34.345 49.455 36.455 52.045 ;
      RECT 43.545 49.455 45.655 52.045 ;
      RECT 0.360 34.675 4.390 59.825 ;
      RECT 75.610 34.675 79.640 59.825 ;
      RECT 38.705 62.185 41.295 63.815 ;
      RECT 33.585 77.250 35.695 78.880 ;
      RECT 45.085 77.250 47.195 78.880 ;
      RECT 69.565 77.250 71.675 78.880 ;
      RECT 17.105 78.175 17.295 79.325 ;
      RECT 18.665 78.175 18.855 79.325 ;
      RECT 20.225 78.175 20.415 79.325 ;
      RECT 21.785 78.175 21.975 79.325 ;
      RECT 23.345 78.175 23.535 79.325 ;
      RECT 24.905 78.175 25.095 79.325 ;
      RECT 26.465 78.175 26.655 79.325 ;
      RECT 28.025 78.175 28.215 79.325 ;
      RECT 29.585 78.175 29.775 79.325 ;
      RECT 31.145 78.175 31.335 79.325 ;
      RECT 32.705 78.175 32.895 79.325 ;
      RECT 47.885 78.175 48.075 79.325 ;
      RECT 49.445 78.175 49.635 79.325 ;
      RECT 51.005 78.175 51.195 79.325 ;
      RECT 52.565 78.175 52.755 79.325 ;
      RECT 54.125 78.175 54.315 79.325 ;
      RECT 55.685 78.175 55.875 79.325 ;
      RECT 57.245 78.175 57.435 79.325 ;
      RECT 58.805 78.175 58.995 79.325 ;
      RECT 60.365 78.175 60.555 79.325 ;
      RECT 61.925 78.175 62.115 79.325 ;
      RECT 67.125 78.175 67.315 79.325 ;
      RECT 68.685 78.175 68.875 79.325 ;
      RECT 0.410 66.175 2.040 91.325 ;
      RECT 77.960 66.175 79.590 91.325 ;
      RECT 0.410 93.675 2.040 118.825 ;
      RECT 77.960 93.675 79.590 118.825 ;
      RECT 0.360 126.065 4.390 133.935 ;
      RECT 75.610 126.065 79.640 133.935 ;
      RECT 3.175 140.125 4.325 155.675 ;
      RECT 75.675 140.125 76.825 155.675 ;
      RECT 0.410 156.625 2.040 157.775 ;
      RECT 77.960 156.625 79.590 157.775 ;
    LAYER Metal4 ;
      RECT 38.500 62.000 41.500 64.000 ;
    LAYER Via4 ;
      RECT 2.185 7.655 3.815 31.845 ;
      RECT 39.185 7.655 40.815 31.845 ;
      RECT 76.185 7.655 77.815 31.845 ;
      RECT 2.185 35.155 3.815 59.345 ;
      RECT 39.185 35.155 40.815 59.345 ;
      RECT 76.185 35.155 77.815 59.345 ;
      RECT 38.705 62.185 41.295 63.815 ;
      RECT 2.185 66.655 3.815 90.845 ;
      RECT 39.185 66.655 40.815 90.845 ;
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
      RECT 38.500 62.000 41.500 64.000 ;
    LAYER TopVia1 ;
      RECT 2.790 8.200 3.210 31.300 ;
      RECT 39.790 8.200 40.210 31.300 ;
      RECT 76.790 8.200 77.210 31.300 ;
      RECT 2.790 35.700 3.210 58.800 ;
      RECT 39.790 35.700 40.210 58.800 ;
      RECT 76.790 35.700 77.210 58.800 ;
      RECT 38.950 62.790 41.050 63.210 ;
      RECT 2.790 67.200 3.210 90.300 ;
      RECT 39.790 67.200 40.210 90.300 ;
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
      RECT 38.500 62.000 41.500 64.000 ;
    LAYER TopVia2 ;
      RECT 2.550 10.480 3.450 29.020 ;
      RECT 39.550 10.480 40.450 29.020 ;
      RECT 76.550 10.480 77.450 29.020 ;
      RECT 2.550 37.980 3.450 56.520 ;
      RECT 39.550 37.980 40.450 56.520 ;
      RECT 76.550 37.980 77.450 56.520 ;
      RECT 39.550 62.550 40.450 63.450 ;
      RECT 2.550 69.480 3.450 88.020 ;
      RECT 39.550 69.480 40.450 88.020 ;
      RECT 76.550 69.480 77.450 88.020 ;
      RECT 2.550 96.980 3.450 115.520 ;
      RECT 39.550 96.980 40.450 115.520 ;
      RECT 76.550 96.980 77.450 115.520 ;
      RECT 2.550 128.570 3.450 131.430 ;
      RECT 39.550 128.570 40.450 131.430 ;
      RECT 76.550 128.570 77.450 131.430 ;
  END
END vm_ea_p

END LIBRARY
