# input_pair, written by 'hodemir lef --kit sky130' from build/sky130/gds/input_pair.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair ;
  ORIGIN 1.950 1.955 ;
  SIZE 82.050 BY 11.040 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.825 5.970 70.150 6.230 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.825 6.470 74.730 6.730 ;
    END
  END inn
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.825 2.370 78.985 2.630 ;
    END
  END tail
  PIN da
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.825 1.870 73.585 2.130 ;
    END
  END da
  PIN db
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.825 2.870 69.005 3.130 ;
    END
  END db
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -1.825 -1.830 79.975 -1.420 ;
        RECT -1.825 -1.420 -1.415 8.550 ;
        RECT 79.565 -1.420 79.975 8.550 ;
        RECT -1.825 8.550 79.975 8.960 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -1.825 -1.830 79.975 -1.420 ;
      RECT -1.825 -1.420 -1.415 8.550 ;
      RECT 79.565 -1.420 79.975 8.550 ;
      RECT -0.835 -0.840 78.985 -0.430 ;
      RECT -0.835 -0.430 -0.425 7.560 ;
      RECT 78.575 -0.430 78.985 7.560 ;
      RECT 0.060 -0.020 0.230 5.020 ;
      RECT 2.350 -0.020 2.520 5.020 ;
      RECT 4.640 -0.020 4.810 5.020 ;
      RECT 6.930 -0.020 7.100 5.020 ;
      RECT 9.220 -0.020 9.390 5.020 ;
      RECT 11.510 -0.020 11.680 5.020 ;
      RECT 13.800 -0.020 13.970 5.020 ;
      RECT 16.090 -0.020 16.260 5.020 ;
      RECT 18.380 -0.020 18.550 5.020 ;
      RECT 20.670 -0.020 20.840 5.020 ;
      RECT 22.960 -0.020 23.130 5.020 ;
      RECT 25.250 -0.020 25.420 5.020 ;
      RECT 27.540 -0.020 27.710 5.020 ;
      RECT 29.830 -0.020 30.000 5.020 ;
      RECT 32.120 -0.020 32.290 5.020 ;
      RECT 34.410 -0.020 34.580 5.020 ;
      RECT 36.700 -0.020 36.870 5.020 ;
      RECT 38.990 -0.020 39.160 5.020 ;
      RECT 41.280 -0.020 41.450 5.020 ;
      RECT 43.570 -0.020 43.740 5.020 ;
      RECT 45.860 -0.020 46.030 5.020 ;
      RECT 48.150 -0.020 48.320 5.020 ;
      RECT 50.440 -0.020 50.610 5.020 ;
      RECT 52.730 -0.020 52.900 5.020 ;
      RECT 55.020 -0.020 55.190 5.020 ;
      RECT 57.310 -0.020 57.480 5.020 ;
      RECT 59.600 -0.020 59.770 5.020 ;
      RECT 61.890 -0.020 62.060 5.020 ;
      RECT 64.180 -0.020 64.350 5.020 ;
      RECT 66.470 -0.020 66.640 5.020 ;
      RECT 68.760 -0.020 68.930 5.020 ;
      RECT 71.050 -0.020 71.220 5.020 ;
      RECT 73.340 -0.020 73.510 5.020 ;
      RECT 75.630 -0.020 75.800 5.020 ;
      RECT 77.920 -0.020 78.090 5.020 ;
      RECT 0.525 5.210 2.055 5.560 ;
      RECT 2.815 5.210 4.345 5.560 ;
      RECT 5.105 5.210 6.635 5.560 ;
      RECT 7.395 5.210 8.925 5.560 ;
      RECT 9.685 5.210 11.215 5.560 ;
      RECT 11.975 5.210 13.505 5.560 ;
      RECT 14.265 5.210 15.795 5.560 ;
      RECT 16.555 5.210 18.085 5.560 ;
      RECT 18.845 5.210 20.375 5.560 ;
      RECT 21.135 5.210 22.665 5.560 ;
      RECT 23.425 5.210 24.955 5.560 ;
      RECT 25.715 5.210 27.245 5.560 ;
      RECT 28.005 5.210 29.535 5.560 ;
      RECT 30.295 5.210 31.825 5.560 ;
      RECT 32.585 5.210 34.115 5.560 ;
      RECT 34.875 5.210 36.405 5.560 ;
      RECT 37.165 5.210 38.695 5.560 ;
      RECT 39.455 5.210 40.985 5.560 ;
      RECT 41.745 5.210 43.275 5.560 ;
      RECT 44.035 5.210 45.565 5.560 ;
      RECT 46.325 5.210 47.855 5.560 ;
      RECT 48.615 5.210 50.145 5.560 ;
      RECT 50.905 5.210 52.435 5.560 ;
      RECT 53.195 5.210 54.725 5.560 ;
      RECT 55.485 5.210 57.015 5.560 ;
      RECT 57.775 5.210 59.305 5.560 ;
      RECT 60.065 5.210 61.595 5.560 ;
      RECT 62.355 5.210 63.885 5.560 ;
      RECT 64.645 5.210 66.175 5.560 ;
      RECT 66.935 5.210 68.465 5.560 ;
      RECT 69.225 5.210 70.755 5.560 ;
      RECT 71.515 5.210 73.045 5.560 ;
      RECT 73.805 5.210 75.335 5.560 ;
      RECT 76.095 5.210 77.625 5.560 ;
      RECT -0.835 7.560 78.985 7.970 ;
      RECT -1.825 8.550 79.975 8.960 ;
    LAYER met1 ;
      RECT -0.835 -0.840 78.985 -0.430 ;
      RECT -0.835 -0.430 -0.425 7.560 ;
      RECT 78.575 -0.430 78.985 7.560 ;
      RECT 0.015 0.040 0.275 4.960 ;
      RECT 2.305 0.040 2.565 4.960 ;
      RECT 4.595 0.040 4.855 4.960 ;
      RECT 6.885 0.040 7.145 4.960 ;
      RECT 9.175 0.040 9.435 4.960 ;
      RECT 11.465 0.040 11.725 4.960 ;
      RECT 13.755 0.040 14.015 4.960 ;
      RECT 16.045 0.040 16.305 4.960 ;
      RECT 18.335 0.040 18.595 4.960 ;
      RECT 20.625 0.040 20.885 4.960 ;
      RECT 22.915 0.040 23.175 4.960 ;
      RECT 25.205 0.040 25.465 4.960 ;
      RECT 27.495 0.040 27.755 4.960 ;
      RECT 29.785 0.040 30.045 4.960 ;
      RECT 32.075 0.040 32.335 4.960 ;
      RECT 34.365 0.040 34.625 4.960 ;
      RECT 36.655 0.040 36.915 4.960 ;
      RECT 38.945 0.040 39.205 4.960 ;
      RECT 41.235 0.040 41.495 4.960 ;
      RECT 43.525 0.040 43.785 4.960 ;
      RECT 45.815 0.040 46.075 4.960 ;
      RECT 48.105 0.040 48.365 4.960 ;
      RECT 50.395 0.040 50.655 4.960 ;
      RECT 52.685 0.040 52.945 4.960 ;
      RECT 54.975 0.040 55.235 4.960 ;
      RECT 57.265 0.040 57.525 4.960 ;
      RECT 59.555 0.040 59.815 4.960 ;
      RECT 61.845 0.040 62.105 4.960 ;
      RECT 64.135 0.040 64.395 4.960 ;
      RECT 66.425 0.040 66.685 4.960 ;
      RECT 68.715 0.040 68.975 4.960 ;
      RECT 71.005 0.040 71.265 4.960 ;
      RECT 73.295 0.040 73.555 4.960 ;
      RECT 75.585 0.040 75.845 4.960 ;
      RECT 77.875 0.040 78.135 4.960 ;
      RECT 1.160 5.240 1.420 7.260 ;
      RECT 3.450 5.240 3.710 6.760 ;
      RECT 5.740 5.240 6.000 6.760 ;
      RECT 8.030 5.240 8.290 6.260 ;
      RECT 10.320 5.240 10.580 6.260 ;
      RECT 12.610 5.240 12.870 6.260 ;
      RECT 14.900 5.240 15.160 6.260 ;
      RECT 17.190 5.240 17.450 6.760 ;
      RECT 19.480 5.240 19.740 6.760 ;
      RECT 21.770 5.240 22.030 6.760 ;
      RECT 24.060 5.240 24.320 6.760 ;
      RECT 26.350 5.240 26.610 6.260 ;
      RECT 28.640 5.240 28.900 6.260 ;
      RECT 30.930 5.240 31.190 6.260 ;
      RECT 33.220 5.240 33.480 6.260 ;
      RECT 35.510 5.240 35.770 6.760 ;
      RECT 37.800 5.240 38.060 6.760 ;
      RECT 40.090 5.240 40.350 6.760 ;
      RECT 42.380 5.240 42.640 6.760 ;
      RECT 44.670 5.240 44.930 6.260 ;
      RECT 46.960 5.240 47.220 6.260 ;
      RECT 49.250 5.240 49.510 6.260 ;
      RECT 51.540 5.240 51.800 6.260 ;
      RECT 53.830 5.240 54.090 6.760 ;
      RECT 56.120 5.240 56.380 6.760 ;
      RECT 58.410 5.240 58.670 6.760 ;
      RECT 60.700 5.240 60.960 6.760 ;
      RECT 62.990 5.240 63.250 6.260 ;
      RECT 65.280 5.240 65.540 6.260 ;
      RECT 67.570 5.240 67.830 6.260 ;
      RECT 69.860 5.240 70.120 6.260 ;
      RECT 72.150 5.240 72.410 6.760 ;
      RECT 74.440 5.240 74.700 6.760 ;
      RECT 76.730 5.240 76.990 7.260 ;
      RECT -0.835 7.560 78.985 7.970 ;
    LAYER met2 ;
      RECT -1.825 -1.755 -1.460 -1.495 ;
      RECT -0.835 6.970 78.985 7.230 ;
  END
END input_pair

END LIBRARY
