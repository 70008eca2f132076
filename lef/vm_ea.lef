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
    LAYER Via1 ;
      RECT 44.635 47.110 46.745 48.260 ;
      RECT 51.395 68.435 51.585 68.625 ;
      RECT 52.175 68.435 52.365 68.625 ;
      RECT 52.955 68.435 53.145 68.625 ;
      RECT 53.735 68.435 53.925 68.625 ;
      RECT 54.515 68.435 54.705 68.625 ;
      RECT 55.295 68.435 55.485 68.625 ;
      RECT 56.075 68.435 56.265 68.625 ;
      RECT 56.855 68.435 57.045 68.625 ;
      RECT 57.635 68.435 57.825 68.625 ;
      RECT 58.415 68.435 58.605 68.625 ;
      RECT 46.305 73.955 48.415 76.545 ;
      RECT 59.685 80.955 61.795 83.545 ;
      RECT 45.425 69.055 45.615 88.445 ;
      RECT 51.005 69.055 51.195 88.445 ;
      RECT 51.785 69.055 51.975 88.445 ;
      RECT 52.565 69.055 52.755 88.445 ;
      RECT 53.345 69.055 53.535 88.445 ;
      RECT 54.125 69.055 54.315 88.445 ;
      RECT 54.905 69.055 55.095 88.445 ;
      RECT 55.685 69.055 55.875 88.445 ;
      RECT 56.465 69.055 56.655 88.445 ;
      RECT 57.245 69.055 57.435 88.445 ;
      RECT 58.025 69.055 58.215 88.445 ;
      RECT 58.805 69.055 58.995 88.445 ;
      RECT 51.395 88.875 51.585 89.065 ;
      RECT 52.175 88.875 52.365 89.065 ;
      RECT 52.955 88.875 53.145 89.065 ;
      RECT 53.735 88.875 53.925 89.065 ;
      RECT 54.515 88.875 54.705 89.065 ;
      RECT 55.295 88.875 55.485 89.065 ;
      RECT 56.075 88.875 56.265 89.065 ;
      RECT 56.855 88.875 57.045 89.065 ;
      RECT 57.635 88.875 57.825 89.065 ;
      RECT 58.415 88.875 58.605 89.065 ;
      RECT 22.565 69.055 22.755 88.445 ;
      RECT 23.345 69.055 23.535 88.445 ;
      RECT 24.125 69.055 24.315 88.445 ;
      RECT 24.905 69.055 25.095 88.445 ;
      RECT 25.685 69.055 25.875 88.445 ;
      RECT 26.465 69.055 26.655 88.445 ;
      RECT 27.245 69.055 27.435 88.445 ;
      RECT 28.025 69.055 28.215 88.445 ;
      RECT 28.805 69.055 28.995 88.445 ;
      RECT 34.385 69.055 34.575 88.445 ;
      RECT 35.765 69.055 35.955 88.445 ;
      RECT 37.145 69.055 37.335 88.445 ;
      RECT 38.525 69.055 38.715 88.445 ;
      RECT 39.905 69.055 40.095 88.445 ;
      RECT 41.285 69.055 41.475 88.445 ;
      RECT 42.665 69.055 42.855 88.445 ;
      RECT 44.045 69.055 44.235 88.445 ;
      RECT 37.835 68.435 38.025 68.625 ;
      RECT 39.215 68.435 39.405 68.625 ;
      RECT 40.595 68.435 40.785 68.625 ;
      RECT 41.975 68.435 42.165 68.625 ;
      RECT 43.355 68.435 43.545 68.625 ;
      RECT 44.735 68.435 44.925 68.625 ;
      RECT 21.395 68.435 21.585 68.625 ;
      RECT 22.175 68.435 22.365 68.625 ;
      RECT 22.955 68.435 23.145 68.625 ;
      RECT 23.735 68.435 23.925 68.625 ;
      RECT 24.515 68.435 24.705 68.625 ;
      RECT 25.295 68.435 25.485 68.625 ;
      RECT 21.395 88.875 21.585 89.065 ;
      RECT 22.175 88.875 22.365 89.065 ;
      RECT 22.955 88.875 23.145 89.065 ;
      RECT 23.735 88.875 23.925 89.065 ;
      RECT 24.515 88.875 24.705 89.065 ;
      RECT 25.295 88.875 25.485 89.065 ;
      RECT 26.075 88.875 26.265 89.065 ;
      RECT 26.855 88.875 27.045 89.065 ;
      RECT 27.635 88.875 27.825 89.065 ;
      RECT 28.415 88.875 28.605 89.065 ;
      RECT 35.075 88.875 35.265 89.065 ;
      RECT 36.455 88.875 36.645 89.065 ;
      RECT 37.835 88.875 38.025 89.065 ;
      RECT 39.215 88.875 39.405 89.065 ;
      RECT 40.595 88.875 40.785 89.065 ;
      RECT 41.975 88.875 42.165 89.065 ;
      RECT 43.355 88.875 43.545 89.065 ;
      RECT 44.735 88.875 44.925 89.065 ;
      RECT 26.075 68.435 26.265 68.625 ;
      RECT 26.855 68.435 27.045 68.625 ;
      RECT 27.635 68.435 27.825 68.625 ;
      RECT 28.415 68.435 28.605 68.625 ;
      RECT 31.585 73.955 33.695 76.545 ;
      RECT 35.075 68.435 35.265 68.625 ;
      RECT 18.205 80.955 20.315 83.545 ;
      RECT 36.455 68.435 36.645 68.625 ;
      RECT 21.005 69.055 21.195 88.445 ;
      RECT 21.785 69.055 21.975 88.445 ;
      RECT 24.905 47.155 25.095 47.345 ;
      RECT 25.735 47.155 25.925 47.345 ;
      RECT 26.565 47.155 26.755 47.345 ;
      RECT 27.395 47.155 27.585 47.345 ;
      RECT 28.225 47.155 28.415 47.345 ;
      RECT 29.055 47.155 29.245 47.345 ;
      RECT 29.885 47.155 30.075 47.345 ;
      RECT 30.715 47.155 30.905 47.345 ;
      RECT 31.545 47.155 31.735 47.345 ;
      RECT 32.375 47.155 32.565 47.345 ;
      RECT 33.205 47.155 33.395 47.345 ;
      RECT 17.020 47.875 17.210 48.065 ;
      RECT 17.850 47.875 18.040 48.065 ;
      RECT 18.680 47.875 18.870 48.065 ;
      RECT 19.510 47.875 19.700 48.065 ;
      RECT 20.340 47.875 20.530 48.065 ;
      RECT 21.170 47.875 21.360 48.065 ;
      RECT 22.000 47.875 22.190 48.065 ;
      RECT 22.830 47.875 23.020 48.065 ;
      RECT 23.660 47.875 23.850 48.065 ;
      RECT 24.490 47.875 24.680 48.065 ;
      RECT 25.320 47.875 25.510 48.065 ;
      RECT 26.150 47.875 26.340 48.065 ;
      RECT 26.980 47.875 27.170 48.065 ;
      RECT 27.810 47.875 28.000 48.065 ;
      RECT 28.640 47.875 28.830 48.065 ;
      RECT 29.470 47.875 29.660 48.065 ;
      RECT 30.300 47.875 30.490 48.065 ;
      RECT 31.130 47.875 31.320 48.065 ;
      RECT 31.960 47.875 32.150 48.065 ;
      RECT 32.790 47.875 32.980 48.065 ;
      RECT 34.085 47.110 36.195 48.260 ;
      RECT 17.020 46.435 17.210 46.625 ;
      RECT 17.850 46.435 18.040 46.625 ;
      RECT 18.680 46.435 18.870 46.625 ;
      RECT 19.510 46.435 19.700 46.625 ;
      RECT 20.340 46.435 20.530 46.625 ;
      RECT 21.170 46.435 21.360 46.625 ;
      RECT 22.000 46.435 22.190 46.625 ;
      RECT 22.830 46.435 23.020 46.625 ;
      RECT 23.660 46.435 23.850 46.625 ;
      RECT 24.490 46.435 24.680 46.625 ;
      RECT 25.320 46.435 25.510 46.625 ;
      RECT 26.150 46.435 26.340 46.625 ;
      RECT 26.980 46.435 27.170 46.625 ;
      RECT 27.810 46.435 28.000 46.625 ;
      RECT 28.640 46.435 28.830 46.625 ;
      RECT 29.470 46.435 29.660 46.625 ;
      RECT 30.300 46.435 30.490 46.625 ;
      RECT 31.130 46.435 31.320 46.625 ;
      RECT 31.960 46.435 32.150 46.625 ;
      RECT 32.790 46.435 32.980 46.625 ;
      RECT 16.605 47.155 16.795 47.345 ;
      RECT 17.435 47.155 17.625 47.345 ;
      RECT 18.265 47.155 18.455 47.345 ;
      RECT 19.095 47.155 19.285 47.345 ;
      RECT 19.925 47.155 20.115 47.345 ;
      RECT 20.755 47.155 20.945 47.345 ;
      RECT 21.585 47.155 21.775 47.345 ;
      RECT 22.415 47.155 22.605 47.345 ;
      RECT 23.245 47.155 23.435 47.345 ;
      RECT 24.075 47.155 24.265 47.345 ;
      RECT 55.320 46.435 55.510 46.625 ;
      RECT 56.150 46.435 56.340 46.625 ;
      RECT 56.980 46.435 57.170 46.625 ;
      RECT 57.810 46.435 58.000 46.625 ;
      RECT 58.640 46.435 58.830 46.625 ;
      RECT 59.470 46.435 59.660 46.625 ;
      RECT 60.300 46.435 60.490 46.625 ;
      RECT 61.130 46.435 61.320 46.625 ;
      RECT 61.960 46.435 62.150 46.625 ;
      RECT 69.490 46.435 69.680 46.625 ;
      RECT 70.320 46.435 70.510 46.625 ;
      RECT 47.850 46.435 48.040 46.625 ;
      RECT 47.850 47.875 48.040 48.065 ;
      RECT 48.680 47.875 48.870 48.065 ;
      RECT 49.510 47.875 49.700 48.065 ;
      RECT 50.340 47.875 50.530 48.065 ;
      RECT 51.170 47.875 51.360 48.065 ;
      RECT 52.000 47.875 52.190 48.065 ;
      RECT 52.830 47.875 53.020 48.065 ;
      RECT 53.660 47.875 53.850 48.065 ;
      RECT 54.490 47.875 54.680 48.065 ;
      RECT 55.320 47.875 55.510 48.065 ;
      RECT 56.150 47.875 56.340 48.065 ;
      RECT 56.980 47.875 57.170 48.065 ;
      RECT 57.810 47.875 58.000 48.065 ;
      RECT 58.640 47.875 58.830 48.065 ;
      RECT 59.470 47.875 59.660 48.065 ;
      RECT 60.300 47.875 60.490 48.065 ;
      RECT 61.130 47.875 61.320 48.065 ;
      RECT 61.960 47.875 62.150 48.065 ;
      RECT 69.490 47.875 69.680 48.065 ;
      RECT 70.320 47.875 70.510 48.065 ;
      RECT 47.435 47.155 47.625 47.345 ;
      RECT 48.265 47.155 48.455 47.345 ;
      RECT 71.615 47.110 73.725 48.260 ;
      RECT 49.095 47.155 49.285 47.345 ;
      RECT 49.925 47.155 50.115 47.345 ;
      RECT 50.755 47.155 50.945 47.345 ;
      RECT 51.585 47.155 51.775 47.345 ;
      RECT 52.415 47.155 52.605 47.345 ;
      RECT 53.245 47.155 53.435 47.345 ;
      RECT 54.075 47.155 54.265 47.345 ;
      RECT 54.905 47.155 55.095 47.345 ;
      RECT 55.735 47.155 55.925 47.345 ;
      RECT 56.565 47.155 56.755 47.345 ;
      RECT 57.395 47.155 57.585 47.345 ;
      RECT 58.225 47.155 58.415 47.345 ;
      RECT 59.055 47.155 59.245 47.345 ;
      RECT 59.885 47.155 60.075 47.345 ;
      RECT 60.715 47.155 60.905 47.345 ;
      RECT 61.545 47.155 61.735 47.345 ;
      RECT 62.375 47.155 62.565 47.345 ;
      RECT 69.075 47.155 69.265 47.345 ;
      RECT 69.905 47.155 70.095 47.345 ;
      RECT 70.735 47.155 70.925 47.345 ;
      RECT 48.680 46.435 48.870 46.625 ;
      RECT 49.510 46.435 49.700 46.625 ;
      RECT 50.340 46.435 50.530 46.625 ;
      RECT 51.170 46.435 51.360 46.625 ;
      RECT 52.000 46.435 52.190 46.625 ;
      RECT 52.830 46.435 53.020 46.625 ;
      RECT 53.660 46.435 53.850 46.625 ;
      RECT 54.490 46.435 54.680 46.625 ;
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
    LAYER Via2 ;
      RECT 16.605 47.155 16.795 47.345 ;
      RECT 17.435 47.155 17.625 47.345 ;
      RECT 18.265 47.155 18.455 47.345 ;
      RECT 19.095 47.155 19.285 47.345 ;
      RECT 19.925 47.155 20.115 47.345 ;
      RECT 20.755 47.155 20.945 47.345 ;
      RECT 21.585 47.155 21.775 47.345 ;
      RECT 22.415 47.155 22.605 47.345 ;
      RECT 23.245 47.155 23.435 47.345 ;
      RECT 24.075 47.155 24.265 47.345 ;
      RECT 24.905 47.155 25.095 47.345 ;
      RECT 25.735 47.155 25.925 47.345 ;
      RECT 26.565 47.155 26.755 47.345 ;
      RECT 27.395 47.155 27.585 47.345 ;
      RECT 28.225 47.155 28.415 47.345 ;
      RECT 29.055 47.155 29.245 47.345 ;
      RECT 29.885 47.155 30.075 47.345 ;
      RECT 30.715 47.155 30.905 47.345 ;
      RECT 31.545 47.155 31.735 47.345 ;
      RECT 32.375 47.155 32.565 47.345 ;
      RECT 33.205 47.155 33.395 47.345 ;
      RECT 47.435 47.155 47.625 47.345 ;
      RECT 48.265 47.155 48.455 47.345 ;
      RECT 49.095 47.155 49.285 47.345 ;
      RECT 49.925 47.155 50.115 47.345 ;
      RECT 50.755 47.155 50.945 47.345 ;
      RECT 51.585 47.155 51.775 47.345 ;
      RECT 52.415 47.155 52.605 47.345 ;
      RECT 53.245 47.155 53.435 47.345 ;
      RECT 54.075 47.155 54.265 47.345 ;
      RECT 54.905 47.155 55.095 47.345 ;
      RECT 55.735 47.155 55.925 47.345 ;
      RECT 56.565 47.155 56.755 47.345 ;
      RECT 57.395 47.155 57.585 47.345 ;
      RECT 58.225 47.155 58.415 47.345 ;
      RECT 59.055 47.155 59.245 47.345 ;
      RECT 59.885 47.155 60.075 47.345 ;
      RECT 60.715 47.155 60.905 47.345 ;
      RECT 61.545 47.155 61.735 47.345 ;
      RECT 62.375 47.155 62.565 47.345 ;
      RECT 69.075 47.155 69.265 47.345 ;
      RECT 69.905 47.155 70.095 47.345 ;
      RECT 70.735 47.155 70.925 47.345 ;
      RECT 17.435 47.875 17.625 48.065 ;
      RECT 19.095 47.875 19.285 48.065 ;
      RECT 20.755 47.875 20.945 48.065 ;
      RECT 22.415 47.875 22.605 48.065 ;
      RECT 24.075 47.875 24.265 48.065 ;
      RECT 25.735 47.875 25.925 48.065 ;
      RECT 27.395 47.875 27.585 48.065 ;
      RECT 29.055 47.875 29.245 48.065 ;
      RECT 30.715 47.875 30.905 48.065 ;
      RECT 32.375 47.875 32.565 48.065 ;
      RECT 69.905 47.875 70.095 48.065 ;
      RECT 34.085 47.110 36.195 48.260 ;
      RECT 44.635 47.110 46.745 48.260 ;
      RECT 71.615 47.110 73.725 48.260 ;
      RECT 13.585 49.355 14.255 49.545 ;
      RECT 65.745 49.355 66.415 49.545 ;
      RECT 31.585 73.955 33.695 76.545 ;
      RECT 46.305 73.955 48.415 76.545 ;
      RECT 13.585 69.150 14.255 77.980 ;
      RECT 21.785 69.150 21.975 77.980 ;
      RECT 23.345 69.150 23.535 77.980 ;
      RECT 24.905 69.150 25.095 77.980 ;
      RECT 26.465 69.150 26.655 77.980 ;
      RECT 28.025 69.150 28.215 77.980 ;
      RECT 34.385 69.150 34.575 77.980 ;
      RECT 37.145 69.150 37.335 77.980 ;
      RECT 39.905 69.150 40.095 77.980 ;
      RECT 42.665 69.150 42.855 77.980 ;
      RECT 45.425 69.150 45.615 77.980 ;
      RECT 51.785 69.150 51.975 77.980 ;
      RECT 53.345 69.150 53.535 77.980 ;
      RECT 54.905 69.150 55.095 77.980 ;
      RECT 56.465 69.150 56.655 77.980 ;
      RECT 58.025 69.150 58.215 77.980 ;
      RECT 65.745 69.150 66.415 77.980 ;
      RECT 18.205 80.955 20.315 83.545 ;
      RECT 59.685 80.955 61.795 83.545 ;
      RECT 21.005 79.520 21.195 88.350 ;
      RECT 22.565 79.520 22.755 88.350 ;
      RECT 24.125 79.520 24.315 88.350 ;
      RECT 25.685 79.520 25.875 88.350 ;
      RECT 27.245 79.520 27.435 88.350 ;
      RECT 28.805 79.520 28.995 88.350 ;
      RECT 35.765 79.520 35.955 88.350 ;
      RECT 38.525 79.520 38.715 88.350 ;
      RECT 41.285 79.520 41.475 88.350 ;
      RECT 44.045 79.520 44.235 88.350 ;
      RECT 51.005 79.520 51.195 88.350 ;
      RECT 52.565 79.520 52.755 88.350 ;
      RECT 54.125 79.520 54.315 88.350 ;
      RECT 55.685 79.520 55.875 88.350 ;
      RECT 57.245 79.520 57.435 88.350 ;
      RECT 58.805 79.520 58.995 88.350 ;
      RECT 38.705 121.685 41.295 123.315 ;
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
    LAYER Via3 ;
      RECT 0.360 7.175 4.390 32.325 ;
      RECT 75.610 7.175 79.640 32.325 ;
      RECT 16.605 47.155 16.795 47.345 ;
      RECT 18.265 47.155 18.455 47.345 ;
      RECT 19.925 47.155 20.115 47.345 ;
      RECT 21.585 47.155 21.775 47.345 ;
      RECT 23.245 47.155 23.435 47.345 ;
      RECT 24.905 47.155 25.095 47.345 ;
      RECT 26.565 47.155 26.755 47.345 ;
      RECT 28.225 47.155 28.415 47.345 ;
      RECT 29.885 47.155 30.075 47.345 ;
      RECT 31.545 47.155 31.735 47.345 ;
      RECT 33.205 47.155 33.395 47.345 ;
      RECT 47.435 47.155 47.625 47.345 ;
      RECT 49.095 47.155 49.285 47.345 ;
      RECT 50.755 47.155 50.945 47.345 ;
      RECT 52.415 47.155 52.605 47.345 ;
      RECT 54.075 47.155 54.265 47.345 ;
      RECT 55.735 47.155 55.925 47.345 ;
      RECT 57.395 47.155 57.585 47.345 ;
      RECT 59.055 47.155 59.245 47.345 ;
      RECT 60.715 47.155 60.905 47.345 ;
      RECT 62.375 47.155 62.565 47.345 ;
      RECT 69.075 47.155 69.265 47.345 ;
      RECT 70.735 47.155 70.925 47.345 ;
      RECT 34.085 47.110 36.195 48.260 ;
      RECT 44.635 47.110 46.745 48.260 ;
      RECT 71.615 47.110 73.725 48.260 ;
      RECT 0.360 34.675 4.390 59.825 ;
      RECT 75.610 34.675 79.640 59.825 ;
      RECT 31.585 73.955 33.695 76.545 ;
      RECT 46.305 73.955 48.415 76.545 ;
      RECT 34.625 69.150 45.375 77.980 ;
      RECT 18.205 80.955 20.315 83.545 ;
      RECT 59.685 80.955 61.795 83.545 ;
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
      RECT 38.500 121.500 41.500 123.500 ;
    LAYER Via4 ;
      RECT 2.185 7.655 3.815 31.845 ;
      RECT 39.185 7.655 40.815 31.845 ;
      RECT 76.185 7.655 77.815 31.845 ;
      RECT 2.185 35.155 3.815 59.345 ;
      RECT 39.185 35.155 40.815 59.345 ;
      RECT 76.185 35.155 77.815 59.345 ;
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
      RECT 38.500 121.500 41.500 123.500 ;
    LAYER TopVia1 ;
      RECT 2.790 8.200 3.210 31.300 ;
      RECT 39.790 8.200 40.210 31.300 ;
      RECT 76.790 8.200 77.210 31.300 ;
      RECT 2.790 35.700 3.210 58.800 ;
      RECT 39.790 35.700 40.210 58.800 ;
      RECT 76.790 35.700 77.210 58.800 ;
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
      RECT 38.500 121.500 41.500 123.500 ;
    LAYER TopVia2 ;
      RECT 2.550 10.480 3.450 29.020 ;
      RECT 39.550 10.480 40.450 29.020 ;
      RECT 76.550 10.480 77.450 29.020 ;
      RECT 2.550 37.980 3.450 56.520 ;
      RECT 39.550 37.980 40.450 56.520 ;
      RECT 76.550 37.980 77.450 56.520 ;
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
END vm_ea

END LIBRARY
