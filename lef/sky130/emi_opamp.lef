# emi_opamp, written by 'hodemir lef --kit sky130' from build/sky130/gds/emi_opamp.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO emi_opamp
  CLASS BLOCK ;
  FOREIGN emi_opamp ;
  ORIGIN 14.200 0.125 ;
  SIZE 191.000 BY 181.530 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -10.450 1.385 -9.950 1.885 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -11.450 25.435 -10.950 25.935 ;
    END
  END inn
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        POLYGON -7.450 119.470 -7.450 119.970 -7.400 119.970 -7.400 144.190 -7.450 144.190 -7.450 144.690 -7.400 144.690 -7.400 174.405 -7.450 174.405 -7.450 174.905 -6.950 174.905 -6.950 174.405 -7.000 174.405 -7.000 144.690 -6.950 144.690 -6.950 144.190 -7.000 144.190 -7.000 119.970 -6.950 119.970 -6.950 119.470 ;
    END
  END out
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -9.450 122.070 -8.950 122.570 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT -12.800 118.470 -12.000 131.640 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT -14.200 -0.045 -13.400 151.865 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 3.640 0.410 ;
      RECT 0.000 0.410 0.410 22.140 ;
      RECT 3.230 0.410 3.640 22.140 ;
      RECT 1.115 1.115 2.525 3.195 ;
      RECT 1.115 19.355 2.525 21.435 ;
      RECT 0.000 22.140 3.640 22.550 ;
      RECT 0.000 24.050 3.640 24.460 ;
      RECT 0.000 24.460 0.410 46.190 ;
      RECT 3.230 24.460 3.640 46.190 ;
      RECT 1.115 25.165 2.525 27.245 ;
      RECT 1.115 43.405 2.525 45.485 ;
      RECT 0.000 46.190 3.640 46.600 ;
      RECT 0.000 102.100 81.800 102.510 ;
      RECT 0.000 102.510 0.410 112.480 ;
      RECT 81.390 102.510 81.800 112.480 ;
      RECT 0.990 103.090 80.810 103.500 ;
      RECT 0.990 103.500 1.400 111.490 ;
      RECT 80.400 103.500 80.810 111.490 ;
      RECT 1.885 103.910 2.055 108.950 ;
      RECT 4.175 103.910 4.345 108.950 ;
      RECT 6.465 103.910 6.635 108.950 ;
      RECT 8.755 103.910 8.925 108.950 ;
      RECT 11.045 103.910 11.215 108.950 ;
      RECT 13.335 103.910 13.505 108.950 ;
      RECT 15.625 103.910 15.795 108.950 ;
      RECT 17.915 103.910 18.085 108.950 ;
      RECT 20.205 103.910 20.375 108.950 ;
      RECT 22.495 103.910 22.665 108.950 ;
      RECT 24.785 103.910 24.955 108.950 ;
      RECT 27.075 103.910 27.245 108.950 ;
      RECT 29.365 103.910 29.535 108.950 ;
      RECT 31.655 103.910 31.825 108.950 ;
      RECT 33.945 103.910 34.115 108.950 ;
      RECT 36.235 103.910 36.405 108.950 ;
      RECT 38.525 103.910 38.695 108.950 ;
      RECT 40.815 103.910 40.985 108.950 ;
      RECT 43.105 103.910 43.275 108.950 ;
      RECT 45.395 103.910 45.565 108.950 ;
      RECT 47.685 103.910 47.855 108.950 ;
      RECT 49.975 103.910 50.145 108.950 ;
      RECT 52.265 103.910 52.435 108.950 ;
      RECT 54.555 103.910 54.725 108.950 ;
      RECT 56.845 103.910 57.015 108.950 ;
      RECT 59.135 103.910 59.305 108.950 ;
      RECT 61.425 103.910 61.595 108.950 ;
      RECT 63.715 103.910 63.885 108.950 ;
      RECT 66.005 103.910 66.175 108.950 ;
      RECT 68.295 103.910 68.465 108.950 ;
      RECT 70.585 103.910 70.755 108.950 ;
      RECT 72.875 103.910 73.045 108.950 ;
      RECT 75.165 103.910 75.335 108.950 ;
      RECT 77.455 103.910 77.625 108.950 ;
      RECT 79.745 103.910 79.915 108.950 ;
      RECT 2.350 109.140 3.880 109.490 ;
      RECT 4.640 109.140 6.170 109.490 ;
      RECT 6.930 109.140 8.460 109.490 ;
      RECT 9.220 109.140 10.750 109.490 ;
      RECT 11.510 109.140 13.040 109.490 ;
      RECT 13.800 109.140 15.330 109.490 ;
      RECT 16.090 109.140 17.620 109.490 ;
      RECT 18.380 109.140 19.910 109.490 ;
      RECT 20.670 109.140 22.200 109.490 ;
      RECT 22.960 109.140 24.490 109.490 ;
      RECT 25.250 109.140 26.780 109.490 ;
      RECT 27.540 109.140 29.070 109.490 ;
      RECT 29.830 109.140 31.360 109.490 ;
      RECT 32.120 109.140 33.650 109.490 ;
      RECT 34.410 109.140 35.940 109.490 ;
      RECT 36.700 109.140 38.230 109.490 ;
      RECT 38.990 109.140 40.520 109.490 ;
      RECT 41.280 109.140 42.810 109.490 ;
      RECT 43.570 109.140 45.100 109.490 ;
      RECT 45.860 109.140 47.390 109.490 ;
      RECT 48.150 109.140 49.680 109.490 ;
      RECT 50.440 109.140 51.970 109.490 ;
      RECT 52.730 109.140 54.260 109.490 ;
      RECT 55.020 109.140 56.550 109.490 ;
      RECT 57.310 109.140 58.840 109.490 ;
      RECT 59.600 109.140 61.130 109.490 ;
      RECT 61.890 109.140 63.420 109.490 ;
      RECT 64.180 109.140 65.710 109.490 ;
      RECT 66.470 109.140 68.000 109.490 ;
      RECT 68.760 109.140 70.290 109.490 ;
      RECT 71.050 109.140 72.580 109.490 ;
      RECT 73.340 109.140 74.870 109.490 ;
      RECT 75.630 109.140 77.160 109.490 ;
      RECT 77.920 109.140 79.450 109.490 ;
      RECT 0.990 111.490 80.810 111.900 ;
      RECT 0.000 112.480 81.800 112.890 ;
      RECT 0.000 114.390 95.960 114.800 ;
      RECT 0.000 114.800 0.410 124.270 ;
      RECT 95.550 114.800 95.960 124.270 ;
      RECT 0.990 115.380 94.970 115.790 ;
      RECT 0.990 115.790 1.400 123.280 ;
      RECT 94.560 115.790 94.970 123.280 ;
      RECT 1.885 116.200 2.055 121.240 ;
      RECT 3.175 116.200 3.345 121.240 ;
      RECT 4.465 116.200 4.635 121.240 ;
      RECT 5.755 116.200 5.925 121.240 ;
      RECT 7.045 116.200 7.215 121.240 ;
      RECT 8.335 116.200 8.505 121.240 ;
      RECT 9.625 116.200 9.795 121.240 ;
      RECT 10.915 116.200 11.085 121.240 ;
      RECT 12.205 116.200 12.375 121.240 ;
      RECT 13.495 116.200 13.665 121.240 ;
      RECT 14.785 116.200 14.955 121.240 ;
      RECT 16.075 116.200 16.245 121.240 ;
      RECT 17.365 116.200 17.535 121.240 ;
      RECT 18.655 116.200 18.825 121.240 ;
      RECT 19.945 116.200 20.115 121.240 ;
      RECT 21.235 116.200 21.405 121.240 ;
      RECT 22.525 116.200 22.695 121.240 ;
      RECT 23.815 116.200 23.985 121.240 ;
      RECT 25.105 116.200 25.275 121.240 ;
      RECT 26.395 116.200 26.565 121.240 ;
      RECT 27.685 116.200 27.855 121.240 ;
      RECT 28.975 116.200 29.145 121.240 ;
      RECT 30.265 116.200 30.435 121.240 ;
      RECT 31.555 116.200 31.725 121.240 ;
      RECT 32.845 116.200 33.015 121.240 ;
      RECT 34.135 116.200 34.305 121.240 ;
      RECT 35.425 116.200 35.595 121.240 ;
      RECT 36.715 116.200 36.885 121.240 ;
      RECT 38.005 116.200 38.175 121.240 ;
      RECT 39.295 116.200 39.465 121.240 ;
      RECT 40.585 116.200 40.755 121.240 ;
      RECT 41.875 116.200 42.045 121.240 ;
      RECT 43.165 116.200 43.335 121.240 ;
      RECT 44.455 116.200 44.625 121.240 ;
      RECT 45.745 116.200 45.915 121.240 ;
      RECT 47.035 116.200 47.205 121.240 ;
      RECT 48.325 116.200 48.495 121.240 ;
      RECT 49.615 116.200 49.785 121.240 ;
      RECT 50.905 116.200 51.075 121.240 ;
      RECT 52.195 116.200 52.365 121.240 ;
      RECT 53.485 116.200 53.655 121.240 ;
      RECT 54.775 116.200 54.945 121.240 ;
      RECT 56.065 116.200 56.235 121.240 ;
      RECT 57.355 116.200 57.525 121.240 ;
      RECT 58.645 116.200 58.815 121.240 ;
      RECT 59.935 116.200 60.105 121.240 ;
      RECT 61.225 116.200 61.395 121.240 ;
      RECT 62.515 116.200 62.685 121.240 ;
      RECT 63.805 116.200 63.975 121.240 ;
      RECT 65.095 116.200 65.265 121.240 ;
      RECT 66.385 116.200 66.555 121.240 ;
      RECT 67.675 116.200 67.845 121.240 ;
      RECT 68.965 116.200 69.135 121.240 ;
      RECT 70.255 116.200 70.425 121.240 ;
      RECT 71.545 116.200 71.715 121.240 ;
      RECT 72.835 116.200 73.005 121.240 ;
      RECT 74.125 116.200 74.295 121.240 ;
      RECT 75.415 116.200 75.585 121.240 ;
      RECT 76.705 116.200 76.875 121.240 ;
      RECT 77.995 116.200 78.165 121.240 ;
      RECT 79.285 116.200 79.455 121.240 ;
      RECT 80.575 116.200 80.745 121.240 ;
      RECT 81.865 116.200 82.035 121.240 ;
      RECT 83.155 116.200 83.325 121.240 ;
      RECT 84.445 116.200 84.615 121.240 ;
      RECT 85.735 116.200 85.905 121.240 ;
      RECT 87.025 116.200 87.195 121.240 ;
      RECT 88.315 116.200 88.485 121.240 ;
      RECT 89.605 116.200 89.775 121.240 ;
      RECT 90.895 116.200 91.065 121.240 ;
      RECT 92.185 116.200 92.355 121.240 ;
      RECT 93.475 116.200 93.645 121.240 ;
      RECT 2.360 121.430 2.870 121.780 ;
      RECT 3.650 121.430 4.160 121.780 ;
      RECT 4.940 121.430 5.450 121.780 ;
      RECT 6.230 121.430 6.740 121.780 ;
      RECT 7.520 121.430 8.030 121.780 ;
      RECT 8.810 121.430 9.320 121.780 ;
      RECT 10.100 121.430 10.610 121.780 ;
      RECT 11.390 121.430 11.900 121.780 ;
      RECT 12.680 121.430 13.190 121.780 ;
      RECT 13.970 121.430 14.480 121.780 ;
      RECT 15.260 121.430 15.770 121.780 ;
      RECT 16.550 121.430 17.060 121.780 ;
      RECT 17.840 121.430 18.350 121.780 ;
      RECT 19.130 121.430 19.640 121.780 ;
      RECT 20.420 121.430 20.930 121.780 ;
      RECT 21.710 121.430 22.220 121.780 ;
      RECT 23.000 121.430 23.510 121.780 ;
      RECT 24.290 121.430 24.800 121.780 ;
      RECT 25.580 121.430 26.090 121.780 ;
      RECT 26.870 121.430 27.380 121.780 ;
      RECT 28.160 121.430 28.670 121.780 ;
      RECT 29.450 121.430 29.960 121.780 ;
      RECT 32.030 121.430 32.540 121.780 ;
      RECT 33.320 121.430 33.830 121.780 ;
      RECT 34.610 121.430 35.120 121.780 ;
      RECT 35.900 121.430 36.410 121.780 ;
      RECT 37.190 121.430 37.700 121.780 ;
      RECT 38.480 121.430 38.990 121.780 ;
      RECT 39.770 121.430 40.280 121.780 ;
      RECT 41.060 121.430 41.570 121.780 ;
      RECT 42.350 121.430 42.860 121.780 ;
      RECT 43.640 121.430 44.150 121.780 ;
      RECT 44.930 121.430 45.440 121.780 ;
      RECT 46.220 121.430 46.730 121.780 ;
      RECT 47.510 121.430 48.020 121.780 ;
      RECT 48.800 121.430 49.310 121.780 ;
      RECT 50.090 121.430 50.600 121.780 ;
      RECT 51.380 121.430 51.890 121.780 ;
      RECT 52.670 121.430 53.180 121.780 ;
      RECT 53.960 121.430 54.470 121.780 ;
      RECT 55.250 121.430 55.760 121.780 ;
      RECT 56.540 121.430 57.050 121.780 ;
      RECT 57.830 121.430 58.340 121.780 ;
      RECT 59.120 121.430 59.630 121.780 ;
      RECT 60.410 121.430 60.920 121.780 ;
      RECT 61.700 121.430 62.210 121.780 ;
      RECT 62.990 121.430 63.500 121.780 ;
      RECT 64.280 121.430 64.790 121.780 ;
      RECT 65.570 121.430 66.080 121.780 ;
      RECT 66.860 121.430 67.370 121.780 ;
      RECT 68.150 121.430 68.660 121.780 ;
      RECT 69.440 121.430 69.950 121.780 ;
      RECT 70.730 121.430 71.240 121.780 ;
      RECT 72.020 121.430 72.530 121.780 ;
      RECT 73.310 121.430 73.820 121.780 ;
      RECT 74.600 121.430 75.110 121.780 ;
      RECT 75.890 121.430 76.400 121.780 ;
      RECT 77.180 121.430 77.690 121.780 ;
      RECT 78.470 121.430 78.980 121.780 ;
      RECT 79.760 121.430 80.270 121.780 ;
      RECT 81.050 121.430 81.560 121.780 ;
      RECT 82.340 121.430 82.850 121.780 ;
      RECT 83.630 121.430 84.140 121.780 ;
      RECT 84.920 121.430 85.430 121.780 ;
      RECT 86.210 121.430 86.720 121.780 ;
      RECT 87.500 121.430 88.010 121.780 ;
      RECT 88.790 121.430 89.300 121.780 ;
      RECT 90.080 121.430 90.590 121.780 ;
      RECT 91.370 121.430 91.880 121.780 ;
      RECT 92.660 121.430 93.170 121.780 ;
      RECT 0.990 123.280 94.970 123.690 ;
      RECT 0.000 124.270 95.960 124.680 ;
      RECT 0.000 126.180 106.480 126.590 ;
      RECT 0.000 126.590 0.410 139.190 ;
      RECT 106.070 126.590 106.480 139.190 ;
      RECT 0.895 130.370 1.065 135.410 ;
      RECT 1.685 130.370 1.855 135.410 ;
      RECT 2.475 130.370 2.645 135.410 ;
      RECT 3.265 130.370 3.435 135.410 ;
      RECT 4.055 130.370 4.225 135.410 ;
      RECT 4.845 130.370 5.015 135.410 ;
      RECT 5.635 130.370 5.805 135.410 ;
      RECT 6.425 130.370 6.595 135.410 ;
      RECT 7.215 130.370 7.385 135.410 ;
      RECT 8.005 130.370 8.175 135.410 ;
      RECT 8.795 130.370 8.965 135.410 ;
      RECT 9.585 130.370 9.755 135.410 ;
      RECT 10.375 130.370 10.545 135.410 ;
      RECT 11.165 130.370 11.335 135.410 ;
      RECT 11.955 130.370 12.125 135.410 ;
      RECT 12.745 130.370 12.915 135.410 ;
      RECT 13.535 130.370 13.705 135.410 ;
      RECT 14.325 130.370 14.495 135.410 ;
      RECT 15.115 130.370 15.285 135.410 ;
      RECT 16.405 130.370 16.575 135.410 ;
      RECT 17.195 130.370 17.365 135.410 ;
      RECT 17.985 130.370 18.155 135.410 ;
      RECT 19.275 130.370 19.445 135.410 ;
      RECT 20.065 130.370 20.235 135.410 ;
      RECT 20.855 130.370 21.025 135.410 ;
      RECT 22.145 130.370 22.315 135.410 ;
      RECT 22.935 130.370 23.105 135.410 ;
      RECT 23.725 130.370 23.895 135.410 ;
      RECT 24.515 130.370 24.685 135.410 ;
      RECT 25.305 130.370 25.475 135.410 ;
      RECT 26.095 130.370 26.265 135.410 ;
      RECT 26.885 130.370 27.055 135.410 ;
      RECT 27.675 130.370 27.845 135.410 ;
      RECT 28.465 130.370 28.635 135.410 ;
      RECT 29.755 130.370 29.925 135.410 ;
      RECT 30.545 130.370 30.715 135.410 ;
      RECT 31.335 130.370 31.505 135.410 ;
      RECT 32.125 130.370 32.295 135.410 ;
      RECT 32.915 130.370 33.085 135.410 ;
      RECT 33.705 130.370 33.875 135.410 ;
      RECT 34.495 130.370 34.665 135.410 ;
      RECT 35.285 130.370 35.455 135.410 ;
      RECT 36.075 130.370 36.245 135.410 ;
      RECT 36.865 130.370 37.035 135.410 ;
      RECT 37.655 130.370 37.825 135.410 ;
      RECT 38.445 130.370 38.615 135.410 ;
      RECT 39.235 130.370 39.405 135.410 ;
      RECT 40.025 130.370 40.195 135.410 ;
      RECT 40.815 130.370 40.985 135.410 ;
      RECT 41.605 130.370 41.775 135.410 ;
      RECT 42.395 130.370 42.565 135.410 ;
      RECT 43.185 130.370 43.355 135.410 ;
      RECT 43.975 130.370 44.145 135.410 ;
      RECT 44.765 130.370 44.935 135.410 ;
      RECT 45.555 130.370 45.725 135.410 ;
      RECT 46.345 130.370 46.515 135.410 ;
      RECT 47.135 130.370 47.305 135.410 ;
      RECT 47.925 130.370 48.095 135.410 ;
      RECT 48.715 130.370 48.885 135.410 ;
      RECT 1.290 135.600 1.460 135.950 ;
      RECT 2.080 135.600 2.250 135.950 ;
      RECT 2.870 135.600 3.040 135.950 ;
      RECT 3.660 135.600 3.830 135.950 ;
      RECT 4.450 135.600 4.620 135.950 ;
      RECT 5.240 135.600 5.410 135.950 ;
      RECT 6.030 135.600 6.200 135.950 ;
      RECT 6.820 135.600 6.990 135.950 ;
      RECT 7.610 135.600 7.780 135.950 ;
      RECT 8.400 135.600 8.570 135.950 ;
      RECT 9.190 135.600 9.360 135.950 ;
      RECT 9.980 135.600 10.150 135.950 ;
      RECT 10.770 135.600 10.940 135.950 ;
      RECT 11.560 135.600 11.730 135.950 ;
      RECT 12.350 135.600 12.520 135.950 ;
      RECT 13.140 135.600 13.310 135.950 ;
      RECT 13.930 135.600 14.100 135.950 ;
      RECT 14.720 135.600 14.890 135.950 ;
      RECT 16.800 135.600 16.970 135.950 ;
      RECT 17.590 135.600 17.760 135.950 ;
      RECT 19.670 135.600 19.840 135.950 ;
      RECT 20.460 135.600 20.630 135.950 ;
      RECT 22.540 135.600 22.710 135.950 ;
      RECT 23.330 135.600 23.500 135.950 ;
      RECT 24.120 135.600 24.290 135.950 ;
      RECT 24.910 135.600 25.080 135.950 ;
      RECT 25.700 135.600 25.870 135.950 ;
      RECT 26.490 135.600 26.660 135.950 ;
      RECT 27.280 135.600 27.450 135.950 ;
      RECT 28.070 135.600 28.240 135.950 ;
      RECT 30.150 135.600 30.320 135.950 ;
      RECT 30.940 135.600 31.110 135.950 ;
      RECT 31.730 135.600 31.900 135.950 ;
      RECT 32.520 135.600 32.690 135.950 ;
      RECT 33.310 135.600 33.480 135.950 ;
      RECT 34.100 135.600 34.270 135.950 ;
      RECT 34.890 135.600 35.060 135.950 ;
      RECT 35.680 135.600 35.850 135.950 ;
      RECT 36.470 135.600 36.640 135.950 ;
      RECT 37.260 135.600 37.430 135.950 ;
      RECT 38.050 135.600 38.220 135.950 ;
      RECT 38.840 135.600 39.010 135.950 ;
      RECT 39.630 135.600 39.800 135.950 ;
      RECT 40.420 135.600 40.590 135.950 ;
      RECT 41.210 135.600 41.380 135.950 ;
      RECT 42.000 135.600 42.170 135.950 ;
      RECT 42.790 135.600 42.960 135.950 ;
      RECT 43.580 135.600 43.750 135.950 ;
      RECT 44.370 135.600 44.540 135.950 ;
      RECT 45.160 135.600 45.330 135.950 ;
      RECT 45.950 135.600 46.120 135.950 ;
      RECT 46.740 135.600 46.910 135.950 ;
      RECT 47.530 135.600 47.700 135.950 ;
      RECT 48.320 135.600 48.490 135.950 ;
      RECT 0.000 139.190 106.480 139.600 ;
      RECT 0.000 141.100 30.190 141.510 ;
      RECT 0.000 141.510 0.410 149.500 ;
      RECT 29.780 141.510 30.190 149.500 ;
      RECT 0.895 141.920 1.065 146.960 ;
      RECT 1.685 141.920 1.855 146.960 ;
      RECT 2.475 141.920 2.645 146.960 ;
      RECT 3.265 141.920 3.435 146.960 ;
      RECT 4.055 141.920 4.225 146.960 ;
      RECT 4.845 141.920 5.015 146.960 ;
      RECT 5.635 141.920 5.805 146.960 ;
      RECT 6.425 141.920 6.595 146.960 ;
      RECT 7.215 141.920 7.385 146.960 ;
      RECT 8.005 141.920 8.175 146.960 ;
      RECT 8.795 141.920 8.965 146.960 ;
      RECT 9.585 141.920 9.755 146.960 ;
      RECT 10.375 141.920 10.545 146.960 ;
      RECT 11.165 141.920 11.335 146.960 ;
      RECT 12.455 141.920 12.625 146.960 ;
      RECT 14.745 141.920 14.915 146.960 ;
      RECT 17.035 141.920 17.205 146.960 ;
      RECT 18.325 141.920 18.495 146.960 ;
      RECT 26.615 141.920 26.785 146.960 ;
      RECT 27.905 141.920 28.075 146.960 ;
      RECT 28.695 141.920 28.865 146.960 ;
      RECT 1.290 147.150 1.460 147.500 ;
      RECT 2.080 147.150 2.250 147.500 ;
      RECT 2.870 147.150 3.040 147.500 ;
      RECT 3.660 147.150 3.830 147.500 ;
      RECT 4.450 147.150 4.620 147.500 ;
      RECT 5.240 147.150 5.410 147.500 ;
      RECT 6.030 147.150 6.200 147.500 ;
      RECT 6.820 147.150 6.990 147.500 ;
      RECT 7.610 147.150 7.780 147.500 ;
      RECT 8.400 147.150 8.570 147.500 ;
      RECT 9.190 147.150 9.360 147.500 ;
      RECT 9.980 147.150 10.150 147.500 ;
      RECT 10.770 147.150 10.940 147.500 ;
      RECT 12.920 147.150 14.450 147.500 ;
      RECT 15.210 147.150 16.740 147.500 ;
      RECT 18.730 147.150 26.380 147.500 ;
      RECT 28.300 147.150 28.470 147.500 ;
      RECT 0.000 149.500 30.190 149.910 ;
      RECT 0.000 151.410 5.530 151.820 ;
      RECT 0.000 151.820 0.410 167.495 ;
      RECT 5.120 151.820 5.530 167.495 ;
      RECT 1.115 152.525 2.525 154.605 ;
      RECT 3.005 152.525 4.415 154.605 ;
      RECT 1.115 164.710 2.525 166.790 ;
      RECT 3.005 164.710 4.415 166.790 ;
      RECT 0.000 167.495 5.530 167.905 ;
    LAYER met1 ;
      RECT 0.000 0.000 3.640 0.410 ;
      RECT 0.000 0.410 0.410 22.140 ;
      RECT 3.230 0.410 3.640 22.140 ;
      RECT 1.115 1.115 2.525 3.195 ;
      RECT 1.115 19.355 2.525 21.435 ;
      RECT 0.000 22.140 3.640 22.550 ;
      RECT 0.000 24.050 3.640 24.460 ;
      RECT 0.000 24.460 0.410 46.190 ;
      RECT 3.230 24.460 3.640 46.190 ;
      RECT 1.115 25.165 2.525 27.245 ;
      RECT 1.115 43.405 2.525 45.485 ;
      RECT 0.000 46.190 3.640 46.600 ;
      RECT 0.000 102.100 81.800 102.510 ;
      RECT 0.000 102.510 0.410 112.480 ;
      RECT 81.390 102.510 81.800 112.480 ;
      RECT 0.990 103.090 80.810 103.500 ;
      RECT 0.990 103.500 1.400 111.490 ;
      RECT 80.400 103.500 80.810 111.490 ;
      RECT 1.840 103.970 2.100 108.890 ;
      RECT 4.130 103.970 4.390 108.890 ;
      RECT 6.420 103.970 6.680 108.890 ;
      RECT 8.710 103.970 8.970 108.890 ;
      RECT 11.000 103.970 11.260 108.890 ;
      RECT 13.290 103.970 13.550 108.890 ;
      RECT 15.580 103.970 15.840 108.890 ;
      RECT 17.870 103.970 18.130 108.890 ;
      RECT 20.160 103.970 20.420 108.890 ;
      RECT 22.450 103.970 22.710 108.890 ;
      RECT 24.740 103.970 25.000 108.890 ;
      RECT 27.030 103.970 27.290 108.890 ;
      RECT 29.320 103.970 29.580 108.890 ;
      RECT 31.610 103.970 31.870 108.890 ;
      RECT 33.900 103.970 34.160 108.890 ;
      RECT 36.190 103.970 36.450 108.890 ;
      RECT 38.480 103.970 38.740 108.890 ;
      RECT 40.770 103.970 41.030 108.890 ;
      RECT 43.060 103.970 43.320 108.890 ;
      RECT 45.350 103.970 45.610 108.890 ;
      RECT 47.640 103.970 47.900 108.890 ;
      RECT 49.930 103.970 50.190 108.890 ;
      RECT 52.220 103.970 52.480 108.890 ;
      RECT 54.510 103.970 54.770 108.890 ;
      RECT 56.800 103.970 57.060 108.890 ;
      RECT 59.090 103.970 59.350 108.890 ;
      RECT 61.380 103.970 61.640 108.890 ;
      RECT 63.670 103.970 63.930 108.890 ;
      RECT 65.960 103.970 66.220 108.890 ;
      RECT 68.250 103.970 68.510 108.890 ;
      RECT 70.540 103.970 70.800 108.890 ;
      RECT 72.830 103.970 73.090 108.890 ;
      RECT 75.120 103.970 75.380 108.890 ;
      RECT 77.410 103.970 77.670 108.890 ;
      RECT 79.700 103.970 79.960 108.890 ;
      RECT 2.985 109.170 3.245 111.190 ;
      RECT 5.275 109.170 5.535 110.690 ;
      RECT 7.565 109.170 7.825 110.690 ;
      RECT 9.855 109.170 10.115 110.190 ;
      RECT 12.145 109.170 12.405 110.190 ;
      RECT 14.435 109.170 14.695 110.190 ;
      RECT 16.725 109.170 16.985 110.190 ;
      RECT 19.015 109.170 19.275 110.690 ;
      RECT 21.305 109.170 21.565 110.690 ;
      RECT 23.595 109.170 23.855 110.690 ;
      RECT 25.885 109.170 26.145 110.690 ;
      RECT 28.175 109.170 28.435 110.190 ;
      RECT 30.465 109.170 30.725 110.190 ;
      RECT 32.755 109.170 33.015 110.190 ;
      RECT 35.045 109.170 35.305 110.190 ;
      RECT 37.335 109.170 37.595 110.690 ;
      RECT 39.625 109.170 39.885 110.690 ;
      RECT 41.915 109.170 42.175 110.690 ;
      RECT 44.205 109.170 44.465 110.690 ;
      RECT 46.495 109.170 46.755 110.190 ;
      RECT 48.785 109.170 49.045 110.190 ;
      RECT 51.075 109.170 51.335 110.190 ;
      RECT 53.365 109.170 53.625 110.190 ;
      RECT 55.655 109.170 55.915 110.690 ;
      RECT 57.945 109.170 58.205 110.690 ;
      RECT 60.235 109.170 60.495 110.690 ;
      RECT 62.525 109.170 62.785 110.690 ;
      RECT 64.815 109.170 65.075 110.190 ;
      RECT 67.105 109.170 67.365 110.190 ;
      RECT 69.395 109.170 69.655 110.190 ;
      RECT 71.685 109.170 71.945 110.190 ;
      RECT 73.975 109.170 74.235 110.690 ;
      RECT 76.265 109.170 76.525 110.690 ;
      RECT 78.555 109.170 78.815 111.190 ;
      RECT 0.990 111.490 80.810 111.900 ;
      RECT 0.000 112.480 81.800 112.890 ;
      RECT 0.000 114.390 95.960 114.800 ;
      RECT 0.000 114.800 0.410 124.270 ;
      RECT 95.550 114.800 95.960 124.270 ;
      RECT 0.990 115.380 94.970 115.790 ;
      RECT 0.990 115.790 1.400 123.280 ;
      RECT 94.560 115.790 94.970 123.280 ;
      RECT 1.840 116.260 2.100 121.180 ;
      RECT 3.130 116.260 3.390 121.180 ;
      RECT 4.420 116.260 4.680 121.180 ;
      RECT 5.710 116.260 5.970 121.180 ;
      RECT 7.000 116.260 7.260 121.180 ;
      RECT 8.290 116.260 8.550 121.180 ;
      RECT 9.580 116.260 9.840 121.180 ;
      RECT 10.870 116.260 11.130 121.180 ;
      RECT 12.160 116.260 12.420 121.180 ;
      RECT 13.450 116.260 13.710 121.180 ;
      RECT 14.740 116.260 15.000 121.180 ;
      RECT 16.030 116.260 16.290 121.180 ;
      RECT 17.320 116.260 17.580 121.180 ;
      RECT 18.610 116.260 18.870 121.180 ;
      RECT 19.900 116.260 20.160 121.180 ;
      RECT 21.190 116.260 21.450 121.180 ;
      RECT 22.480 116.260 22.740 121.180 ;
      RECT 23.770 116.260 24.030 121.180 ;
      RECT 25.060 116.260 25.320 121.180 ;
      RECT 26.350 116.260 26.610 121.180 ;
      RECT 27.640 116.260 27.900 121.180 ;
      RECT 28.930 116.260 29.190 121.180 ;
      RECT 30.220 116.260 30.480 121.180 ;
      RECT 31.510 116.260 31.770 121.180 ;
      RECT 32.800 116.260 33.060 121.180 ;
      RECT 34.090 116.260 34.350 121.180 ;
      RECT 35.380 116.260 35.640 121.180 ;
      RECT 36.670 116.260 36.930 121.180 ;
      RECT 37.960 116.260 38.220 121.180 ;
      RECT 39.250 116.260 39.510 121.180 ;
      RECT 40.540 116.260 40.800 121.180 ;
      RECT 41.830 116.260 42.090 121.180 ;
      RECT 43.120 116.260 43.380 121.180 ;
      RECT 44.410 116.260 44.670 121.180 ;
      RECT 45.700 116.260 45.960 121.180 ;
      RECT 46.990 116.260 47.250 121.180 ;
      RECT 48.280 116.260 48.540 121.180 ;
      RECT 49.570 116.260 49.830 121.180 ;
      RECT 50.860 116.260 51.120 121.180 ;
      RECT 52.150 116.260 52.410 121.180 ;
      RECT 53.440 116.260 53.700 121.180 ;
      RECT 54.730 116.260 54.990 121.180 ;
      RECT 56.020 116.260 56.280 121.180 ;
      RECT 57.310 116.260 57.570 121.180 ;
      RECT 58.600 116.260 58.860 121.180 ;
      RECT 59.890 116.260 60.150 121.180 ;
      RECT 61.180 116.260 61.440 121.180 ;
      RECT 62.470 116.260 62.730 121.180 ;
      RECT 63.760 116.260 64.020 121.180 ;
      RECT 65.050 116.260 65.310 121.180 ;
      RECT 66.340 116.260 66.600 121.180 ;
      RECT 67.630 116.260 67.890 121.180 ;
      RECT 68.920 116.260 69.180 121.180 ;
      RECT 70.210 116.260 70.470 121.180 ;
      RECT 71.500 116.260 71.760 121.180 ;
      RECT 72.790 116.260 73.050 121.180 ;
      RECT 74.080 116.260 74.340 121.180 ;
      RECT 75.370 116.260 75.630 121.180 ;
      RECT 76.660 116.260 76.920 121.180 ;
      RECT 77.950 116.260 78.210 121.180 ;
      RECT 79.240 116.260 79.500 121.180 ;
      RECT 80.530 116.260 80.790 121.180 ;
      RECT 81.820 116.260 82.080 121.180 ;
      RECT 83.110 116.260 83.370 121.180 ;
      RECT 84.400 116.260 84.660 121.180 ;
      RECT 85.690 116.260 85.950 121.180 ;
      RECT 86.980 116.260 87.240 121.180 ;
      RECT 88.270 116.260 88.530 121.180 ;
      RECT 89.560 116.260 89.820 121.180 ;
      RECT 90.850 116.260 91.110 121.180 ;
      RECT 92.140 116.260 92.400 121.180 ;
      RECT 93.430 116.260 93.690 121.180 ;
      RECT 94.000 119.060 94.260 122.480 ;
      RECT 2.485 121.460 2.745 122.980 ;
      RECT 3.775 121.460 4.035 122.480 ;
      RECT 5.065 121.460 5.325 122.480 ;
      RECT 6.355 121.460 6.615 122.480 ;
      RECT 7.645 121.460 7.905 122.480 ;
      RECT 8.935 121.460 9.195 122.480 ;
      RECT 10.225 121.460 10.485 122.480 ;
      RECT 11.515 121.460 11.775 122.480 ;
      RECT 12.805 121.460 13.065 122.480 ;
      RECT 14.095 121.460 14.355 122.480 ;
      RECT 15.385 121.460 15.645 122.480 ;
      RECT 16.675 121.460 16.935 122.480 ;
      RECT 17.965 121.460 18.225 122.480 ;
      RECT 19.255 121.460 19.515 122.480 ;
      RECT 20.545 121.460 20.805 122.480 ;
      RECT 21.835 121.460 22.095 122.480 ;
      RECT 23.125 121.460 23.385 122.480 ;
      RECT 24.415 121.460 24.675 122.480 ;
      RECT 25.705 121.460 25.965 122.480 ;
      RECT 26.995 121.460 27.255 122.480 ;
      RECT 28.285 121.460 28.545 122.480 ;
      RECT 29.575 121.460 29.835 122.480 ;
      RECT 32.155 121.460 32.415 122.480 ;
      RECT 33.445 121.460 33.705 122.480 ;
      RECT 34.735 121.460 34.995 122.480 ;
      RECT 36.025 121.460 36.285 122.480 ;
      RECT 37.315 121.460 37.575 122.480 ;
      RECT 38.605 121.460 38.865 122.480 ;
      RECT 39.895 121.460 40.155 122.480 ;
      RECT 41.185 121.460 41.445 122.480 ;
      RECT 42.475 121.460 42.735 122.480 ;
      RECT 43.765 121.460 44.025 122.480 ;
      RECT 45.055 121.460 45.315 122.480 ;
      RECT 46.345 121.460 46.605 122.480 ;
      RECT 47.635 121.460 47.895 122.480 ;
      RECT 48.925 121.460 49.185 122.480 ;
      RECT 50.215 121.460 50.475 122.480 ;
      RECT 51.505 121.460 51.765 122.480 ;
      RECT 52.795 121.460 53.055 122.480 ;
      RECT 54.085 121.460 54.345 122.480 ;
      RECT 55.375 121.460 55.635 122.480 ;
      RECT 56.665 121.460 56.925 122.480 ;
      RECT 57.955 121.460 58.215 122.480 ;
      RECT 59.245 121.460 59.505 122.480 ;
      RECT 60.535 121.460 60.795 122.480 ;
      RECT 61.825 121.460 62.085 122.480 ;
      RECT 63.115 121.460 63.375 122.480 ;
      RECT 64.405 121.460 64.665 122.480 ;
      RECT 65.695 121.460 65.955 122.480 ;
      RECT 66.985 121.460 67.245 122.480 ;
      RECT 68.275 121.460 68.535 122.480 ;
      RECT 69.565 121.460 69.825 122.480 ;
      RECT 70.855 121.460 71.115 122.480 ;
      RECT 72.145 121.460 72.405 122.480 ;
      RECT 73.435 121.460 73.695 122.480 ;
      RECT 74.725 121.460 74.985 122.480 ;
      RECT 76.015 121.460 76.275 122.480 ;
      RECT 77.305 121.460 77.565 122.480 ;
      RECT 78.595 121.460 78.855 122.480 ;
      RECT 79.885 121.460 80.145 122.480 ;
      RECT 81.175 121.460 81.435 122.480 ;
      RECT 82.465 121.460 82.725 122.480 ;
      RECT 83.755 121.460 84.015 122.480 ;
      RECT 85.045 121.460 85.305 122.480 ;
      RECT 86.335 121.460 86.595 122.480 ;
      RECT 87.625 121.460 87.885 122.480 ;
      RECT 88.915 121.460 89.175 122.480 ;
      RECT 90.205 121.460 90.465 122.480 ;
      RECT 91.495 121.460 91.755 122.480 ;
      RECT 92.785 121.460 93.045 122.980 ;
      RECT 0.990 123.280 94.970 123.690 ;
      RECT 0.000 124.270 95.960 124.680 ;
      RECT 0.000 126.180 106.480 126.590 ;
      RECT 0.000 126.590 0.410 139.190 ;
      RECT 106.070 126.590 106.480 139.190 ;
      RECT 0.850 130.430 1.110 135.350 ;
      RECT 1.640 130.430 1.900 135.350 ;
      RECT 2.430 130.430 2.690 135.350 ;
      RECT 3.220 130.430 3.480 135.350 ;
      RECT 4.010 130.430 4.270 135.350 ;
      RECT 4.800 130.430 5.060 135.350 ;
      RECT 5.590 130.430 5.850 135.350 ;
      RECT 6.380 130.430 6.640 135.350 ;
      RECT 7.170 130.430 7.430 135.350 ;
      RECT 7.960 130.430 8.220 135.350 ;
      RECT 8.750 130.430 9.010 135.350 ;
      RECT 9.540 130.430 9.800 135.350 ;
      RECT 10.330 130.430 10.590 135.350 ;
      RECT 11.120 130.430 11.380 135.350 ;
      RECT 11.910 130.430 12.170 135.350 ;
      RECT 12.700 130.430 12.960 135.350 ;
      RECT 13.490 130.430 13.750 135.350 ;
      RECT 14.280 130.430 14.540 135.350 ;
      RECT 15.070 130.430 15.330 135.350 ;
      RECT 16.360 130.430 16.620 135.350 ;
      RECT 17.150 130.430 17.410 135.350 ;
      RECT 17.940 130.430 18.200 135.350 ;
      RECT 19.230 130.430 19.490 135.350 ;
      RECT 20.020 130.430 20.280 135.350 ;
      RECT 20.810 130.430 21.070 135.350 ;
      RECT 22.100 130.430 22.360 135.350 ;
      RECT 22.890 130.430 23.150 135.350 ;
      RECT 23.680 130.430 23.940 135.350 ;
      RECT 24.470 130.430 24.730 135.350 ;
      RECT 25.260 130.430 25.520 135.350 ;
      RECT 26.050 130.430 26.310 135.350 ;
      RECT 26.840 130.430 27.100 135.350 ;
      RECT 27.630 130.430 27.890 135.350 ;
      RECT 28.420 130.430 28.680 135.350 ;
      RECT 29.710 130.430 29.970 135.350 ;
      RECT 30.500 130.430 30.760 135.350 ;
      RECT 31.290 130.430 31.550 135.350 ;
      RECT 32.080 130.430 32.340 135.350 ;
      RECT 32.870 130.430 33.130 135.350 ;
      RECT 33.660 130.430 33.920 135.350 ;
      RECT 34.450 130.430 34.710 135.350 ;
      RECT 35.240 130.430 35.500 135.350 ;
      RECT 36.030 130.430 36.290 135.350 ;
      RECT 36.820 130.430 37.080 135.350 ;
      RECT 37.610 130.430 37.870 135.350 ;
      RECT 38.400 130.430 38.660 135.350 ;
      RECT 39.190 130.430 39.450 135.350 ;
      RECT 39.980 130.430 40.240 135.350 ;
      RECT 40.770 130.430 41.030 135.350 ;
      RECT 41.560 130.430 41.820 135.350 ;
      RECT 42.350 130.430 42.610 135.350 ;
      RECT 43.140 130.430 43.400 135.350 ;
      RECT 43.930 130.430 44.190 135.350 ;
      RECT 44.720 130.430 44.980 135.350 ;
      RECT 45.510 130.430 45.770 135.350 ;
      RECT 46.300 130.430 46.560 135.350 ;
      RECT 47.090 130.430 47.350 135.350 ;
      RECT 47.880 130.430 48.140 135.350 ;
      RECT 48.670 130.430 48.930 135.350 ;
      RECT 49.240 133.730 49.500 138.150 ;
      RECT 49.840 134.230 50.100 137.650 ;
      RECT 1.245 135.630 1.505 137.150 ;
      RECT 2.035 135.630 2.295 137.650 ;
      RECT 2.825 135.630 3.085 137.650 ;
      RECT 3.615 135.630 3.875 137.650 ;
      RECT 4.405 135.630 4.665 137.650 ;
      RECT 5.195 135.630 5.455 137.650 ;
      RECT 5.985 135.630 6.245 137.650 ;
      RECT 6.775 135.630 7.035 137.650 ;
      RECT 7.565 135.630 7.825 137.650 ;
      RECT 8.355 135.630 8.615 137.650 ;
      RECT 9.145 135.630 9.405 137.650 ;
      RECT 9.935 135.630 10.195 137.650 ;
      RECT 10.725 135.630 10.985 137.650 ;
      RECT 11.515 135.630 11.775 137.650 ;
      RECT 12.305 135.630 12.565 137.650 ;
      RECT 13.095 135.630 13.355 137.650 ;
      RECT 13.885 135.630 14.145 137.650 ;
      RECT 14.675 135.630 14.935 137.150 ;
      RECT 16.755 135.630 17.015 136.650 ;
      RECT 17.545 135.630 17.805 136.650 ;
      RECT 19.625 135.630 19.885 136.650 ;
      RECT 20.415 135.630 20.675 136.650 ;
      RECT 22.495 135.630 22.755 137.650 ;
      RECT 23.285 135.630 23.545 137.650 ;
      RECT 24.075 135.630 24.335 137.650 ;
      RECT 24.865 135.630 25.125 137.650 ;
      RECT 25.655 135.630 25.915 137.650 ;
      RECT 26.445 135.630 26.705 137.650 ;
      RECT 27.235 135.630 27.495 137.650 ;
      RECT 28.025 135.630 28.285 137.650 ;
      RECT 30.105 135.630 30.365 138.150 ;
      RECT 30.895 135.630 31.155 138.150 ;
      RECT 31.685 135.630 31.945 138.150 ;
      RECT 32.475 135.630 32.735 138.150 ;
      RECT 33.265 135.630 33.525 138.150 ;
      RECT 34.055 135.630 34.315 138.150 ;
      RECT 34.845 135.630 35.105 138.150 ;
      RECT 35.635 135.630 35.895 138.150 ;
      RECT 36.425 135.630 36.685 138.150 ;
      RECT 37.215 135.630 37.475 138.150 ;
      RECT 38.005 135.630 38.265 138.150 ;
      RECT 38.795 135.630 39.055 138.150 ;
      RECT 39.585 135.630 39.845 138.150 ;
      RECT 40.375 135.630 40.635 138.150 ;
      RECT 41.165 135.630 41.425 138.150 ;
      RECT 41.955 135.630 42.215 138.150 ;
      RECT 42.745 135.630 43.005 138.150 ;
      RECT 43.535 135.630 43.795 138.150 ;
      RECT 44.325 135.630 44.585 138.150 ;
      RECT 45.115 135.630 45.375 138.150 ;
      RECT 45.905 135.630 46.165 138.150 ;
      RECT 46.695 135.630 46.955 138.150 ;
      RECT 47.485 135.630 47.745 138.150 ;
      RECT 48.275 135.630 48.535 138.150 ;
      RECT 0.000 139.190 106.480 139.600 ;
      RECT 0.000 141.100 30.190 141.510 ;
      RECT 0.000 141.510 0.410 149.500 ;
      RECT 29.780 141.510 30.190 149.500 ;
      RECT 0.850 141.980 1.110 146.900 ;
      RECT 1.640 141.980 1.900 146.900 ;
      RECT 2.430 141.980 2.690 146.900 ;
      RECT 3.220 141.980 3.480 146.900 ;
      RECT 4.010 141.980 4.270 146.900 ;
      RECT 4.800 141.980 5.060 146.900 ;
      RECT 5.590 141.980 5.850 146.900 ;
      RECT 6.380 141.980 6.640 146.900 ;
      RECT 7.170 141.980 7.430 146.900 ;
      RECT 7.960 141.980 8.220 146.900 ;
      RECT 8.750 141.980 9.010 146.900 ;
      RECT 9.540 141.980 9.800 146.900 ;
      RECT 10.330 141.980 10.590 146.900 ;
      RECT 11.120 141.980 11.380 146.900 ;
      RECT 12.410 141.980 12.670 146.900 ;
      RECT 14.700 141.980 14.960 146.900 ;
      RECT 16.990 141.980 17.250 146.900 ;
      RECT 18.280 141.980 18.540 146.900 ;
      RECT 26.570 141.980 26.830 146.900 ;
      RECT 27.860 141.980 28.120 146.900 ;
      RECT 28.650 141.980 28.910 146.900 ;
      RECT 29.220 145.280 29.480 148.700 ;
      RECT 1.245 147.180 1.505 149.200 ;
      RECT 2.035 147.180 2.295 148.200 ;
      RECT 2.825 147.180 3.085 148.200 ;
      RECT 3.615 147.180 3.875 148.200 ;
      RECT 4.405 147.180 4.665 148.200 ;
      RECT 5.195 147.180 5.455 148.200 ;
      RECT 5.985 147.180 6.245 148.200 ;
      RECT 6.775 147.180 7.035 148.200 ;
      RECT 7.565 147.180 7.825 148.700 ;
      RECT 8.355 147.180 8.615 148.700 ;
      RECT 9.145 147.180 9.405 148.700 ;
      RECT 9.935 147.180 10.195 148.700 ;
      RECT 10.725 147.180 10.985 148.700 ;
      RECT 13.555 147.180 13.815 148.700 ;
      RECT 15.845 147.180 16.105 148.700 ;
      RECT 22.425 147.180 22.685 148.700 ;
      RECT 28.255 147.180 28.515 149.200 ;
      RECT 0.000 149.500 30.190 149.910 ;
      RECT 0.000 151.410 5.530 151.820 ;
      RECT 0.000 151.820 0.410 167.495 ;
      RECT 5.120 151.820 5.530 167.495 ;
      RECT 1.115 152.525 2.525 154.605 ;
      RECT 3.005 152.525 4.415 154.605 ;
      RECT 1.115 164.710 4.415 166.790 ;
      RECT 0.000 167.495 5.530 167.905 ;
    LAYER met2 ;
      POLYGON -14.000 0.005 -14.000 0.405 -13.600 0.405 -13.600 0.335 0.365 0.335 0.365 0.075 -13.600 0.075 -13.600 0.005 ;
      POLYGON -10.400 1.435 -10.400 1.835 -10.000 1.835 -10.000 1.765 1.980 1.765 1.980 1.505 -10.000 1.505 -10.000 1.435 ;
      POLYGON -1.400 20.715 -1.400 21.115 -1.000 21.115 -1.000 21.045 1.980 21.045 1.980 20.785 -1.000 20.785 -1.000 20.715 ;
      POLYGON -14.000 24.055 -14.000 24.455 -13.600 24.455 -13.600 24.385 0.365 24.385 0.365 24.125 -13.600 24.125 -13.600 24.055 ;
      POLYGON -11.400 25.485 -11.400 25.885 -11.000 25.885 -11.000 25.815 1.980 25.815 1.980 25.555 -11.000 25.555 -11.000 25.485 ;
      POLYGON -2.400 44.765 -2.400 45.165 -2.000 45.165 -2.000 45.095 1.980 45.095 1.980 44.835 -2.000 44.835 -2.000 44.765 ;
      POLYGON -14.000 53.150 -14.000 53.550 -13.600 53.550 -13.600 53.480 2.100 53.480 2.100 53.550 2.500 53.550 2.500 53.150 2.100 53.150 2.100 53.220 -13.600 53.220 -13.600 53.150 ;
      POLYGON -1.400 54.650 -1.400 55.050 -1.000 55.050 -1.000 54.980 0.050 54.980 0.050 55.050 0.450 55.050 0.450 54.650 0.050 54.650 0.050 54.720 -1.000 54.720 -1.000 54.650 ;
      POLYGON -14.000 66.650 -14.000 67.050 -13.600 67.050 -13.600 66.980 2.100 66.980 2.100 67.050 2.500 67.050 2.500 66.650 2.100 66.650 2.100 66.720 -13.600 66.720 -13.600 66.650 ;
      POLYGON -2.400 68.150 -2.400 68.550 -2.000 68.550 -2.000 68.480 0.050 68.480 0.050 68.550 0.450 68.550 0.450 68.150 0.050 68.150 0.050 68.220 -2.000 68.220 -2.000 68.150 ;
      POLYGON -1.400 80.150 -1.400 80.550 -1.000 80.550 -1.000 80.480 2.100 80.480 2.100 80.550 2.500 80.550 2.500 80.150 2.100 80.150 2.100 80.220 -1.000 80.220 -1.000 80.150 ;
      POLYGON -3.400 81.650 -3.400 82.050 -3.000 82.050 -3.000 81.980 0.050 81.980 0.050 82.050 0.450 82.050 0.450 81.650 0.050 81.650 0.050 81.720 -3.000 81.720 -3.000 81.650 ;
      POLYGON -2.400 93.650 -2.400 94.050 -2.000 94.050 -2.000 93.980 2.100 93.980 2.100 94.050 2.500 94.050 2.500 93.650 2.100 93.650 2.100 93.720 -2.000 93.720 -2.000 93.650 ;
      POLYGON -3.400 95.150 -3.400 95.550 -3.000 95.550 -3.000 95.480 0.050 95.480 0.050 95.550 0.450 95.550 0.450 95.150 0.050 95.150 0.050 95.220 -3.000 95.220 -3.000 95.150 ;
      POLYGON -14.000 102.105 -14.000 102.505 -13.600 102.505 -13.600 102.435 0.365 102.435 0.365 102.175 -13.600 102.175 -13.600 102.105 ;
      POLYGON -4.400 105.730 -4.400 106.130 -4.000 106.130 -4.000 106.060 75.410 106.060 75.410 105.800 -4.000 105.800 -4.000 105.730 ;
      POLYGON -3.400 106.230 -3.400 106.630 -3.000 106.630 -3.000 106.560 80.810 106.560 80.810 106.300 -3.000 106.300 -3.000 106.230 ;
      POLYGON -5.400 106.730 -5.400 107.130 -5.000 107.130 -5.000 107.060 70.830 107.060 70.830 106.800 -5.000 106.800 -5.000 106.730 ;
      POLYGON -1.400 109.830 -1.400 110.230 -1.000 110.230 -1.000 110.160 71.975 110.160 71.975 109.900 -1.000 109.900 -1.000 109.830 ;
      POLYGON -2.400 110.330 -2.400 110.730 -2.000 110.730 -2.000 110.660 76.555 110.660 76.555 110.400 -2.000 110.400 -2.000 110.330 ;
      RECT 0.990 110.900 80.810 111.160 ;
      POLYGON -14.000 114.395 -14.000 114.795 -13.600 114.795 -13.600 114.725 0.365 114.725 0.365 114.465 -13.600 114.465 -13.600 114.395 ;
      POLYGON -3.400 117.520 -3.400 117.920 -3.000 117.920 -3.000 117.850 17.610 117.850 17.610 117.590 -3.000 117.590 -3.000 117.520 ;
      POLYGON -8.400 118.020 -8.400 118.420 -8.000 118.420 -8.000 118.350 25.350 118.350 25.350 118.090 -8.000 118.090 -8.000 118.020 ;
      POLYGON -12.600 118.520 -12.600 118.920 -12.200 118.920 -12.200 118.850 94.970 118.850 94.970 118.590 -12.200 118.590 -12.200 118.520 ;
      RECT 27.610 119.090 94.290 119.350 ;
      POLYGON -7.400 119.520 -7.400 119.920 -7.000 119.920 -7.000 119.850 91.140 119.850 91.140 119.590 -7.000 119.590 -7.000 119.520 ;
      POLYGON -9.400 122.120 -9.400 122.520 -9.000 122.520 -9.000 122.450 94.290 122.450 94.290 122.190 -9.000 122.190 -9.000 122.120 ;
      RECT 0.990 122.690 94.970 122.950 ;
      POLYGON -12.600 131.190 -12.600 131.590 -12.200 131.590 -12.200 131.520 48.170 131.520 48.170 131.260 -12.200 131.260 -12.200 131.190 ;
      POLYGON -5.400 131.690 -5.400 132.090 -5.000 132.090 -5.000 132.020 17.440 132.020 17.440 131.760 -5.000 131.760 -5.000 131.690 ;
      RECT 3.980 132.260 18.230 132.520 ;
      POLYGON -14.000 132.690 -14.000 133.090 -13.600 133.090 -13.600 133.020 52.820 133.020 52.820 133.090 53.220 133.090 53.220 133.020 81.070 133.020 81.070 133.090 81.470 133.090 81.470 132.690 81.070 132.690 81.070 132.760 53.220 132.760 53.220 132.690 52.820 132.690 52.820 132.760 -13.600 132.760 -13.600 132.690 ;
      RECT 2.400 133.260 21.100 133.520 ;
      POLYGON -4.400 133.690 -4.400 134.090 -4.000 134.090 -4.000 134.020 50.770 134.020 50.770 134.090 51.170 134.090 51.170 134.020 51.220 134.020 51.220 133.760 51.170 133.760 51.170 133.690 50.770 133.690 50.770 133.760 -4.000 133.760 -4.000 133.690 ;
      POLYGON 79.020 134.190 79.020 134.260 22.860 134.260 22.860 134.520 79.020 134.520 79.020 134.590 79.420 134.590 79.420 134.520 79.470 134.520 79.470 134.260 79.420 134.260 79.420 134.190 ;
      POLYGON -8.400 136.290 -8.400 136.690 -8.000 136.690 -8.000 136.620 20.705 136.620 20.705 136.360 -8.000 136.360 -8.000 136.290 ;
      RECT 0.000 136.860 14.965 137.120 ;
      RECT 2.005 137.360 50.130 137.620 ;
      RECT 30.075 137.860 49.530 138.120 ;
      RECT 2.400 143.310 10.620 143.570 ;
      POLYGON -14.000 143.740 -14.000 144.140 -13.600 144.140 -13.600 144.070 28.940 144.070 28.940 143.810 -13.600 143.810 -13.600 143.740 ;
      POLYGON -7.400 144.240 -7.400 144.640 -7.000 144.640 -7.000 144.570 11.410 144.570 11.410 144.310 -7.000 144.310 -7.000 144.240 ;
      RECT 12.380 144.810 18.570 145.070 ;
      RECT 14.670 145.310 29.510 145.570 ;
      POLYGON -5.400 147.840 -5.400 148.240 -5.000 148.240 -5.000 148.170 7.065 148.170 7.065 147.910 -5.000 147.910 -5.000 147.840 ;
      POLYGON -8.400 148.340 -8.400 148.740 -8.000 148.740 -8.000 148.670 29.510 148.670 29.510 148.410 -8.000 148.410 -8.000 148.340 ;
      POLYGON -14.000 148.840 -14.000 149.240 -13.600 149.240 -13.600 149.170 28.545 149.170 28.545 148.910 -13.600 148.910 -13.600 148.840 ;
      POLYGON -14.000 151.415 -14.000 151.815 -13.600 151.815 -13.600 151.745 0.365 151.745 0.365 151.485 -13.600 151.485 -13.600 151.415 ;
      POLYGON -5.400 152.845 -5.400 153.245 -5.000 153.245 -5.000 153.175 1.980 153.175 1.980 152.915 -5.000 152.915 -5.000 152.845 ;
      POLYGON -6.400 153.885 -6.400 154.285 -6.000 154.285 -6.000 154.215 3.870 154.215 3.870 153.955 -6.000 153.955 -6.000 153.885 ;
      POLYGON -7.400 174.455 -7.400 174.855 -7.000 174.855 -7.000 174.785 2.100 174.785 2.100 174.855 2.500 174.855 2.500 174.455 2.100 174.455 2.100 174.525 -7.000 174.525 -7.000 174.455 ;
      POLYGON -6.400 175.955 -6.400 176.355 -6.000 176.355 -6.000 176.285 0.050 176.285 0.050 176.355 0.450 176.355 0.450 175.955 0.050 175.955 0.050 176.025 -6.000 176.025 -6.000 175.955 ;
    LAYER met3 ;
      POLYGON -1.450 20.665 -1.450 21.165 -1.400 21.165 -1.400 54.600 -1.450 54.600 -1.450 55.100 -1.400 55.100 -1.400 80.100 -1.450 80.100 -1.450 80.600 -1.400 80.600 -1.400 109.780 -1.450 109.780 -1.450 110.280 -0.950 110.280 -0.950 109.780 -1.000 109.780 -1.000 80.600 -0.950 80.600 -0.950 80.100 -1.000 80.100 -1.000 55.100 -0.950 55.100 -0.950 54.600 -1.000 54.600 -1.000 21.165 -0.950 21.165 -0.950 20.665 ;
      POLYGON -2.450 44.715 -2.450 45.215 -2.400 45.215 -2.400 68.100 -2.450 68.100 -2.450 68.600 -2.400 68.600 -2.400 93.600 -2.450 93.600 -2.450 94.100 -2.400 94.100 -2.400 110.280 -2.450 110.280 -2.450 110.780 -1.950 110.780 -1.950 110.280 -2.000 110.280 -2.000 94.100 -1.950 94.100 -1.950 93.600 -2.000 93.600 -2.000 68.600 -1.950 68.600 -1.950 68.100 -2.000 68.100 -2.000 45.215 -1.950 45.215 -1.950 44.715 ;
      RECT 1.800 48.100 20.800 60.100 ;
      RECT 0.000 54.600 0.500 55.100 ;
      RECT 1.800 61.600 20.800 73.600 ;
      RECT 0.000 68.100 0.500 68.600 ;
      RECT 1.800 75.100 20.800 87.100 ;
      POLYGON -3.450 81.600 -3.450 82.100 -3.400 82.100 -3.400 95.100 -3.450 95.100 -3.450 95.600 -3.400 95.600 -3.400 106.180 -3.450 106.180 -3.450 106.680 -3.400 106.680 -3.400 117.470 -3.450 117.470 -3.450 117.970 -2.950 117.970 -2.950 117.470 -3.000 117.470 -3.000 106.680 -2.950 106.680 -2.950 106.180 -3.000 106.180 -3.000 95.600 -2.950 95.600 -2.950 95.100 -3.000 95.100 -3.000 82.100 -2.950 82.100 -2.950 81.600 ;
      RECT 0.000 81.600 0.500 82.100 ;
      RECT 1.800 88.600 20.800 100.600 ;
      RECT 0.000 95.100 0.500 95.600 ;
      POLYGON -4.450 105.680 -4.450 106.180 -4.400 106.180 -4.400 133.640 -4.450 133.640 -4.450 134.140 -3.950 134.140 -3.950 133.640 -4.000 133.640 -4.000 106.180 -3.950 106.180 -3.950 105.680 ;
      POLYGON -5.450 106.680 -5.450 107.180 -5.400 107.180 -5.400 131.640 -5.450 131.640 -5.450 132.140 -5.400 132.140 -5.400 147.790 -5.450 147.790 -5.450 148.290 -5.400 148.290 -5.400 152.795 -5.450 152.795 -5.450 153.295 -4.950 153.295 -4.950 152.795 -5.000 152.795 -5.000 148.290 -4.950 148.290 -4.950 147.790 -5.000 147.790 -5.000 132.140 -4.950 132.140 -4.950 131.640 -5.000 131.640 -5.000 107.180 -4.950 107.180 -4.950 106.680 ;
      POLYGON -8.450 117.970 -8.450 118.470 -8.400 118.470 -8.400 136.240 -8.450 136.240 -8.450 136.740 -8.400 136.740 -8.400 148.290 -8.450 148.290 -8.450 148.790 -7.950 148.790 -7.950 148.290 -8.000 148.290 -8.000 136.740 -7.950 136.740 -7.950 136.240 -8.000 136.240 -8.000 118.470 -7.950 118.470 -7.950 117.970 ;
      RECT 52.520 126.890 77.520 138.890 ;
      RECT 80.770 126.890 105.770 138.890 ;
      RECT 50.720 133.640 51.220 134.140 ;
      RECT 78.970 134.140 79.470 134.640 ;
      POLYGON -6.450 153.835 -6.450 154.335 -6.400 154.335 -6.400 175.905 -6.450 175.905 -6.450 176.405 -5.950 176.405 -5.950 175.905 -6.000 175.905 -6.000 154.335 -5.950 154.335 -5.950 153.835 ;
      RECT 1.800 169.405 176.800 181.405 ;
      RECT 0.000 175.905 0.500 176.405 ;
    LAYER met4 ;
      POLYGON 3.300 48.600 3.300 54.600 0.000 54.600 0.000 55.100 3.300 55.100 3.300 59.600 20.300 59.600 20.300 48.600 ;
      POLYGON 3.300 62.100 3.300 68.100 0.000 68.100 0.000 68.600 3.300 68.600 3.300 73.100 20.300 73.100 20.300 62.100 ;
      POLYGON 3.300 75.600 3.300 81.600 0.000 81.600 0.000 82.100 3.300 82.100 3.300 86.600 20.300 86.600 20.300 75.600 ;
      POLYGON 3.300 89.100 3.300 95.100 0.000 95.100 0.000 95.600 3.300 95.600 3.300 100.100 20.300 100.100 20.300 89.100 ;
      POLYGON 54.020 127.390 54.020 133.640 50.720 133.640 50.720 134.140 54.020 134.140 54.020 138.390 77.020 138.390 77.020 127.390 ;
      POLYGON 82.270 127.390 82.270 134.140 78.970 134.140 78.970 134.640 82.270 134.640 82.270 138.390 105.270 138.390 105.270 127.390 ;
      POLYGON 3.300 169.905 3.300 175.905 0.000 175.905 0.000 176.405 3.300 176.405 3.300 180.905 176.300 180.905 176.300 169.905 ;
  END
END emi_opamp

END LIBRARY
