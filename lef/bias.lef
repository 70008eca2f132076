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
    LAYER Metal4 ;
      RECT 54.500 62.000 57.500 64.000 ;
      RECT 30.500 136.000 33.500 138.000 ;
    LAYER Metal5 ;
      RECT 54.500 62.000 57.500 64.000 ;
      RECT 30.500 136.000 33.500 138.000 ;
    LAYER TopMetal1 ;
      RECT 54.500 62.000 57.500 64.000 ;
      RECT 30.500 136.000 33.500 138.000 ;
  END
END bias

END LIBRARY
