VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rterm_rppd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rterm_rppd 0 0 ;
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
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.580 178.000 26.580 180.000 ;
    END
  END DP
  PIN PADP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.260 0.000 10.260 2.000 ;
    END
  END PADP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 53.580 178.000 62.580 180.000 ;
    END
  END DN
  PIN PADN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 69.420 0.000 78.420 2.000 ;
    END
  END PADN
  OBS
    LAYER Metal1 ;
      RECT 12.020 44.075 31.980 44.365 ;
      RECT 48.020 44.075 67.980 44.365 ;
      RECT 12.020 47.635 31.980 47.925 ;
      RECT 48.020 47.635 67.980 47.925 ;
      RECT 11.360 43.390 32.640 43.550 ;
      RECT 32.480 43.550 32.640 45.750 ;
      RECT 11.360 43.550 11.520 48.450 ;
      RECT 32.480 45.750 35.140 48.450 ;
      RECT 11.360 48.450 35.140 48.610 ;
      RECT 32.640 48.610 35.140 48.750 ;
      RECT 47.360 43.390 68.640 43.550 ;
      RECT 47.360 43.550 47.520 45.750 ;
      RECT 44.860 45.750 47.520 48.450 ;
      RECT 68.480 43.550 68.640 48.450 ;
      RECT 44.860 48.450 68.640 48.610 ;
      RECT 44.860 48.610 47.360 48.750 ;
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
    LAYER Metal2 ;
      RECT 32.640 45.750 35.140 48.750 ;
      RECT 44.860 45.750 47.360 48.750 ;
      RECT 10.260 0.000 10.740 2.000 ;
      RECT 1.260 2.000 10.740 33.290 ;
      RECT 1.260 33.290 31.930 42.290 ;
      RECT 12.070 42.290 31.930 44.405 ;
      RECT 1.260 42.290 10.740 180.000 ;
      RECT 12.070 47.595 31.930 56.965 ;
      RECT 17.260 56.965 26.740 178.000 ;
      RECT 17.260 178.000 17.580 180.000 ;
      RECT 26.580 178.000 26.740 180.000 ;
      RECT 48.070 47.595 67.930 56.965 ;
      RECT 53.260 56.965 62.740 178.000 ;
      RECT 53.260 178.000 53.580 180.000 ;
      RECT 62.580 178.000 62.740 180.000 ;
      RECT 69.260 0.000 69.420 2.000 ;
      RECT 78.420 0.000 78.740 2.000 ;
      RECT 69.260 2.000 78.740 33.290 ;
      RECT 48.070 33.290 78.740 42.290 ;
      RECT 48.070 42.290 67.930 44.405 ;
      RECT 69.260 42.290 78.740 180.000 ;
    LAYER Metal3 ;
      RECT 32.640 45.750 35.140 48.750 ;
      RECT 44.860 45.750 47.360 48.750 ;
  END
END rterm_rppd

END LIBRARY
