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
    LAYER Via1 ;
      RECT 46.315 46.200 46.505 46.390 ;
      RECT 47.495 46.200 47.685 46.390 ;
      RECT 45.725 46.915 45.915 47.585 ;
      RECT 46.905 46.915 47.095 47.585 ;
      RECT 48.085 46.915 48.275 47.585 ;
      RECT 46.315 48.110 46.505 48.300 ;
      RECT 47.495 48.110 47.685 48.300 ;
      RECT 48.965 45.955 51.075 48.545 ;
      RECT 22.585 100.935 22.775 101.125 ;
      RECT 23.465 100.935 23.655 101.125 ;
      RECT 24.345 100.935 24.535 101.125 ;
      RECT 25.225 100.935 25.415 101.125 ;
      RECT 54.585 100.935 54.775 101.125 ;
      RECT 55.465 100.935 55.655 101.125 ;
      RECT 56.345 100.935 56.535 101.125 ;
      RECT 57.225 100.935 57.415 101.125 ;
      RECT 39.465 102.505 39.655 102.695 ;
      RECT 40.345 102.505 40.535 102.695 ;
      RECT 71.465 104.220 71.655 104.410 ;
      RECT 72.345 104.220 72.535 104.410 ;
      RECT 68.225 104.455 70.335 107.045 ;
      RECT 71.025 104.955 71.215 107.545 ;
      RECT 71.905 104.955 72.095 107.545 ;
      RECT 72.785 104.955 72.975 107.545 ;
      RECT 71.465 108.090 71.655 108.280 ;
      RECT 72.345 108.090 72.535 108.280 ;
      RECT 39.025 103.035 39.215 109.465 ;
      RECT 39.905 103.035 40.095 109.465 ;
      RECT 40.785 103.035 40.975 109.465 ;
      RECT 39.465 109.805 39.655 109.995 ;
      RECT 40.345 109.805 40.535 109.995 ;
      RECT 22.145 101.595 22.335 110.905 ;
      RECT 23.025 101.595 23.215 110.905 ;
      RECT 23.905 101.595 24.095 110.905 ;
      RECT 24.785 101.595 24.975 110.905 ;
      RECT 25.665 101.595 25.855 110.905 ;
      RECT 54.145 101.595 54.335 110.905 ;
      RECT 55.025 101.595 55.215 110.905 ;
      RECT 55.905 101.595 56.095 110.905 ;
      RECT 56.785 101.595 56.975 110.905 ;
      RECT 57.665 101.595 57.855 110.905 ;
      RECT 26.545 108.455 28.655 111.045 ;
      RECT 36.225 108.455 38.335 111.045 ;
      RECT 58.545 108.455 60.655 111.045 ;
      RECT 22.585 111.375 22.775 111.565 ;
      RECT 23.465 111.375 23.655 111.565 ;
      RECT 24.345 111.375 24.535 111.565 ;
      RECT 25.225 111.375 25.415 111.565 ;
      RECT 54.585 111.375 54.775 111.565 ;
      RECT 55.465 111.375 55.655 111.565 ;
      RECT 56.345 111.375 56.535 111.565 ;
      RECT 57.225 111.375 57.415 111.565 ;
      RECT 6.945 127.265 9.055 132.735 ;
      RECT 13.945 127.265 16.055 132.735 ;
      RECT 60.945 127.265 63.055 132.735 ;
      RECT 7.905 144.165 8.095 144.355 ;
      RECT 14.905 144.165 15.095 144.355 ;
      RECT 61.905 144.165 62.095 144.355 ;
      RECT 7.905 171.645 8.095 171.835 ;
      RECT 14.905 171.645 15.095 171.835 ;
      RECT 61.905 171.645 62.095 171.835 ;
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
    LAYER Via2 ;
      RECT 45.725 46.915 45.915 47.585 ;
      RECT 48.085 46.915 48.275 47.585 ;
      RECT 48.965 45.955 51.075 48.545 ;
      RECT 45.705 62.185 48.295 63.815 ;
      RECT 22.145 103.055 22.335 105.645 ;
      RECT 23.905 103.055 24.095 105.645 ;
      RECT 25.665 103.055 25.855 105.645 ;
      RECT 39.905 103.055 40.095 105.645 ;
      RECT 54.145 103.055 54.335 105.645 ;
      RECT 55.905 103.055 56.095 105.645 ;
      RECT 57.665 103.055 57.855 105.645 ;
      RECT 68.225 104.455 70.335 107.045 ;
      RECT 71.025 104.955 71.215 107.545 ;
      RECT 71.905 104.955 72.095 107.545 ;
      RECT 72.785 104.955 72.975 107.545 ;
      RECT 23.025 106.850 23.215 109.440 ;
      RECT 24.785 106.850 24.975 109.440 ;
      RECT 39.025 106.850 39.215 109.440 ;
      RECT 40.785 106.850 40.975 109.440 ;
      RECT 46.665 106.850 47.335 109.440 ;
      RECT 55.025 106.850 55.215 109.440 ;
      RECT 56.785 106.850 56.975 109.440 ;
      RECT 26.545 108.455 28.655 111.045 ;
      RECT 36.225 108.455 38.335 111.045 ;
      RECT 58.545 108.455 60.655 111.045 ;
      RECT 55.905 119.665 56.095 120.335 ;
      RECT 6.945 127.265 9.055 132.735 ;
      RECT 13.945 127.265 16.055 132.735 ;
      RECT 60.945 127.265 63.055 132.735 ;
      RECT 38.705 136.185 41.295 137.815 ;
      RECT 70.705 136.185 73.295 137.815 ;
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
    LAYER Via3 ;
      RECT 0.360 7.175 4.390 32.325 ;
      RECT 75.610 7.175 79.640 32.325 ;
      RECT 45.725 46.915 45.915 47.585 ;
      RECT 48.085 46.915 48.275 47.585 ;
      RECT 48.965 45.955 51.075 48.545 ;
      RECT 0.360 34.675 4.390 59.825 ;
      RECT 75.610 34.675 79.640 59.825 ;
      RECT 45.705 62.185 48.295 63.815 ;
      RECT 0.410 66.175 2.040 91.325 ;
      RECT 77.960 66.175 79.590 91.325 ;
      RECT 68.225 104.455 70.335 107.045 ;
      RECT 71.025 104.955 71.215 107.545 ;
      RECT 72.785 104.955 72.975 107.545 ;
      RECT 39.185 106.850 40.815 109.440 ;
      RECT 26.545 108.455 28.655 111.045 ;
      RECT 36.225 108.455 38.335 111.045 ;
      RECT 58.545 108.455 60.655 111.045 ;
      RECT 0.410 93.675 2.040 118.825 ;
      RECT 77.960 93.675 79.590 118.825 ;
      RECT 6.945 127.265 9.055 132.735 ;
      RECT 13.945 127.265 16.055 132.735 ;
      RECT 60.945 127.265 63.055 132.735 ;
      RECT 22.225 126.785 25.775 133.215 ;
      RECT 0.360 126.065 4.390 133.935 ;
      RECT 75.610 126.065 79.640 133.935 ;
      RECT 38.705 136.185 41.295 137.815 ;
      RECT 70.705 136.185 73.295 137.815 ;
      RECT 3.175 140.125 4.325 155.675 ;
      RECT 75.675 140.125 76.825 155.675 ;
      RECT 0.410 156.625 2.040 157.775 ;
      RECT 77.960 156.625 79.590 157.775 ;
    LAYER Metal4 ;
      RECT 45.500 62.000 48.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
      RECT 70.500 136.000 73.500 138.000 ;
    LAYER Via4 ;
      RECT 2.185 7.655 3.815 31.845 ;
      RECT 39.185 7.655 40.815 31.845 ;
      RECT 76.185 7.655 77.815 31.845 ;
      RECT 2.185 35.155 3.815 59.345 ;
      RECT 39.185 35.155 40.815 59.345 ;
      RECT 76.185 35.155 77.815 59.345 ;
      RECT 45.705 62.185 48.295 63.815 ;
      RECT 2.185 66.655 3.815 90.845 ;
      RECT 39.185 66.655 40.815 90.845 ;
      RECT 76.185 66.655 77.815 90.845 ;
      RECT 2.185 94.155 3.815 118.345 ;
      RECT 39.185 94.155 40.815 118.345 ;
      RECT 76.185 94.155 77.815 118.345 ;
      RECT 2.185 126.785 3.815 133.215 ;
      RECT 39.185 126.785 40.815 133.215 ;
      RECT 76.185 126.785 77.815 133.215 ;
      RECT 38.705 136.185 41.295 137.815 ;
      RECT 70.705 136.185 73.295 137.815 ;
      RECT 2.185 140.605 3.815 155.195 ;
      RECT 39.185 140.605 40.815 155.195 ;
      RECT 76.185 140.605 77.815 155.195 ;
      RECT 2.185 162.805 3.815 177.395 ;
      RECT 39.185 162.805 40.815 177.395 ;
      RECT 76.185 162.805 77.815 177.395 ;
    LAYER Metal5 ;
      RECT 45.500 62.000 48.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
      RECT 70.500 136.000 73.500 138.000 ;
    LAYER TopVia1 ;
      RECT 2.790 8.200 3.210 31.300 ;
      RECT 39.790 8.200 40.210 31.300 ;
      RECT 76.790 8.200 77.210 31.300 ;
      RECT 2.790 35.700 3.210 58.800 ;
      RECT 39.790 35.700 40.210 58.800 ;
      RECT 76.790 35.700 77.210 58.800 ;
      RECT 45.950 62.790 48.050 63.210 ;
      RECT 2.790 67.200 3.210 90.300 ;
      RECT 39.790 67.200 40.210 90.300 ;
      RECT 76.790 67.200 77.210 90.300 ;
      RECT 2.790 94.700 3.210 117.800 ;
      RECT 39.790 94.700 40.210 117.800 ;
      RECT 76.790 94.700 77.210 117.800 ;
      RECT 2.790 127.270 3.210 132.730 ;
      RECT 39.790 127.270 40.210 132.730 ;
      RECT 76.790 127.270 77.210 132.730 ;
      RECT 38.950 136.790 41.050 137.210 ;
      RECT 70.950 136.790 73.050 137.210 ;
      RECT 2.790 141.230 3.210 156.770 ;
      RECT 39.790 141.230 40.210 156.770 ;
      RECT 76.790 141.230 77.210 156.770 ;
      RECT 2.790 161.230 3.210 176.770 ;
      RECT 39.790 161.230 40.210 176.770 ;
      RECT 76.790 161.230 77.210 176.770 ;
    LAYER TopMetal1 ;
      RECT 45.500 62.000 48.500 64.000 ;
      RECT 38.500 136.000 41.500 138.000 ;
      RECT 70.500 136.000 73.500 138.000 ;
    LAYER TopVia2 ;
      RECT 2.550 10.480 3.450 29.020 ;
      RECT 39.550 10.480 40.450 29.020 ;
      RECT 76.550 10.480 77.450 29.020 ;
      RECT 2.550 37.980 3.450 56.520 ;
      RECT 39.550 37.980 40.450 56.520 ;
      RECT 76.550 37.980 77.450 56.520 ;
      RECT 46.550 62.550 47.450 63.450 ;
      RECT 2.550 69.480 3.450 88.020 ;
      RECT 39.550 69.480 40.450 88.020 ;
      RECT 76.550 69.480 77.450 88.020 ;
      RECT 2.550 96.980 3.450 115.520 ;
      RECT 39.550 96.980 40.450 115.520 ;
      RECT 76.550 96.980 77.450 115.520 ;
      RECT 2.550 128.570 3.450 131.430 ;
      RECT 39.550 128.570 40.450 131.430 ;
      RECT 76.550 128.570 77.450 131.430 ;
      RECT 39.550 136.550 40.450 137.450 ;
      RECT 71.550 136.550 72.450 137.450 ;
  END
END lvds_cmfb

END LIBRARY
