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
        RECT 1.260 178.000 10.260 180.000 ;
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
        RECT 69.420 178.000 78.420 180.000 ;
    END
  END PADN
  OBS
    LAYER Metal1 ;
      RECT 13.020 34.450 30.980 34.660 ;
      RECT 49.020 34.450 66.980 34.660 ;
      RECT 32.180 45.750 34.180 48.750 ;
      RECT 45.820 45.750 47.820 48.750 ;
      RECT 13.020 149.340 30.980 149.550 ;
      RECT 49.020 149.340 66.980 149.550 ;
    LAYER Metal2 ;
      RECT 32.180 45.750 34.180 48.750 ;
      RECT 45.820 45.750 47.820 48.750 ;
      RECT 1.260 24.225 30.930 33.225 ;
      RECT 13.070 33.225 30.930 34.700 ;
      RECT 1.260 33.225 10.740 178.000 ;
      RECT 10.260 178.000 10.740 180.000 ;
      RECT 13.070 149.300 30.930 149.590 ;
      RECT 17.260 149.590 26.740 178.000 ;
      RECT 17.260 178.000 17.580 180.000 ;
      RECT 26.580 178.000 26.740 180.000 ;
      RECT 49.070 149.300 66.930 149.590 ;
      RECT 53.260 149.590 62.740 178.000 ;
      RECT 53.260 178.000 53.580 180.000 ;
      RECT 62.580 178.000 62.740 180.000 ;
      RECT 49.070 24.225 78.740 33.225 ;
      RECT 49.070 33.225 66.930 34.700 ;
      RECT 69.260 33.225 78.740 178.000 ;
      RECT 69.260 178.000 69.420 180.000 ;
      RECT 78.420 178.000 78.740 180.000 ;
    LAYER Metal3 ;
      RECT 32.180 45.750 34.180 48.750 ;
      RECT 45.820 45.750 47.820 48.750 ;
      RECT 3.100 66.000 4.600 119.000 ;
      RECT 75.400 66.000 76.900 119.000 ;
      RECT 0.800 7.000 2.300 134.000 ;
      RECT 77.700 7.000 79.200 134.000 ;
  END
END rterm_rsil

END LIBRARY
