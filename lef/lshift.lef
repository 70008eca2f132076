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
    LAYER Via1 ;
      RECT 28.450 146.835 28.640 147.025 ;
      RECT 28.960 146.835 29.150 147.025 ;
      RECT 28.195 147.565 28.385 148.235 ;
      RECT 28.705 147.565 28.895 148.235 ;
      RECT 29.215 147.565 29.405 148.235 ;
      RECT 28.450 148.775 28.640 148.965 ;
      RECT 28.960 148.775 29.150 148.965 ;
      RECT 30.095 146.605 32.205 149.195 ;
      RECT 28.450 169.285 28.640 169.475 ;
      RECT 28.960 169.285 29.150 169.475 ;
      RECT 28.195 170.005 28.385 170.195 ;
      RECT 28.705 170.005 28.895 170.195 ;
      RECT 29.215 170.005 29.405 170.195 ;
      RECT 28.450 170.725 28.640 170.915 ;
      RECT 28.960 170.725 29.150 170.915 ;
      RECT 25.395 168.805 27.505 171.395 ;
      RECT 30.675 45.955 32.785 48.545 ;
      RECT 11.490 48.375 11.680 48.565 ;
      RECT 12.320 48.375 12.510 48.565 ;
      RECT 33.475 43.555 33.665 50.945 ;
      RECT 34.305 43.555 34.495 50.945 ;
      RECT 35.135 43.555 35.325 50.945 ;
      RECT 33.890 51.375 34.080 51.565 ;
      RECT 34.720 51.375 34.910 51.565 ;
      RECT 11.515 76.685 11.705 76.875 ;
      RECT 12.295 76.685 12.485 76.875 ;
      RECT 22.715 77.935 22.905 78.125 ;
      RECT 23.495 77.935 23.685 78.125 ;
      RECT 33.815 78.185 34.005 78.375 ;
      RECT 34.795 78.185 34.985 78.375 ;
      RECT 33.325 78.905 33.515 79.095 ;
      RECT 34.305 78.905 34.495 79.095 ;
      RECT 35.285 78.905 35.475 79.095 ;
      RECT 22.325 78.665 22.515 79.335 ;
      RECT 23.105 78.665 23.295 79.335 ;
      RECT 23.885 78.665 24.075 79.335 ;
      RECT 33.815 79.625 34.005 79.815 ;
      RECT 34.795 79.625 34.985 79.815 ;
      RECT 22.715 79.875 22.905 80.065 ;
      RECT 23.495 79.875 23.685 80.065 ;
      RECT 8.325 77.705 10.435 80.295 ;
      RECT 19.525 77.705 21.635 80.295 ;
      RECT 30.525 77.705 32.635 80.295 ;
      RECT 11.125 77.225 11.315 80.775 ;
      RECT 11.905 77.225 12.095 80.775 ;
      RECT 12.685 77.225 12.875 80.775 ;
      RECT 11.515 81.125 11.705 81.315 ;
      RECT 12.295 81.125 12.485 81.315 ;
      RECT 33.890 42.935 34.080 43.125 ;
      RECT 34.720 42.935 34.910 43.125 ;
      RECT 11.490 45.935 11.680 46.125 ;
      RECT 12.320 45.935 12.510 46.125 ;
      RECT 22.690 46.435 22.880 46.625 ;
      RECT 23.520 46.435 23.710 46.625 ;
      RECT 22.275 47.155 22.465 47.345 ;
      RECT 23.105 47.155 23.295 47.345 ;
      RECT 23.935 47.155 24.125 47.345 ;
      RECT 11.075 46.435 11.265 48.065 ;
      RECT 11.905 46.435 12.095 48.065 ;
      RECT 12.735 46.435 12.925 48.065 ;
      RECT 22.690 47.875 22.880 48.065 ;
      RECT 23.520 47.875 23.710 48.065 ;
      RECT 8.275 45.955 10.385 48.545 ;
      RECT 19.475 45.955 21.585 48.545 ;
      RECT 45.505 78.905 45.695 79.095 ;
      RECT 46.485 78.905 46.675 79.095 ;
      RECT 69.615 45.955 71.725 48.545 ;
      RECT 57.535 47.155 57.725 47.345 ;
      RECT 45.920 42.935 46.110 43.125 ;
      RECT 55.925 78.665 56.115 79.335 ;
      RECT 56.705 78.665 56.895 79.335 ;
      RECT 57.485 78.665 57.675 79.335 ;
      RECT 67.490 48.375 67.680 48.565 ;
      RECT 68.320 48.375 68.510 48.565 ;
      RECT 45.015 79.625 45.205 79.815 ;
      RECT 45.995 79.625 46.185 79.815 ;
      RECT 56.290 46.435 56.480 46.625 ;
      RECT 57.120 46.435 57.310 46.625 ;
      RECT 56.315 79.875 56.505 80.065 ;
      RECT 57.095 79.875 57.285 80.065 ;
      RECT 67.490 45.935 67.680 46.125 ;
      RECT 44.675 43.555 44.865 50.945 ;
      RECT 45.505 43.555 45.695 50.945 ;
      RECT 47.365 77.705 49.475 80.295 ;
      RECT 58.365 77.705 60.475 80.295 ;
      RECT 69.565 77.705 71.675 80.295 ;
      RECT 46.335 43.555 46.525 50.945 ;
      RECT 68.320 45.935 68.510 46.125 ;
      RECT 56.290 47.875 56.480 48.065 ;
      RECT 67.125 77.225 67.315 80.775 ;
      RECT 67.905 77.225 68.095 80.775 ;
      RECT 68.685 77.225 68.875 80.775 ;
      RECT 45.090 51.375 45.280 51.565 ;
      RECT 45.920 51.375 46.110 51.565 ;
      RECT 67.515 81.125 67.705 81.315 ;
      RECT 68.295 81.125 68.485 81.315 ;
      RECT 57.120 47.875 57.310 48.065 ;
      RECT 67.075 46.435 67.265 48.065 ;
      RECT 67.515 76.685 67.705 76.875 ;
      RECT 68.295 76.685 68.485 76.875 ;
      RECT 67.905 46.435 68.095 48.065 ;
      RECT 68.735 46.435 68.925 48.065 ;
      RECT 56.315 77.935 56.505 78.125 ;
      RECT 57.095 77.935 57.285 78.125 ;
      RECT 45.090 42.935 45.280 43.125 ;
      RECT 55.875 47.155 56.065 47.345 ;
      RECT 45.015 78.185 45.205 78.375 ;
      RECT 45.995 78.185 46.185 78.375 ;
      RECT 56.705 47.155 56.895 47.345 ;
      RECT 47.215 45.955 49.325 48.545 ;
      RECT 58.415 45.955 60.525 48.545 ;
      RECT 44.525 78.905 44.715 79.095 ;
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
    LAYER Via2 ;
      RECT 28.705 37.905 28.895 38.095 ;
      RECT 39.905 37.905 40.095 38.095 ;
      RECT 22.275 47.155 22.465 47.345 ;
      RECT 23.105 47.155 23.295 47.345 ;
      RECT 23.935 47.155 24.125 47.345 ;
      RECT 55.875 47.155 56.065 47.345 ;
      RECT 56.705 47.155 56.895 47.345 ;
      RECT 57.535 47.155 57.725 47.345 ;
      RECT 11.075 46.435 11.265 48.065 ;
      RECT 11.905 46.435 12.095 48.065 ;
      RECT 12.735 46.435 12.925 48.065 ;
      RECT 67.075 46.435 67.265 48.065 ;
      RECT 67.905 46.435 68.095 48.065 ;
      RECT 68.735 46.435 68.925 48.065 ;
      RECT 8.275 45.955 10.385 48.545 ;
      RECT 19.475 45.955 21.585 48.545 ;
      RECT 30.675 45.955 32.785 48.545 ;
      RECT 47.215 45.955 49.325 48.545 ;
      RECT 58.415 45.955 60.525 48.545 ;
      RECT 69.615 45.955 71.725 48.545 ;
      RECT 33.475 43.555 33.665 50.945 ;
      RECT 34.305 43.555 34.495 50.945 ;
      RECT 35.135 43.555 35.325 50.945 ;
      RECT 44.675 43.555 44.865 50.945 ;
      RECT 45.505 43.555 45.695 50.945 ;
      RECT 46.335 43.555 46.525 50.945 ;
      RECT 14.405 61.905 14.595 62.095 ;
      RECT 65.405 61.905 65.595 62.095 ;
      RECT 45.505 63.905 45.695 64.095 ;
      RECT 33.325 78.905 33.515 79.095 ;
      RECT 34.305 78.905 34.495 79.095 ;
      RECT 35.285 78.905 35.475 79.095 ;
      RECT 44.525 78.905 44.715 79.095 ;
      RECT 45.505 78.905 45.695 79.095 ;
      RECT 46.485 78.905 46.675 79.095 ;
      RECT 22.325 78.665 22.515 79.335 ;
      RECT 23.105 78.665 23.295 79.335 ;
      RECT 23.885 78.665 24.075 79.335 ;
      RECT 55.925 78.665 56.115 79.335 ;
      RECT 56.705 78.665 56.895 79.335 ;
      RECT 57.485 78.665 57.675 79.335 ;
      RECT 8.325 77.705 10.435 80.295 ;
      RECT 19.525 77.705 21.635 80.295 ;
      RECT 30.525 77.705 32.635 80.295 ;
      RECT 47.365 77.705 49.475 80.295 ;
      RECT 58.365 77.705 60.475 80.295 ;
      RECT 69.565 77.705 71.675 80.295 ;
      RECT 11.125 77.225 11.315 80.775 ;
      RECT 11.905 77.225 12.095 80.775 ;
      RECT 12.685 77.225 12.875 80.775 ;
      RECT 67.125 77.225 67.315 80.775 ;
      RECT 67.905 77.225 68.095 80.775 ;
      RECT 68.685 77.225 68.875 80.775 ;
      RECT 34.305 85.905 34.495 86.095 ;
      RECT 25.395 128.705 27.505 131.295 ;
      RECT 28.195 147.565 28.385 148.235 ;
      RECT 28.705 147.565 28.895 148.235 ;
      RECT 29.215 147.565 29.405 148.235 ;
      RECT 30.095 146.605 32.205 149.195 ;
      RECT 39.905 159.030 40.095 159.220 ;
      RECT 28.195 170.005 28.385 170.195 ;
      RECT 28.705 170.005 28.895 170.195 ;
      RECT 29.215 170.005 29.405 170.195 ;
      RECT 11.905 177.405 12.095 177.595 ;
      RECT 67.905 177.405 68.095 177.595 ;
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
    LAYER Via3 ;
      RECT 0.360 7.175 4.390 32.325 ;
      RECT 75.610 7.175 79.640 32.325 ;
      RECT 22.275 47.155 22.465 47.345 ;
      RECT 23.935 47.155 24.125 47.345 ;
      RECT 55.875 47.155 56.065 47.345 ;
      RECT 57.535 47.155 57.725 47.345 ;
      RECT 11.075 46.435 11.265 48.065 ;
      RECT 12.735 46.435 12.925 48.065 ;
      RECT 67.075 46.435 67.265 48.065 ;
      RECT 68.735 46.435 68.925 48.065 ;
      RECT 8.275 45.955 10.385 48.545 ;
      RECT 19.475 45.955 21.585 48.545 ;
      RECT 30.675 45.955 32.785 48.545 ;
      RECT 47.215 45.955 49.325 48.545 ;
      RECT 58.415 45.955 60.525 48.545 ;
      RECT 69.615 45.955 71.725 48.545 ;
      RECT 33.475 43.555 33.665 50.945 ;
      RECT 35.135 43.555 35.325 50.945 ;
      RECT 44.675 43.555 44.865 50.945 ;
      RECT 46.335 43.555 46.525 50.945 ;
      RECT 0.360 34.675 4.390 59.825 ;
      RECT 75.610 34.675 79.640 59.825 ;
      RECT 33.325 78.905 33.515 79.095 ;
      RECT 35.285 78.905 35.475 79.095 ;
      RECT 44.525 78.905 44.715 79.095 ;
      RECT 46.485 78.905 46.675 79.095 ;
      RECT 22.325 78.665 22.515 79.335 ;
      RECT 23.885 78.665 24.075 79.335 ;
      RECT 55.925 78.665 56.115 79.335 ;
      RECT 57.485 78.665 57.675 79.335 ;
      RECT 8.325 77.705 10.435 80.295 ;
      RECT 19.525 77.705 21.635 80.295 ;
      RECT 30.525 77.705 32.635 80.295 ;
      RECT 47.365 77.705 49.475 80.295 ;
      RECT 58.365 77.705 60.475 80.295 ;
      RECT 69.565 77.705 71.675 80.295 ;
      RECT 11.125 77.225 11.315 80.775 ;
      RECT 12.685 77.225 12.875 80.775 ;
      RECT 67.125 77.225 67.315 80.775 ;
      RECT 68.685 77.225 68.875 80.775 ;
      RECT 0.410 66.175 2.040 91.325 ;
      RECT 77.960 66.175 79.590 91.325 ;
      RECT 0.410 93.675 2.040 118.825 ;
      RECT 77.960 93.675 79.590 118.825 ;
      RECT 25.395 128.705 27.505 131.295 ;
      RECT 0.360 126.065 4.390 133.935 ;
      RECT 75.610 126.065 79.640 133.935 ;
      RECT 28.195 147.565 28.385 148.235 ;
      RECT 29.215 147.565 29.405 148.235 ;
      RECT 30.095 146.605 32.205 149.195 ;
      RECT 3.175 140.125 4.325 155.675 ;
      RECT 75.675 140.125 76.825 155.675 ;
      RECT 0.410 156.625 2.040 157.775 ;
      RECT 77.960 156.625 79.590 157.775 ;
      RECT 28.195 170.005 28.385 170.195 ;
      RECT 29.215 170.005 29.405 170.195 ;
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
      RECT 2.185 126.785 3.815 133.215 ;
      RECT 39.185 126.785 40.815 133.215 ;
      RECT 76.185 126.785 77.815 133.215 ;
      RECT 2.185 140.605 3.815 155.195 ;
      RECT 39.185 140.605 40.815 155.195 ;
      RECT 76.185 140.605 77.815 155.195 ;
      RECT 2.185 162.805 3.815 177.395 ;
      RECT 39.185 162.805 40.815 177.395 ;
      RECT 76.185 162.805 77.815 177.395 ;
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
      RECT 2.790 127.270 3.210 132.730 ;
      RECT 39.790 127.270 40.210 132.730 ;
      RECT 76.790 127.270 77.210 132.730 ;
      RECT 2.790 141.230 3.210 156.770 ;
      RECT 39.790 141.230 40.210 156.770 ;
      RECT 76.790 141.230 77.210 156.770 ;
      RECT 2.790 161.230 3.210 176.770 ;
      RECT 39.790 161.230 40.210 176.770 ;
      RECT 76.790 161.230 77.210 176.770 ;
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
      RECT 2.550 128.570 3.450 131.430 ;
      RECT 39.550 128.570 40.450 131.430 ;
      RECT 76.550 128.570 77.450 131.430 ;
  END
END lshift

END LIBRARY
