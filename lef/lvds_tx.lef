VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvds_tx
  CLASS PAD OUTPUT ;
  ORIGIN 0 0 ;
  FOREIGN lvds_tx 0 0 ;
  SIZE 160 BY 180 ;
  SYMMETRY X Y R90 ;
  SITE sg13g2_ioSite ;
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 160.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 160.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 160.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 160.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 160.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 160.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 160.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 160.000 117.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 2.300 119.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 157.700 66.000 160.000 119.000 ;
    END
  END VDDIO
  PIN VSSIO
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 160.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 160.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 160.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 160.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 160.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 160.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 160.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 160.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 160.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 160.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 160.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 160.000 132.500 ;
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
        RECT 155.400 7.000 160.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 155.400 126.000 160.000 134.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 155.400 60.000 157.100 126.000 ;
    END
  END VSSIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 160.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 160.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 160.000 158.000 ;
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
        RECT 155.400 160.000 160.000 178.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 155.400 140.000 157.100 160.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 160.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 160.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 160.000 178.000 ;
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
        RECT 157.700 140.000 160.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 157.700 156.400 160.000 162.200 ;
    END
  END VSS
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.200 178.000 47.880 180.000 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 5.000 0.000 74.680 3.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
  END OUTP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.660 178.000 60.340 180.000 ;
    END
  END DN
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 111.960 178.000 113.640 180.000 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 85.000 0.000 155.000 3.000 ;
    END
  END OUTN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 99.500 178.000 100.180 180.000 ;
    END
  END DP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 56.000 62.000 104.000 64.000 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 42.000 136.000 118.000 138.000 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 75.280 39.425 84.720 39.635 ;
      RECT 79.870 39.820 80.130 54.680 ;
      RECT 75.280 54.865 84.720 55.075 ;
      RECT 74.690 39.080 85.310 39.240 ;
      RECT 74.690 55.260 85.310 55.420 ;
      RECT 74.720 68.425 85.280 68.635 ;
      RECT 56.750 68.820 57.010 88.680 ;
      RECT 57.530 68.820 57.790 88.680 ;
      RECT 58.310 68.820 58.570 88.680 ;
      RECT 59.090 68.820 59.350 88.680 ;
      RECT 59.870 68.820 60.130 88.680 ;
      RECT 60.650 68.820 60.910 88.680 ;
      RECT 61.430 68.820 61.690 88.680 ;
      RECT 62.210 68.820 62.470 88.680 ;
      RECT 62.990 68.820 63.250 88.680 ;
      RECT 74.590 68.820 74.850 88.680 ;
      RECT 75.470 68.820 75.730 88.680 ;
      RECT 76.350 68.820 76.610 88.680 ;
      RECT 77.230 68.820 77.490 88.680 ;
      RECT 78.110 68.820 78.370 88.680 ;
      RECT 78.990 68.820 79.250 88.680 ;
      RECT 79.870 68.820 80.130 88.680 ;
      RECT 80.750 68.820 81.010 88.680 ;
      RECT 81.630 68.820 81.890 88.680 ;
      RECT 82.510 68.820 82.770 88.680 ;
      RECT 83.390 68.820 83.650 88.680 ;
      RECT 84.270 68.820 84.530 88.680 ;
      RECT 85.150 68.820 85.410 88.680 ;
      RECT 96.750 68.820 97.010 88.680 ;
      RECT 97.530 68.820 97.790 88.680 ;
      RECT 98.310 68.820 98.570 88.680 ;
      RECT 99.090 68.820 99.350 88.680 ;
      RECT 99.870 68.820 100.130 88.680 ;
      RECT 100.650 68.820 100.910 88.680 ;
      RECT 101.430 68.820 101.690 88.680 ;
      RECT 102.210 68.820 102.470 88.680 ;
      RECT 102.990 68.820 103.250 88.680 ;
      RECT 74.720 88.865 85.280 89.075 ;
      RECT 56.290 68.240 56.450 89.260 ;
      RECT 63.550 83.750 63.710 89.260 ;
      RECT 74.130 68.080 85.870 68.240 ;
      RECT 74.130 83.750 74.290 89.260 ;
      RECT 85.710 83.750 85.870 89.260 ;
      RECT 74.130 89.260 85.870 89.420 ;
      RECT 96.290 83.750 96.450 89.260 ;
      RECT 103.550 68.240 103.710 89.260 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 158.380 65.000 160.000 140.170 ;
      RECT 96.880 88.865 103.120 89.075 ;
      RECT 96.290 89.260 103.710 89.420 ;
      RECT 158.380 148.420 160.000 148.580 ;
      RECT 158.380 156.920 160.000 157.080 ;
      RECT 158.380 166.920 160.000 167.080 ;
      RECT 56.290 89.260 63.710 89.420 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 56.880 88.865 63.120 89.075 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 26.150 38.250 36.780 39.660 ;
      RECT 7.000 4.500 21.320 5.850 ;
      RECT 7.000 5.850 8.320 40.200 ;
      RECT 19.970 5.850 21.320 40.200 ;
      RECT 7.000 40.200 21.320 41.550 ;
      RECT 24.320 4.500 38.640 5.850 ;
      RECT 24.320 5.850 25.670 40.200 ;
      RECT 37.320 5.850 38.640 40.200 ;
      RECT 24.320 40.200 38.640 41.550 ;
      RECT 58.340 41.925 61.660 42.135 ;
      RECT 58.210 42.320 58.470 52.180 ;
      RECT 59.040 42.320 59.300 52.180 ;
      RECT 59.870 42.320 60.130 52.180 ;
      RECT 60.700 42.320 60.960 52.180 ;
      RECT 61.530 42.320 61.790 52.180 ;
      RECT 58.340 52.365 61.660 52.575 ;
      RECT 57.750 41.580 62.250 41.740 ;
      RECT 62.090 41.740 62.250 48.250 ;
      RECT 62.090 48.250 64.750 51.250 ;
      RECT 57.750 41.740 57.910 52.760 ;
      RECT 62.090 51.250 62.250 52.760 ;
      RECT 57.750 52.760 62.250 52.920 ;
      RECT 75.150 39.820 75.410 54.680 ;
      RECT 76.330 39.820 76.590 54.680 ;
      RECT 77.510 39.820 77.770 54.680 ;
      RECT 78.690 39.820 78.950 54.680 ;
      RECT 56.290 68.080 63.710 68.240 ;
      RECT 63.550 68.240 63.710 80.750 ;
      RECT 63.550 80.750 66.210 83.750 ;
      RECT 15.680 8.850 17.210 37.200 ;
      RECT 28.280 8.850 30.080 37.200 ;
      RECT 32.810 8.850 34.610 37.200 ;
      RECT 74.690 39.240 74.850 49.250 ;
      RECT 74.130 68.240 74.290 80.750 ;
      RECT 71.630 80.750 74.290 83.750 ;
      RECT 72.190 49.250 74.850 52.250 ;
      RECT 74.690 52.250 74.850 55.260 ;
      RECT 11.150 8.850 12.680 37.200 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 56.880 68.425 63.120 68.635 ;
      RECT 8.860 6.390 19.490 7.800 ;
      RECT 8.860 7.800 10.420 38.250 ;
      RECT 13.400 7.800 14.960 38.250 ;
      RECT 17.960 7.800 19.490 38.250 ;
      RECT 8.860 38.250 19.490 39.660 ;
      RECT 26.150 6.390 36.780 7.800 ;
      RECT 26.150 7.800 27.680 38.250 ;
      RECT 30.680 7.800 32.240 38.250 ;
      RECT 35.220 7.800 36.780 38.250 ;
      RECT 123.220 7.800 124.780 38.250 ;
      RECT 127.760 7.800 129.320 38.250 ;
      RECT 97.750 41.580 102.250 41.740 ;
      RECT 97.750 41.740 97.910 48.250 ;
      RECT 95.250 48.250 97.910 51.250 ;
      RECT 97.750 51.250 97.910 52.760 ;
      RECT 102.090 41.740 102.250 52.760 ;
      RECT 97.750 52.760 102.250 52.920 ;
      RECT 132.320 7.800 133.850 38.250 ;
      RECT 121.360 4.500 135.680 5.850 ;
      RECT 121.360 5.850 122.680 40.200 ;
      RECT 134.330 5.850 135.680 40.200 ;
      RECT 121.360 40.200 135.680 41.550 ;
      RECT 81.050 39.820 81.310 54.680 ;
      RECT 82.230 39.820 82.490 54.680 ;
      RECT 83.410 39.820 83.670 54.680 ;
      RECT 84.590 39.820 84.850 54.680 ;
      RECT 138.680 4.500 153.000 5.850 ;
      RECT 138.680 5.850 140.030 40.200 ;
      RECT 151.680 5.850 153.000 40.200 ;
      RECT 85.150 39.240 85.310 49.250 ;
      RECT 138.680 40.200 153.000 41.550 ;
      RECT 85.150 49.250 87.810 52.250 ;
      RECT 123.220 38.250 133.850 39.660 ;
      RECT 85.150 52.250 85.310 55.260 ;
      RECT 98.340 41.925 101.660 42.135 ;
      RECT 140.510 6.390 151.140 7.800 ;
      RECT 158.380 6.000 160.000 61.000 ;
      RECT 140.510 7.800 142.040 38.250 ;
      RECT 85.710 68.240 85.870 80.750 ;
      RECT 145.040 7.800 146.600 38.250 ;
      RECT 85.710 80.750 88.370 83.750 ;
      RECT 96.880 68.425 103.120 68.635 ;
      RECT 149.580 7.800 151.140 38.250 ;
      RECT 140.510 38.250 151.140 39.660 ;
      RECT 96.290 68.080 103.710 68.240 ;
      RECT 96.290 68.240 96.450 80.750 ;
      RECT 93.790 80.750 96.450 83.750 ;
      RECT 98.210 42.320 98.470 52.180 ;
      RECT 99.040 42.320 99.300 52.180 ;
      RECT 99.870 42.320 100.130 52.180 ;
      RECT 100.700 42.320 100.960 52.180 ;
      RECT 101.530 42.320 101.790 52.180 ;
      RECT 147.320 8.850 148.850 37.200 ;
      RECT 98.340 52.365 101.660 52.575 ;
      RECT 125.390 8.850 127.190 37.200 ;
      RECT 129.920 8.850 131.720 37.200 ;
      RECT 142.790 8.850 144.320 37.200 ;
      RECT 123.220 6.390 133.850 7.800 ;
    LAYER Via1 ;
      RECT 62.445 48.455 64.555 51.045 ;
      RECT 95.445 48.455 97.555 51.045 ;
      RECT 58.245 42.595 58.435 51.905 ;
      RECT 59.075 42.595 59.265 51.905 ;
      RECT 59.905 42.595 60.095 51.905 ;
      RECT 60.735 42.595 60.925 51.905 ;
      RECT 61.565 42.595 61.755 51.905 ;
      RECT 98.245 42.595 98.435 51.905 ;
      RECT 99.075 42.595 99.265 51.905 ;
      RECT 99.905 42.595 100.095 51.905 ;
      RECT 100.735 42.595 100.925 51.905 ;
      RECT 101.565 42.595 101.755 51.905 ;
      RECT 75.185 39.955 75.375 54.545 ;
      RECT 76.365 39.955 76.555 54.545 ;
      RECT 77.545 39.955 77.735 54.545 ;
      RECT 78.725 39.955 78.915 54.545 ;
      RECT 79.905 39.955 80.095 54.545 ;
      RECT 81.085 39.955 81.275 54.545 ;
      RECT 82.265 39.955 82.455 54.545 ;
      RECT 83.445 39.955 83.635 54.545 ;
      RECT 84.625 39.955 84.815 54.545 ;
      RECT 79.905 69.055 80.095 88.445 ;
      RECT 85.505 49.455 87.615 52.045 ;
      RECT 98.660 52.375 98.850 52.565 ;
      RECT 99.490 52.375 99.680 52.565 ;
      RECT 100.320 52.375 100.510 52.565 ;
      RECT 80.495 54.875 80.685 55.065 ;
      RECT 81.675 54.875 81.865 55.065 ;
      RECT 82.855 54.875 83.045 55.065 ;
      RECT 84.035 54.875 84.225 55.065 ;
      RECT 80.345 68.435 80.535 68.625 ;
      RECT 81.225 68.435 81.415 68.625 ;
      RECT 82.105 68.435 82.295 68.625 ;
      RECT 82.985 68.435 83.175 68.625 ;
      RECT 83.865 68.435 84.055 68.625 ;
      RECT 84.745 68.435 84.935 68.625 ;
      RECT 97.175 68.435 97.365 68.625 ;
      RECT 97.955 68.435 98.145 68.625 ;
      RECT 98.735 68.435 98.925 68.625 ;
      RECT 99.515 68.435 99.705 68.625 ;
      RECT 100.295 68.435 100.485 68.625 ;
      RECT 101.075 68.435 101.265 68.625 ;
      RECT 101.855 68.435 102.045 68.625 ;
      RECT 102.635 68.435 102.825 68.625 ;
      RECT 86.065 80.955 88.175 83.545 ;
      RECT 93.985 80.955 96.095 83.545 ;
      RECT 101.150 52.375 101.340 52.565 ;
      RECT 80.785 69.055 80.975 88.445 ;
      RECT 81.665 69.055 81.855 88.445 ;
      RECT 82.545 69.055 82.735 88.445 ;
      RECT 83.425 69.055 83.615 88.445 ;
      RECT 84.305 69.055 84.495 88.445 ;
      RECT 85.185 69.055 85.375 88.445 ;
      RECT 96.785 69.055 96.975 88.445 ;
      RECT 97.565 69.055 97.755 88.445 ;
      RECT 98.345 69.055 98.535 88.445 ;
      RECT 99.125 69.055 99.315 88.445 ;
      RECT 99.905 69.055 100.095 88.445 ;
      RECT 100.685 69.055 100.875 88.445 ;
      RECT 101.465 69.055 101.655 88.445 ;
      RECT 102.245 69.055 102.435 88.445 ;
      RECT 103.025 69.055 103.215 88.445 ;
      RECT 80.345 88.875 80.535 89.065 ;
      RECT 81.225 88.875 81.415 89.065 ;
      RECT 82.105 88.875 82.295 89.065 ;
      RECT 82.985 88.875 83.175 89.065 ;
      RECT 83.865 88.875 84.055 89.065 ;
      RECT 84.745 88.875 84.935 89.065 ;
      RECT 97.175 88.875 97.365 89.065 ;
      RECT 97.955 88.875 98.145 89.065 ;
      RECT 98.735 88.875 98.925 89.065 ;
      RECT 99.515 88.875 99.705 89.065 ;
      RECT 100.295 88.875 100.485 89.065 ;
      RECT 101.075 88.875 101.265 89.065 ;
      RECT 101.855 88.875 102.045 89.065 ;
      RECT 102.635 88.875 102.825 89.065 ;
      RECT 60.685 69.055 60.875 88.445 ;
      RECT 61.465 69.055 61.655 88.445 ;
      RECT 62.245 69.055 62.435 88.445 ;
      RECT 63.025 69.055 63.215 88.445 ;
      RECT 74.625 69.055 74.815 88.445 ;
      RECT 75.505 69.055 75.695 88.445 ;
      RECT 76.385 69.055 76.575 88.445 ;
      RECT 77.265 69.055 77.455 88.445 ;
      RECT 78.145 69.055 78.335 88.445 ;
      RECT 79.025 69.055 79.215 88.445 ;
      RECT 62.635 68.435 62.825 68.625 ;
      RECT 75.065 68.435 75.255 68.625 ;
      RECT 75.945 68.435 76.135 68.625 ;
      RECT 76.825 68.435 77.015 68.625 ;
      RECT 77.705 68.435 77.895 68.625 ;
      RECT 78.585 68.435 78.775 68.625 ;
      RECT 79.465 68.435 79.655 68.625 ;
      RECT 59.490 52.375 59.680 52.565 ;
      RECT 75.775 54.875 75.965 55.065 ;
      RECT 76.955 54.875 77.145 55.065 ;
      RECT 78.135 54.875 78.325 55.065 ;
      RECT 79.315 54.875 79.505 55.065 ;
      RECT 60.320 52.375 60.510 52.565 ;
      RECT 61.150 52.375 61.340 52.565 ;
      RECT 72.385 49.455 74.495 52.045 ;
      RECT 58.660 52.375 58.850 52.565 ;
      RECT 57.175 88.875 57.365 89.065 ;
      RECT 57.955 88.875 58.145 89.065 ;
      RECT 58.735 88.875 58.925 89.065 ;
      RECT 59.515 88.875 59.705 89.065 ;
      RECT 60.295 88.875 60.485 89.065 ;
      RECT 61.075 88.875 61.265 89.065 ;
      RECT 61.855 88.875 62.045 89.065 ;
      RECT 62.635 88.875 62.825 89.065 ;
      RECT 75.065 88.875 75.255 89.065 ;
      RECT 75.945 88.875 76.135 89.065 ;
      RECT 76.825 88.875 77.015 89.065 ;
      RECT 77.705 88.875 77.895 89.065 ;
      RECT 78.585 88.875 78.775 89.065 ;
      RECT 79.465 88.875 79.655 89.065 ;
      RECT 57.175 68.435 57.365 68.625 ;
      RECT 57.955 68.435 58.145 68.625 ;
      RECT 58.735 68.435 58.925 68.625 ;
      RECT 59.515 68.435 59.705 68.625 ;
      RECT 60.295 68.435 60.485 68.625 ;
      RECT 63.905 80.955 66.015 83.545 ;
      RECT 71.825 80.955 73.935 83.545 ;
      RECT 61.075 68.435 61.265 68.625 ;
      RECT 61.855 68.435 62.045 68.625 ;
      RECT 56.785 69.055 56.975 88.445 ;
      RECT 57.565 69.055 57.755 88.445 ;
      RECT 58.345 69.055 58.535 88.445 ;
      RECT 59.125 69.055 59.315 88.445 ;
      RECT 59.905 69.055 60.095 88.445 ;
      RECT 78.135 39.435 78.325 39.625 ;
      RECT 79.315 39.435 79.505 39.625 ;
      RECT 11.265 40.300 16.735 41.450 ;
      RECT 25.585 40.300 34.415 41.450 ;
      RECT 58.660 41.935 58.850 42.125 ;
      RECT 59.490 41.935 59.680 42.125 ;
      RECT 60.320 41.935 60.510 42.125 ;
      RECT 61.150 41.935 61.340 42.125 ;
      RECT 26.325 8.220 27.475 10.810 ;
      RECT 30.885 8.220 32.035 10.810 ;
      RECT 35.445 8.220 36.595 10.810 ;
      RECT 9.040 8.230 10.190 10.820 ;
      RECT 13.600 8.230 14.750 10.820 ;
      RECT 18.160 8.230 19.310 10.820 ;
      RECT 11.355 12.165 12.505 15.715 ;
      RECT 15.885 12.165 17.035 15.715 ;
      RECT 28.625 12.180 29.775 15.730 ;
      RECT 33.155 12.180 34.305 15.730 ;
      RECT 26.325 17.220 27.475 19.810 ;
      RECT 30.885 17.220 32.035 19.810 ;
      RECT 35.445 17.220 36.595 19.810 ;
      RECT 9.040 17.230 10.190 19.820 ;
      RECT 13.600 17.230 14.750 19.820 ;
      RECT 18.160 17.230 19.310 19.820 ;
      RECT 11.355 21.165 12.505 24.715 ;
      RECT 15.885 21.165 17.035 24.715 ;
      RECT 28.625 21.180 29.775 24.730 ;
      RECT 33.155 21.180 34.305 24.730 ;
      RECT 26.325 26.220 27.475 28.810 ;
      RECT 30.885 26.220 32.035 28.810 ;
      RECT 35.445 26.220 36.595 28.810 ;
      RECT 9.040 26.230 10.190 28.820 ;
      RECT 13.600 26.230 14.750 28.820 ;
      RECT 18.160 26.230 19.310 28.820 ;
      RECT 11.355 30.165 12.505 33.715 ;
      RECT 15.885 30.165 17.035 33.715 ;
      RECT 28.625 30.180 29.775 33.730 ;
      RECT 33.155 30.180 34.305 33.730 ;
      RECT 26.325 35.220 27.475 37.810 ;
      RECT 30.885 35.220 32.035 37.810 ;
      RECT 35.445 35.220 36.595 37.810 ;
      RECT 9.040 35.230 10.190 37.820 ;
      RECT 13.600 35.230 14.750 37.820 ;
      RECT 18.160 35.230 19.310 37.820 ;
      RECT 75.775 39.435 75.965 39.625 ;
      RECT 76.955 39.435 77.145 39.625 ;
      RECT 123.405 8.220 124.555 10.810 ;
      RECT 123.405 26.220 124.555 28.810 ;
      RECT 127.965 26.220 129.115 28.810 ;
      RECT 132.525 26.220 133.675 28.810 ;
      RECT 98.660 41.935 98.850 42.125 ;
      RECT 99.490 41.935 99.680 42.125 ;
      RECT 100.320 41.935 100.510 42.125 ;
      RECT 101.150 41.935 101.340 42.125 ;
      RECT 123.405 17.220 124.555 19.810 ;
      RECT 127.965 17.220 129.115 19.810 ;
      RECT 132.525 17.220 133.675 19.810 ;
      RECT 140.690 26.230 141.840 28.820 ;
      RECT 145.250 26.230 146.400 28.820 ;
      RECT 149.810 26.230 150.960 28.820 ;
      RECT 127.965 8.220 129.115 10.810 ;
      RECT 142.965 12.165 144.115 15.715 ;
      RECT 142.965 30.165 144.115 33.715 ;
      RECT 147.495 30.165 148.645 33.715 ;
      RECT 147.495 12.165 148.645 15.715 ;
      RECT 140.690 17.230 141.840 19.820 ;
      RECT 125.695 30.180 126.845 33.730 ;
      RECT 130.225 30.180 131.375 33.730 ;
      RECT 145.250 17.230 146.400 19.820 ;
      RECT 149.810 17.230 150.960 19.820 ;
      RECT 132.525 8.220 133.675 10.810 ;
      RECT 123.405 35.220 124.555 37.810 ;
      RECT 127.965 35.220 129.115 37.810 ;
      RECT 132.525 35.220 133.675 37.810 ;
      RECT 140.690 8.230 141.840 10.820 ;
      RECT 142.965 21.165 144.115 24.715 ;
      RECT 147.495 21.165 148.645 24.715 ;
      RECT 140.690 35.230 141.840 37.820 ;
      RECT 145.250 35.230 146.400 37.820 ;
      RECT 149.810 35.230 150.960 37.820 ;
      RECT 125.695 12.180 126.845 15.730 ;
      RECT 130.225 12.180 131.375 15.730 ;
      RECT 125.695 21.180 126.845 24.730 ;
      RECT 130.225 21.180 131.375 24.730 ;
      RECT 80.495 39.435 80.685 39.625 ;
      RECT 81.675 39.435 81.865 39.625 ;
      RECT 82.855 39.435 83.045 39.625 ;
      RECT 84.035 39.435 84.225 39.625 ;
      RECT 145.250 8.230 146.400 10.820 ;
      RECT 149.810 8.230 150.960 10.820 ;
      RECT 125.585 40.300 134.415 41.450 ;
      RECT 143.265 40.300 148.735 41.450 ;
    LAYER Metal2 ;
      RECT 75.280 39.385 84.720 39.675 ;
      RECT 79.900 39.885 80.100 54.615 ;
      RECT 75.280 54.825 84.720 55.115 ;
      RECT 79.500 55.115 80.500 62.000 ;
      RECT 78.500 62.000 81.500 64.000 ;
      RECT 74.720 68.385 85.280 68.675 ;
      RECT 79.900 68.885 80.100 88.615 ;
      RECT 74.720 88.825 85.280 89.115 ;
      RECT 79.500 89.115 80.500 136.000 ;
      RECT 78.500 136.000 81.500 138.000 ;
      RECT 46.200 3.000 48.200 178.000 ;
      RECT 59.500 89.115 60.500 178.000 ;
      RECT 99.500 89.115 100.500 178.000 ;
      RECT 111.800 3.000 113.800 178.000 ;
      RECT 100.180 178.000 100.740 180.000 ;
      RECT 99.260 178.000 99.500 180.000 ;
      RECT 111.560 178.000 111.960 180.000 ;
      RECT 113.640 178.000 114.040 180.000 ;
      RECT 59.260 178.000 59.660 180.000 ;
      RECT 60.340 178.000 60.740 180.000 ;
      RECT 47.880 178.000 48.440 180.000 ;
      RECT 45.960 178.000 46.200 180.000 ;
      RECT 5.860 8.220 18.860 8.225 ;
      RECT 5.860 8.225 19.360 10.825 ;
      RECT 5.860 10.825 18.860 10.830 ;
      RECT 5.860 10.830 9.500 17.220 ;
      RECT 5.860 17.220 18.860 17.225 ;
      RECT 5.860 17.225 19.360 19.825 ;
      RECT 5.860 19.825 18.860 19.830 ;
      RECT 5.860 19.830 9.500 26.220 ;
      RECT 5.860 26.220 18.860 26.225 ;
      RECT 5.860 26.225 19.360 28.825 ;
      RECT 5.860 28.825 18.860 28.830 ;
      RECT 5.860 28.830 9.500 35.220 ;
      RECT 5.860 35.220 18.860 35.225 ;
      RECT 5.860 35.225 19.360 37.825 ;
      RECT 5.860 37.825 18.860 37.830 ;
      RECT 74.680 0.000 75.000 3.000 ;
      RECT 25.320 40.200 34.680 41.550 ;
      RECT 58.340 41.885 61.660 42.175 ;
      RECT 62.250 48.250 64.750 51.250 ;
      RECT 58.240 42.385 58.440 52.115 ;
      RECT 59.070 42.385 59.270 52.115 ;
      RECT 59.900 42.385 60.100 52.115 ;
      RECT 60.730 42.385 60.930 52.115 ;
      RECT 61.560 42.385 61.760 52.115 ;
      RECT 72.190 49.250 74.690 52.250 ;
      RECT 75.180 39.885 75.380 54.615 ;
      RECT 76.360 39.885 76.560 54.615 ;
      RECT 77.540 39.885 77.740 54.615 ;
      RECT 78.720 39.885 78.920 54.615 ;
      RECT 21.620 3.000 24.020 12.160 ;
      RECT 11.305 12.160 24.020 12.235 ;
      RECT 28.575 12.175 29.825 12.235 ;
      RECT 33.105 12.175 34.355 12.235 ;
      RECT 58.340 52.325 61.660 52.615 ;
      RECT 59.500 52.615 60.500 68.385 ;
      RECT 56.880 68.385 63.120 68.675 ;
      RECT 11.305 12.235 34.355 15.720 ;
      RECT 11.000 40.200 17.000 70.500 ;
      RECT 26.275 8.215 39.825 10.815 ;
      RECT 36.180 10.815 39.825 17.215 ;
      RECT 26.275 17.215 39.825 19.815 ;
      RECT 36.180 19.815 39.825 26.215 ;
      RECT 26.275 26.215 39.825 28.815 ;
      RECT 36.180 28.815 39.825 35.215 ;
      RECT 26.275 35.215 39.825 37.815 ;
      RECT 36.180 37.815 39.225 70.500 ;
      RECT 63.710 80.750 66.210 83.750 ;
      RECT 71.630 80.750 74.130 83.750 ;
      RECT 56.780 68.885 56.980 88.615 ;
      RECT 57.560 68.885 57.760 88.615 ;
      RECT 58.340 68.885 58.540 88.615 ;
      RECT 59.120 68.885 59.320 88.615 ;
      RECT 59.900 68.885 60.100 88.615 ;
      RECT 60.680 68.885 60.880 88.615 ;
      RECT 61.460 68.885 61.660 88.615 ;
      RECT 62.240 68.885 62.440 88.615 ;
      RECT 63.020 68.885 63.220 88.615 ;
      RECT 74.620 68.885 74.820 88.615 ;
      RECT 75.500 68.885 75.700 88.615 ;
      RECT 76.380 68.885 76.580 88.615 ;
      RECT 77.260 68.885 77.460 88.615 ;
      RECT 78.140 68.885 78.340 88.615 ;
      RECT 79.020 68.885 79.220 88.615 ;
      RECT 20.025 15.720 34.355 15.735 ;
      RECT 20.025 15.735 33.860 15.795 ;
      RECT 20.025 15.795 25.625 21.160 ;
      RECT 11.305 21.160 25.625 21.235 ;
      RECT 28.575 21.175 29.825 21.235 ;
      RECT 33.105 21.175 34.355 21.235 ;
      RECT 11.305 21.235 34.355 24.720 ;
      RECT 56.880 88.825 63.120 89.115 ;
      RECT 20.025 24.720 34.355 24.735 ;
      RECT 20.025 24.735 33.860 24.795 ;
      RECT 20.025 24.795 25.625 30.160 ;
      RECT 11.305 30.160 25.625 30.235 ;
      RECT 28.575 30.175 29.825 30.235 ;
      RECT 33.105 30.175 34.355 30.235 ;
      RECT 11.305 30.235 34.355 33.720 ;
      RECT 22.020 33.720 34.355 33.735 ;
      RECT 22.020 33.735 33.860 33.795 ;
      RECT 134.375 21.160 148.695 21.235 ;
      RECT 125.645 21.235 148.695 24.720 ;
      RECT 125.645 24.720 139.975 24.735 ;
      RECT 126.140 24.735 139.975 24.795 ;
      RECT 134.375 24.795 139.975 30.160 ;
      RECT 141.140 8.220 154.140 8.225 ;
      RECT 98.340 52.325 101.660 52.615 ;
      RECT 99.500 52.615 100.500 68.385 ;
      RECT 96.880 68.385 103.120 68.675 ;
      RECT 140.640 8.225 154.140 10.825 ;
      RECT 141.140 10.825 154.140 10.830 ;
      RECT 150.500 10.830 154.140 17.220 ;
      RECT 141.140 17.220 154.140 17.225 ;
      RECT 140.640 17.225 154.140 19.825 ;
      RECT 141.140 19.825 154.140 19.830 ;
      RECT 150.500 19.830 154.140 26.220 ;
      RECT 141.140 26.220 154.140 26.225 ;
      RECT 140.640 26.225 154.140 28.825 ;
      RECT 120.175 8.215 133.725 10.815 ;
      RECT 120.175 10.815 123.820 17.215 ;
      RECT 120.175 17.215 133.725 19.815 ;
      RECT 120.175 19.815 123.820 26.215 ;
      RECT 120.175 26.215 133.725 28.815 ;
      RECT 120.175 28.815 123.820 35.215 ;
      RECT 120.175 35.215 133.725 37.815 ;
      RECT 120.775 37.815 123.820 70.500 ;
      RECT 143.000 40.200 149.000 70.500 ;
      RECT 141.140 28.825 154.140 28.830 ;
      RECT 150.500 28.830 154.140 35.220 ;
      RECT 85.870 80.750 88.370 83.750 ;
      RECT 93.790 80.750 96.290 83.750 ;
      RECT 141.140 35.220 154.140 35.225 ;
      RECT 140.640 35.225 154.140 37.825 ;
      RECT 141.140 37.825 154.140 37.830 ;
      RECT 125.645 30.175 126.895 30.235 ;
      RECT 130.175 30.175 131.425 30.235 ;
      RECT 125.320 40.200 134.680 41.550 ;
      RECT 134.375 30.160 148.695 30.235 ;
      RECT 98.340 41.885 101.660 42.175 ;
      RECT 125.645 30.235 148.695 33.720 ;
      RECT 95.250 48.250 97.750 51.250 ;
      RECT 125.645 33.720 137.980 33.735 ;
      RECT 126.140 33.735 137.980 33.795 ;
      RECT 135.980 3.000 138.380 12.160 ;
      RECT 125.645 12.175 126.895 12.235 ;
      RECT 130.175 12.175 131.425 12.235 ;
      RECT 98.240 42.385 98.440 52.115 ;
      RECT 80.780 68.885 80.980 88.615 ;
      RECT 81.660 68.885 81.860 88.615 ;
      RECT 82.540 68.885 82.740 88.615 ;
      RECT 83.420 68.885 83.620 88.615 ;
      RECT 84.300 68.885 84.500 88.615 ;
      RECT 85.180 68.885 85.380 88.615 ;
      RECT 96.780 68.885 96.980 88.615 ;
      RECT 97.560 68.885 97.760 88.615 ;
      RECT 98.340 68.885 98.540 88.615 ;
      RECT 99.120 68.885 99.320 88.615 ;
      RECT 99.900 68.885 100.100 88.615 ;
      RECT 100.680 68.885 100.880 88.615 ;
      RECT 101.460 68.885 101.660 88.615 ;
      RECT 102.240 68.885 102.440 88.615 ;
      RECT 103.020 68.885 103.220 88.615 ;
      RECT 99.070 42.385 99.270 52.115 ;
      RECT 99.900 42.385 100.100 52.115 ;
      RECT 100.730 42.385 100.930 52.115 ;
      RECT 101.560 42.385 101.760 52.115 ;
      RECT 135.980 12.160 148.695 12.235 ;
      RECT 85.310 49.250 87.810 52.250 ;
      RECT 125.645 12.235 148.695 15.720 ;
      RECT 125.645 15.720 139.975 15.735 ;
      RECT 126.140 15.735 139.975 15.795 ;
      RECT 134.375 15.795 139.975 21.160 ;
      RECT 96.880 88.825 103.120 89.115 ;
      RECT 125.645 21.175 126.895 21.235 ;
      RECT 81.080 39.885 81.280 54.615 ;
      RECT 82.260 39.885 82.460 54.615 ;
      RECT 83.440 39.885 83.640 54.615 ;
      RECT 84.620 39.885 84.820 54.615 ;
      RECT 130.175 21.175 131.425 21.235 ;
    LAYER Via2 ;
      RECT 5.105 0.205 74.895 2.795 ;
      RECT 85.105 0.205 154.895 2.795 ;
      RECT 6.145 8.745 9.215 31.975 ;
      RECT 150.785 8.745 153.855 31.975 ;
      RECT 6.145 34.870 9.215 37.460 ;
      RECT 150.785 34.870 153.855 37.460 ;
      RECT 25.585 40.300 34.415 41.450 ;
      RECT 125.585 40.300 134.415 41.450 ;
      RECT 59.075 42.550 59.265 46.580 ;
      RECT 60.735 42.550 60.925 46.580 ;
      RECT 75.185 42.550 75.375 46.580 ;
      RECT 77.545 42.550 77.735 46.580 ;
      RECT 79.905 42.550 80.095 46.580 ;
      RECT 82.265 42.550 82.455 46.580 ;
      RECT 84.625 42.550 84.815 46.580 ;
      RECT 99.075 42.550 99.265 46.580 ;
      RECT 100.735 42.550 100.925 46.580 ;
      RECT 62.445 48.455 64.555 51.045 ;
      RECT 95.445 48.455 97.555 51.045 ;
      RECT 46.385 47.920 48.015 51.950 ;
      RECT 58.245 47.920 58.435 51.950 ;
      RECT 59.905 47.920 60.095 51.950 ;
      RECT 61.565 47.920 61.755 51.950 ;
      RECT 76.365 47.920 76.555 51.950 ;
      RECT 78.725 47.920 78.915 51.950 ;
      RECT 81.085 47.920 81.275 51.950 ;
      RECT 83.445 47.920 83.635 51.950 ;
      RECT 98.245 47.920 98.435 51.950 ;
      RECT 99.905 47.920 100.095 51.950 ;
      RECT 101.565 47.920 101.755 51.950 ;
      RECT 111.985 47.920 113.615 51.950 ;
      RECT 72.385 49.455 74.495 52.045 ;
      RECT 85.505 49.455 87.615 52.045 ;
      RECT 78.705 62.185 81.295 63.815 ;
      RECT 11.265 66.725 16.735 70.275 ;
      RECT 36.410 66.725 39.000 70.275 ;
      RECT 121.000 66.725 123.590 70.275 ;
      RECT 143.265 66.725 148.735 70.275 ;
      RECT 57.565 69.150 57.755 77.980 ;
      RECT 59.125 69.150 59.315 77.980 ;
      RECT 60.685 69.150 60.875 77.980 ;
      RECT 62.245 69.150 62.435 77.980 ;
      RECT 74.625 69.150 74.815 77.980 ;
      RECT 76.385 69.150 76.575 77.980 ;
      RECT 78.145 69.150 78.335 77.980 ;
      RECT 79.905 69.150 80.095 77.980 ;
      RECT 81.665 69.150 81.855 77.980 ;
      RECT 83.425 69.150 83.615 77.980 ;
      RECT 85.185 69.150 85.375 77.980 ;
      RECT 97.565 69.150 97.755 77.980 ;
      RECT 99.125 69.150 99.315 77.980 ;
      RECT 100.685 69.150 100.875 77.980 ;
      RECT 102.245 69.150 102.435 77.980 ;
      RECT 63.905 80.955 66.015 83.545 ;
      RECT 71.825 80.955 73.935 83.545 ;
      RECT 86.065 80.955 88.175 83.545 ;
      RECT 93.985 80.955 96.095 83.545 ;
      RECT 46.385 79.520 48.015 88.350 ;
      RECT 56.785 79.520 56.975 88.350 ;
      RECT 58.345 79.520 58.535 88.350 ;
      RECT 59.905 79.520 60.095 88.350 ;
      RECT 61.465 79.520 61.655 88.350 ;
      RECT 63.025 79.520 63.215 88.350 ;
      RECT 75.505 79.520 75.695 88.350 ;
      RECT 77.265 79.520 77.455 88.350 ;
      RECT 79.025 79.520 79.215 88.350 ;
      RECT 80.785 79.520 80.975 88.350 ;
      RECT 82.545 79.520 82.735 88.350 ;
      RECT 84.305 79.520 84.495 88.350 ;
      RECT 96.785 79.520 96.975 88.350 ;
      RECT 98.345 79.520 98.535 88.350 ;
      RECT 99.905 79.520 100.095 88.350 ;
      RECT 101.465 79.520 101.655 88.350 ;
      RECT 103.025 79.520 103.215 88.350 ;
      RECT 111.985 79.520 113.615 88.350 ;
      RECT 78.705 136.185 81.295 137.815 ;
    LAYER Metal3 ;
      RECT 5.860 8.520 9.500 32.200 ;
      RECT 150.500 8.520 154.140 32.200 ;
      RECT 5.860 34.800 9.500 37.530 ;
      RECT 150.500 34.800 154.140 37.530 ;
      RECT 25.320 40.200 34.680 41.550 ;
      RECT 125.320 40.200 134.680 41.550 ;
      RECT 58.240 42.385 101.760 46.750 ;
      RECT 62.250 48.250 64.750 51.250 ;
      RECT 95.250 48.250 97.750 51.250 ;
      RECT 46.200 47.750 61.760 52.115 ;
      RECT 75.180 47.750 84.820 52.115 ;
      RECT 98.240 47.750 113.800 52.115 ;
      RECT 72.190 49.250 74.690 52.250 ;
      RECT 85.310 49.250 87.810 52.250 ;
      RECT 78.500 62.000 81.500 64.000 ;
      RECT 11.000 66.500 17.000 70.500 ;
      RECT 36.180 66.500 39.225 70.500 ;
      RECT 120.775 66.500 123.820 70.500 ;
      RECT 143.000 66.500 149.000 70.500 ;
      RECT 56.780 68.885 103.220 78.250 ;
      RECT 63.710 80.750 66.210 83.750 ;
      RECT 71.630 80.750 74.130 83.750 ;
      RECT 85.870 80.750 88.370 83.750 ;
      RECT 93.790 80.750 96.290 83.750 ;
      RECT 46.200 79.250 63.220 88.615 ;
      RECT 74.620 79.250 85.380 88.615 ;
      RECT 96.780 79.250 113.800 88.615 ;
      RECT 40.000 66.000 42.300 119.000 ;
      RECT 117.700 66.000 120.000 119.000 ;
      RECT 40.000 7.000 44.600 60.000 ;
      RECT 42.900 60.000 44.600 126.000 ;
      RECT 40.000 126.000 44.600 134.000 ;
      RECT 115.400 7.000 120.000 60.000 ;
      RECT 115.400 60.000 117.100 126.000 ;
      RECT 115.400 126.000 120.000 134.000 ;
      RECT 78.500 136.000 81.500 138.000 ;
    LAYER Via3 ;
      RECT 5.105 0.205 74.895 2.795 ;
      RECT 85.105 0.205 154.895 2.795 ;
      RECT 6.145 8.745 9.215 31.975 ;
      RECT 150.785 8.745 153.855 31.975 ;
      RECT 0.360 7.175 4.390 32.325 ;
      RECT 40.360 7.175 44.390 32.325 ;
      RECT 115.610 7.175 119.640 32.325 ;
      RECT 155.610 7.175 159.640 32.325 ;
      RECT 6.145 34.870 9.215 37.460 ;
      RECT 150.785 34.870 153.855 37.460 ;
      RECT 25.585 40.300 34.415 41.450 ;
      RECT 125.585 40.300 134.415 41.450 ;
      RECT 62.445 48.455 64.555 51.045 ;
      RECT 95.445 48.455 97.555 51.045 ;
      RECT 75.345 47.920 84.655 51.950 ;
      RECT 72.385 49.455 74.495 52.045 ;
      RECT 85.505 49.455 87.615 52.045 ;
      RECT 0.360 34.675 4.390 59.825 ;
      RECT 40.360 34.675 44.390 59.825 ;
      RECT 115.610 34.675 119.640 59.825 ;
      RECT 155.610 34.675 159.640 59.825 ;
      RECT 78.705 62.185 81.295 63.815 ;
      RECT 11.265 66.725 16.735 70.275 ;
      RECT 36.410 66.725 39.000 70.275 ;
      RECT 121.000 66.725 123.590 70.275 ;
      RECT 143.265 66.725 148.735 70.275 ;
      RECT 63.905 80.955 66.015 83.545 ;
      RECT 71.825 80.955 73.935 83.545 ;
      RECT 86.065 80.955 88.175 83.545 ;
      RECT 93.985 80.955 96.095 83.545 ;
      RECT 74.865 79.520 85.135 88.350 ;
      RECT 0.410 66.175 2.040 91.325 ;
      RECT 40.410 66.175 42.040 91.325 ;
      RECT 117.960 66.175 119.590 91.325 ;
      RECT 157.960 66.175 159.590 91.325 ;
      RECT 0.410 93.675 2.040 118.825 ;
      RECT 40.410 93.675 42.040 118.825 ;
      RECT 117.960 93.675 119.590 118.825 ;
      RECT 157.960 93.675 159.590 118.825 ;
      RECT 0.360 126.065 4.390 133.935 ;
      RECT 40.360 126.065 44.390 133.935 ;
      RECT 115.610 126.065 119.640 133.935 ;
      RECT 155.610 126.065 159.640 133.935 ;
      RECT 78.705 136.185 81.295 137.815 ;
      RECT 3.175 140.125 4.325 155.675 ;
      RECT 155.675 140.125 156.825 155.675 ;
      RECT 0.410 156.625 2.040 157.775 ;
      RECT 157.960 156.625 159.590 157.775 ;
    LAYER Metal4 ;
      RECT 78.500 62.000 81.500 64.000 ;
      RECT 78.500 136.000 81.500 138.000 ;
    LAYER Via4 ;
      RECT 5.105 0.205 74.895 2.795 ;
      RECT 85.105 0.205 154.895 2.795 ;
      RECT 2.185 7.655 3.815 31.845 ;
      RECT 42.185 7.655 43.815 31.845 ;
      RECT 79.185 7.655 80.815 31.845 ;
      RECT 116.185 7.655 117.815 31.845 ;
      RECT 156.185 7.655 157.815 31.845 ;
      RECT 2.185 35.155 3.815 59.345 ;
      RECT 42.185 35.155 43.815 59.345 ;
      RECT 79.185 35.155 80.815 59.345 ;
      RECT 116.185 35.155 117.815 59.345 ;
      RECT 156.185 35.155 157.815 59.345 ;
      RECT 78.705 62.185 81.295 63.815 ;
      RECT 2.185 66.655 3.815 90.845 ;
      RECT 42.185 66.655 43.815 90.845 ;
      RECT 79.185 66.655 80.815 90.845 ;
      RECT 116.185 66.655 117.815 90.845 ;
      RECT 156.185 66.655 157.815 90.845 ;
      RECT 2.185 94.155 3.815 118.345 ;
      RECT 42.185 94.155 43.815 118.345 ;
      RECT 79.185 94.155 80.815 118.345 ;
      RECT 116.185 94.155 117.815 118.345 ;
      RECT 156.185 94.155 157.815 118.345 ;
      RECT 2.185 126.785 3.815 133.215 ;
      RECT 42.185 126.785 43.815 133.215 ;
      RECT 79.185 126.785 80.815 133.215 ;
      RECT 116.185 126.785 117.815 133.215 ;
      RECT 156.185 126.785 157.815 133.215 ;
      RECT 78.705 136.185 81.295 137.815 ;
      RECT 2.185 140.605 3.815 155.195 ;
      RECT 42.185 140.605 43.815 155.195 ;
      RECT 79.185 140.605 80.815 155.195 ;
      RECT 116.185 140.605 117.815 155.195 ;
      RECT 156.185 140.605 157.815 155.195 ;
      RECT 2.185 162.805 3.815 177.395 ;
      RECT 42.185 162.805 43.815 177.395 ;
      RECT 79.185 162.805 80.815 177.395 ;
      RECT 116.185 162.805 117.815 177.395 ;
      RECT 156.185 162.805 157.815 177.395 ;
    LAYER Metal5 ;
      RECT 78.500 62.000 81.500 64.000 ;
      RECT 78.500 136.000 81.500 138.000 ;
    LAYER TopVia1 ;
      RECT 5.770 0.450 74.230 2.550 ;
      RECT 85.770 0.450 154.230 2.550 ;
      RECT 2.790 8.200 3.210 31.300 ;
      RECT 42.790 8.200 43.210 31.300 ;
      RECT 79.790 8.200 80.210 31.300 ;
      RECT 116.790 8.200 117.210 31.300 ;
      RECT 156.790 8.200 157.210 31.300 ;
      RECT 2.790 35.700 3.210 58.800 ;
      RECT 42.790 35.700 43.210 58.800 ;
      RECT 79.790 35.700 80.210 58.800 ;
      RECT 116.790 35.700 117.210 58.800 ;
      RECT 156.790 35.700 157.210 58.800 ;
      RECT 78.950 62.790 81.050 63.210 ;
      RECT 2.790 67.200 3.210 90.300 ;
      RECT 42.790 67.200 43.210 90.300 ;
      RECT 79.790 67.200 80.210 90.300 ;
      RECT 116.790 67.200 117.210 90.300 ;
      RECT 156.790 67.200 157.210 90.300 ;
      RECT 2.790 94.700 3.210 117.800 ;
      RECT 42.790 94.700 43.210 117.800 ;
      RECT 79.790 94.700 80.210 117.800 ;
      RECT 116.790 94.700 117.210 117.800 ;
      RECT 156.790 94.700 157.210 117.800 ;
      RECT 2.790 127.270 3.210 132.730 ;
      RECT 42.790 127.270 43.210 132.730 ;
      RECT 79.790 127.270 80.210 132.730 ;
      RECT 116.790 127.270 117.210 132.730 ;
      RECT 156.790 127.270 157.210 132.730 ;
      RECT 78.950 136.790 81.050 137.210 ;
      RECT 2.790 141.230 3.210 156.770 ;
      RECT 42.790 141.230 43.210 156.770 ;
      RECT 79.790 141.230 80.210 156.770 ;
      RECT 116.790 141.230 117.210 156.770 ;
      RECT 156.790 141.230 157.210 156.770 ;
      RECT 2.790 161.230 3.210 176.770 ;
      RECT 42.790 161.230 43.210 176.770 ;
      RECT 79.790 161.230 80.210 176.770 ;
      RECT 116.790 161.230 117.210 176.770 ;
      RECT 156.790 161.230 157.210 176.770 ;
    LAYER TopMetal1 ;
      RECT 78.500 62.000 81.500 64.000 ;
      RECT 78.500 136.000 81.500 138.000 ;
    LAYER TopVia2 ;
      RECT 6.230 1.050 73.770 1.950 ;
      RECT 86.230 1.050 153.770 1.950 ;
      RECT 2.550 10.480 3.450 29.020 ;
      RECT 42.550 10.480 43.450 29.020 ;
      RECT 79.550 10.480 80.450 29.020 ;
      RECT 116.550 10.480 117.450 29.020 ;
      RECT 156.550 10.480 157.450 29.020 ;
      RECT 2.550 37.980 3.450 56.520 ;
      RECT 42.550 37.980 43.450 56.520 ;
      RECT 79.550 37.980 80.450 56.520 ;
      RECT 116.550 37.980 117.450 56.520 ;
      RECT 156.550 37.980 157.450 56.520 ;
      RECT 79.550 62.550 80.450 63.450 ;
      RECT 2.550 69.480 3.450 88.020 ;
      RECT 42.550 69.480 43.450 88.020 ;
      RECT 79.550 69.480 80.450 88.020 ;
      RECT 116.550 69.480 117.450 88.020 ;
      RECT 156.550 69.480 157.450 88.020 ;
      RECT 2.550 96.980 3.450 115.520 ;
      RECT 42.550 96.980 43.450 115.520 ;
      RECT 79.550 96.980 80.450 115.520 ;
      RECT 116.550 96.980 117.450 115.520 ;
      RECT 156.550 96.980 157.450 115.520 ;
      RECT 2.550 128.570 3.450 131.430 ;
      RECT 42.550 128.570 43.450 131.430 ;
      RECT 79.550 128.570 80.450 131.430 ;
      RECT 116.550 128.570 117.450 131.430 ;
      RECT 156.550 128.570 157.450 131.430 ;
      RECT 79.550 136.550 80.450 137.450 ;
  END
END lvds_tx

END LIBRARY
