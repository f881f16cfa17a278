# pmos_mirror, written by 'hodemir lef --kit sky130' from build/sky130/gds/pmos_mirror.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pmos_mirror
  CLASS BLOCK ;
  FOREIGN pmos_mirror ;
  ORIGIN 1.950 1.955 ;
  SIZE 84.600 BY 10.540 ;
  SYMMETRY X Y ;
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.825 5.970 80.855 6.230 ;
    END
  END ibias
  PIN tail
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.825 1.370 15.785 1.630 ;
    END
  END tail
  PIN casc
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.825 1.870 23.525 2.130 ;
    END
  END casc
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -1.825 3.370 77.705 3.630 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT -1.825 2.370 81.535 2.630 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -1.825 -1.830 82.525 -1.420 ;
        RECT -1.825 -1.420 -1.415 8.050 ;
        RECT 82.115 -1.420 82.525 8.050 ;
        RECT -1.825 8.050 82.525 8.460 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -1.825 -1.830 82.525 -1.420 ;
      RECT -1.825 -1.420 -1.415 8.050 ;
      RECT 82.115 -1.420 82.525 8.050 ;
      RECT -0.835 -0.840 81.535 -0.430 ;
      RECT -0.835 -0.430 -0.425 7.060 ;
      RECT 81.125 -0.430 81.535 7.060 ;
      RECT 0.060 -0.020 0.230 5.020 ;
      RECT 1.350 -0.020 1.520 5.020 ;
      RECT 2.640 -0.020 2.810 5.020 ;
      RECT 3.930 -0.020 4.100 5.020 ;
      RECT 5.220 -0.020 5.390 5.020 ;
      RECT 6.510 -0.020 6.680 5.020 ;
      RECT 7.800 -0.020 7.970 5.020 ;
      RECT 9.090 -0.020 9.260 5.020 ;
      RECT 10.380 -0.020 10.550 5.020 ;
      RECT 11.670 -0.020 11.840 5.020 ;
      RECT 12.960 -0.020 13.130 5.020 ;
      RECT 14.250 -0.020 14.420 5.020 ;
      RECT 15.540 -0.020 15.710 5.020 ;
      RECT 16.830 -0.020 17.000 5.020 ;
      RECT 18.120 -0.020 18.290 5.020 ;
      RECT 19.410 -0.020 19.580 5.020 ;
      RECT 20.700 -0.020 20.870 5.020 ;
      RECT 21.990 -0.020 22.160 5.020 ;
      RECT 23.280 -0.020 23.450 5.020 ;
      RECT 24.570 -0.020 24.740 5.020 ;
      RECT 25.860 -0.020 26.030 5.020 ;
      RECT 27.150 -0.020 27.320 5.020 ;
      RECT 28.440 -0.020 28.610 5.020 ;
      RECT 29.730 -0.020 29.900 5.020 ;
      RECT 31.020 -0.020 31.190 5.020 ;
      RECT 32.310 -0.020 32.480 5.020 ;
      RECT 33.600 -0.020 33.770 5.020 ;
      RECT 34.890 -0.020 35.060 5.020 ;
      RECT 36.180 -0.020 36.350 5.020 ;
      RECT 37.470 -0.020 37.640 5.020 ;
      RECT 38.760 -0.020 38.930 5.020 ;
      RECT 40.050 -0.020 40.220 5.020 ;
      RECT 41.340 -0.020 41.510 5.020 ;
      RECT 42.630 -0.020 42.800 5.020 ;
      RECT 43.920 -0.020 44.090 5.020 ;
      RECT 45.210 -0.020 45.380 5.020 ;
      RECT 46.500 -0.020 46.670 5.020 ;
      RECT 47.790 -0.020 47.960 5.020 ;
      RECT 49.080 -0.020 49.250 5.020 ;
      RECT 50.370 -0.020 50.540 5.020 ;
      RECT 51.660 -0.020 51.830 5.020 ;
      RECT 52.950 -0.020 53.120 5.020 ;
      RECT 54.240 -0.020 54.410 5.020 ;
      RECT 55.530 -0.020 55.700 5.020 ;
      RECT 56.820 -0.020 56.990 5.020 ;
      RECT 58.110 -0.020 58.280 5.020 ;
      RECT 59.400 -0.020 59.570 5.020 ;
      RECT 60.690 -0.020 60.860 5.020 ;
      RECT 61.980 -0.020 62.150 5.020 ;
      RECT 63.270 -0.020 63.440 5.020 ;
      RECT 64.560 -0.020 64.730 5.020 ;
      RECT 65.850 -0.020 66.020 5.020 ;
      RECT 67.140 -0.020 67.310 5.020 ;
      RECT 68.430 -0.020 68.600 5.020 ;
      RECT 69.720 -0.020 69.890 5.020 ;
      RECT 71.010 -0.020 71.180 5.020 ;
      RECT 72.300 -0.020 72.470 5.020 ;
      RECT 73.590 -0.020 73.760 5.020 ;
      RECT 74.880 -0.020 75.050 5.020 ;
      RECT 76.170 -0.020 76.340 5.020 ;
      RECT 77.460 -0.020 77.630 5.020 ;
      RECT 78.750 -0.020 78.920 5.020 ;
      RECT 80.040 -0.020 80.210 5.020 ;
      RECT 0.535 5.210 1.045 5.560 ;
      RECT 1.825 5.210 2.335 5.560 ;
      RECT 3.115 5.210 3.625 5.560 ;
      RECT 4.405 5.210 4.915 5.560 ;
      RECT 5.695 5.210 6.205 5.560 ;
      RECT 6.985 5.210 7.495 5.560 ;
      RECT 8.275 5.210 8.785 5.560 ;
      RECT 9.565 5.210 10.075 5.560 ;
      RECT 10.855 5.210 11.365 5.560 ;
      RECT 12.145 5.210 12.655 5.560 ;
      RECT 13.435 5.210 13.945 5.560 ;
      RECT 14.725 5.210 15.235 5.560 ;
      RECT 17.305 5.210 17.815 5.560 ;
      RECT 18.595 5.210 19.105 5.560 ;
      RECT 19.885 5.210 20.395 5.560 ;
      RECT 21.175 5.210 21.685 5.560 ;
      RECT 22.465 5.210 22.975 5.560 ;
      RECT 23.755 5.210 24.265 5.560 ;
      RECT 25.045 5.210 25.555 5.560 ;
      RECT 26.335 5.210 26.845 5.560 ;
      RECT 27.625 5.210 28.135 5.560 ;
      RECT 30.205 5.210 30.715 5.560 ;
      RECT 31.495 5.210 32.005 5.560 ;
      RECT 32.785 5.210 33.295 5.560 ;
      RECT 34.075 5.210 34.585 5.560 ;
      RECT 35.365 5.210 35.875 5.560 ;
      RECT 36.655 5.210 37.165 5.560 ;
      RECT 37.945 5.210 38.455 5.560 ;
      RECT 39.235 5.210 39.745 5.560 ;
      RECT 40.525 5.210 41.035 5.560 ;
      RECT 41.815 5.210 42.325 5.560 ;
      RECT 43.105 5.210 43.615 5.560 ;
      RECT 44.395 5.210 44.905 5.560 ;
      RECT 45.685 5.210 46.195 5.560 ;
      RECT 46.975 5.210 47.485 5.560 ;
      RECT 48.265 5.210 48.775 5.560 ;
      RECT 49.555 5.210 50.065 5.560 ;
      RECT 50.845 5.210 51.355 5.560 ;
      RECT 52.135 5.210 52.645 5.560 ;
      RECT 53.425 5.210 53.935 5.560 ;
      RECT 54.715 5.210 55.225 5.560 ;
      RECT 56.005 5.210 56.515 5.560 ;
      RECT 57.295 5.210 57.805 5.560 ;
      RECT 58.585 5.210 59.095 5.560 ;
      RECT 59.875 5.210 60.385 5.560 ;
      RECT 61.165 5.210 61.675 5.560 ;
      RECT 62.455 5.210 62.965 5.560 ;
      RECT 63.745 5.210 64.255 5.560 ;
      RECT 65.035 5.210 65.545 5.560 ;
      RECT 66.325 5.210 66.835 5.560 ;
      RECT 67.615 5.210 68.125 5.560 ;
      RECT 68.905 5.210 69.415 5.560 ;
      RECT 70.195 5.210 70.705 5.560 ;
      RECT 71.485 5.210 71.995 5.560 ;
      RECT 72.775 5.210 73.285 5.560 ;
      RECT 74.065 5.210 74.575 5.560 ;
      RECT 75.355 5.210 75.865 5.560 ;
      RECT 76.645 5.210 77.155 5.560 ;
      RECT 77.935 5.210 78.445 5.560 ;
      RECT 79.225 5.210 79.735 5.560 ;
      RECT -0.835 7.060 81.535 7.470 ;
      RECT -1.825 8.050 82.525 8.460 ;
    LAYER met1 ;
      RECT -0.835 -0.840 81.535 -0.430 ;
      RECT -0.835 -0.430 -0.425 7.060 ;
      RECT 81.125 -0.430 81.535 7.060 ;
      RECT 0.015 0.040 0.275 4.960 ;
      RECT 1.305 0.040 1.565 4.960 ;
      RECT 2.595 0.040 2.855 4.960 ;
      RECT 3.885 0.040 4.145 4.960 ;
      RECT 5.175 0.040 5.435 4.960 ;
      RECT 6.465 0.040 6.725 4.960 ;
      RECT 7.755 0.040 8.015 4.960 ;
      RECT 9.045 0.040 9.305 4.960 ;
      RECT 10.335 0.040 10.595 4.960 ;
      RECT 11.625 0.040 11.885 4.960 ;
      RECT 12.915 0.040 13.175 4.960 ;
      RECT 14.205 0.040 14.465 4.960 ;
      RECT 15.495 0.040 15.755 4.960 ;
      RECT 16.785 0.040 17.045 4.960 ;
      RECT 18.075 0.040 18.335 4.960 ;
      RECT 19.365 0.040 19.625 4.960 ;
      RECT 20.655 0.040 20.915 4.960 ;
      RECT 21.945 0.040 22.205 4.960 ;
      RECT 23.235 0.040 23.495 4.960 ;
      RECT 24.525 0.040 24.785 4.960 ;
      RECT 25.815 0.040 26.075 4.960 ;
      RECT 27.105 0.040 27.365 4.960 ;
      RECT 28.395 0.040 28.655 4.960 ;
      RECT 29.685 0.040 29.945 4.960 ;
      RECT 30.975 0.040 31.235 4.960 ;
      RECT 32.265 0.040 32.525 4.960 ;
      RECT 33.555 0.040 33.815 4.960 ;
      RECT 34.845 0.040 35.105 4.960 ;
      RECT 36.135 0.040 36.395 4.960 ;
      RECT 37.425 0.040 37.685 4.960 ;
      RECT 38.715 0.040 38.975 4.960 ;
      RECT 40.005 0.040 40.265 4.960 ;
      RECT 41.295 0.040 41.555 4.960 ;
      RECT 42.585 0.040 42.845 4.960 ;
      RECT 43.875 0.040 44.135 4.960 ;
      RECT 45.165 0.040 45.425 4.960 ;
      RECT 46.455 0.040 46.715 4.960 ;
      RECT 47.745 0.040 48.005 4.960 ;
      RECT 49.035 0.040 49.295 4.960 ;
      RECT 50.325 0.040 50.585 4.960 ;
      RECT 51.615 0.040 51.875 4.960 ;
      RECT 52.905 0.040 53.165 4.960 ;
      RECT 54.195 0.040 54.455 4.960 ;
      RECT 55.485 0.040 55.745 4.960 ;
      RECT 56.775 0.040 57.035 4.960 ;
      RECT 58.065 0.040 58.325 4.960 ;
      RECT 59.355 0.040 59.615 4.960 ;
      RECT 60.645 0.040 60.905 4.960 ;
      RECT 61.935 0.040 62.195 4.960 ;
      RECT 63.225 0.040 63.485 4.960 ;
      RECT 64.515 0.040 64.775 4.960 ;
      RECT 65.805 0.040 66.065 4.960 ;
      RECT 67.095 0.040 67.355 4.960 ;
      RECT 68.385 0.040 68.645 4.960 ;
      RECT 69.675 0.040 69.935 4.960 ;
      RECT 70.965 0.040 71.225 4.960 ;
      RECT 72.255 0.040 72.515 4.960 ;
      RECT 73.545 0.040 73.805 4.960 ;
      RECT 74.835 0.040 75.095 4.960 ;
      RECT 76.125 0.040 76.385 4.960 ;
      RECT 77.415 0.040 77.675 4.960 ;
      RECT 78.705 0.040 78.965 4.960 ;
      RECT 79.995 0.040 80.255 4.960 ;
      RECT 80.565 2.840 80.825 6.260 ;
      RECT 0.660 5.240 0.920 6.760 ;
      RECT 1.950 5.240 2.210 6.260 ;
      RECT 3.240 5.240 3.500 6.260 ;
      RECT 4.530 5.240 4.790 6.260 ;
      RECT 5.820 5.240 6.080 6.260 ;
      RECT 7.110 5.240 7.370 6.260 ;
      RECT 8.400 5.240 8.660 6.260 ;
      RECT 9.690 5.240 9.950 6.260 ;
      RECT 10.980 5.240 11.240 6.260 ;
      RECT 12.270 5.240 12.530 6.260 ;
      RECT 13.560 5.240 13.820 6.260 ;
      RECT 14.850 5.240 15.110 6.260 ;
      RECT 17.430 5.240 17.690 6.260 ;
      RECT 18.720 5.240 18.980 6.260 ;
      RECT 20.010 5.240 20.270 6.260 ;
      RECT 21.300 5.240 21.560 6.260 ;
      RECT 22.590 5.240 22.850 6.260 ;
      RECT 23.880 5.240 24.140 6.260 ;
      RECT 25.170 5.240 25.430 6.260 ;
      RECT 26.460 5.240 26.720 6.260 ;
      RECT 27.750 5.240 28.010 6.260 ;
      RECT 30.330 5.240 30.590 6.260 ;
      RECT 31.620 5.240 31.880 6.260 ;
      RECT 32.910 5.240 33.170 6.260 ;
      RECT 34.200 5.240 34.460 6.260 ;
      RECT 35.490 5.240 35.750 6.260 ;
      RECT 36.780 5.240 37.040 6.260 ;
      RECT 38.070 5.240 38.330 6.260 ;
      RECT 39.360 5.240 39.620 6.260 ;
      RECT 40.650 5.240 40.910 6.260 ;
      RECT 41.940 5.240 42.200 6.260 ;
      RECT 43.230 5.240 43.490 6.260 ;
      RECT 44.520 5.240 44.780 6.260 ;
      RECT 45.810 5.240 46.070 6.260 ;
      RECT 47.100 5.240 47.360 6.260 ;
      RECT 48.390 5.240 48.650 6.260 ;
      RECT 49.680 5.240 49.940 6.260 ;
      RECT 50.970 5.240 51.230 6.260 ;
      RECT 52.260 5.240 52.520 6.260 ;
      RECT 53.550 5.240 53.810 6.260 ;
      RECT 54.840 5.240 55.100 6.260 ;
      RECT 56.130 5.240 56.390 6.260 ;
      RECT 57.420 5.240 57.680 6.260 ;
      RECT 58.710 5.240 58.970 6.260 ;
      RECT 60.000 5.240 60.260 6.260 ;
      RECT 61.290 5.240 61.550 6.260 ;
      RECT 62.580 5.240 62.840 6.260 ;
      RECT 63.870 5.240 64.130 6.260 ;
      RECT 65.160 5.240 65.420 6.260 ;
      RECT 66.450 5.240 66.710 6.260 ;
      RECT 67.740 5.240 68.000 6.260 ;
      RECT 69.030 5.240 69.290 6.260 ;
      RECT 70.320 5.240 70.580 6.260 ;
      RECT 71.610 5.240 71.870 6.260 ;
      RECT 72.900 5.240 73.160 6.260 ;
      RECT 74.190 5.240 74.450 6.260 ;
      RECT 75.480 5.240 75.740 6.260 ;
      RECT 76.770 5.240 77.030 6.260 ;
      RECT 78.060 5.240 78.320 6.260 ;
      RECT 79.350 5.240 79.610 6.760 ;
      RECT -0.835 7.060 81.535 7.470 ;
    LAYER met2 ;
      RECT -1.825 -1.755 -1.460 -1.495 ;
      RECT 25.785 2.870 80.855 3.130 ;
      RECT -0.835 6.470 81.535 6.730 ;
  END
END pmos_mirror

END LIBRARY
