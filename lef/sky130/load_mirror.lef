# load_mirror, written by 'hodemir lef --kit sky130' from build/sky130/gds/load_mirror.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO load_mirror
  CLASS BLOCK ;
  FOREIGN load_mirror ;
  ORIGIN 0.960 4.335 ;
  SIZE 115.740 BY 13.670 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 64.945 3.300 64.945 3.370 -0.835 3.370 -0.835 3.630 64.945 3.630 64.945 3.700 65.345 3.700 65.345 3.630 65.395 3.630 65.395 3.370 65.345 3.370 65.345 3.300 ;
    END
  END a
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 1.370 24.505 1.630 ;
    END
  END c
  PIN casc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 5.970 29.350 6.230 ;
    END
  END casc
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT -0.835 0.870 63.135 1.130 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.835 -4.210 114.655 -3.800 ;
        RECT -0.835 -3.800 -0.425 8.800 ;
        RECT 114.245 -3.800 114.655 8.800 ;
        RECT -0.835 8.800 114.655 9.210 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.835 -4.210 114.655 -3.800 ;
      RECT -0.835 -3.800 -0.425 8.800 ;
      RECT 114.245 -3.800 114.655 8.800 ;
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
      RECT 15.070 -0.020 15.240 5.020 ;
      RECT 15.860 -0.020 16.030 5.020 ;
      RECT 16.650 -0.020 16.820 5.020 ;
      RECT 17.440 -0.020 17.610 5.020 ;
      RECT 18.230 -0.020 18.400 5.020 ;
      RECT 19.020 -0.020 19.190 5.020 ;
      RECT 19.810 -0.020 19.980 5.020 ;
      RECT 20.600 -0.020 20.770 5.020 ;
      RECT 21.890 -0.020 22.060 5.020 ;
      RECT 22.680 -0.020 22.850 5.020 ;
      RECT 23.470 -0.020 23.640 5.020 ;
      RECT 24.260 -0.020 24.430 5.020 ;
      RECT 25.050 -0.020 25.220 5.020 ;
      RECT 26.340 -0.020 26.510 5.020 ;
      RECT 27.130 -0.020 27.300 5.020 ;
      RECT 27.920 -0.020 28.090 5.020 ;
      RECT 28.710 -0.020 28.880 5.020 ;
      RECT 29.500 -0.020 29.670 5.020 ;
      RECT 30.790 -0.020 30.960 5.020 ;
      RECT 31.580 -0.020 31.750 5.020 ;
      RECT 32.370 -0.020 32.540 5.020 ;
      RECT 33.160 -0.020 33.330 5.020 ;
      RECT 33.950 -0.020 34.120 5.020 ;
      RECT 34.740 -0.020 34.910 5.020 ;
      RECT 35.530 -0.020 35.700 5.020 ;
      RECT 36.320 -0.020 36.490 5.020 ;
      RECT 37.110 -0.020 37.280 5.020 ;
      RECT 37.900 -0.020 38.070 5.020 ;
      RECT 38.690 -0.020 38.860 5.020 ;
      RECT 39.480 -0.020 39.650 5.020 ;
      RECT 40.270 -0.020 40.440 5.020 ;
      RECT 41.560 -0.020 41.730 5.020 ;
      RECT 42.350 -0.020 42.520 5.020 ;
      RECT 43.140 -0.020 43.310 5.020 ;
      RECT 43.930 -0.020 44.100 5.020 ;
      RECT 44.720 -0.020 44.890 5.020 ;
      RECT 45.510 -0.020 45.680 5.020 ;
      RECT 46.300 -0.020 46.470 5.020 ;
      RECT 47.090 -0.020 47.260 5.020 ;
      RECT 47.880 -0.020 48.050 5.020 ;
      RECT 48.670 -0.020 48.840 5.020 ;
      RECT 49.460 -0.020 49.630 5.020 ;
      RECT 50.250 -0.020 50.420 5.020 ;
      RECT 51.040 -0.020 51.210 5.020 ;
      RECT 51.830 -0.020 52.000 5.020 ;
      RECT 52.620 -0.020 52.790 5.020 ;
      RECT 53.410 -0.020 53.580 5.020 ;
      RECT 54.200 -0.020 54.370 5.020 ;
      RECT 54.990 -0.020 55.160 5.020 ;
      RECT 55.780 -0.020 55.950 5.020 ;
      RECT 56.570 -0.020 56.740 5.020 ;
      RECT 57.360 -0.020 57.530 5.020 ;
      RECT 58.150 -0.020 58.320 5.020 ;
      RECT 58.940 -0.020 59.110 5.020 ;
      RECT 59.730 -0.020 59.900 5.020 ;
      RECT 60.520 -0.020 60.690 5.020 ;
      RECT 61.310 -0.020 61.480 5.020 ;
      RECT 62.100 -0.020 62.270 5.020 ;
      RECT 62.890 -0.020 63.060 5.020 ;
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
      RECT 14.675 5.210 14.845 5.560 ;
      RECT 15.465 5.210 15.635 5.560 ;
      RECT 16.255 5.210 16.425 5.560 ;
      RECT 17.045 5.210 17.215 5.560 ;
      RECT 17.835 5.210 18.005 5.560 ;
      RECT 18.625 5.210 18.795 5.560 ;
      RECT 19.415 5.210 19.585 5.560 ;
      RECT 20.205 5.210 20.375 5.560 ;
      RECT 22.285 5.210 22.455 5.560 ;
      RECT 23.075 5.210 23.245 5.560 ;
      RECT 23.865 5.210 24.035 5.560 ;
      RECT 24.655 5.210 24.825 5.560 ;
      RECT 26.735 5.210 26.905 5.560 ;
      RECT 27.525 5.210 27.695 5.560 ;
      RECT 28.315 5.210 28.485 5.560 ;
      RECT 29.105 5.210 29.275 5.560 ;
      RECT 31.185 5.210 31.355 5.560 ;
      RECT 31.975 5.210 32.145 5.560 ;
      RECT 32.765 5.210 32.935 5.560 ;
      RECT 33.555 5.210 33.725 5.560 ;
      RECT 34.345 5.210 34.515 5.560 ;
      RECT 35.135 5.210 35.305 5.560 ;
      RECT 35.925 5.210 36.095 5.560 ;
      RECT 36.715 5.210 36.885 5.560 ;
      RECT 37.505 5.210 37.675 5.560 ;
      RECT 38.295 5.210 38.465 5.560 ;
      RECT 39.085 5.210 39.255 5.560 ;
      RECT 39.875 5.210 40.045 5.560 ;
      RECT 41.955 5.210 42.125 5.560 ;
      RECT 42.745 5.210 42.915 5.560 ;
      RECT 43.535 5.210 43.705 5.560 ;
      RECT 44.325 5.210 44.495 5.560 ;
      RECT 45.115 5.210 45.285 5.560 ;
      RECT 45.905 5.210 46.075 5.560 ;
      RECT 46.695 5.210 46.865 5.560 ;
      RECT 47.485 5.210 47.655 5.560 ;
      RECT 48.275 5.210 48.445 5.560 ;
      RECT 49.065 5.210 49.235 5.560 ;
      RECT 49.855 5.210 50.025 5.560 ;
      RECT 50.645 5.210 50.815 5.560 ;
      RECT 51.435 5.210 51.605 5.560 ;
      RECT 52.225 5.210 52.395 5.560 ;
      RECT 53.015 5.210 53.185 5.560 ;
      RECT 53.805 5.210 53.975 5.560 ;
      RECT 54.595 5.210 54.765 5.560 ;
      RECT 55.385 5.210 55.555 5.560 ;
      RECT 56.175 5.210 56.345 5.560 ;
      RECT 56.965 5.210 57.135 5.560 ;
      RECT 57.755 5.210 57.925 5.560 ;
      RECT 58.545 5.210 58.715 5.560 ;
      RECT 59.335 5.210 59.505 5.560 ;
      RECT 60.125 5.210 60.295 5.560 ;
      RECT 60.915 5.210 61.085 5.560 ;
      RECT 61.705 5.210 61.875 5.560 ;
      RECT 62.495 5.210 62.665 5.560 ;
      RECT -0.835 8.800 114.655 9.210 ;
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
      RECT 15.025 0.040 15.285 4.960 ;
      RECT 15.815 0.040 16.075 4.960 ;
      RECT 16.605 0.040 16.865 4.960 ;
      RECT 17.395 0.040 17.655 4.960 ;
      RECT 18.185 0.040 18.445 4.960 ;
      RECT 18.975 0.040 19.235 4.960 ;
      RECT 19.765 0.040 20.025 4.960 ;
      RECT 20.555 0.040 20.815 4.960 ;
      RECT 21.845 0.040 22.105 4.960 ;
      RECT 22.635 0.040 22.895 4.960 ;
      RECT 23.425 0.040 23.685 4.960 ;
      RECT 24.215 0.040 24.475 4.960 ;
      RECT 25.005 0.040 25.265 4.960 ;
      RECT 26.295 0.040 26.555 4.960 ;
      RECT 27.085 0.040 27.345 4.960 ;
      RECT 27.875 0.040 28.135 4.960 ;
      RECT 28.665 0.040 28.925 4.960 ;
      RECT 29.455 0.040 29.715 4.960 ;
      RECT 30.745 0.040 31.005 4.960 ;
      RECT 31.535 0.040 31.795 4.960 ;
      RECT 32.325 0.040 32.585 4.960 ;
      RECT 33.115 0.040 33.375 4.960 ;
      RECT 33.905 0.040 34.165 4.960 ;
      RECT 34.695 0.040 34.955 4.960 ;
      RECT 35.485 0.040 35.745 4.960 ;
      RECT 36.275 0.040 36.535 4.960 ;
      RECT 37.065 0.040 37.325 4.960 ;
      RECT 37.855 0.040 38.115 4.960 ;
      RECT 38.645 0.040 38.905 4.960 ;
      RECT 39.435 0.040 39.695 4.960 ;
      RECT 40.225 0.040 40.485 4.960 ;
      RECT 41.515 0.040 41.775 4.960 ;
      RECT 42.305 0.040 42.565 4.960 ;
      RECT 43.095 0.040 43.355 4.960 ;
      RECT 43.885 0.040 44.145 4.960 ;
      RECT 44.675 0.040 44.935 4.960 ;
      RECT 45.465 0.040 45.725 4.960 ;
      RECT 46.255 0.040 46.515 4.960 ;
      RECT 47.045 0.040 47.305 4.960 ;
      RECT 47.835 0.040 48.095 4.960 ;
      RECT 48.625 0.040 48.885 4.960 ;
      RECT 49.415 0.040 49.675 4.960 ;
      RECT 50.205 0.040 50.465 4.960 ;
      RECT 50.995 0.040 51.255 4.960 ;
      RECT 51.785 0.040 52.045 4.960 ;
      RECT 52.575 0.040 52.835 4.960 ;
      RECT 53.365 0.040 53.625 4.960 ;
      RECT 54.155 0.040 54.415 4.960 ;
      RECT 54.945 0.040 55.205 4.960 ;
      RECT 55.735 0.040 55.995 4.960 ;
      RECT 56.525 0.040 56.785 4.960 ;
      RECT 57.315 0.040 57.575 4.960 ;
      RECT 58.105 0.040 58.365 4.960 ;
      RECT 58.895 0.040 59.155 4.960 ;
      RECT 59.685 0.040 59.945 4.960 ;
      RECT 60.475 0.040 60.735 4.960 ;
      RECT 61.265 0.040 61.525 4.960 ;
      RECT 62.055 0.040 62.315 4.960 ;
      RECT 62.845 0.040 63.105 4.960 ;
      RECT 63.415 3.340 63.675 7.760 ;
      RECT 64.015 3.840 64.275 7.260 ;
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
      RECT 13.840 5.240 14.100 7.260 ;
      RECT 14.630 5.240 14.890 7.260 ;
      RECT 15.420 5.240 15.680 7.260 ;
      RECT 16.210 5.240 16.470 7.260 ;
      RECT 17.000 5.240 17.260 7.260 ;
      RECT 17.790 5.240 18.050 7.260 ;
      RECT 18.580 5.240 18.840 7.260 ;
      RECT 19.370 5.240 19.630 7.260 ;
      RECT 20.160 5.240 20.420 6.760 ;
      RECT 22.240 5.240 22.500 6.260 ;
      RECT 23.030 5.240 23.290 6.260 ;
      RECT 23.820 5.240 24.080 6.260 ;
      RECT 24.610 5.240 24.870 6.260 ;
      RECT 26.690 5.240 26.950 6.260 ;
      RECT 27.480 5.240 27.740 6.260 ;
      RECT 28.270 5.240 28.530 6.260 ;
      RECT 29.060 5.240 29.320 6.260 ;
      RECT 31.140 5.240 31.400 7.260 ;
      RECT 31.930 5.240 32.190 7.260 ;
      RECT 32.720 5.240 32.980 7.260 ;
      RECT 33.510 5.240 33.770 7.260 ;
      RECT 34.300 5.240 34.560 7.260 ;
      RECT 35.090 5.240 35.350 7.260 ;
      RECT 35.880 5.240 36.140 7.260 ;
      RECT 36.670 5.240 36.930 7.260 ;
      RECT 37.460 5.240 37.720 7.260 ;
      RECT 38.250 5.240 38.510 7.260 ;
      RECT 39.040 5.240 39.300 7.260 ;
      RECT 39.830 5.240 40.090 7.260 ;
      RECT 41.910 5.240 42.170 7.760 ;
      RECT 42.700 5.240 42.960 7.760 ;
      RECT 43.490 5.240 43.750 7.760 ;
      RECT 44.280 5.240 44.540 7.760 ;
      RECT 45.070 5.240 45.330 7.760 ;
      RECT 45.860 5.240 46.120 7.760 ;
      RECT 46.650 5.240 46.910 7.760 ;
      RECT 47.440 5.240 47.700 7.760 ;
      RECT 48.230 5.240 48.490 7.760 ;
      RECT 49.020 5.240 49.280 7.760 ;
      RECT 49.810 5.240 50.070 7.760 ;
      RECT 50.600 5.240 50.860 7.760 ;
      RECT 51.390 5.240 51.650 7.760 ;
      RECT 52.180 5.240 52.440 7.760 ;
      RECT 52.970 5.240 53.230 7.760 ;
      RECT 53.760 5.240 54.020 7.760 ;
      RECT 54.550 5.240 54.810 7.760 ;
      RECT 55.340 5.240 55.600 7.760 ;
      RECT 56.130 5.240 56.390 7.760 ;
      RECT 56.920 5.240 57.180 7.760 ;
      RECT 57.710 5.240 57.970 7.760 ;
      RECT 58.500 5.240 58.760 7.760 ;
      RECT 59.290 5.240 59.550 7.760 ;
      RECT 60.080 5.240 60.340 7.760 ;
      RECT 60.870 5.240 61.130 7.760 ;
      RECT 61.660 5.240 61.920 7.760 ;
      RECT 62.450 5.240 62.710 7.760 ;
    LAYER met2 ;
      RECT 3.145 1.870 25.295 2.130 ;
      POLYGON 66.995 2.300 66.995 2.370 -0.835 2.370 -0.835 2.630 66.995 2.630 66.995 2.700 67.395 2.700 67.395 2.630 95.245 2.630 95.245 2.700 95.645 2.700 95.645 2.300 95.245 2.300 95.245 2.370 67.395 2.370 67.395 2.300 ;
      RECT 1.565 2.870 29.745 3.130 ;
      POLYGON 93.195 3.800 93.195 3.870 31.505 3.870 31.505 4.130 93.195 4.130 93.195 4.200 93.595 4.200 93.595 4.130 93.645 4.130 93.645 3.870 93.595 3.870 93.595 3.800 ;
      RECT -0.835 6.470 20.450 6.730 ;
      RECT 1.170 6.970 64.305 7.230 ;
      RECT 41.880 7.470 63.705 7.730 ;
    LAYER met3 ;
      RECT 66.695 -3.500 91.695 8.500 ;
      RECT 94.945 -3.500 113.945 8.500 ;
      RECT 64.895 3.250 65.395 3.750 ;
      RECT 93.145 3.750 93.645 4.250 ;
    LAYER met4 ;
      POLYGON 68.195 -3.000 68.195 3.250 64.895 3.250 64.895 3.750 68.195 3.750 68.195 8.000 91.195 8.000 91.195 -3.000 ;
      POLYGON 96.445 -3.000 96.445 3.750 93.145 3.750 93.145 4.250 96.445 4.250 96.445 8.000 113.445 8.000 113.445 -3.000 ;
  END
END load_mirror

END LIBRARY
