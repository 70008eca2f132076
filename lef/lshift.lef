VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lshift
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN lshift 0 0 ;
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
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.300 178.000 29.300 180.000 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.500 178.000 12.500 180.000 ;
    END
  END OUT
  PIN OUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 67.660 178.000 68.660 180.000 ;
    END
  END OUTB
  OBS
    LAYER Metal1 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 78.380 65.000 80.000 140.170 ;
      RECT 78.380 148.420 80.000 148.580 ;
      RECT 78.380 156.920 80.000 157.080 ;
      RECT 78.380 166.920 80.000 167.080 ;
      RECT 28.670 147.220 28.930 148.580 ;
      RECT 29.180 147.220 29.440 148.580 ;
      RECT 28.290 146.825 29.310 147.035 ;
      RECT 28.290 148.765 29.310 148.975 ;
      RECT 29.900 146.400 32.400 146.480 ;
      RECT 27.700 146.480 32.400 146.640 ;
      RECT 27.700 146.640 27.860 149.160 ;
      RECT 29.740 146.640 32.400 149.160 ;
      RECT 27.700 149.160 32.400 149.320 ;
      RECT 29.900 149.320 32.400 149.400 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 28.160 147.220 28.420 148.580 ;
      RECT 28.290 169.275 29.310 169.485 ;
      RECT 28.160 169.670 28.420 170.530 ;
      RECT 28.670 169.670 28.930 170.530 ;
      RECT 29.180 169.670 29.440 170.530 ;
      RECT 28.290 170.715 29.310 170.925 ;
      RECT 25.200 168.600 27.700 168.930 ;
      RECT 25.200 168.930 29.900 169.090 ;
      RECT 25.200 169.090 27.860 171.110 ;
      RECT 29.740 169.090 29.900 171.110 ;
      RECT 25.200 171.110 29.900 171.270 ;
      RECT 25.200 171.270 27.700 171.600 ;
      RECT 32.980 48.750 33.140 51.760 ;
      RECT 35.660 42.740 35.820 51.760 ;
      RECT 32.980 51.760 35.820 51.920 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 11.220 76.675 12.780 76.885 ;
      RECT 22.420 77.925 23.980 78.135 ;
      RECT 33.420 78.175 35.380 78.385 ;
      RECT 33.290 78.570 33.550 79.430 ;
      RECT 34.270 78.570 34.530 79.430 ;
      RECT 35.250 78.570 35.510 79.430 ;
      RECT 22.290 78.320 22.550 79.680 ;
      RECT 23.070 78.320 23.330 79.680 ;
      RECT 23.850 78.320 24.110 79.680 ;
      RECT 33.420 79.615 35.380 79.825 ;
      RECT 22.420 79.865 23.980 80.075 ;
      RECT 19.330 77.500 21.830 77.580 ;
      RECT 19.330 77.580 24.570 77.740 ;
      RECT 19.330 77.740 21.990 80.260 ;
      RECT 24.410 77.740 24.570 80.260 ;
      RECT 19.330 80.260 24.570 80.420 ;
      RECT 19.330 80.420 21.830 80.500 ;
      RECT 30.330 77.500 32.830 77.830 ;
      RECT 30.330 77.830 35.970 77.990 ;
      RECT 30.330 77.990 32.990 80.010 ;
      RECT 35.810 77.990 35.970 80.010 ;
      RECT 30.330 80.010 35.970 80.170 ;
      RECT 30.330 80.170 32.830 80.500 ;
      RECT 11.090 77.070 11.350 80.930 ;
      RECT 11.870 77.070 12.130 80.930 ;
      RECT 12.650 77.070 12.910 80.930 ;
      RECT 11.220 81.115 12.780 81.325 ;
      RECT 10.630 76.330 13.370 76.490 ;
      RECT 10.630 76.490 10.790 77.500 ;
      RECT 8.130 77.500 10.790 80.500 ;
      RECT 10.630 80.500 10.790 81.510 ;
      RECT 13.210 76.490 13.370 81.510 ;
      RECT 10.630 81.510 13.370 81.670 ;
      RECT 33.570 42.925 35.230 43.135 ;
      RECT 11.170 45.925 12.830 46.135 ;
      RECT 22.370 46.425 24.030 46.635 ;
      RECT 22.240 46.820 22.500 47.680 ;
      RECT 23.070 46.820 23.330 47.680 ;
      RECT 23.900 46.820 24.160 47.680 ;
      RECT 22.370 47.865 24.030 48.075 ;
      RECT 11.040 46.320 11.300 48.180 ;
      RECT 11.870 46.320 12.130 48.180 ;
      RECT 12.700 46.320 12.960 48.180 ;
      RECT 11.170 48.365 12.830 48.575 ;
      RECT 19.280 45.750 21.780 46.080 ;
      RECT 19.280 46.080 24.620 46.240 ;
      RECT 19.280 46.240 21.940 48.260 ;
      RECT 24.460 46.240 24.620 48.260 ;
      RECT 19.280 48.260 24.620 48.420 ;
      RECT 19.280 48.420 21.780 48.750 ;
      RECT 10.580 45.580 13.420 45.740 ;
      RECT 10.580 45.740 10.740 45.750 ;
      RECT 8.080 45.750 10.740 48.750 ;
      RECT 10.580 48.750 10.740 48.760 ;
      RECT 13.260 45.740 13.420 48.760 ;
      RECT 10.580 48.760 13.420 48.920 ;
      RECT 33.440 43.320 33.700 51.180 ;
      RECT 34.270 43.320 34.530 51.180 ;
      RECT 35.100 43.320 35.360 51.180 ;
      RECT 33.570 51.365 35.230 51.575 ;
      RECT 32.980 42.580 35.820 42.740 ;
      RECT 32.980 42.740 33.140 45.750 ;
      RECT 30.480 45.750 33.140 48.750 ;
      RECT 55.970 46.425 57.630 46.635 ;
      RECT 44.770 51.365 46.430 51.575 ;
      RECT 55.840 46.820 56.100 47.680 ;
      RECT 58.220 45.750 60.720 46.080 ;
      RECT 55.380 46.080 60.720 46.240 ;
      RECT 47.170 77.500 49.670 77.830 ;
      RECT 44.030 77.830 49.670 77.990 ;
      RECT 44.030 77.990 44.190 80.010 ;
      RECT 47.010 77.990 49.670 80.010 ;
      RECT 44.030 80.010 49.670 80.170 ;
      RECT 47.170 80.170 49.670 80.500 ;
      RECT 58.170 77.500 60.670 77.580 ;
      RECT 55.430 77.580 60.670 77.740 ;
      RECT 55.430 77.740 55.590 80.260 ;
      RECT 58.010 77.740 60.670 80.260 ;
      RECT 55.430 80.260 60.670 80.420 ;
      RECT 58.170 80.420 60.670 80.500 ;
      RECT 55.380 46.240 55.540 48.260 ;
      RECT 58.060 46.240 60.720 48.260 ;
      RECT 55.380 48.260 60.720 48.420 ;
      RECT 67.090 77.070 67.350 80.930 ;
      RECT 67.870 77.070 68.130 80.930 ;
      RECT 68.650 77.070 68.910 80.930 ;
      RECT 44.180 42.580 47.020 42.740 ;
      RECT 67.220 81.115 68.780 81.325 ;
      RECT 46.860 42.740 47.020 45.750 ;
      RECT 46.860 45.750 49.520 48.750 ;
      RECT 44.180 42.740 44.340 51.760 ;
      RECT 46.860 48.750 47.020 51.760 ;
      RECT 44.180 51.760 47.020 51.920 ;
      RECT 58.220 48.420 60.720 48.750 ;
      RECT 66.630 76.330 69.370 76.490 ;
      RECT 69.210 76.490 69.370 77.500 ;
      RECT 69.210 77.500 71.870 80.500 ;
      RECT 66.630 76.490 66.790 81.510 ;
      RECT 69.210 80.500 69.370 81.510 ;
      RECT 66.630 81.510 69.370 81.670 ;
      RECT 78.380 6.000 80.000 61.000 ;
      RECT 67.040 46.320 67.300 48.180 ;
      RECT 67.220 76.675 68.780 76.885 ;
      RECT 67.870 46.320 68.130 48.180 ;
      RECT 56.020 77.925 57.580 78.135 ;
      RECT 68.700 46.320 68.960 48.180 ;
      RECT 44.620 78.175 46.580 78.385 ;
      RECT 56.670 46.820 56.930 47.680 ;
      RECT 67.170 48.365 68.830 48.575 ;
      RECT 57.500 46.820 57.760 47.680 ;
      RECT 44.490 78.570 44.750 79.430 ;
      RECT 45.470 78.570 45.730 79.430 ;
      RECT 46.450 78.570 46.710 79.430 ;
      RECT 66.580 45.580 69.420 45.740 ;
      RECT 69.260 45.740 69.420 45.750 ;
      RECT 69.260 45.750 71.920 48.750 ;
      RECT 55.890 78.320 56.150 79.680 ;
      RECT 56.670 78.320 56.930 79.680 ;
      RECT 57.450 78.320 57.710 79.680 ;
      RECT 66.580 45.740 66.740 48.760 ;
      RECT 44.620 79.615 46.580 79.825 ;
      RECT 69.260 48.750 69.420 48.760 ;
      RECT 56.020 79.865 57.580 80.075 ;
      RECT 66.580 48.760 69.420 48.920 ;
      RECT 67.170 45.925 68.830 46.135 ;
      RECT 55.970 47.865 57.630 48.075 ;
      RECT 44.770 42.925 46.430 43.135 ;
      RECT 44.640 43.320 44.900 51.180 ;
      RECT 45.470 43.320 45.730 51.180 ;
      RECT 46.300 43.320 46.560 51.180 ;
    LAYER Metal2 ;
      RECT 39.750 37.750 40.250 37.800 ;
      RECT 39.750 37.800 45.600 38.000 ;
      RECT 39.750 38.000 45.800 38.200 ;
      RECT 39.750 38.200 40.250 38.250 ;
      RECT 34.400 63.800 57.000 64.000 ;
      RECT 34.200 64.000 57.000 64.200 ;
      RECT 23.000 85.800 45.800 86.000 ;
      RECT 23.200 86.000 45.600 86.200 ;
      RECT 39.750 158.875 40.250 158.925 ;
      RECT 28.600 158.925 40.250 159.325 ;
      RECT 39.750 159.325 40.250 159.375 ;
      RECT 67.660 177.250 68.660 178.000 ;
      RECT 29.900 146.400 32.400 149.400 ;
      RECT 28.290 148.725 29.310 149.015 ;
      RECT 28.600 149.015 29.000 158.925 ;
      RECT 28.290 146.785 29.310 147.075 ;
      RECT 28.190 147.285 28.390 148.515 ;
      RECT 28.700 147.285 28.900 148.515 ;
      RECT 28.600 159.325 29.000 169.235 ;
      RECT 28.290 169.235 29.310 169.525 ;
      RECT 28.190 169.735 28.390 170.465 ;
      RECT 28.700 169.735 28.900 170.465 ;
      RECT 29.210 169.735 29.410 170.465 ;
      RECT 25.200 128.500 27.700 131.500 ;
      RECT 25.200 131.500 26.200 168.600 ;
      RECT 25.200 168.600 27.700 171.600 ;
      RECT 11.500 177.250 12.500 178.000 ;
      RECT 28.290 170.675 29.310 170.965 ;
      RECT 28.300 170.965 29.300 178.000 ;
      RECT 29.210 147.285 29.410 148.515 ;
      RECT 11.800 62.200 12.200 76.635 ;
      RECT 11.220 76.635 12.780 76.925 ;
      RECT 22.370 47.825 24.030 48.115 ;
      RECT 23.000 48.115 23.400 77.885 ;
      RECT 22.420 77.885 23.980 78.175 ;
      RECT 34.200 38.200 34.600 42.885 ;
      RECT 33.570 42.885 35.230 43.175 ;
      RECT 34.200 64.200 34.600 78.135 ;
      RECT 33.420 78.135 35.380 78.425 ;
      RECT 33.320 78.635 33.520 79.365 ;
      RECT 34.300 78.635 34.500 79.365 ;
      RECT 35.280 78.635 35.480 79.365 ;
      RECT 22.320 78.385 22.520 79.615 ;
      RECT 23.100 78.385 23.300 79.615 ;
      RECT 23.880 78.385 24.080 79.615 ;
      RECT 33.420 79.575 35.380 79.865 ;
      RECT 8.130 77.500 10.630 80.500 ;
      RECT 19.330 77.500 21.830 80.500 ;
      RECT 30.330 77.500 32.830 80.500 ;
      RECT 11.120 77.135 11.320 80.865 ;
      RECT 11.900 77.135 12.100 80.865 ;
      RECT 12.680 77.135 12.880 80.865 ;
      RECT 11.220 81.075 12.780 81.365 ;
      RECT 22.420 79.825 23.980 80.115 ;
      RECT 23.000 80.115 23.400 85.800 ;
      RECT 34.150 85.750 34.650 85.800 ;
      RECT 28.550 37.750 29.050 37.800 ;
      RECT 28.550 37.800 34.400 38.000 ;
      RECT 34.150 86.200 34.650 86.250 ;
      RECT 28.550 38.000 34.600 38.200 ;
      RECT 28.550 38.200 29.050 38.250 ;
      RECT 11.170 45.885 12.830 46.175 ;
      RECT 22.370 46.385 24.030 46.675 ;
      RECT 22.270 46.885 22.470 47.615 ;
      RECT 23.100 46.885 23.300 47.615 ;
      RECT 23.930 46.885 24.130 47.615 ;
      RECT 11.070 46.385 11.270 48.115 ;
      RECT 11.900 46.385 12.100 48.115 ;
      RECT 12.730 46.385 12.930 48.115 ;
      RECT 8.080 45.750 10.580 48.750 ;
      RECT 19.280 45.750 21.780 48.750 ;
      RECT 30.480 45.750 32.980 48.750 ;
      RECT 33.470 43.385 33.670 51.115 ;
      RECT 34.300 43.385 34.500 51.115 ;
      RECT 35.130 43.385 35.330 51.115 ;
      RECT 33.570 51.325 35.230 51.615 ;
      RECT 11.170 48.325 12.830 48.615 ;
      RECT 11.800 48.615 12.200 61.800 ;
      RECT 14.250 61.750 14.750 61.800 ;
      RECT 11.800 61.800 14.750 62.200 ;
      RECT 14.250 62.200 14.750 62.250 ;
      RECT 57.480 78.385 57.680 79.615 ;
      RECT 44.770 42.885 46.430 43.175 ;
      RECT 56.020 79.825 57.580 80.115 ;
      RECT 55.870 46.885 56.070 47.615 ;
      RECT 56.700 46.885 56.900 47.615 ;
      RECT 47.020 45.750 49.520 48.750 ;
      RECT 47.170 77.500 49.670 80.500 ;
      RECT 58.170 77.500 60.670 80.500 ;
      RECT 69.370 77.500 71.870 80.500 ;
      RECT 67.170 48.325 68.830 48.615 ;
      RECT 65.250 61.750 65.750 61.800 ;
      RECT 67.800 48.615 68.200 61.800 ;
      RECT 67.120 77.135 67.320 80.865 ;
      RECT 67.900 77.135 68.100 80.865 ;
      RECT 68.680 77.135 68.880 80.865 ;
      RECT 65.250 61.800 68.200 62.200 ;
      RECT 67.220 81.075 68.780 81.365 ;
      RECT 44.620 79.575 46.580 79.865 ;
      RECT 65.250 62.200 65.750 62.250 ;
      RECT 67.800 62.200 68.200 76.635 ;
      RECT 67.220 76.635 68.780 76.925 ;
      RECT 45.400 79.865 45.800 85.800 ;
      RECT 58.220 45.750 60.720 48.750 ;
      RECT 69.420 45.750 71.920 48.750 ;
      RECT 57.530 46.885 57.730 47.615 ;
      RECT 55.970 47.825 57.630 48.115 ;
      RECT 45.350 63.750 45.850 63.800 ;
      RECT 56.600 48.115 57.000 63.800 ;
      RECT 55.970 46.385 57.630 46.675 ;
      RECT 45.400 38.200 45.800 42.885 ;
      RECT 45.350 64.200 45.850 64.250 ;
      RECT 56.600 64.200 57.000 77.885 ;
      RECT 44.670 43.385 44.870 51.115 ;
      RECT 56.020 77.885 57.580 78.175 ;
      RECT 45.500 43.385 45.700 51.115 ;
      RECT 44.620 78.135 46.580 78.425 ;
      RECT 46.330 43.385 46.530 51.115 ;
      RECT 67.170 45.885 68.830 46.175 ;
      RECT 44.770 51.325 46.430 51.615 ;
      RECT 44.520 78.635 44.720 79.365 ;
      RECT 45.500 78.635 45.700 79.365 ;
      RECT 46.480 78.635 46.680 79.365 ;
      RECT 67.070 46.385 67.270 48.115 ;
      RECT 67.900 46.385 68.100 48.115 ;
      RECT 68.730 46.385 68.930 48.115 ;
      RECT 55.920 78.385 56.120 79.615 ;
      RECT 56.700 78.385 56.900 79.615 ;
    LAYER Metal3 ;
      RECT 22.270 46.885 22.470 47.615 ;
      RECT 23.930 46.885 24.130 47.615 ;
      RECT 55.870 46.885 56.070 47.615 ;
      RECT 57.530 46.885 57.730 47.615 ;
      RECT 11.070 46.385 11.270 48.115 ;
      RECT 12.730 46.385 12.930 48.115 ;
      RECT 67.070 46.385 67.270 48.115 ;
      RECT 68.730 46.385 68.930 48.115 ;
      RECT 8.080 45.750 10.580 48.750 ;
      RECT 19.280 45.750 21.780 48.750 ;
      RECT 30.480 45.750 32.980 48.750 ;
      RECT 47.020 45.750 49.520 48.750 ;
      RECT 58.220 45.750 60.720 48.750 ;
      RECT 69.420 45.750 71.920 48.750 ;
      RECT 33.470 43.385 33.670 51.115 ;
      RECT 35.130 43.385 35.330 51.115 ;
      RECT 44.670 43.385 44.870 51.115 ;
      RECT 46.330 43.385 46.530 51.115 ;
      RECT 33.320 78.635 33.520 79.365 ;
      RECT 35.280 78.635 35.480 79.365 ;
      RECT 44.520 78.635 44.720 79.365 ;
      RECT 45.450 43.385 45.750 63.750 ;
      RECT 45.350 63.750 45.850 64.250 ;
      RECT 45.450 64.250 45.750 79.365 ;
      RECT 46.480 78.635 46.680 79.365 ;
      RECT 22.320 78.385 22.520 79.615 ;
      RECT 14.250 61.750 14.750 61.850 ;
      RECT 23.050 46.885 23.350 61.850 ;
      RECT 14.250 61.850 23.350 62.150 ;
      RECT 14.250 62.150 14.750 62.250 ;
      RECT 23.050 62.150 23.350 79.615 ;
      RECT 23.880 78.385 24.080 79.615 ;
      RECT 55.920 78.385 56.120 79.615 ;
      RECT 56.650 46.885 56.950 61.850 ;
      RECT 65.250 61.750 65.750 61.850 ;
      RECT 56.650 61.850 65.750 62.150 ;
      RECT 65.250 62.150 65.750 62.250 ;
      RECT 56.650 62.150 56.950 79.615 ;
      RECT 57.480 78.385 57.680 79.615 ;
      RECT 8.130 77.500 10.630 80.500 ;
      RECT 19.330 77.500 21.830 80.500 ;
      RECT 30.330 77.500 32.830 80.500 ;
      RECT 47.170 77.500 49.670 80.500 ;
      RECT 58.170 77.500 60.670 80.500 ;
      RECT 69.370 77.500 71.870 80.500 ;
      RECT 11.120 77.135 11.320 80.865 ;
      RECT 12.680 77.135 12.880 80.865 ;
      RECT 67.120 77.135 67.320 80.865 ;
      RECT 68.680 77.135 68.880 80.865 ;
      RECT 34.250 43.385 34.550 85.750 ;
      RECT 34.150 85.750 34.650 86.250 ;
      RECT 25.200 128.500 27.700 131.500 ;
      RECT 28.190 147.285 28.390 148.515 ;
      RECT 29.210 147.285 29.410 148.515 ;
      RECT 29.900 146.400 32.400 149.400 ;
      RECT 39.750 37.750 40.250 38.250 ;
      RECT 39.850 38.250 40.150 158.875 ;
      RECT 39.750 158.875 40.250 159.375 ;
      RECT 28.190 169.735 28.390 170.465 ;
      RECT 28.550 37.750 29.050 38.250 ;
      RECT 28.650 38.250 28.950 170.465 ;
      RECT 29.210 169.735 29.410 170.465 ;
      RECT 11.850 46.385 12.150 177.250 ;
      RECT 11.750 177.250 12.250 177.750 ;
      RECT 67.850 46.385 68.150 177.250 ;
      RECT 67.750 177.250 68.250 177.750 ;
  END
END lshift

END LIBRARY
