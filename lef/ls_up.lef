VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ls_up
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ls_up 0 0 ;
  SIZE 17.28 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 17.280 0.220 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 17.280 7.780 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 17.280 4.000 ;
    END
  END VDD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 7.920 3.580 14.160 3.980 ;
    END
  END VDDIO
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.290 1.820 2.510 2.880 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.610 5.950 6.830 6.950 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 2.970 0.460 4.630 0.620 ;
      RECT 5.170 0.460 6.830 0.620 ;
      RECT 0.690 0.600 1.710 0.760 ;
      RECT 0.560 0.970 0.820 1.330 ;
      RECT 1.070 0.970 1.330 1.330 ;
      RECT 1.580 0.970 1.840 1.330 ;
      RECT 11.720 1.500 14.080 1.660 ;
      RECT 10.055 1.475 10.345 1.500 ;
      RECT 8.370 1.500 10.730 1.660 ;
      RECT 10.055 1.660 10.345 1.685 ;
      RECT 8.190 1.870 8.550 2.130 ;
      RECT 9.370 1.870 9.730 2.130 ;
      RECT 10.550 1.870 10.910 2.130 ;
      RECT 11.540 1.870 11.900 2.130 ;
      RECT 12.720 1.870 13.080 2.130 ;
      RECT 13.900 1.870 14.260 2.130 ;
      RECT 0.690 1.540 1.810 1.700 ;
      RECT 1.550 1.700 1.810 2.140 ;
      RECT 0.690 2.140 1.810 2.300 ;
      RECT 2.840 0.830 3.100 2.490 ;
      RECT 3.670 0.830 3.930 2.490 ;
      RECT 4.500 0.830 4.760 2.490 ;
      RECT 5.040 0.830 5.300 2.490 ;
      RECT 5.870 0.830 6.130 2.490 ;
      RECT 6.700 0.830 6.960 2.490 ;
      RECT 8.370 2.340 10.730 2.500 ;
      RECT 13.255 2.315 13.545 2.340 ;
      RECT 11.720 2.340 14.080 2.500 ;
      RECT 13.255 2.500 13.545 2.525 ;
      RECT 2.955 2.675 3.245 2.700 ;
      RECT 2.955 2.700 4.630 2.860 ;
      RECT 2.955 2.860 3.245 2.885 ;
      RECT 5.455 2.675 5.745 2.700 ;
      RECT 5.170 2.700 6.830 2.860 ;
      RECT 5.455 2.860 5.745 2.885 ;
      RECT 0.560 2.510 0.820 2.970 ;
      RECT 1.070 2.510 1.330 2.970 ;
      RECT 1.580 2.510 1.840 2.970 ;
      RECT 0.690 3.180 1.710 3.340 ;
      RECT 8.905 4.230 9.195 4.250 ;
      RECT 8.520 4.250 10.080 4.410 ;
      RECT 8.905 4.410 9.195 4.440 ;
      RECT 3.655 5.485 3.945 5.510 ;
      RECT 2.970 5.510 4.630 5.670 ;
      RECT 3.655 5.670 3.945 5.695 ;
      RECT 8.390 4.620 8.650 6.480 ;
      RECT 9.170 4.620 9.430 6.480 ;
      RECT 9.950 4.620 10.210 6.480 ;
      RECT 13.780 4.380 14.180 6.550 ;
      RECT 2.840 5.880 3.100 6.740 ;
      RECT 3.670 5.880 3.930 6.740 ;
      RECT 4.500 5.880 4.760 6.740 ;
      RECT 8.520 6.690 10.080 6.850 ;
      RECT 2.970 6.950 4.630 7.110 ;
    LAYER Via1 ;
      RECT 0.595 -0.095 0.785 0.095 ;
      RECT 1.615 -0.095 1.805 0.095 ;
      RECT 2.875 -0.095 3.065 0.095 ;
      RECT 4.535 -0.095 4.725 0.095 ;
      RECT 5.075 -0.095 5.265 0.095 ;
      RECT 6.735 -0.095 6.925 0.095 ;
      RECT 15.745 -0.095 15.935 0.095 ;
      RECT 2.875 0.905 3.065 1.095 ;
      RECT 4.535 0.905 4.725 1.095 ;
      RECT 5.075 0.905 5.265 1.095 ;
      RECT 6.735 0.905 6.925 1.095 ;
      RECT 0.595 1.055 0.785 1.245 ;
      RECT 1.105 1.055 1.295 1.245 ;
      RECT 1.615 1.055 1.805 1.245 ;
      RECT 5.905 1.105 6.095 1.295 ;
      RECT 10.105 1.485 10.295 1.675 ;
      RECT 3.705 1.705 3.895 1.895 ;
      RECT 1.585 1.825 1.775 2.015 ;
      RECT 8.275 1.905 8.465 2.095 ;
      RECT 9.455 1.905 9.645 2.095 ;
      RECT 10.635 1.905 10.825 2.095 ;
      RECT 11.625 1.905 11.815 2.095 ;
      RECT 12.805 1.905 12.995 2.095 ;
      RECT 13.985 1.905 14.175 2.095 ;
      RECT 13.305 2.325 13.495 2.515 ;
      RECT 0.595 2.645 0.785 2.835 ;
      RECT 1.105 2.645 1.295 2.835 ;
      RECT 1.615 2.645 1.805 2.835 ;
      RECT 3.005 2.685 3.195 2.875 ;
      RECT 5.505 2.685 5.695 2.875 ;
      RECT 0.595 3.685 0.785 3.875 ;
      RECT 1.615 3.685 1.805 3.875 ;
      RECT 8.955 4.240 9.145 4.430 ;
      RECT 13.885 4.585 14.075 4.775 ;
      RECT 8.425 4.885 8.615 5.075 ;
      RECT 9.985 4.885 10.175 5.075 ;
      RECT 13.885 5.085 14.075 5.275 ;
      RECT 3.705 5.495 3.895 5.685 ;
      RECT 13.885 5.585 14.075 5.775 ;
      RECT 9.205 6.055 9.395 6.245 ;
      RECT 3.705 6.355 3.895 6.545 ;
      RECT 2.875 6.415 3.065 6.605 ;
      RECT 4.535 6.415 4.725 6.605 ;
      RECT 2.875 7.465 3.065 7.655 ;
      RECT 4.535 7.465 4.725 7.655 ;
      RECT 15.745 7.465 15.935 7.655 ;
    LAYER Metal2 ;
      RECT 2.825 -0.145 3.115 1.145 ;
      RECT 4.485 -0.145 4.775 1.145 ;
      RECT 5.025 -0.145 5.315 1.145 ;
      RECT 6.685 -0.145 6.975 1.145 ;
      RECT 0.545 -0.145 0.835 1.295 ;
      RECT 1.565 -0.145 1.855 1.295 ;
      RECT 5.855 0.950 6.145 1.450 ;
      RECT 10.055 1.055 10.345 1.725 ;
      RECT 1.535 1.775 1.825 1.820 ;
      RECT 1.535 1.820 2.290 2.020 ;
      RECT 1.535 2.020 1.825 2.065 ;
      RECT 12.755 1.055 13.045 2.145 ;
      RECT 2.955 2.635 3.245 2.680 ;
      RECT 2.510 2.680 3.245 2.880 ;
      RECT 2.955 2.880 3.245 2.925 ;
      RECT 1.055 1.005 1.345 1.295 ;
      RECT 1.100 1.295 1.300 2.490 ;
      RECT 1.055 2.490 1.345 2.990 ;
      RECT 9.405 1.855 9.695 2.995 ;
      RECT 13.255 2.275 13.545 2.995 ;
      RECT 5.455 2.635 5.745 3.495 ;
      RECT 8.225 1.855 8.515 3.580 ;
      RECT 10.585 1.855 10.875 3.580 ;
      RECT 11.575 1.855 11.865 3.580 ;
      RECT 0.545 2.595 0.835 3.925 ;
      RECT 1.565 2.595 1.855 3.925 ;
      RECT 13.935 1.855 14.225 3.580 ;
      RECT 14.160 3.580 14.225 3.925 ;
      RECT 8.905 4.190 9.195 4.690 ;
      RECT 8.375 3.980 8.665 5.125 ;
      RECT 9.935 3.980 10.225 5.125 ;
      RECT 3.655 1.655 3.945 5.735 ;
      RECT 13.835 3.980 14.125 5.825 ;
      RECT 9.155 5.900 9.445 6.400 ;
      RECT 6.575 6.305 6.610 6.595 ;
      RECT 6.830 6.305 6.865 6.595 ;
      RECT 3.655 6.200 3.945 6.700 ;
      RECT 2.825 6.365 3.115 7.705 ;
      RECT 4.485 6.365 4.775 7.705 ;
      RECT 15.695 -0.145 15.985 7.705 ;
    LAYER Via2 ;
      RECT 5.905 1.105 6.095 1.295 ;
      RECT 10.105 1.105 10.295 1.295 ;
      RECT 12.805 1.105 12.995 1.295 ;
      RECT 1.105 2.645 1.295 2.835 ;
      RECT 3.705 2.755 3.895 2.945 ;
      RECT 9.455 2.755 9.645 2.945 ;
      RECT 13.305 2.755 13.495 2.945 ;
      RECT 5.505 3.255 5.695 3.445 ;
      RECT 8.955 4.240 9.145 4.430 ;
      RECT 9.205 6.055 9.395 6.245 ;
      RECT 3.705 6.355 3.895 6.545 ;
      RECT 6.625 6.355 6.815 6.545 ;
    LAYER Metal3 ;
      RECT 5.855 1.055 6.145 1.100 ;
      RECT 10.055 1.055 10.345 1.100 ;
      RECT 12.755 1.055 13.045 1.100 ;
      RECT 5.855 1.100 13.045 1.300 ;
      RECT 5.855 1.300 6.145 1.345 ;
      RECT 10.055 1.300 10.345 1.345 ;
      RECT 12.755 1.300 13.045 1.345 ;
      RECT 1.055 2.595 1.345 2.885 ;
      RECT 1.100 2.885 1.300 3.250 ;
      RECT 5.455 3.205 5.745 3.250 ;
      RECT 1.100 3.250 5.745 3.450 ;
      RECT 5.455 3.450 5.745 3.495 ;
      RECT 3.655 2.705 3.945 2.750 ;
      RECT 8.905 2.705 9.195 2.750 ;
      RECT 9.405 2.705 9.695 2.750 ;
      RECT 13.255 2.705 13.545 2.750 ;
      RECT 3.655 2.750 13.545 2.950 ;
      RECT 3.655 2.950 3.945 2.995 ;
      RECT 9.405 2.950 9.695 2.995 ;
      RECT 13.255 2.950 13.545 2.995 ;
      RECT 8.905 2.950 9.195 4.480 ;
      RECT 3.655 6.305 3.945 6.350 ;
      RECT 6.575 6.305 6.865 6.350 ;
      RECT 9.155 6.005 9.445 6.350 ;
      RECT 3.655 6.350 9.445 6.550 ;
      RECT 3.655 6.550 3.945 6.595 ;
      RECT 6.575 6.550 6.865 6.595 ;
      RECT 9.155 6.550 9.445 6.595 ;
  END
END ls_up

END LIBRARY
