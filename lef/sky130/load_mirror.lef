# load_mirror, written by 'hodemir lef --kit sky130' from build/sky130/gds/load_mirror.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO load_mirror
  CLASS BLOCK ;
  FOREIGN load_mirror ;
  ORIGIN 0.960 4.335 ;
  SIZE 130.600 BY 13.670 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        POLYGON 91.805 3.300 91.805 3.370 -0.835 3.370 -0.835 3.630 91.805 3.630 91.805 3.700 92.205 3.700 92.205 3.630 92.255 3.630 92.255 3.370 92.205 3.370 92.205 3.300 ;
    END
  END a
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 1.370 35.565 1.630 ;
    END
  END c
  PIN casc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 5.970 38.830 6.230 ;
    END
  END casc
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT -0.835 0.870 89.995 1.130 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.835 -4.210 129.515 -3.800 ;
        RECT -0.835 -3.800 -0.425 8.800 ;
        RECT 129.105 -3.800 129.515 8.800 ;
        RECT -0.835 8.800 129.515 9.210 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.835 -4.210 129.515 -3.800 ;
      RECT -0.835 -3.800 -0.425 8.800 ;
      RECT 129.105 -3.800 129.515 8.800 ;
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
      RECT 21.390 -0.020 21.560 5.020 ;
      RECT 22.180 -0.020 22.350 5.020 ;
      RECT 22.970 -0.020 23.140 5.020 ;
      RECT 23.760 -0.020 23.930 5.020 ;
      RECT 24.550 -0.020 24.720 5.020 ;
      RECT 25.340 -0.020 25.510 5.020 ;
      RECT 26.130 -0.020 26.300 5.020 ;
      RECT 26.920 -0.020 27.090 5.020 ;
      RECT 27.710 -0.020 27.880 5.020 ;
      RECT 28.500 -0.020 28.670 5.020 ;
      RECT 29.290 -0.020 29.460 5.020 ;
      RECT 30.080 -0.020 30.250 5.020 ;
      RECT 30.870 -0.020 31.040 5.020 ;
      RECT 31.660 -0.020 31.830 5.020 ;
      RECT 32.450 -0.020 32.620 5.020 ;
      RECT 33.240 -0.020 33.410 5.020 ;
      RECT 34.530 -0.020 34.700 5.020 ;
      RECT 35.320 -0.020 35.490 5.020 ;
      RECT 36.110 -0.020 36.280 5.020 ;
      RECT 37.400 -0.020 37.570 5.020 ;
      RECT 38.190 -0.020 38.360 5.020 ;
      RECT 38.980 -0.020 39.150 5.020 ;
      RECT 40.270 -0.020 40.440 5.020 ;
      RECT 41.060 -0.020 41.230 5.020 ;
      RECT 41.850 -0.020 42.020 5.020 ;
      RECT 42.640 -0.020 42.810 5.020 ;
      RECT 43.430 -0.020 43.600 5.020 ;
      RECT 44.220 -0.020 44.390 5.020 ;
      RECT 45.010 -0.020 45.180 5.020 ;
      RECT 45.800 -0.020 45.970 5.020 ;
      RECT 46.590 -0.020 46.760 5.020 ;
      RECT 47.380 -0.020 47.550 5.020 ;
      RECT 48.170 -0.020 48.340 5.020 ;
      RECT 48.960 -0.020 49.130 5.020 ;
      RECT 49.750 -0.020 49.920 5.020 ;
      RECT 50.540 -0.020 50.710 5.020 ;
      RECT 51.330 -0.020 51.500 5.020 ;
      RECT 52.120 -0.020 52.290 5.020 ;
      RECT 52.910 -0.020 53.080 5.020 ;
      RECT 53.700 -0.020 53.870 5.020 ;
      RECT 54.490 -0.020 54.660 5.020 ;
      RECT 55.280 -0.020 55.450 5.020 ;
      RECT 56.070 -0.020 56.240 5.020 ;
      RECT 56.860 -0.020 57.030 5.020 ;
      RECT 57.650 -0.020 57.820 5.020 ;
      RECT 58.440 -0.020 58.610 5.020 ;
      RECT 59.230 -0.020 59.400 5.020 ;
      RECT 60.020 -0.020 60.190 5.020 ;
      RECT 60.810 -0.020 60.980 5.020 ;
      RECT 61.600 -0.020 61.770 5.020 ;
      RECT 62.390 -0.020 62.560 5.020 ;
      RECT 63.180 -0.020 63.350 5.020 ;
      RECT 63.970 -0.020 64.140 5.020 ;
      RECT 65.260 -0.020 65.430 5.020 ;
      RECT 66.050 -0.020 66.220 5.020 ;
      RECT 66.840 -0.020 67.010 5.020 ;
      RECT 67.630 -0.020 67.800 5.020 ;
      RECT 68.420 -0.020 68.590 5.020 ;
      RECT 69.210 -0.020 69.380 5.020 ;
      RECT 70.000 -0.020 70.170 5.020 ;
      RECT 70.790 -0.020 70.960 5.020 ;
      RECT 71.580 -0.020 71.750 5.020 ;
      RECT 72.370 -0.020 72.540 5.020 ;
      RECT 73.160 -0.020 73.330 5.020 ;
      RECT 73.950 -0.020 74.120 5.020 ;
      RECT 74.740 -0.020 74.910 5.020 ;
      RECT 75.530 -0.020 75.700 5.020 ;
      RECT 76.320 -0.020 76.490 5.020 ;
      RECT 77.110 -0.020 77.280 5.020 ;
      RECT 77.900 -0.020 78.070 5.020 ;
      RECT 78.690 -0.020 78.860 5.020 ;
      RECT 79.480 -0.020 79.650 5.020 ;
      RECT 80.270 -0.020 80.440 5.020 ;
      RECT 81.060 -0.020 81.230 5.020 ;
      RECT 81.850 -0.020 82.020 5.020 ;
      RECT 82.640 -0.020 82.810 5.020 ;
      RECT 83.430 -0.020 83.600 5.020 ;
      RECT 84.220 -0.020 84.390 5.020 ;
      RECT 85.010 -0.020 85.180 5.020 ;
      RECT 85.800 -0.020 85.970 5.020 ;
      RECT 86.590 -0.020 86.760 5.020 ;
      RECT 87.380 -0.020 87.550 5.020 ;
      RECT 88.170 -0.020 88.340 5.020 ;
      RECT 88.960 -0.020 89.130 5.020 ;
      RECT 89.750 -0.020 89.920 5.020 ;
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
      RECT 20.995 5.210 21.165 5.560 ;
      RECT 21.785 5.210 21.955 5.560 ;
      RECT 22.575 5.210 22.745 5.560 ;
      RECT 23.365 5.210 23.535 5.560 ;
      RECT 24.155 5.210 24.325 5.560 ;
      RECT 24.945 5.210 25.115 5.560 ;
      RECT 25.735 5.210 25.905 5.560 ;
      RECT 26.525 5.210 26.695 5.560 ;
      RECT 27.315 5.210 27.485 5.560 ;
      RECT 28.105 5.210 28.275 5.560 ;
      RECT 28.895 5.210 29.065 5.560 ;
      RECT 29.685 5.210 29.855 5.560 ;
      RECT 30.475 5.210 30.645 5.560 ;
      RECT 31.265 5.210 31.435 5.560 ;
      RECT 32.055 5.210 32.225 5.560 ;
      RECT 32.845 5.210 33.015 5.560 ;
      RECT 34.925 5.210 35.095 5.560 ;
      RECT 35.715 5.210 35.885 5.560 ;
      RECT 37.795 5.210 37.965 5.560 ;
      RECT 38.585 5.210 38.755 5.560 ;
      RECT 40.665 5.210 40.835 5.560 ;
      RECT 41.455 5.210 41.625 5.560 ;
      RECT 42.245 5.210 42.415 5.560 ;
      RECT 43.035 5.210 43.205 5.560 ;
      RECT 43.825 5.210 43.995 5.560 ;
      RECT 44.615 5.210 44.785 5.560 ;
      RECT 45.405 5.210 45.575 5.560 ;
      RECT 46.195 5.210 46.365 5.560 ;
      RECT 46.985 5.210 47.155 5.560 ;
      RECT 47.775 5.210 47.945 5.560 ;
      RECT 48.565 5.210 48.735 5.560 ;
      RECT 49.355 5.210 49.525 5.560 ;
      RECT 50.145 5.210 50.315 5.560 ;
      RECT 50.935 5.210 51.105 5.560 ;
      RECT 51.725 5.210 51.895 5.560 ;
      RECT 52.515 5.210 52.685 5.560 ;
      RECT 53.305 5.210 53.475 5.560 ;
      RECT 54.095 5.210 54.265 5.560 ;
      RECT 54.885 5.210 55.055 5.560 ;
      RECT 55.675 5.210 55.845 5.560 ;
      RECT 56.465 5.210 56.635 5.560 ;
      RECT 57.255 5.210 57.425 5.560 ;
      RECT 58.045 5.210 58.215 5.560 ;
      RECT 58.835 5.210 59.005 5.560 ;
      RECT 59.625 5.210 59.795 5.560 ;
      RECT 60.415 5.210 60.585 5.560 ;
      RECT 61.205 5.210 61.375 5.560 ;
      RECT 61.995 5.210 62.165 5.560 ;
      RECT 62.785 5.210 62.955 5.560 ;
      RECT 63.575 5.210 63.745 5.560 ;
      RECT 65.655 5.210 65.825 5.560 ;
      RECT 66.445 5.210 66.615 5.560 ;
      RECT 67.235 5.210 67.405 5.560 ;
      RECT 68.025 5.210 68.195 5.560 ;
      RECT 68.815 5.210 68.985 5.560 ;
      RECT 69.605 5.210 69.775 5.560 ;
      RECT 70.395 5.210 70.565 5.560 ;
      RECT 71.185 5.210 71.355 5.560 ;
      RECT 71.975 5.210 72.145 5.560 ;
      RECT 72.765 5.210 72.935 5.560 ;
      RECT 73.555 5.210 73.725 5.560 ;
      RECT 74.345 5.210 74.515 5.560 ;
      RECT 75.135 5.210 75.305 5.560 ;
      RECT 75.925 5.210 76.095 5.560 ;
      RECT 76.715 5.210 76.885 5.560 ;
      RECT 77.505 5.210 77.675 5.560 ;
      RECT 78.295 5.210 78.465 5.560 ;
      RECT 79.085 5.210 79.255 5.560 ;
      RECT 79.875 5.210 80.045 5.560 ;
      RECT 80.665 5.210 80.835 5.560 ;
      RECT 81.455 5.210 81.625 5.560 ;
      RECT 82.245 5.210 82.415 5.560 ;
      RECT 83.035 5.210 83.205 5.560 ;
      RECT 83.825 5.210 83.995 5.560 ;
      RECT 84.615 5.210 84.785 5.560 ;
      RECT 85.405 5.210 85.575 5.560 ;
      RECT 86.195 5.210 86.365 5.560 ;
      RECT 86.985 5.210 87.155 5.560 ;
      RECT 87.775 5.210 87.945 5.560 ;
      RECT 88.565 5.210 88.735 5.560 ;
      RECT 89.355 5.210 89.525 5.560 ;
      RECT -0.835 8.800 129.515 9.210 ;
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
      RECT 21.345 0.040 21.605 4.960 ;
      RECT 22.135 0.040 22.395 4.960 ;
      RECT 22.925 0.040 23.185 4.960 ;
      RECT 23.715 0.040 23.975 4.960 ;
      RECT 24.505 0.040 24.765 4.960 ;
      RECT 25.295 0.040 25.555 4.960 ;
      RECT 26.085 0.040 26.345 4.960 ;
      RECT 26.875 0.040 27.135 4.960 ;
      RECT 27.665 0.040 27.925 4.960 ;
      RECT 28.455 0.040 28.715 4.960 ;
      RECT 29.245 0.040 29.505 4.960 ;
      RECT 30.035 0.040 30.295 4.960 ;
      RECT 30.825 0.040 31.085 4.960 ;
      RECT 31.615 0.040 31.875 4.960 ;
      RECT 32.405 0.040 32.665 4.960 ;
      RECT 33.195 0.040 33.455 4.960 ;
      RECT 34.485 0.040 34.745 4.960 ;
      RECT 35.275 0.040 35.535 4.960 ;
      RECT 36.065 0.040 36.325 4.960 ;
      RECT 37.355 0.040 37.615 4.960 ;
      RECT 38.145 0.040 38.405 4.960 ;
      RECT 38.935 0.040 39.195 4.960 ;
      RECT 40.225 0.040 40.485 4.960 ;
      RECT 41.015 0.040 41.275 4.960 ;
      RECT 41.805 0.040 42.065 4.960 ;
      RECT 42.595 0.040 42.855 4.960 ;
      RECT 43.385 0.040 43.645 4.960 ;
      RECT 44.175 0.040 44.435 4.960 ;
      RECT 44.965 0.040 45.225 4.960 ;
      RECT 45.755 0.040 46.015 4.960 ;
      RECT 46.545 0.040 46.805 4.960 ;
      RECT 47.335 0.040 47.595 4.960 ;
      RECT 48.125 0.040 48.385 4.960 ;
      RECT 48.915 0.040 49.175 4.960 ;
      RECT 49.705 0.040 49.965 4.960 ;
      RECT 50.495 0.040 50.755 4.960 ;
      RECT 51.285 0.040 51.545 4.960 ;
      RECT 52.075 0.040 52.335 4.960 ;
      RECT 52.865 0.040 53.125 4.960 ;
      RECT 53.655 0.040 53.915 4.960 ;
      RECT 54.445 0.040 54.705 4.960 ;
      RECT 55.235 0.040 55.495 4.960 ;
      RECT 56.025 0.040 56.285 4.960 ;
      RECT 56.815 0.040 57.075 4.960 ;
      RECT 57.605 0.040 57.865 4.960 ;
      RECT 58.395 0.040 58.655 4.960 ;
      RECT 59.185 0.040 59.445 4.960 ;
      RECT 59.975 0.040 60.235 4.960 ;
      RECT 60.765 0.040 61.025 4.960 ;
      RECT 61.555 0.040 61.815 4.960 ;
      RECT 62.345 0.040 62.605 4.960 ;
      RECT 63.135 0.040 63.395 4.960 ;
      RECT 63.925 0.040 64.185 4.960 ;
      RECT 65.215 0.040 65.475 4.960 ;
      RECT 66.005 0.040 66.265 4.960 ;
      RECT 66.795 0.040 67.055 4.960 ;
      RECT 67.585 0.040 67.845 4.960 ;
      RECT 68.375 0.040 68.635 4.960 ;
      RECT 69.165 0.040 69.425 4.960 ;
      RECT 69.955 0.040 70.215 4.960 ;
      RECT 70.745 0.040 71.005 4.960 ;
      RECT 71.535 0.040 71.795 4.960 ;
      RECT 72.325 0.040 72.585 4.960 ;
      RECT 73.115 0.040 73.375 4.960 ;
      RECT 73.905 0.040 74.165 4.960 ;
      RECT 74.695 0.040 74.955 4.960 ;
      RECT 75.485 0.040 75.745 4.960 ;
      RECT 76.275 0.040 76.535 4.960 ;
      RECT 77.065 0.040 77.325 4.960 ;
      RECT 77.855 0.040 78.115 4.960 ;
      RECT 78.645 0.040 78.905 4.960 ;
      RECT 79.435 0.040 79.695 4.960 ;
      RECT 80.225 0.040 80.485 4.960 ;
      RECT 81.015 0.040 81.275 4.960 ;
      RECT 81.805 0.040 82.065 4.960 ;
      RECT 82.595 0.040 82.855 4.960 ;
      RECT 83.385 0.040 83.645 4.960 ;
      RECT 84.175 0.040 84.435 4.960 ;
      RECT 84.965 0.040 85.225 4.960 ;
      RECT 85.755 0.040 86.015 4.960 ;
      RECT 86.545 0.040 86.805 4.960 ;
      RECT 87.335 0.040 87.595 4.960 ;
      RECT 88.125 0.040 88.385 4.960 ;
      RECT 88.915 0.040 89.175 4.960 ;
      RECT 89.705 0.040 89.965 4.960 ;
      RECT 90.275 3.340 90.535 7.760 ;
      RECT 90.875 3.840 91.135 7.260 ;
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
      RECT 20.160 5.240 20.420 7.260 ;
      RECT 20.950 5.240 21.210 7.260 ;
      RECT 21.740 5.240 22.000 7.260 ;
      RECT 22.530 5.240 22.790 7.260 ;
      RECT 23.320 5.240 23.580 7.260 ;
      RECT 24.110 5.240 24.370 7.260 ;
      RECT 24.900 5.240 25.160 7.260 ;
      RECT 25.690 5.240 25.950 7.260 ;
      RECT 26.480 5.240 26.740 7.260 ;
      RECT 27.270 5.240 27.530 7.260 ;
      RECT 28.060 5.240 28.320 7.260 ;
      RECT 28.850 5.240 29.110 7.260 ;
      RECT 29.640 5.240 29.900 7.260 ;
      RECT 30.430 5.240 30.690 7.260 ;
      RECT 31.220 5.240 31.480 7.260 ;
      RECT 32.010 5.240 32.270 7.260 ;
      RECT 32.800 5.240 33.060 6.760 ;
      RECT 34.880 5.240 35.140 6.260 ;
      RECT 35.670 5.240 35.930 6.260 ;
      RECT 37.750 5.240 38.010 6.260 ;
      RECT 38.540 5.240 38.800 6.260 ;
      RECT 40.620 5.240 40.880 7.260 ;
      RECT 41.410 5.240 41.670 7.260 ;
      RECT 42.200 5.240 42.460 7.260 ;
      RECT 42.990 5.240 43.250 7.260 ;
      RECT 43.780 5.240 44.040 7.260 ;
      RECT 44.570 5.240 44.830 7.260 ;
      RECT 45.360 5.240 45.620 7.260 ;
      RECT 46.150 5.240 46.410 7.260 ;
      RECT 46.940 5.240 47.200 7.260 ;
      RECT 47.730 5.240 47.990 7.260 ;
      RECT 48.520 5.240 48.780 7.260 ;
      RECT 49.310 5.240 49.570 7.260 ;
      RECT 50.100 5.240 50.360 7.260 ;
      RECT 50.890 5.240 51.150 7.260 ;
      RECT 51.680 5.240 51.940 7.260 ;
      RECT 52.470 5.240 52.730 7.260 ;
      RECT 53.260 5.240 53.520 7.260 ;
      RECT 54.050 5.240 54.310 7.260 ;
      RECT 54.840 5.240 55.100 7.260 ;
      RECT 55.630 5.240 55.890 7.260 ;
      RECT 56.420 5.240 56.680 7.260 ;
      RECT 57.210 5.240 57.470 7.260 ;
      RECT 58.000 5.240 58.260 7.260 ;
      RECT 58.790 5.240 59.050 7.260 ;
      RECT 59.580 5.240 59.840 7.260 ;
      RECT 60.370 5.240 60.630 7.260 ;
      RECT 61.160 5.240 61.420 7.260 ;
      RECT 61.950 5.240 62.210 7.260 ;
      RECT 62.740 5.240 63.000 7.260 ;
      RECT 63.530 5.240 63.790 7.260 ;
      RECT 65.610 5.240 65.870 7.760 ;
      RECT 66.400 5.240 66.660 7.760 ;
      RECT 67.190 5.240 67.450 7.760 ;
      RECT 67.980 5.240 68.240 7.760 ;
      RECT 68.770 5.240 69.030 7.760 ;
      RECT 69.560 5.240 69.820 7.760 ;
      RECT 70.350 5.240 70.610 7.760 ;
      RECT 71.140 5.240 71.400 7.760 ;
      RECT 71.930 5.240 72.190 7.760 ;
      RECT 72.720 5.240 72.980 7.760 ;
      RECT 73.510 5.240 73.770 7.760 ;
      RECT 74.300 5.240 74.560 7.760 ;
      RECT 75.090 5.240 75.350 7.760 ;
      RECT 75.880 5.240 76.140 7.760 ;
      RECT 76.670 5.240 76.930 7.760 ;
      RECT 77.460 5.240 77.720 7.760 ;
      RECT 78.250 5.240 78.510 7.760 ;
      RECT 79.040 5.240 79.300 7.760 ;
      RECT 79.830 5.240 80.090 7.760 ;
      RECT 80.620 5.240 80.880 7.760 ;
      RECT 81.410 5.240 81.670 7.760 ;
      RECT 82.200 5.240 82.460 7.760 ;
      RECT 82.990 5.240 83.250 7.760 ;
      RECT 83.780 5.240 84.040 7.760 ;
      RECT 84.570 5.240 84.830 7.760 ;
      RECT 85.360 5.240 85.620 7.760 ;
      RECT 86.150 5.240 86.410 7.760 ;
      RECT 86.940 5.240 87.200 7.760 ;
      RECT 87.730 5.240 87.990 7.760 ;
      RECT 88.520 5.240 88.780 7.760 ;
      RECT 89.310 5.240 89.570 7.760 ;
    LAYER met2 ;
      RECT 3.145 1.870 36.355 2.130 ;
      POLYGON 93.855 2.300 93.855 2.370 -0.835 2.370 -0.835 2.630 93.855 2.630 93.855 2.700 94.255 2.700 94.255 2.630 116.105 2.630 116.105 2.700 116.505 2.700 116.505 2.300 116.105 2.300 116.105 2.370 94.255 2.370 94.255 2.300 ;
      RECT 1.565 2.870 39.225 3.130 ;
      POLYGON 114.055 3.800 114.055 3.870 40.985 3.870 40.985 4.130 114.055 4.130 114.055 4.200 114.455 4.200 114.455 4.130 114.505 4.130 114.505 3.870 114.455 3.870 114.455 3.800 ;
      RECT -0.835 6.470 33.090 6.730 ;
      RECT 1.170 6.970 91.165 7.230 ;
      RECT 65.580 7.470 90.565 7.730 ;
    LAYER met3 ;
      RECT 93.555 -3.500 112.555 8.500 ;
      RECT 115.805 -3.500 128.805 8.500 ;
      RECT 91.755 3.250 92.255 3.750 ;
      RECT 114.005 3.750 114.505 4.250 ;
    LAYER met4 ;
      POLYGON 95.055 -3.000 95.055 3.250 91.755 3.250 91.755 3.750 95.055 3.750 95.055 8.000 112.055 8.000 112.055 -3.000 ;
      POLYGON 117.305 -3.000 117.305 3.750 114.005 3.750 114.005 4.250 117.305 4.250 117.305 8.000 128.305 8.000 128.305 -3.000 ;
  END
END load_mirror

END LIBRARY
