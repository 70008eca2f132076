VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ls_dn
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ls_dn 0 0 ;
  SIZE 6.24 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 6.240 7.780 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
    END
  END VDD
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.690 2.600 4.910 3.600 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.330 1.150 1.550 2.740 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.930 0.600 1.950 0.760 ;
      RECT 3.220 0.600 4.880 0.760 ;
      RECT 0.800 0.970 1.060 1.330 ;
      RECT 1.310 0.970 1.570 1.330 ;
      RECT 1.820 0.970 2.080 1.330 ;
      RECT 3.090 0.970 3.350 1.830 ;
      RECT 3.920 0.970 4.180 1.830 ;
      RECT 4.750 0.970 5.010 1.830 ;
      RECT 4.655 2.015 4.945 2.040 ;
      RECT 3.220 2.040 4.945 2.200 ;
      RECT 4.655 2.200 4.945 2.225 ;
      RECT 0.930 1.540 2.050 1.700 ;
      RECT 1.790 1.700 2.050 2.140 ;
      RECT 0.930 2.140 2.050 2.300 ;
      RECT 0.800 2.510 1.060 2.970 ;
      RECT 1.310 2.510 1.570 2.970 ;
      RECT 1.820 2.510 2.080 2.970 ;
      RECT 0.930 3.180 1.950 3.340 ;
      RECT 4.655 4.225 4.945 4.250 ;
      RECT 3.270 4.250 4.945 4.410 ;
      RECT 4.655 4.410 4.945 4.435 ;
      RECT 3.140 4.620 3.400 5.980 ;
      RECT 3.920 4.620 4.180 5.980 ;
      RECT 4.700 4.620 4.960 5.980 ;
      RECT 3.270 6.190 4.830 6.350 ;
    LAYER Via1 ;
      RECT 0.835 -0.095 1.025 0.095 ;
      RECT 1.855 -0.095 2.045 0.095 ;
      RECT 3.125 -0.095 3.315 0.095 ;
      RECT 4.785 -0.095 4.975 0.095 ;
      RECT 5.665 -0.095 5.855 0.095 ;
      RECT 0.835 1.055 1.025 1.245 ;
      RECT 1.345 1.055 1.535 1.245 ;
      RECT 1.855 1.055 2.045 1.245 ;
      RECT 3.125 1.105 3.315 1.295 ;
      RECT 4.785 1.105 4.975 1.295 ;
      RECT 3.955 1.305 4.145 1.495 ;
      RECT 1.825 1.825 2.015 2.015 ;
      RECT 4.705 2.025 4.895 2.215 ;
      RECT 0.835 2.645 1.025 2.835 ;
      RECT 1.345 2.645 1.535 2.835 ;
      RECT 1.855 2.645 2.045 2.835 ;
      RECT 0.835 3.685 1.025 3.875 ;
      RECT 1.855 3.685 2.045 3.875 ;
      RECT 3.175 3.685 3.365 3.875 ;
      RECT 4.705 4.235 4.895 4.425 ;
      RECT 3.955 4.905 4.145 5.095 ;
      RECT 3.175 5.505 3.365 5.695 ;
      RECT 4.735 5.505 4.925 5.695 ;
      RECT 5.665 7.465 5.855 7.655 ;
    LAYER Metal2 ;
      RECT 0.785 -0.145 1.075 1.295 ;
      RECT 1.295 1.005 1.585 1.150 ;
      RECT 1.295 1.150 1.330 1.295 ;
      RECT 1.550 1.150 1.585 1.295 ;
      RECT 1.805 -0.145 2.095 1.295 ;
      RECT 3.075 -0.145 3.365 1.345 ;
      RECT 4.735 -0.145 5.025 1.345 ;
      RECT 4.655 1.975 4.945 2.265 ;
      RECT 4.700 2.265 4.900 2.600 ;
      RECT 1.295 2.595 1.330 2.740 ;
      RECT 1.550 2.595 1.585 2.740 ;
      RECT 1.295 2.740 1.585 2.885 ;
      RECT 0.785 2.595 1.075 3.925 ;
      RECT 1.805 2.595 2.095 3.925 ;
      RECT 4.700 3.600 4.900 4.185 ;
      RECT 4.655 4.185 4.945 4.475 ;
      RECT 3.905 1.255 4.195 1.545 ;
      RECT 1.775 1.775 2.065 1.820 ;
      RECT 3.950 1.545 4.150 1.820 ;
      RECT 1.775 1.820 4.150 2.020 ;
      RECT 1.775 2.020 2.065 2.065 ;
      RECT 3.950 2.020 4.150 4.855 ;
      RECT 3.905 4.855 4.195 5.145 ;
      RECT 3.125 3.635 3.415 6.455 ;
      RECT 4.685 5.455 4.975 6.455 ;
      RECT 3.125 6.455 4.975 6.745 ;
      RECT 5.615 -0.145 5.905 7.705 ;
  END
END ls_dn

END LIBRARY
