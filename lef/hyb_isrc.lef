VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hyb_isrc
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN hyb_isrc 0 0 ;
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
  PIN X
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.380 178.000 13.980 180.000 ;
    END
  END X
  PIN AB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.980 178.000 24.980 180.000 ;
    END
  END AB
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 66.180 178.000 78.780 180.000 ;
    END
  END Y
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 55.180 178.000 56.180 180.000 ;
    END
  END A
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 16.000 2.500 64.000 4.500 ;
    END
  END VBN
  OBS
    LAYER Metal1 ;
      RECT 29.200 9.425 50.800 9.635 ;
      RECT 29.070 9.820 29.330 29.680 ;
      RECT 30.150 9.820 30.410 29.680 ;
      RECT 31.230 9.820 31.490 29.680 ;
      RECT 32.310 9.820 32.570 29.680 ;
      RECT 33.390 9.820 33.650 29.680 ;
      RECT 34.470 9.820 34.730 29.680 ;
      RECT 35.550 9.820 35.810 29.680 ;
      RECT 36.630 9.820 36.890 29.680 ;
      RECT 37.710 9.820 37.970 29.680 ;
      RECT 38.790 9.820 39.050 29.680 ;
      RECT 39.870 9.820 40.130 29.680 ;
      RECT 40.950 9.820 41.210 29.680 ;
      RECT 42.030 9.820 42.290 29.680 ;
      RECT 43.110 9.820 43.370 29.680 ;
      RECT 44.190 9.820 44.450 29.680 ;
      RECT 45.270 9.820 45.530 29.680 ;
      RECT 46.350 9.820 46.610 29.680 ;
      RECT 47.430 9.820 47.690 29.680 ;
      RECT 48.510 9.820 48.770 29.680 ;
      RECT 49.590 9.820 49.850 29.680 ;
      RECT 50.670 9.820 50.930 29.680 ;
      RECT 29.200 29.865 50.800 30.075 ;
      RECT 28.610 9.080 51.390 9.240 ;
      RECT 28.610 9.240 28.770 14.750 ;
      RECT 51.230 9.240 51.390 14.750 ;
      RECT 26.110 14.750 28.770 17.750 ;
      RECT 51.230 14.750 53.890 17.750 ;
      RECT 28.610 17.750 28.770 30.260 ;
      RECT 51.230 17.750 51.390 30.260 ;
      RECT 28.610 30.260 51.390 30.420 ;
      RECT 16.000 40.925 32.600 41.135 ;
      RECT 47.400 40.925 64.000 41.135 ;
      RECT 15.870 41.320 16.130 53.180 ;
      RECT 16.700 41.320 16.960 53.180 ;
      RECT 17.530 41.320 17.790 53.180 ;
      RECT 18.360 41.320 18.620 53.180 ;
      RECT 19.190 41.320 19.450 53.180 ;
      RECT 20.020 41.320 20.280 53.180 ;
      RECT 20.850 41.320 21.110 53.180 ;
      RECT 21.680 41.320 21.940 53.180 ;
      RECT 22.510 41.320 22.770 53.180 ;
      RECT 23.340 41.320 23.600 53.180 ;
      RECT 24.170 41.320 24.430 53.180 ;
      RECT 25.000 41.320 25.260 53.180 ;
      RECT 25.830 41.320 26.090 53.180 ;
      RECT 26.660 41.320 26.920 53.180 ;
      RECT 27.490 41.320 27.750 53.180 ;
      RECT 28.320 41.320 28.580 53.180 ;
      RECT 29.150 41.320 29.410 53.180 ;
      RECT 29.980 41.320 30.240 53.180 ;
      RECT 30.810 41.320 31.070 53.180 ;
      RECT 31.640 41.320 31.900 53.180 ;
      RECT 32.470 41.320 32.730 53.180 ;
      RECT 47.270 41.320 47.530 53.180 ;
      RECT 48.100 41.320 48.360 53.180 ;
      RECT 48.930 41.320 49.190 53.180 ;
      RECT 49.760 41.320 50.020 53.180 ;
      RECT 50.590 41.320 50.850 53.180 ;
      RECT 51.420 41.320 51.680 53.180 ;
      RECT 52.250 41.320 52.510 53.180 ;
      RECT 53.080 41.320 53.340 53.180 ;
      RECT 53.910 41.320 54.170 53.180 ;
      RECT 54.740 41.320 55.000 53.180 ;
      RECT 55.570 41.320 55.830 53.180 ;
      RECT 56.400 41.320 56.660 53.180 ;
      RECT 57.230 41.320 57.490 53.180 ;
      RECT 58.060 41.320 58.320 53.180 ;
      RECT 58.890 41.320 59.150 53.180 ;
      RECT 59.720 41.320 59.980 53.180 ;
      RECT 60.550 41.320 60.810 53.180 ;
      RECT 61.380 41.320 61.640 53.180 ;
      RECT 62.210 41.320 62.470 53.180 ;
      RECT 63.040 41.320 63.300 53.180 ;
      RECT 63.870 41.320 64.130 53.180 ;
      RECT 16.000 53.365 32.600 53.575 ;
      RECT 47.400 53.365 64.000 53.575 ;
      RECT 15.410 40.580 33.190 40.740 ;
      RECT 33.030 40.740 33.190 48.250 ;
      RECT 33.030 48.250 35.690 51.250 ;
      RECT 15.410 40.740 15.570 53.760 ;
      RECT 33.030 51.250 33.190 53.760 ;
      RECT 15.410 53.760 33.190 53.920 ;
      RECT 46.810 40.580 64.590 40.740 ;
      RECT 46.810 40.740 46.970 48.250 ;
      RECT 44.310 48.250 46.970 51.250 ;
      RECT 46.810 51.250 46.970 53.760 ;
      RECT 64.430 40.740 64.590 53.760 ;
      RECT 46.810 53.760 64.590 53.920 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 78.380 6.000 80.000 61.000 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 78.380 65.000 80.000 140.170 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 78.380 148.420 80.000 148.580 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 78.380 156.920 80.000 157.080 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 78.380 166.920 80.000 167.080 ;
    LAYER Via1 ;
      RECT 39.905 10.055 40.095 29.445 ;
      RECT 47.720 40.935 47.910 41.125 ;
      RECT 48.550 40.935 48.740 41.125 ;
      RECT 49.380 40.935 49.570 41.125 ;
      RECT 50.210 40.935 50.400 41.125 ;
      RECT 51.040 40.935 51.230 41.125 ;
      RECT 51.870 40.935 52.060 41.125 ;
      RECT 52.700 40.935 52.890 41.125 ;
      RECT 53.530 40.935 53.720 41.125 ;
      RECT 54.360 40.935 54.550 41.125 ;
      RECT 55.190 40.935 55.380 41.125 ;
      RECT 56.020 40.935 56.210 41.125 ;
      RECT 56.850 40.935 57.040 41.125 ;
      RECT 57.680 40.935 57.870 41.125 ;
      RECT 58.510 40.935 58.700 41.125 ;
      RECT 59.340 40.935 59.530 41.125 ;
      RECT 60.170 40.935 60.360 41.125 ;
      RECT 61.000 40.935 61.190 41.125 ;
      RECT 61.830 40.935 62.020 41.125 ;
      RECT 62.660 40.935 62.850 41.125 ;
      RECT 63.490 40.935 63.680 41.125 ;
      RECT 44.505 48.455 46.615 51.045 ;
      RECT 47.305 41.635 47.495 52.865 ;
      RECT 48.135 41.635 48.325 52.865 ;
      RECT 48.965 41.635 49.155 52.865 ;
      RECT 49.795 41.635 49.985 52.865 ;
      RECT 50.625 41.635 50.815 52.865 ;
      RECT 51.455 41.635 51.645 52.865 ;
      RECT 52.285 41.635 52.475 52.865 ;
      RECT 53.115 41.635 53.305 52.865 ;
      RECT 53.945 41.635 54.135 52.865 ;
      RECT 54.775 41.635 54.965 52.865 ;
      RECT 55.605 41.635 55.795 52.865 ;
      RECT 56.435 41.635 56.625 52.865 ;
      RECT 57.265 41.635 57.455 52.865 ;
      RECT 58.095 41.635 58.285 52.865 ;
      RECT 58.925 41.635 59.115 52.865 ;
      RECT 59.755 41.635 59.945 52.865 ;
      RECT 60.585 41.635 60.775 52.865 ;
      RECT 61.415 41.635 61.605 52.865 ;
      RECT 62.245 41.635 62.435 52.865 ;
      RECT 63.075 41.635 63.265 52.865 ;
      RECT 63.905 41.635 64.095 52.865 ;
      RECT 47.720 53.375 47.910 53.565 ;
      RECT 48.550 53.375 48.740 53.565 ;
      RECT 49.380 53.375 49.570 53.565 ;
      RECT 50.210 53.375 50.400 53.565 ;
      RECT 51.040 53.375 51.230 53.565 ;
      RECT 51.870 53.375 52.060 53.565 ;
      RECT 52.700 53.375 52.890 53.565 ;
      RECT 53.530 53.375 53.720 53.565 ;
      RECT 54.360 53.375 54.550 53.565 ;
      RECT 55.190 53.375 55.380 53.565 ;
      RECT 56.020 53.375 56.210 53.565 ;
      RECT 56.850 53.375 57.040 53.565 ;
      RECT 57.680 53.375 57.870 53.565 ;
      RECT 58.510 53.375 58.700 53.565 ;
      RECT 59.340 53.375 59.530 53.565 ;
      RECT 60.170 53.375 60.360 53.565 ;
      RECT 61.000 53.375 61.190 53.565 ;
      RECT 61.830 53.375 62.020 53.565 ;
      RECT 62.660 53.375 62.850 53.565 ;
      RECT 63.490 53.375 63.680 53.565 ;
      RECT 32.505 41.635 32.695 52.865 ;
      RECT 17.150 40.935 17.340 41.125 ;
      RECT 17.980 40.935 18.170 41.125 ;
      RECT 18.810 40.935 19.000 41.125 ;
      RECT 19.640 40.935 19.830 41.125 ;
      RECT 20.470 40.935 20.660 41.125 ;
      RECT 21.300 40.935 21.490 41.125 ;
      RECT 22.130 40.935 22.320 41.125 ;
      RECT 22.960 40.935 23.150 41.125 ;
      RECT 23.790 40.935 23.980 41.125 ;
      RECT 24.620 40.935 24.810 41.125 ;
      RECT 25.450 40.935 25.640 41.125 ;
      RECT 26.280 40.935 26.470 41.125 ;
      RECT 27.110 40.935 27.300 41.125 ;
      RECT 27.940 40.935 28.130 41.125 ;
      RECT 28.770 40.935 28.960 41.125 ;
      RECT 29.600 40.935 29.790 41.125 ;
      RECT 30.430 40.935 30.620 41.125 ;
      RECT 31.260 40.935 31.450 41.125 ;
      RECT 32.090 40.935 32.280 41.125 ;
      RECT 33.385 48.455 35.495 51.045 ;
      RECT 16.320 40.935 16.510 41.125 ;
      RECT 16.320 53.375 16.510 53.565 ;
      RECT 17.150 53.375 17.340 53.565 ;
      RECT 17.980 53.375 18.170 53.565 ;
      RECT 18.810 53.375 19.000 53.565 ;
      RECT 19.640 53.375 19.830 53.565 ;
      RECT 20.470 53.375 20.660 53.565 ;
      RECT 21.300 53.375 21.490 53.565 ;
      RECT 22.130 53.375 22.320 53.565 ;
      RECT 22.960 53.375 23.150 53.565 ;
      RECT 23.790 53.375 23.980 53.565 ;
      RECT 24.620 53.375 24.810 53.565 ;
      RECT 25.450 53.375 25.640 53.565 ;
      RECT 26.280 53.375 26.470 53.565 ;
      RECT 27.110 53.375 27.300 53.565 ;
      RECT 27.940 53.375 28.130 53.565 ;
      RECT 28.770 53.375 28.960 53.565 ;
      RECT 29.600 53.375 29.790 53.565 ;
      RECT 30.430 53.375 30.620 53.565 ;
      RECT 31.260 53.375 31.450 53.565 ;
      RECT 32.090 53.375 32.280 53.565 ;
      RECT 15.905 41.635 16.095 52.865 ;
      RECT 16.735 41.635 16.925 52.865 ;
      RECT 17.565 41.635 17.755 52.865 ;
      RECT 18.395 41.635 18.585 52.865 ;
      RECT 19.225 41.635 19.415 52.865 ;
      RECT 20.055 41.635 20.245 52.865 ;
      RECT 20.885 41.635 21.075 52.865 ;
      RECT 21.715 41.635 21.905 52.865 ;
      RECT 22.545 41.635 22.735 52.865 ;
      RECT 23.375 41.635 23.565 52.865 ;
      RECT 24.205 41.635 24.395 52.865 ;
      RECT 25.035 41.635 25.225 52.865 ;
      RECT 25.865 41.635 26.055 52.865 ;
      RECT 26.695 41.635 26.885 52.865 ;
      RECT 27.525 41.635 27.715 52.865 ;
      RECT 28.355 41.635 28.545 52.865 ;
      RECT 29.185 41.635 29.375 52.865 ;
      RECT 30.015 41.635 30.205 52.865 ;
      RECT 30.845 41.635 31.035 52.865 ;
      RECT 31.675 41.635 31.865 52.865 ;
      RECT 30.725 9.435 30.915 9.625 ;
      RECT 31.805 9.435 31.995 9.625 ;
      RECT 32.885 9.435 33.075 9.625 ;
      RECT 33.965 9.435 34.155 9.625 ;
      RECT 35.045 9.435 35.235 9.625 ;
      RECT 36.125 9.435 36.315 9.625 ;
      RECT 37.205 9.435 37.395 9.625 ;
      RECT 38.285 9.435 38.475 9.625 ;
      RECT 39.365 9.435 39.555 9.625 ;
      RECT 26.305 14.955 28.415 17.545 ;
      RECT 29.105 10.055 29.295 29.445 ;
      RECT 30.185 10.055 30.375 29.445 ;
      RECT 31.265 10.055 31.455 29.445 ;
      RECT 32.345 10.055 32.535 29.445 ;
      RECT 33.425 10.055 33.615 29.445 ;
      RECT 34.505 10.055 34.695 29.445 ;
      RECT 35.585 10.055 35.775 29.445 ;
      RECT 36.665 10.055 36.855 29.445 ;
      RECT 37.745 10.055 37.935 29.445 ;
      RECT 38.825 10.055 39.015 29.445 ;
      RECT 29.645 9.435 29.835 9.625 ;
      RECT 29.645 29.875 29.835 30.065 ;
      RECT 30.725 29.875 30.915 30.065 ;
      RECT 31.805 29.875 31.995 30.065 ;
      RECT 32.885 29.875 33.075 30.065 ;
      RECT 33.965 29.875 34.155 30.065 ;
      RECT 35.045 29.875 35.235 30.065 ;
      RECT 36.125 29.875 36.315 30.065 ;
      RECT 37.205 29.875 37.395 30.065 ;
      RECT 38.285 29.875 38.475 30.065 ;
      RECT 39.365 29.875 39.555 30.065 ;
      RECT 51.585 14.955 53.695 17.545 ;
      RECT 40.985 10.055 41.175 29.445 ;
      RECT 42.065 10.055 42.255 29.445 ;
      RECT 43.145 10.055 43.335 29.445 ;
      RECT 44.225 10.055 44.415 29.445 ;
      RECT 45.305 10.055 45.495 29.445 ;
      RECT 46.385 10.055 46.575 29.445 ;
      RECT 47.465 10.055 47.655 29.445 ;
      RECT 48.545 10.055 48.735 29.445 ;
      RECT 49.625 10.055 49.815 29.445 ;
      RECT 50.705 10.055 50.895 29.445 ;
      RECT 41.525 9.435 41.715 9.625 ;
      RECT 42.605 9.435 42.795 9.625 ;
      RECT 43.685 9.435 43.875 9.625 ;
      RECT 44.765 9.435 44.955 9.625 ;
      RECT 45.845 9.435 46.035 9.625 ;
      RECT 46.925 9.435 47.115 9.625 ;
      RECT 48.005 9.435 48.195 9.625 ;
      RECT 49.085 9.435 49.275 9.625 ;
      RECT 50.165 9.435 50.355 9.625 ;
      RECT 40.445 9.435 40.635 9.625 ;
      RECT 40.445 29.875 40.635 30.065 ;
      RECT 41.525 29.875 41.715 30.065 ;
      RECT 42.605 29.875 42.795 30.065 ;
      RECT 43.685 29.875 43.875 30.065 ;
      RECT 44.765 29.875 44.955 30.065 ;
      RECT 45.845 29.875 46.035 30.065 ;
      RECT 46.925 29.875 47.115 30.065 ;
      RECT 48.005 29.875 48.195 30.065 ;
      RECT 49.085 29.875 49.275 30.065 ;
      RECT 50.165 29.875 50.355 30.065 ;
    LAYER Metal2 ;
      RECT 38.500 2.500 41.500 4.500 ;
      RECT 39.500 4.500 40.500 9.385 ;
      RECT 29.200 9.385 50.800 9.675 ;
      RECT 26.110 14.750 28.610 17.750 ;
      RECT 51.390 14.750 53.890 17.750 ;
      RECT 29.100 9.885 29.300 29.615 ;
      RECT 30.180 9.885 30.380 29.615 ;
      RECT 31.260 9.885 31.460 29.615 ;
      RECT 32.340 9.885 32.540 29.615 ;
      RECT 33.420 9.885 33.620 29.615 ;
      RECT 34.500 9.885 34.700 29.615 ;
      RECT 35.580 9.885 35.780 29.615 ;
      RECT 36.660 9.885 36.860 29.615 ;
      RECT 37.740 9.885 37.940 29.615 ;
      RECT 38.820 9.885 39.020 29.615 ;
      RECT 39.900 9.885 40.100 29.615 ;
      RECT 40.980 9.885 41.180 29.615 ;
      RECT 42.060 9.885 42.260 29.615 ;
      RECT 43.140 9.885 43.340 29.615 ;
      RECT 44.220 9.885 44.420 29.615 ;
      RECT 45.300 9.885 45.500 29.615 ;
      RECT 46.380 9.885 46.580 29.615 ;
      RECT 47.460 9.885 47.660 29.615 ;
      RECT 48.540 9.885 48.740 29.615 ;
      RECT 49.620 9.885 49.820 29.615 ;
      RECT 50.700 9.885 50.900 29.615 ;
      RECT 29.200 29.825 50.800 30.115 ;
      RECT 16.000 40.885 32.600 41.175 ;
      RECT 47.400 40.885 64.000 41.175 ;
      RECT 33.190 48.250 35.690 51.250 ;
      RECT 44.310 48.250 46.810 51.250 ;
      RECT 15.900 41.385 16.100 53.115 ;
      RECT 16.730 41.385 16.930 53.115 ;
      RECT 17.560 41.385 17.760 53.115 ;
      RECT 18.390 41.385 18.590 53.115 ;
      RECT 19.220 41.385 19.420 53.115 ;
      RECT 20.050 41.385 20.250 53.115 ;
      RECT 20.880 41.385 21.080 53.115 ;
      RECT 21.710 41.385 21.910 53.115 ;
      RECT 22.540 41.385 22.740 53.115 ;
      RECT 23.370 41.385 23.570 53.115 ;
      RECT 24.200 41.385 24.400 53.115 ;
      RECT 25.030 41.385 25.230 53.115 ;
      RECT 25.860 41.385 26.060 53.115 ;
      RECT 26.690 41.385 26.890 53.115 ;
      RECT 27.520 41.385 27.720 53.115 ;
      RECT 28.350 41.385 28.550 53.115 ;
      RECT 29.180 41.385 29.380 53.115 ;
      RECT 30.010 41.385 30.210 53.115 ;
      RECT 30.840 41.385 31.040 53.115 ;
      RECT 31.670 41.385 31.870 53.115 ;
      RECT 32.500 41.385 32.700 53.115 ;
      RECT 47.300 41.385 47.500 53.115 ;
      RECT 48.130 41.385 48.330 53.115 ;
      RECT 48.960 41.385 49.160 53.115 ;
      RECT 49.790 41.385 49.990 53.115 ;
      RECT 50.620 41.385 50.820 53.115 ;
      RECT 51.450 41.385 51.650 53.115 ;
      RECT 52.280 41.385 52.480 53.115 ;
      RECT 53.110 41.385 53.310 53.115 ;
      RECT 53.940 41.385 54.140 53.115 ;
      RECT 54.770 41.385 54.970 53.115 ;
      RECT 55.600 41.385 55.800 53.115 ;
      RECT 56.430 41.385 56.630 53.115 ;
      RECT 57.260 41.385 57.460 53.115 ;
      RECT 58.090 41.385 58.290 53.115 ;
      RECT 58.920 41.385 59.120 53.115 ;
      RECT 59.750 41.385 59.950 53.115 ;
      RECT 60.580 41.385 60.780 53.115 ;
      RECT 61.410 41.385 61.610 53.115 ;
      RECT 62.240 41.385 62.440 53.115 ;
      RECT 63.070 41.385 63.270 53.115 ;
      RECT 63.900 41.385 64.100 53.115 ;
      RECT 1.200 47.750 13.800 178.000 ;
      RECT 0.960 178.000 1.380 180.000 ;
      RECT 13.980 178.000 14.040 180.000 ;
      RECT 16.000 53.325 32.600 53.615 ;
      RECT 23.800 53.615 24.800 178.000 ;
      RECT 23.560 178.000 23.980 180.000 ;
      RECT 24.980 178.000 25.040 180.000 ;
      RECT 54.960 178.000 55.180 180.000 ;
      RECT 47.400 53.325 64.000 53.615 ;
      RECT 55.200 53.615 56.200 178.000 ;
      RECT 56.180 178.000 56.440 180.000 ;
      RECT 65.960 178.000 66.180 180.000 ;
      RECT 66.200 47.750 78.800 178.000 ;
      RECT 78.780 178.000 79.040 180.000 ;
    LAYER Via2 ;
      RECT 38.705 2.685 41.295 4.315 ;
      RECT 26.305 14.955 28.415 17.545 ;
      RECT 51.585 14.955 53.695 17.545 ;
      RECT 29.105 10.150 29.295 18.980 ;
      RECT 31.265 10.150 31.455 18.980 ;
      RECT 33.425 10.150 33.615 18.980 ;
      RECT 35.585 10.150 35.775 18.980 ;
      RECT 37.745 10.150 37.935 18.980 ;
      RECT 39.905 10.150 40.095 18.980 ;
      RECT 42.065 10.150 42.255 18.980 ;
      RECT 44.225 10.150 44.415 18.980 ;
      RECT 46.385 10.150 46.575 18.980 ;
      RECT 48.545 10.150 48.735 18.980 ;
      RECT 50.705 10.150 50.895 18.980 ;
      RECT 30.185 20.520 30.375 29.350 ;
      RECT 32.345 20.520 32.535 29.350 ;
      RECT 34.505 20.520 34.695 29.350 ;
      RECT 36.665 20.520 36.855 29.350 ;
      RECT 38.825 20.520 39.015 29.350 ;
      RECT 40.985 20.520 41.175 29.350 ;
      RECT 43.145 20.520 43.335 29.350 ;
      RECT 45.305 20.520 45.495 29.350 ;
      RECT 47.465 20.520 47.655 29.350 ;
      RECT 49.625 20.520 49.815 29.350 ;
      RECT 16.735 41.570 16.925 46.560 ;
      RECT 18.395 41.570 18.585 46.560 ;
      RECT 20.055 41.570 20.245 46.560 ;
      RECT 21.715 41.570 21.905 46.560 ;
      RECT 23.375 41.570 23.565 46.560 ;
      RECT 25.035 41.570 25.225 46.560 ;
      RECT 26.695 41.570 26.885 46.560 ;
      RECT 28.355 41.570 28.545 46.560 ;
      RECT 30.015 41.570 30.205 46.560 ;
      RECT 31.675 41.570 31.865 46.560 ;
      RECT 48.135 41.570 48.325 46.560 ;
      RECT 49.795 41.570 49.985 46.560 ;
      RECT 51.455 41.570 51.645 46.560 ;
      RECT 53.115 41.570 53.305 46.560 ;
      RECT 54.775 41.570 54.965 46.560 ;
      RECT 56.435 41.570 56.625 46.560 ;
      RECT 58.095 41.570 58.285 46.560 ;
      RECT 59.755 41.570 59.945 46.560 ;
      RECT 61.415 41.570 61.605 46.560 ;
      RECT 63.075 41.570 63.265 46.560 ;
      RECT 33.385 48.455 35.495 51.045 ;
      RECT 44.505 48.455 46.615 51.045 ;
      RECT 15.905 47.940 16.095 52.930 ;
      RECT 17.565 47.940 17.755 52.930 ;
      RECT 19.225 47.940 19.415 52.930 ;
      RECT 20.885 47.940 21.075 52.930 ;
      RECT 22.545 47.940 22.735 52.930 ;
      RECT 24.205 47.940 24.395 52.930 ;
      RECT 25.865 47.940 26.055 52.930 ;
      RECT 27.525 47.940 27.715 52.930 ;
      RECT 29.185 47.940 29.375 52.930 ;
      RECT 30.845 47.940 31.035 52.930 ;
      RECT 32.505 47.940 32.695 52.930 ;
      RECT 47.305 47.940 47.495 52.930 ;
      RECT 48.965 47.940 49.155 52.930 ;
      RECT 50.625 47.940 50.815 52.930 ;
      RECT 52.285 47.940 52.475 52.930 ;
      RECT 53.945 47.940 54.135 52.930 ;
      RECT 55.605 47.940 55.795 52.930 ;
      RECT 57.265 47.940 57.455 52.930 ;
      RECT 58.925 47.940 59.115 52.930 ;
      RECT 60.585 47.940 60.775 52.930 ;
      RECT 62.245 47.940 62.435 52.930 ;
      RECT 63.905 47.940 64.095 52.930 ;
      RECT 5.325 47.915 13.675 60.585 ;
      RECT 66.325 47.915 74.675 60.585 ;
    LAYER Metal3 ;
      RECT 38.500 2.500 41.500 4.500 ;
      RECT 26.110 14.750 28.610 17.750 ;
      RECT 51.390 14.750 53.890 17.750 ;
      RECT 29.100 9.885 50.900 19.250 ;
      RECT 15.900 20.250 64.100 46.750 ;
      RECT 33.190 48.250 35.690 51.250 ;
      RECT 44.310 48.250 46.810 51.250 ;
      RECT 5.200 47.750 32.700 60.750 ;
      RECT 47.300 47.750 74.800 60.750 ;
    LAYER Via3 ;
      RECT 38.705 2.685 41.295 4.315 ;
      RECT 26.305 14.955 28.415 17.545 ;
      RECT 51.585 14.955 53.695 17.545 ;
      RECT 29.345 10.150 50.655 18.980 ;
      RECT 0.360 7.175 4.390 32.325 ;
      RECT 75.610 7.175 79.640 32.325 ;
      RECT 33.385 48.455 35.495 51.045 ;
      RECT 44.505 48.455 46.615 51.045 ;
      RECT 0.360 34.675 4.390 59.825 ;
      RECT 75.610 34.675 79.640 59.825 ;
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
      RECT 38.500 2.500 41.500 4.500 ;
    LAYER Via4 ;
      RECT 38.705 2.685 41.295 4.315 ;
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
      RECT 38.500 2.500 41.500 4.500 ;
    LAYER TopVia1 ;
      RECT 38.950 3.290 41.050 3.710 ;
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
      RECT 38.500 2.500 41.500 4.500 ;
    LAYER TopVia2 ;
      RECT 39.550 3.050 40.450 3.950 ;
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
      RECT 2.550 128.570 3.450 131.430 ;
      RECT 39.550 128.570 40.450 131.430 ;
      RECT 76.550 128.570 77.450 131.430 ;
  END
END hyb_isrc

END LIBRARY
