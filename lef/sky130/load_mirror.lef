# load_mirror, written by 'hodemir lef --kit sky130' from build/sky130/gds/load_mirror.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO load_mirror
  CLASS BLOCK ;
  FOREIGN load_mirror ;
  ORIGIN 0.960 4.335 ;
  SIZE 106.730 BY 13.670 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 49.935 3.300 49.935 3.370 -0.835 3.370 -0.835 3.630 49.935 3.630 49.935 3.700 50.335 3.700 50.335 3.630 50.385 3.630 50.385 3.370 50.335 3.370 50.335 3.300 ;
    END
  END a
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 1.370 16.605 1.630 ;
    END
  END c
  PIN casc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 5.970 19.870 6.230 ;
    END
  END casc
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT -0.835 0.870 47.335 1.130 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.835 -4.210 105.645 -3.800 ;
        RECT -0.835 -3.800 -0.425 8.800 ;
        RECT 105.235 -3.800 105.645 8.800 ;
        RECT -0.835 8.800 105.645 9.210 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.835 -4.210 105.645 -3.800 ;
      RECT -0.835 -3.800 -0.425 8.800 ;
      RECT 105.235 -3.800 105.645 8.800 ;
      RECT 0.060 -0.020 0.230 5.020 ;
      RECT 0.850 -0.020 1.020 5.020 ;
      RECT 1.640 -0.020 1.810 5.020 ;
      RECT 2.430 -0.020 2.600 5.020 ;
      RECT 3.220 -0.020 3.390 5.020 ;
      RECT 4.010 -0.020 4.180 5.020 ;
      RECT 4.800 -0.020 4.970 5.020 ;
      RECT 5.590 -0.020 5.760 5.020 ;
      RECT 6.380 -0.020 6.550 5.020 ;
      RECT 7.170 -0.020 7.340 5.020 ;
      RECT 7.960 -0.020 8.130 5.020 ;
      RECT 8.750 -0.020 8.920 5.020 ;
      RECT 9.540 -0.020 9.710 5.020 ;
      RECT 10.330 -0.020 10.500 5.020 ;
      RECT 11.120 -0.020 11.290 5.020 ;
      RECT 11.910 -0.020 12.080 5.020 ;
      RECT 12.700 -0.020 12.870 5.020 ;
      RECT 13.490 -0.020 13.660 5.020 ;
      RECT 14.280 -0.020 14.450 5.020 ;
      RECT 15.570 -0.020 15.740 5.020 ;
      RECT 16.360 -0.020 16.530 5.020 ;
      RECT 17.150 -0.020 17.320 5.020 ;
      RECT 18.440 -0.020 18.610 5.020 ;
      RECT 19.230 -0.020 19.400 5.020 ;
      RECT 20.020 -0.020 20.190 5.020 ;
      RECT 21.310 -0.020 21.480 5.020 ;
      RECT 22.100 -0.020 22.270 5.020 ;
      RECT 22.890 -0.020 23.060 5.020 ;
      RECT 23.680 -0.020 23.850 5.020 ;
      RECT 24.470 -0.020 24.640 5.020 ;
      RECT 25.260 -0.020 25.430 5.020 ;
      RECT 26.050 -0.020 26.220 5.020 ;
      RECT 26.840 -0.020 27.010 5.020 ;
      RECT 27.630 -0.020 27.800 5.020 ;
      RECT 28.920 -0.020 29.090 5.020 ;
      RECT 29.710 -0.020 29.880 5.020 ;
      RECT 30.500 -0.020 30.670 5.020 ;
      RECT 31.290 -0.020 31.460 5.020 ;
      RECT 32.080 -0.020 32.250 5.020 ;
      RECT 32.870 -0.020 33.040 5.020 ;
      RECT 33.660 -0.020 33.830 5.020 ;
      RECT 34.450 -0.020 34.620 5.020 ;
      RECT 35.240 -0.020 35.410 5.020 ;
      RECT 36.030 -0.020 36.200 5.020 ;
      RECT 36.820 -0.020 36.990 5.020 ;
      RECT 37.610 -0.020 37.780 5.020 ;
      RECT 38.400 -0.020 38.570 5.020 ;
      RECT 39.190 -0.020 39.360 5.020 ;
      RECT 39.980 -0.020 40.150 5.020 ;
      RECT 40.770 -0.020 40.940 5.020 ;
      RECT 41.560 -0.020 41.730 5.020 ;
      RECT 42.350 -0.020 42.520 5.020 ;
      RECT 43.140 -0.020 43.310 5.020 ;
      RECT 43.930 -0.020 44.100 5.020 ;
      RECT 44.720 -0.020 44.890 5.020 ;
      RECT 45.510 -0.020 45.680 5.020 ;
      RECT 46.300 -0.020 46.470 5.020 ;
      RECT 47.090 -0.020 47.260 5.020 ;
      RECT 47.880 -0.020 48.050 5.020 ;
      RECT 0.455 5.210 0.625 5.560 ;
      RECT 1.245 5.210 1.415 5.560 ;
      RECT 2.035 5.210 2.205 5.560 ;
      RECT 2.825 5.210 2.995 5.560 ;
      RECT 3.615 5.210 3.785 5.560 ;
      RECT 4.405 5.210 4.575 5.560 ;
      RECT 5.195 5.210 5.365 5.560 ;
      RECT 5.985 5.210 6.155 5.560 ;
      RECT 6.775 5.210 6.945 5.560 ;
      RECT 7.565 5.210 7.735 5.560 ;
      RECT 8.355 5.210 8.525 5.560 ;
      RECT 9.145 5.210 9.315 5.560 ;
      RECT 9.935 5.210 10.105 5.560 ;
      RECT 10.725 5.210 10.895 5.560 ;
      RECT 11.515 5.210 11.685 5.560 ;
      RECT 12.305 5.210 12.475 5.560 ;
      RECT 13.095 5.210 13.265 5.560 ;
      RECT 13.885 5.210 14.055 5.560 ;
      RECT 15.965 5.210 16.135 5.560 ;
      RECT 16.755 5.210 16.925 5.560 ;
      RECT 18.835 5.210 19.005 5.560 ;
      RECT 19.625 5.210 19.795 5.560 ;
      RECT 21.705 5.210 21.875 5.560 ;
      RECT 22.495 5.210 22.665 5.560 ;
      RECT 23.285 5.210 23.455 5.560 ;
      RECT 24.075 5.210 24.245 5.560 ;
      RECT 24.865 5.210 25.035 5.560 ;
      RECT 25.655 5.210 25.825 5.560 ;
      RECT 26.445 5.210 26.615 5.560 ;
      RECT 27.235 5.210 27.405 5.560 ;
      RECT 29.315 5.210 29.485 5.560 ;
      RECT 30.105 5.210 30.275 5.560 ;
      RECT 30.895 5.210 31.065 5.560 ;
      RECT 31.685 5.210 31.855 5.560 ;
      RECT 32.475 5.210 32.645 5.560 ;
      RECT 33.265 5.210 33.435 5.560 ;
      RECT 34.055 5.210 34.225 5.560 ;
      RECT 34.845 5.210 35.015 5.560 ;
      RECT 35.635 5.210 35.805 5.560 ;
      RECT 36.425 5.210 36.595 5.560 ;
      RECT 37.215 5.210 37.385 5.560 ;
      RECT 38.005 5.210 38.175 5.560 ;
      RECT 38.795 5.210 38.965 5.560 ;
      RECT 39.585 5.210 39.755 5.560 ;
      RECT 40.375 5.210 40.545 5.560 ;
      RECT 41.165 5.210 41.335 5.560 ;
      RECT 41.955 5.210 42.125 5.560 ;
      RECT 42.745 5.210 42.915 5.560 ;
      RECT 43.535 5.210 43.705 5.560 ;
      RECT 44.325 5.210 44.495 5.560 ;
      RECT 45.115 5.210 45.285 5.560 ;
      RECT 45.905 5.210 46.075 5.560 ;
      RECT 46.695 5.210 46.865 5.560 ;
      RECT 47.485 5.210 47.655 5.560 ;
      RECT -0.835 8.800 105.645 9.210 ;
    LAYER met1 ;
      RECT 0.015 0.040 0.275 4.960 ;
      RECT 0.805 0.040 1.065 4.960 ;
      RECT 1.595 0.040 1.855 4.960 ;
      RECT 2.385 0.040 2.645 4.960 ;
      RECT 3.175 0.040 3.435 4.960 ;
      RECT 3.965 0.040 4.225 4.960 ;
      RECT 4.755 0.040 5.015 4.960 ;
      RECT 5.545 0.040 5.805 4.960 ;
      RECT 6.335 0.040 6.595 4.960 ;
      RECT 7.125 0.040 7.385 4.960 ;
      RECT 7.915 0.040 8.175 4.960 ;
      RECT 8.705 0.040 8.965 4.960 ;
      RECT 9.495 0.040 9.755 4.960 ;
      RECT 10.285 0.040 10.545 4.960 ;
      RECT 11.075 0.040 11.335 4.960 ;
      RECT 11.865 0.040 12.125 4.960 ;
      RECT 12.655 0.040 12.915 4.960 ;
      RECT 13.445 0.040 13.705 4.960 ;
      RECT 14.235 0.040 14.495 4.960 ;
      RECT 15.525 0.040 15.785 4.960 ;
      RECT 16.315 0.040 16.575 4.960 ;
      RECT 17.105 0.040 17.365 4.960 ;
      RECT 18.395 0.040 18.655 4.960 ;
      RECT 19.185 0.040 19.445 4.960 ;
      RECT 19.975 0.040 20.235 4.960 ;
      RECT 21.265 0.040 21.525 4.960 ;
      RECT 22.055 0.040 22.315 4.960 ;
      RECT 22.845 0.040 23.105 4.960 ;
      RECT 23.635 0.040 23.895 4.960 ;
      RECT 24.425 0.040 24.685 4.960 ;
      RECT 25.215 0.040 25.475 4.960 ;
      RECT 26.005 0.040 26.265 4.960 ;
      RECT 26.795 0.040 27.055 4.960 ;
      RECT 27.585 0.040 27.845 4.960 ;
      RECT 28.875 0.040 29.135 4.960 ;
      RECT 29.665 0.040 29.925 4.960 ;
      RECT 30.455 0.040 30.715 4.960 ;
      RECT 31.245 0.040 31.505 4.960 ;
      RECT 32.035 0.040 32.295 4.960 ;
      RECT 32.825 0.040 33.085 4.960 ;
      RECT 33.615 0.040 33.875 4.960 ;
      RECT 34.405 0.040 34.665 4.960 ;
      RECT 35.195 0.040 35.455 4.960 ;
      RECT 35.985 0.040 36.245 4.960 ;
      RECT 36.775 0.040 37.035 4.960 ;
      RECT 37.565 0.040 37.825 4.960 ;
      RECT 38.355 0.040 38.615 4.960 ;
      RECT 39.145 0.040 39.405 4.960 ;
      RECT 39.935 0.040 40.195 4.960 ;
      RECT 40.725 0.040 40.985 4.960 ;
      RECT 41.515 0.040 41.775 4.960 ;
      RECT 42.305 0.040 42.565 4.960 ;
      RECT 43.095 0.040 43.355 4.960 ;
      RECT 43.885 0.040 44.145 4.960 ;
      RECT 44.675 0.040 44.935 4.960 ;
      RECT 45.465 0.040 45.725 4.960 ;
      RECT 46.255 0.040 46.515 4.960 ;
      RECT 47.045 0.040 47.305 4.960 ;
      RECT 47.835 0.040 48.095 4.960 ;
      RECT 48.405 3.340 48.665 7.760 ;
      RECT 49.005 3.840 49.265 7.260 ;
      RECT 0.410 5.240 0.670 6.760 ;
      RECT 1.200 5.240 1.460 7.260 ;
      RECT 1.990 5.240 2.250 7.260 ;
      RECT 2.780 5.240 3.040 7.260 ;
      RECT 3.570 5.240 3.830 7.260 ;
      RECT 4.360 5.240 4.620 7.260 ;
      RECT 5.150 5.240 5.410 7.260 ;
      RECT 5.940 5.240 6.200 7.260 ;
      RECT 6.730 5.240 6.990 7.260 ;
      RECT 7.520 5.240 7.780 7.260 ;
      RECT 8.310 5.240 8.570 7.260 ;
      RECT 9.100 5.240 9.360 7.260 ;
      RECT 9.890 5.240 10.150 7.260 ;
      RECT 10.680 5.240 10.940 7.260 ;
      RECT 11.470 5.240 11.730 7.260 ;
      RECT 12.260 5.240 12.520 7.260 ;
      RECT 13.050 5.240 13.310 7.260 ;
      RECT 13.840 5.240 14.100 6.760 ;
      RECT 15.920 5.240 16.180 6.260 ;
      RECT 16.710 5.240 16.970 6.260 ;
      RECT 18.790 5.240 19.050 6.260 ;
      RECT 19.580 5.240 19.840 6.260 ;
      RECT 21.660 5.240 21.920 7.260 ;
      RECT 22.450 5.240 22.710 7.260 ;
      RECT 23.240 5.240 23.500 7.260 ;
      RECT 24.030 5.240 24.290 7.260 ;
      RECT 24.820 5.240 25.080 7.260 ;
      RECT 25.610 5.240 25.870 7.260 ;
      RECT 26.400 5.240 26.660 7.260 ;
      RECT 27.190 5.240 27.450 7.260 ;
      RECT 29.270 5.240 29.530 7.760 ;
      RECT 30.060 5.240 30.320 7.760 ;
      RECT 30.850 5.240 31.110 7.760 ;
      RECT 31.640 5.240 31.900 7.760 ;
      RECT 32.430 5.240 32.690 7.760 ;
      RECT 33.220 5.240 33.480 7.760 ;
      RECT 34.010 5.240 34.270 7.760 ;
      RECT 34.800 5.240 35.060 7.760 ;
      RECT 35.590 5.240 35.850 7.760 ;
      RECT 36.380 5.240 36.640 7.760 ;
      RECT 37.170 5.240 37.430 7.760 ;
      RECT 37.960 5.240 38.220 7.760 ;
      RECT 38.750 5.240 39.010 7.760 ;
      RECT 39.540 5.240 39.800 7.760 ;
      RECT 40.330 5.240 40.590 7.760 ;
      RECT 41.120 5.240 41.380 7.760 ;
      RECT 41.910 5.240 42.170 7.760 ;
      RECT 42.700 5.240 42.960 7.760 ;
      RECT 43.490 5.240 43.750 7.760 ;
      RECT 44.280 5.240 44.540 7.760 ;
      RECT 45.070 5.240 45.330 7.760 ;
      RECT 45.860 5.240 46.120 7.760 ;
      RECT 46.650 5.240 46.910 7.760 ;
      RECT 47.440 5.240 47.700 7.760 ;
    LAYER met2 ;
      RECT 3.145 1.870 17.395 2.130 ;
      POLYGON 51.985 2.300 51.985 2.370 -0.835 2.370 -0.835 2.630 51.985 2.630 51.985 2.700 52.385 2.700 52.385 2.630 80.235 2.630 80.235 2.700 80.635 2.700 80.635 2.300 80.235 2.300 80.235 2.370 52.385 2.370 52.385 2.300 ;
      RECT 1.565 2.870 20.265 3.130 ;
      POLYGON 78.185 3.800 78.185 3.870 22.025 3.870 22.025 4.130 78.185 4.130 78.185 4.200 78.585 4.200 78.585 4.130 78.635 4.130 78.635 3.870 78.585 3.870 78.585 3.800 ;
      RECT -0.835 6.470 14.130 6.730 ;
      RECT 1.170 6.970 49.295 7.230 ;
      RECT 29.240 7.470 48.695 7.730 ;
    LAYER met3 ;
      RECT 51.685 -3.500 76.685 8.500 ;
      RECT 79.935 -3.500 104.935 8.500 ;
      RECT 49.885 3.250 50.385 3.750 ;
      RECT 78.135 3.750 78.635 4.250 ;
    LAYER met4 ;
      POLYGON 53.185 -3.000 53.185 3.250 49.885 3.250 49.885 3.750 53.185 3.750 53.185 8.000 76.185 8.000 76.185 -3.000 ;
      POLYGON 81.435 -3.000 81.435 3.750 78.135 3.750 78.135 4.250 81.435 4.250 81.435 8.000 104.435 8.000 104.435 -3.000 ;
  END
END load_mirror

END LIBRARY
