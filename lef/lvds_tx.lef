VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvds_tx
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN lvds_tx 0 0 ;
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
  END VSS
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.200 178.000 8.200 180.000 ;
    END
  END OUTP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.660 178.000 20.660 180.000 ;
    END
  END DN
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 71.960 178.000 73.960 180.000 ;
    END
  END OUTN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.500 178.000 60.500 180.000 ;
    END
  END DP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 16.000 62.000 64.000 64.000 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 2.000 136.000 78.000 138.000 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 35.280 39.425 44.720 39.635 ;
      RECT 39.870 39.820 40.130 54.680 ;
      RECT 35.280 54.865 44.720 55.075 ;
      RECT 34.690 39.080 45.310 39.240 ;
      RECT 34.690 55.260 45.310 55.420 ;
      RECT 34.720 68.425 45.280 68.635 ;
      RECT 39.870 68.820 40.130 88.680 ;
      RECT 34.720 88.865 45.280 89.075 ;
      RECT 34.130 68.080 45.870 68.240 ;
      RECT 34.130 89.260 45.870 89.420 ;
      RECT 42.510 68.820 42.770 88.680 ;
      RECT 43.390 68.820 43.650 88.680 ;
      RECT 44.270 68.820 44.530 88.680 ;
      RECT 45.150 68.820 45.410 88.680 ;
      RECT 56.750 68.820 57.010 88.680 ;
      RECT 57.530 68.820 57.790 88.680 ;
      RECT 58.310 68.820 58.570 88.680 ;
      RECT 59.090 68.820 59.350 88.680 ;
      RECT 59.870 68.820 60.130 88.680 ;
      RECT 60.650 68.820 60.910 88.680 ;
      RECT 61.430 68.820 61.690 88.680 ;
      RECT 62.210 68.820 62.470 88.680 ;
      RECT 62.990 68.820 63.250 88.680 ;
      RECT 56.880 68.425 63.120 68.635 ;
      RECT 56.880 88.865 63.120 89.075 ;
      RECT 40.750 68.820 41.010 88.680 ;
      RECT 45.710 68.240 45.870 80.750 ;
      RECT 45.710 80.750 48.370 83.750 ;
      RECT 45.710 83.750 45.870 89.260 ;
      RECT 41.630 68.820 41.890 88.680 ;
      RECT 56.290 68.080 63.710 68.240 ;
      RECT 56.290 68.240 56.450 80.750 ;
      RECT 53.790 80.750 56.450 83.750 ;
      RECT 56.290 83.750 56.450 89.260 ;
      RECT 63.550 68.240 63.710 89.260 ;
      RECT 56.290 89.260 63.710 89.420 ;
      RECT 37.230 68.820 37.490 88.680 ;
      RECT 38.110 68.820 38.370 88.680 ;
      RECT 38.990 68.820 39.250 88.680 ;
      RECT 16.880 88.865 23.120 89.075 ;
      RECT 16.880 68.425 23.120 68.635 ;
      RECT 16.750 68.820 17.010 88.680 ;
      RECT 16.290 68.080 23.710 68.240 ;
      RECT 23.550 68.240 23.710 80.750 ;
      RECT 23.550 80.750 26.210 83.750 ;
      RECT 16.290 68.240 16.450 89.260 ;
      RECT 23.550 83.750 23.710 89.260 ;
      RECT 16.290 89.260 23.710 89.420 ;
      RECT 17.530 68.820 17.790 88.680 ;
      RECT 34.130 68.240 34.290 80.750 ;
      RECT 18.310 68.820 18.570 88.680 ;
      RECT 31.630 80.750 34.290 83.750 ;
      RECT 19.090 68.820 19.350 88.680 ;
      RECT 34.130 83.750 34.290 89.260 ;
      RECT 19.870 68.820 20.130 88.680 ;
      RECT 20.650 68.820 20.910 88.680 ;
      RECT 21.430 68.820 21.690 88.680 ;
      RECT 22.210 68.820 22.470 88.680 ;
      RECT 22.990 68.820 23.250 88.680 ;
      RECT 34.590 68.820 34.850 88.680 ;
      RECT 35.470 68.820 35.730 88.680 ;
      RECT 36.350 68.820 36.610 88.680 ;
      RECT 32.190 49.250 34.850 52.250 ;
      RECT 34.690 52.250 34.850 55.260 ;
      RECT 19.870 42.320 20.130 52.180 ;
      RECT 20.700 42.320 20.960 52.180 ;
      RECT 21.530 42.320 21.790 52.180 ;
      RECT 18.340 52.365 21.660 52.575 ;
      RECT 17.750 41.580 22.250 41.740 ;
      RECT 22.090 41.740 22.250 48.250 ;
      RECT 22.090 48.250 24.750 51.250 ;
      RECT 17.750 41.740 17.910 52.760 ;
      RECT 22.090 51.250 22.250 52.760 ;
      RECT 17.750 52.760 22.250 52.920 ;
      RECT 35.150 39.820 35.410 54.680 ;
      RECT 36.330 39.820 36.590 54.680 ;
      RECT 37.510 39.820 37.770 54.680 ;
      RECT 38.690 39.820 38.950 54.680 ;
      RECT 18.340 41.925 21.660 42.135 ;
      RECT 18.210 42.320 18.470 52.180 ;
      RECT 19.040 42.320 19.300 52.180 ;
      RECT 34.690 39.240 34.850 49.250 ;
      RECT 55.250 48.250 57.910 51.250 ;
      RECT 45.150 52.250 45.310 55.260 ;
      RECT 57.750 51.250 57.910 52.760 ;
      RECT 62.090 41.740 62.250 52.760 ;
      RECT 57.750 52.760 62.250 52.920 ;
      RECT 58.340 52.365 61.660 52.575 ;
      RECT 58.210 42.320 58.470 52.180 ;
      RECT 59.040 42.320 59.300 52.180 ;
      RECT 59.870 42.320 60.130 52.180 ;
      RECT 60.700 42.320 60.960 52.180 ;
      RECT 41.050 39.820 41.310 54.680 ;
      RECT 42.230 39.820 42.490 54.680 ;
      RECT 43.410 39.820 43.670 54.680 ;
      RECT 44.590 39.820 44.850 54.680 ;
      RECT 61.530 42.320 61.790 52.180 ;
      RECT 58.340 41.925 61.660 42.135 ;
      RECT 57.750 41.580 62.250 41.740 ;
      RECT 45.150 39.240 45.310 49.250 ;
      RECT 57.750 41.740 57.910 48.250 ;
      RECT 45.150 49.250 47.810 52.250 ;
    LAYER Metal2 ;
      RECT 35.280 39.385 44.720 39.675 ;
      RECT 18.340 41.885 21.660 42.175 ;
      RECT 58.340 41.885 61.660 42.175 ;
      RECT 22.250 48.250 24.750 51.250 ;
      RECT 55.250 48.250 57.750 51.250 ;
      RECT 18.240 42.385 18.440 52.115 ;
      RECT 19.070 42.385 19.270 52.115 ;
      RECT 19.900 42.385 20.100 52.115 ;
      RECT 20.730 42.385 20.930 52.115 ;
      RECT 21.560 42.385 21.760 52.115 ;
      RECT 58.240 42.385 58.440 52.115 ;
      RECT 59.070 42.385 59.270 52.115 ;
      RECT 59.900 42.385 60.100 52.115 ;
      RECT 60.730 42.385 60.930 52.115 ;
      RECT 61.560 42.385 61.760 52.115 ;
      RECT 32.190 49.250 34.690 52.250 ;
      RECT 45.310 49.250 47.810 52.250 ;
      RECT 35.180 39.885 35.380 54.615 ;
      RECT 36.360 39.885 36.560 54.615 ;
      RECT 37.540 39.885 37.740 54.615 ;
      RECT 38.720 39.885 38.920 54.615 ;
      RECT 39.900 39.885 40.100 54.615 ;
      RECT 41.080 39.885 41.280 54.615 ;
      RECT 42.260 39.885 42.460 54.615 ;
      RECT 43.440 39.885 43.640 54.615 ;
      RECT 44.620 39.885 44.820 54.615 ;
      RECT 35.280 54.825 44.720 55.115 ;
      RECT 39.500 55.115 40.500 62.000 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 18.340 52.325 21.660 52.615 ;
      RECT 19.500 52.615 20.500 68.385 ;
      RECT 16.880 68.385 23.120 68.675 ;
      RECT 34.720 68.385 45.280 68.675 ;
      RECT 58.340 52.325 61.660 52.615 ;
      RECT 59.500 52.615 60.500 68.385 ;
      RECT 56.880 68.385 63.120 68.675 ;
      RECT 23.710 80.750 26.210 83.750 ;
      RECT 31.630 80.750 34.130 83.750 ;
      RECT 45.870 80.750 48.370 83.750 ;
      RECT 53.790 80.750 56.290 83.750 ;
      RECT 16.780 68.885 16.980 88.615 ;
      RECT 17.560 68.885 17.760 88.615 ;
      RECT 18.340 68.885 18.540 88.615 ;
      RECT 19.120 68.885 19.320 88.615 ;
      RECT 19.900 68.885 20.100 88.615 ;
      RECT 20.680 68.885 20.880 88.615 ;
      RECT 21.460 68.885 21.660 88.615 ;
      RECT 22.240 68.885 22.440 88.615 ;
      RECT 23.020 68.885 23.220 88.615 ;
      RECT 34.620 68.885 34.820 88.615 ;
      RECT 35.500 68.885 35.700 88.615 ;
      RECT 36.380 68.885 36.580 88.615 ;
      RECT 37.260 68.885 37.460 88.615 ;
      RECT 38.140 68.885 38.340 88.615 ;
      RECT 39.020 68.885 39.220 88.615 ;
      RECT 39.900 68.885 40.100 88.615 ;
      RECT 40.780 68.885 40.980 88.615 ;
      RECT 41.660 68.885 41.860 88.615 ;
      RECT 42.540 68.885 42.740 88.615 ;
      RECT 43.420 68.885 43.620 88.615 ;
      RECT 44.300 68.885 44.500 88.615 ;
      RECT 45.180 68.885 45.380 88.615 ;
      RECT 56.780 68.885 56.980 88.615 ;
      RECT 57.560 68.885 57.760 88.615 ;
      RECT 58.340 68.885 58.540 88.615 ;
      RECT 59.120 68.885 59.320 88.615 ;
      RECT 59.900 68.885 60.100 88.615 ;
      RECT 60.680 68.885 60.880 88.615 ;
      RECT 61.460 68.885 61.660 88.615 ;
      RECT 62.240 68.885 62.440 88.615 ;
      RECT 63.020 68.885 63.220 88.615 ;
      RECT 34.720 88.825 45.280 89.115 ;
      RECT 39.500 89.115 40.500 136.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
      RECT 6.200 47.750 8.200 178.000 ;
      RECT 5.960 178.000 6.200 180.000 ;
      RECT 8.200 178.000 8.440 180.000 ;
      RECT 16.880 88.825 23.120 89.115 ;
      RECT 19.500 89.115 20.500 178.000 ;
      RECT 19.260 178.000 19.660 180.000 ;
      RECT 20.660 178.000 20.740 180.000 ;
      RECT 56.880 88.825 63.120 89.115 ;
      RECT 59.500 89.115 60.500 178.000 ;
      RECT 59.260 178.000 59.500 180.000 ;
      RECT 60.500 178.000 60.740 180.000 ;
      RECT 71.800 47.750 73.800 178.000 ;
      RECT 71.560 178.000 71.960 180.000 ;
      RECT 73.960 178.000 74.040 180.000 ;
    LAYER Metal3 ;
      RECT 18.240 42.385 61.760 46.750 ;
      RECT 22.250 48.250 24.750 51.250 ;
      RECT 55.250 48.250 57.750 51.250 ;
      RECT 6.200 47.750 21.760 52.115 ;
      RECT 35.180 47.750 44.820 52.115 ;
      RECT 58.240 47.750 73.800 52.115 ;
      RECT 32.190 49.250 34.690 52.250 ;
      RECT 45.310 49.250 47.810 52.250 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 16.780 68.885 63.220 78.250 ;
      RECT 23.710 80.750 26.210 83.750 ;
      RECT 31.630 80.750 34.130 83.750 ;
      RECT 45.870 80.750 48.370 83.750 ;
      RECT 53.790 80.750 56.290 83.750 ;
      RECT 6.200 79.250 23.220 88.615 ;
      RECT 34.620 79.250 45.380 88.615 ;
      RECT 56.780 79.250 73.800 88.615 ;
      RECT 3.100 66.000 4.600 119.000 ;
      RECT 75.400 66.000 76.900 119.000 ;
      RECT 0.800 7.000 2.300 134.000 ;
      RECT 77.700 7.000 79.200 134.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
    LAYER Metal4 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
    LAYER Metal5 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
    LAYER TopMetal1 ;
      RECT 38.500 62.000 41.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
  END
END lvds_tx

END LIBRARY
