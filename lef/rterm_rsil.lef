VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rterm_rsil
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rterm_rsil 0 0 ;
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
      RECT 12.020 29.135 31.980 29.345 ;
      RECT 48.020 29.135 67.980 29.345 ;
      RECT 33.180 45.750 35.180 48.750 ;
      RECT 44.820 45.750 46.820 48.750 ;
      RECT 0.000 6.000 1.620 61.000 ;
      RECT 78.380 6.000 80.000 61.000 ;
      RECT 0.000 65.000 1.620 140.170 ;
      RECT 78.380 65.000 80.000 140.170 ;
      RECT 0.000 148.420 1.620 148.580 ;
      RECT 78.380 148.420 80.000 148.580 ;
      RECT 12.020 154.655 31.980 154.865 ;
      RECT 48.020 154.655 67.980 154.865 ;
      RECT 0.000 156.920 1.620 157.080 ;
      RECT 78.380 156.920 80.000 157.080 ;
      RECT 0.000 166.920 1.620 167.080 ;
      RECT 78.380 166.920 80.000 167.080 ;
    LAYER Metal2 ;
      RECT 33.180 45.750 35.180 48.750 ;
      RECT 44.820 45.750 46.820 48.750 ;
      RECT 10.260 0.000 10.740 2.000 ;
      RECT 1.260 2.000 10.740 18.910 ;
      RECT 1.260 18.910 31.930 27.910 ;
      RECT 12.070 27.910 31.930 29.385 ;
      RECT 1.260 27.910 10.740 180.000 ;
      RECT 12.070 154.615 31.930 163.905 ;
      RECT 17.260 163.905 26.740 178.000 ;
      RECT 17.260 178.000 17.580 180.000 ;
      RECT 26.580 178.000 26.740 180.000 ;
      RECT 48.070 154.615 67.930 163.905 ;
      RECT 53.260 163.905 62.740 178.000 ;
      RECT 53.260 178.000 53.580 180.000 ;
      RECT 62.580 178.000 62.740 180.000 ;
      RECT 69.260 0.000 69.420 2.000 ;
      RECT 78.420 0.000 78.740 2.000 ;
      RECT 69.260 2.000 78.740 18.910 ;
      RECT 48.070 18.910 78.740 27.910 ;
      RECT 48.070 27.910 67.930 29.385 ;
      RECT 69.260 27.910 78.740 180.000 ;
    LAYER Metal3 ;
      RECT 33.180 45.750 35.180 48.750 ;
      RECT 44.820 45.750 46.820 48.750 ;
  END
END rterm_rsil

END LIBRARY
