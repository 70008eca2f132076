VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias 0 0 ;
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
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.660 178.000 20.660 180.000 ;
    END
  END IREF
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 2.000 136.000 78.000 138.000 ;
    END
  END VBP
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
      RECT 18.620 44.425 21.380 44.635 ;
      RECT 30.620 44.425 33.380 44.635 ;
      RECT 54.820 46.150 57.180 46.360 ;
      RECT 54.690 46.545 54.950 47.955 ;
      RECT 55.870 46.545 56.130 47.955 ;
      RECT 57.050 46.545 57.310 47.955 ;
      RECT 54.820 48.140 57.180 48.350 ;
      RECT 57.770 45.750 60.270 45.805 ;
      RECT 54.230 45.805 60.270 45.965 ;
      RECT 54.230 45.965 54.390 48.535 ;
      RECT 57.610 45.965 60.270 48.535 ;
      RECT 54.230 48.535 60.270 48.695 ;
      RECT 57.770 48.695 60.270 48.750 ;
      RECT 18.490 44.820 18.750 49.680 ;
      RECT 19.870 44.820 20.130 49.680 ;
      RECT 21.250 44.820 21.510 49.680 ;
      RECT 30.490 44.820 30.750 49.680 ;
      RECT 31.870 44.820 32.130 49.680 ;
      RECT 33.250 44.820 33.510 49.680 ;
      RECT 18.620 49.865 21.380 50.075 ;
      RECT 30.620 49.865 33.380 50.075 ;
      RECT 18.030 44.080 21.970 44.240 ;
      RECT 18.030 44.240 18.190 45.750 ;
      RECT 15.530 45.750 18.190 48.750 ;
      RECT 18.030 48.750 18.190 50.260 ;
      RECT 21.810 44.240 21.970 50.260 ;
      RECT 18.030 50.260 21.970 50.420 ;
      RECT 30.030 44.080 33.970 44.240 ;
      RECT 33.810 44.240 33.970 45.750 ;
      RECT 33.810 45.750 36.470 48.750 ;
      RECT 30.030 44.240 30.190 50.260 ;
      RECT 33.810 48.750 33.970 50.260 ;
      RECT 30.030 50.260 33.970 50.420 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 78.380 6.000 80.000 61.000 ;
      RECT 31.120 76.710 32.880 76.920 ;
      RECT 55.120 76.710 56.880 76.920 ;
      RECT 30.990 77.105 31.250 80.395 ;
      RECT 31.870 77.105 32.130 80.395 ;
      RECT 32.750 77.105 33.010 80.395 ;
      RECT 54.990 77.105 55.250 80.395 ;
      RECT 55.870 77.105 56.130 80.395 ;
      RECT 56.750 77.105 57.010 80.395 ;
      RECT 31.120 80.580 32.880 80.790 ;
      RECT 55.120 80.580 56.880 80.790 ;
      RECT 30.530 76.365 33.470 76.525 ;
      RECT 30.530 76.525 30.690 77.250 ;
      RECT 28.030 77.250 30.690 80.250 ;
      RECT 30.530 80.250 30.690 80.975 ;
      RECT 33.310 76.525 33.470 80.975 ;
      RECT 30.530 80.975 33.470 81.135 ;
      RECT 54.530 76.365 57.470 76.525 ;
      RECT 57.310 76.525 57.470 77.250 ;
      RECT 57.310 77.250 59.970 80.250 ;
      RECT 54.530 76.525 54.690 80.975 ;
      RECT 57.310 80.250 57.470 80.975 ;
      RECT 54.530 80.975 57.470 81.135 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 78.380 65.000 80.000 140.170 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 78.380 148.420 80.000 148.580 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 78.380 156.920 80.000 157.080 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 78.380 166.920 80.000 167.080 ;
    LAYER Via1 ;
      RECT 19.215 44.435 19.405 44.625 ;
      RECT 20.595 44.435 20.785 44.625 ;
      RECT 31.215 44.435 31.405 44.625 ;
      RECT 32.595 44.435 32.785 44.625 ;
      RECT 55.315 46.160 55.505 46.350 ;
      RECT 56.495 46.160 56.685 46.350 ;
      RECT 54.725 46.675 54.915 47.825 ;
      RECT 55.905 46.675 56.095 47.825 ;
      RECT 57.085 46.675 57.275 47.825 ;
      RECT 55.315 48.150 55.505 48.340 ;
      RECT 56.495 48.150 56.685 48.340 ;
      RECT 15.725 45.955 17.835 48.545 ;
      RECT 34.165 45.955 36.275 48.545 ;
      RECT 57.965 45.955 60.075 48.545 ;
      RECT 18.525 44.995 18.715 49.505 ;
      RECT 19.905 44.995 20.095 49.505 ;
      RECT 21.285 44.995 21.475 49.505 ;
      RECT 30.525 44.995 30.715 49.505 ;
      RECT 31.905 44.995 32.095 49.505 ;
      RECT 33.285 44.995 33.475 49.505 ;
      RECT 19.215 49.875 19.405 50.065 ;
      RECT 20.595 49.875 20.785 50.065 ;
      RECT 31.215 49.875 31.405 50.065 ;
      RECT 32.595 49.875 32.785 50.065 ;
      RECT 31.465 76.720 31.655 76.910 ;
      RECT 32.345 76.720 32.535 76.910 ;
      RECT 55.465 76.720 55.655 76.910 ;
      RECT 56.345 76.720 56.535 76.910 ;
      RECT 28.225 77.455 30.335 80.045 ;
      RECT 31.025 77.455 31.215 80.045 ;
      RECT 31.905 77.455 32.095 80.045 ;
      RECT 32.785 77.455 32.975 80.045 ;
      RECT 55.025 77.455 55.215 80.045 ;
      RECT 55.905 77.455 56.095 80.045 ;
      RECT 56.785 77.455 56.975 80.045 ;
      RECT 57.665 77.455 59.775 80.045 ;
      RECT 31.465 80.590 31.655 80.780 ;
      RECT 32.345 80.590 32.535 80.780 ;
      RECT 55.465 80.590 55.655 80.780 ;
      RECT 56.345 80.590 56.535 80.780 ;
    LAYER Metal2 ;
      RECT 18.620 44.385 21.380 44.675 ;
      RECT 30.620 44.385 33.380 44.675 ;
      RECT 54.820 46.110 57.180 46.400 ;
      RECT 54.720 46.610 54.920 47.890 ;
      RECT 57.080 46.610 57.280 47.890 ;
      RECT 55.900 46.610 56.100 48.100 ;
      RECT 54.820 48.100 57.180 48.390 ;
      RECT 15.530 45.750 18.030 48.750 ;
      RECT 33.970 45.750 36.470 48.750 ;
      RECT 57.770 45.750 60.270 48.750 ;
      RECT 18.520 44.885 18.720 49.615 ;
      RECT 21.280 44.885 21.480 49.615 ;
      RECT 30.520 44.885 30.720 49.615 ;
      RECT 31.900 44.885 32.100 49.615 ;
      RECT 33.280 44.885 33.480 49.615 ;
      RECT 54.500 62.000 57.500 64.000 ;
      RECT 31.120 76.670 32.880 76.960 ;
      RECT 55.120 76.670 56.880 76.960 ;
      RECT 28.030 77.250 30.530 80.250 ;
      RECT 57.470 77.250 59.970 80.250 ;
      RECT 31.020 77.170 31.220 80.330 ;
      RECT 32.780 77.170 32.980 80.330 ;
      RECT 55.020 77.170 55.220 80.330 ;
      RECT 55.900 77.170 56.100 80.330 ;
      RECT 56.780 77.170 56.980 80.330 ;
      RECT 31.900 77.170 32.100 80.540 ;
      RECT 31.120 80.540 56.880 80.830 ;
      RECT 31.750 80.830 32.250 136.000 ;
      RECT 30.500 136.000 33.500 138.000 ;
      RECT 19.900 44.885 20.100 49.825 ;
      RECT 18.620 49.825 33.380 50.115 ;
      RECT 19.660 50.115 20.660 178.000 ;
    LAYER Via2 ;
      RECT 54.725 46.675 54.915 47.825 ;
      RECT 55.905 46.675 56.095 47.825 ;
      RECT 57.085 46.675 57.275 47.825 ;
      RECT 15.725 45.955 17.835 48.545 ;
      RECT 34.165 45.955 36.275 48.545 ;
      RECT 57.965 45.955 60.075 48.545 ;
      RECT 18.525 44.995 18.715 49.505 ;
      RECT 21.285 44.995 21.475 49.505 ;
      RECT 30.525 44.995 30.715 49.505 ;
      RECT 31.905 44.995 32.095 49.505 ;
      RECT 33.285 44.995 33.475 49.505 ;
      RECT 54.705 62.185 57.295 63.815 ;
      RECT 28.225 77.455 30.335 80.045 ;
      RECT 31.025 77.455 31.215 80.045 ;
      RECT 31.905 77.455 32.095 80.045 ;
      RECT 32.785 77.455 32.975 80.045 ;
      RECT 55.025 77.455 55.215 80.045 ;
      RECT 55.905 77.455 56.095 80.045 ;
      RECT 56.785 77.455 56.975 80.045 ;
      RECT 57.665 77.455 59.775 80.045 ;
      RECT 30.705 136.185 33.295 137.815 ;
    LAYER Metal3 ;
      RECT 54.720 46.610 54.920 47.890 ;
      RECT 57.080 46.610 57.280 47.890 ;
      RECT 15.530 45.750 18.030 48.750 ;
      RECT 33.970 45.750 36.470 48.750 ;
      RECT 57.770 45.750 60.270 48.750 ;
      RECT 18.520 44.885 18.720 49.615 ;
      RECT 21.280 44.885 21.480 49.615 ;
      RECT 30.520 44.885 30.720 49.615 ;
      RECT 33.280 44.885 33.480 49.615 ;
      RECT 28.030 77.250 30.530 80.250 ;
      RECT 57.470 77.250 59.970 80.250 ;
      RECT 31.020 77.170 31.220 80.330 ;
      RECT 31.850 44.885 32.150 80.330 ;
      RECT 32.780 77.170 32.980 80.330 ;
      RECT 55.020 77.170 55.220 80.330 ;
      RECT 55.850 46.610 56.150 62.000 ;
      RECT 54.500 62.000 57.500 64.000 ;
      RECT 55.850 64.000 56.150 80.330 ;
      RECT 56.780 77.170 56.980 80.330 ;
      RECT 30.500 136.000 33.500 138.000 ;
    LAYER Via3 ;
      RECT 0.360 7.175 4.390 32.325 ;
      RECT 75.610 7.175 79.640 32.325 ;
      RECT 54.725 46.675 54.915 47.825 ;
      RECT 57.085 46.675 57.275 47.825 ;
      RECT 15.725 45.955 17.835 48.545 ;
      RECT 34.165 45.955 36.275 48.545 ;
      RECT 57.965 45.955 60.075 48.545 ;
      RECT 18.525 44.995 18.715 49.505 ;
      RECT 21.285 44.995 21.475 49.505 ;
      RECT 30.525 44.995 30.715 49.505 ;
      RECT 33.285 44.995 33.475 49.505 ;
      RECT 0.360 34.675 4.390 59.825 ;
      RECT 75.610 34.675 79.640 59.825 ;
      RECT 54.705 62.185 57.295 63.815 ;
      RECT 28.225 77.455 30.335 80.045 ;
      RECT 31.025 77.455 31.215 80.045 ;
      RECT 32.785 77.455 32.975 80.045 ;
      RECT 55.025 77.455 55.215 80.045 ;
      RECT 56.785 77.455 56.975 80.045 ;
      RECT 57.665 77.455 59.775 80.045 ;
      RECT 0.410 66.175 2.040 91.325 ;
      RECT 77.960 66.175 79.590 91.325 ;
      RECT 0.410 93.675 2.040 118.825 ;
      RECT 77.960 93.675 79.590 118.825 ;
      RECT 0.360 126.065 4.390 133.935 ;
      RECT 75.610 126.065 79.640 133.935 ;
      RECT 30.705 136.185 33.295 137.815 ;
      RECT 3.175 140.125 4.325 155.675 ;
      RECT 75.675 140.125 76.825 155.675 ;
      RECT 0.410 156.625 2.040 157.775 ;
      RECT 77.960 156.625 79.590 157.775 ;
    LAYER Metal4 ;
      RECT 54.500 62.000 57.500 64.000 ;
      RECT 30.500 136.000 33.500 138.000 ;
    LAYER Via4 ;
      RECT 2.185 7.655 3.815 31.845 ;
      RECT 39.185 7.655 40.815 31.845 ;
      RECT 76.185 7.655 77.815 31.845 ;
      RECT 2.185 35.155 3.815 59.345 ;
      RECT 39.185 35.155 40.815 59.345 ;
      RECT 76.185 35.155 77.815 59.345 ;
      RECT 54.705 62.185 57.295 63.815 ;
      RECT 2.185 66.655 3.815 90.845 ;
      RECT 39.185 66.655 40.815 90.845 ;
      RECT 76.185 66.655 77.815 90.845 ;
      RECT 2.185 94.155 3.815 118.345 ;
      RECT 39.185 94.155 40.815 118.345 ;
      RECT 76.185 94.155 77.815 118.345 ;
      RECT 2.185 126.785 3.815 133.215 ;
      RECT 39.185 126.785 40.815 133.215 ;
      RECT 76.185 126.785 77.815 133.215 ;
      RECT 30.705 136.185 33.295 137.815 ;
      RECT 2.185 140.605 3.815 155.195 ;
      RECT 39.185 140.605 40.815 155.195 ;
      RECT 76.185 140.605 77.815 155.195 ;
      RECT 2.185 162.805 3.815 177.395 ;
      RECT 39.185 162.805 40.815 177.395 ;
      RECT 76.185 162.805 77.815 177.395 ;
    LAYER Metal5 ;
      RECT 54.500 62.000 57.500 64.000 ;
      RECT 30.500 136.000 33.500 138.000 ;
    LAYER TopVia1 ;
      RECT 2.790 8.200 3.210 31.300 ;
      RECT 39.790 8.200 40.210 31.300 ;
      RECT 76.790 8.200 77.210 31.300 ;
      RECT 2.790 35.700 3.210 58.800 ;
      RECT 39.790 35.700 40.210 58.800 ;
      RECT 76.790 35.700 77.210 58.800 ;
      RECT 54.950 62.790 57.050 63.210 ;
      RECT 2.790 67.200 3.210 90.300 ;
      RECT 39.790 67.200 40.210 90.300 ;
      RECT 76.790 67.200 77.210 90.300 ;
      RECT 2.790 94.700 3.210 117.800 ;
      RECT 39.790 94.700 40.210 117.800 ;
      RECT 76.790 94.700 77.210 117.800 ;
      RECT 2.790 127.270 3.210 132.730 ;
      RECT 39.790 127.270 40.210 132.730 ;
      RECT 76.790 127.270 77.210 132.730 ;
      RECT 30.950 136.790 33.050 137.210 ;
      RECT 2.790 141.230 3.210 156.770 ;
      RECT 39.790 141.230 40.210 156.770 ;
      RECT 76.790 141.230 77.210 156.770 ;
      RECT 2.790 161.230 3.210 176.770 ;
      RECT 39.790 161.230 40.210 176.770 ;
      RECT 76.790 161.230 77.210 176.770 ;
    LAYER TopMetal1 ;
      RECT 54.500 62.000 57.500 64.000 ;
      RECT 30.500 136.000 33.500 138.000 ;
    LAYER TopVia2 ;
      RECT 2.550 10.480 3.450 29.020 ;
      RECT 39.550 10.480 40.450 29.020 ;
      RECT 76.550 10.480 77.450 29.020 ;
      RECT 2.550 37.980 3.450 56.520 ;
      RECT 39.550 37.980 40.450 56.520 ;
      RECT 76.550 37.980 77.450 56.520 ;
      RECT 55.550 62.550 56.450 63.450 ;
      RECT 2.550 69.480 3.450 88.020 ;
      RECT 39.550 69.480 40.450 88.020 ;
      RECT 76.550 69.480 77.450 88.020 ;
      RECT 2.550 96.980 3.450 115.520 ;
      RECT 39.550 96.980 40.450 115.520 ;
      RECT 76.550 96.980 77.450 115.520 ;
      RECT 2.550 128.570 3.450 131.430 ;
      RECT 39.550 128.570 40.450 131.430 ;
      RECT 76.550 128.570 77.450 131.430 ;
      RECT 31.550 136.550 32.450 137.450 ;
  END
END bias

END LIBRARY
