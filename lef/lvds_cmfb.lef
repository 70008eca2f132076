VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvds_cmfb
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN lvds_cmfb 0 0 ;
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
  PIN OUTP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.660 178.000 8.660 180.000 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.380 178.000 15.380 180.000 ;
    END
  END OUTN
  OBS
    LAYER Metal1 ;
      RECT 45.820 46.190 48.180 46.400 ;
      RECT 45.690 46.585 45.950 47.915 ;
      RECT 46.870 46.585 47.130 47.915 ;
      RECT 48.050 46.585 48.310 47.915 ;
      RECT 45.820 48.100 48.180 48.310 ;
      RECT 48.770 45.750 51.270 45.845 ;
      RECT 45.230 45.845 51.270 46.005 ;
      RECT 45.230 46.005 45.390 48.495 ;
      RECT 48.610 46.005 51.270 48.495 ;
      RECT 45.230 48.495 51.270 48.655 ;
      RECT 48.770 48.655 51.270 48.750 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 78.380 6.000 80.000 61.000 ;
      RECT 22.240 100.925 25.760 101.135 ;
      RECT 54.240 100.925 57.760 101.135 ;
      RECT 39.120 102.495 40.880 102.705 ;
      RECT 71.120 104.210 72.880 104.420 ;
      RECT 70.990 104.605 71.250 107.895 ;
      RECT 71.870 104.605 72.130 107.895 ;
      RECT 72.750 104.605 73.010 107.895 ;
      RECT 71.120 108.080 72.880 108.290 ;
      RECT 70.530 103.865 73.470 104.025 ;
      RECT 70.530 104.025 70.690 104.250 ;
      RECT 68.030 104.250 70.690 107.250 ;
      RECT 70.530 107.250 70.690 108.475 ;
      RECT 73.310 104.025 73.470 108.475 ;
      RECT 70.530 108.475 73.470 108.635 ;
      RECT 38.990 102.890 39.250 109.610 ;
      RECT 39.870 102.890 40.130 109.610 ;
      RECT 40.750 102.890 41.010 109.610 ;
      RECT 39.120 109.795 40.880 110.005 ;
      RECT 22.110 101.320 22.370 111.180 ;
      RECT 22.990 101.320 23.250 111.180 ;
      RECT 23.870 101.320 24.130 111.180 ;
      RECT 24.750 101.320 25.010 111.180 ;
      RECT 25.630 101.320 25.890 111.180 ;
      RECT 54.110 101.320 54.370 111.180 ;
      RECT 54.990 101.320 55.250 111.180 ;
      RECT 55.870 101.320 56.130 111.180 ;
      RECT 56.750 101.320 57.010 111.180 ;
      RECT 57.630 101.320 57.890 111.180 ;
      RECT 38.530 102.150 41.470 102.310 ;
      RECT 38.530 102.310 38.690 108.250 ;
      RECT 36.030 108.250 38.690 110.190 ;
      RECT 41.310 102.310 41.470 110.190 ;
      RECT 36.030 110.190 41.470 110.350 ;
      RECT 36.030 110.350 38.530 111.250 ;
      RECT 22.240 111.365 25.760 111.575 ;
      RECT 54.240 111.365 57.760 111.575 ;
      RECT 21.650 100.580 26.350 100.740 ;
      RECT 26.190 100.740 26.350 108.250 ;
      RECT 26.190 108.250 28.850 111.250 ;
      RECT 21.650 100.740 21.810 111.760 ;
      RECT 26.190 111.250 26.350 111.760 ;
      RECT 21.650 111.760 26.350 111.920 ;
      RECT 53.650 100.580 58.350 100.740 ;
      RECT 58.190 100.740 58.350 108.250 ;
      RECT 58.190 108.250 60.850 111.250 ;
      RECT 53.650 100.740 53.810 111.760 ;
      RECT 58.190 111.250 58.350 111.760 ;
      RECT 53.650 111.760 58.350 111.920 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 78.380 65.000 80.000 140.170 ;
      RECT 7.720 144.115 8.280 144.405 ;
      RECT 14.720 144.115 15.280 144.405 ;
      RECT 61.720 144.115 62.280 144.405 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 78.380 148.420 80.000 148.580 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 78.380 156.920 80.000 157.080 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 78.380 166.920 80.000 167.080 ;
      RECT 7.720 171.595 8.280 171.885 ;
      RECT 14.720 171.595 15.280 171.885 ;
      RECT 6.750 127.000 9.250 143.580 ;
      RECT 7.060 143.580 8.940 143.590 ;
      RECT 7.060 143.590 7.220 172.410 ;
      RECT 8.780 143.590 8.940 172.410 ;
      RECT 7.060 172.410 8.940 172.570 ;
      RECT 13.750 127.000 16.250 143.580 ;
      RECT 14.060 143.580 15.940 143.590 ;
      RECT 14.060 143.590 14.220 172.410 ;
      RECT 15.780 143.590 15.940 172.410 ;
      RECT 14.060 172.410 15.940 172.570 ;
      RECT 60.750 127.000 63.250 143.580 ;
      RECT 61.060 143.580 62.940 143.590 ;
      RECT 61.770 171.555 62.230 171.595 ;
      RECT 61.720 171.595 62.280 171.885 ;
      RECT 61.060 143.590 61.220 172.410 ;
      RECT 61.770 171.885 62.230 172.410 ;
      RECT 62.780 143.590 62.940 172.410 ;
      RECT 61.060 172.410 62.940 172.570 ;
    LAYER Metal2 ;
      RECT 45.820 46.150 48.180 46.440 ;
      RECT 45.720 46.650 45.920 47.850 ;
      RECT 48.080 46.650 48.280 47.850 ;
      RECT 48.770 45.750 51.270 48.750 ;
      RECT 22.240 100.885 25.760 101.175 ;
      RECT 54.240 100.885 57.760 101.175 ;
      RECT 39.120 102.455 40.880 102.745 ;
      RECT 71.120 104.170 72.880 104.460 ;
      RECT 68.030 104.250 70.530 107.250 ;
      RECT 71.020 104.670 71.220 107.830 ;
      RECT 71.900 104.670 72.100 107.830 ;
      RECT 72.780 104.670 72.980 107.830 ;
      RECT 39.020 102.955 39.220 109.545 ;
      RECT 39.900 102.955 40.100 109.545 ;
      RECT 40.780 102.955 40.980 109.545 ;
      RECT 46.900 46.650 47.100 48.060 ;
      RECT 45.820 48.060 48.180 48.350 ;
      RECT 46.500 48.350 47.500 62.000 ;
      RECT 45.500 62.000 48.500 64.000 ;
      RECT 46.500 64.000 47.500 109.545 ;
      RECT 22.140 101.385 22.340 111.115 ;
      RECT 23.020 101.385 23.220 111.115 ;
      RECT 23.900 101.385 24.100 111.115 ;
      RECT 24.780 101.385 24.980 111.115 ;
      RECT 25.660 101.385 25.860 111.115 ;
      RECT 54.140 101.385 54.340 111.115 ;
      RECT 55.020 101.385 55.220 111.115 ;
      RECT 55.900 101.385 56.100 111.115 ;
      RECT 56.780 101.385 56.980 111.115 ;
      RECT 57.660 101.385 57.860 111.115 ;
      RECT 26.350 108.250 28.850 111.250 ;
      RECT 36.030 108.250 38.530 111.250 ;
      RECT 58.350 108.250 60.850 111.250 ;
      RECT 6.750 127.000 9.250 133.000 ;
      RECT 13.750 127.000 16.250 133.000 ;
      RECT 60.750 127.000 63.250 133.000 ;
      RECT 39.120 109.755 40.880 110.045 ;
      RECT 39.750 110.045 40.250 136.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
      RECT 71.120 108.040 72.880 108.330 ;
      RECT 71.750 108.330 72.250 136.000 ;
      RECT 70.500 136.000 73.500 138.000 ;
      RECT 22.240 111.325 25.760 111.615 ;
      RECT 23.750 111.615 24.250 144.075 ;
      RECT 7.770 144.075 24.250 144.445 ;
      RECT 54.240 111.325 57.760 111.615 ;
      RECT 55.750 111.615 56.250 144.075 ;
      RECT 55.750 144.075 62.230 144.445 ;
      RECT 61.770 171.555 62.230 171.925 ;
      RECT 7.660 171.555 8.660 178.000 ;
      RECT 14.380 171.555 15.380 178.000 ;
    LAYER Metal3 ;
      RECT 45.720 46.650 45.920 47.850 ;
      RECT 48.080 46.650 48.280 47.850 ;
      RECT 48.770 45.750 51.270 48.750 ;
      RECT 45.500 62.000 48.500 64.000 ;
      RECT 22.140 102.955 57.860 105.750 ;
      RECT 68.030 104.250 70.530 107.250 ;
      RECT 71.020 104.670 71.220 107.830 ;
      RECT 72.780 104.670 72.980 107.830 ;
      RECT 39.020 106.750 40.980 109.545 ;
      RECT 46.200 106.750 57.860 109.545 ;
      RECT 26.350 108.250 28.850 111.250 ;
      RECT 36.030 108.250 38.530 111.250 ;
      RECT 58.350 108.250 60.850 111.250 ;
      RECT 71.850 104.670 72.150 119.500 ;
      RECT 55.500 119.500 72.150 120.500 ;
      RECT 6.750 127.000 9.250 133.000 ;
      RECT 13.750 127.000 16.250 133.000 ;
      RECT 60.750 127.000 63.250 133.000 ;
      RECT 22.140 106.750 25.860 133.500 ;
      RECT 38.500 136.000 41.500 138.000 ;
      RECT 70.500 136.000 73.500 138.000 ;
    LAYER Metal4 ;
      RECT 45.500 62.000 48.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
      RECT 70.500 136.000 73.500 138.000 ;
    LAYER Metal5 ;
      RECT 45.500 62.000 48.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
      RECT 70.500 136.000 73.500 138.000 ;
    LAYER TopMetal1 ;
      RECT 45.500 62.000 48.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
      RECT 70.500 136.000 73.500 138.000 ;
  END
END lvds_cmfb

END LIBRARY
