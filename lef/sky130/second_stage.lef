# second_stage, written by 'hodemir lef --kit sky130' from build/sky130/gds/second_stage.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO second_stage
  CLASS BLOCK ;
  FOREIGN second_stage ;
  ORIGIN 0.960 0.965 ;
  SIZE 29.650 BY 9.060 ;
  SYMMETRY X Y ;
  PIN c
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 5.970 6.230 6.230 ;
    END
  END c
  PIN casc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 6.470 27.885 6.730 ;
    END
  END casc
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 2.370 8.995 2.630 ;
    END
  END out
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.835 -0.840 28.565 -0.430 ;
        RECT -0.835 -0.430 -0.425 7.560 ;
        RECT 28.155 -0.430 28.565 7.560 ;
        RECT -0.835 7.560 28.565 7.970 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.835 -0.840 28.565 -0.430 ;
      RECT -0.835 -0.430 -0.425 7.560 ;
      RECT 28.155 -0.430 28.565 7.560 ;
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
      RECT 10.830 -0.020 11.000 5.020 ;
      RECT 13.120 -0.020 13.290 5.020 ;
      RECT 15.410 -0.020 15.580 5.020 ;
      RECT 16.700 -0.020 16.870 5.020 ;
      RECT 24.990 -0.020 25.160 5.020 ;
      RECT 26.280 -0.020 26.450 5.020 ;
      RECT 27.070 -0.020 27.240 5.020 ;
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
      RECT 11.295 5.210 12.825 5.560 ;
      RECT 13.585 5.210 15.115 5.560 ;
      RECT 17.105 5.210 24.755 5.560 ;
      RECT 26.675 5.210 26.845 5.560 ;
      RECT -0.835 7.560 28.565 7.970 ;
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
      RECT 10.785 0.040 11.045 4.960 ;
      RECT 13.075 0.040 13.335 4.960 ;
      RECT 15.365 0.040 15.625 4.960 ;
      RECT 16.655 0.040 16.915 4.960 ;
      RECT 24.945 0.040 25.205 4.960 ;
      RECT 26.235 0.040 26.495 4.960 ;
      RECT 27.025 0.040 27.285 4.960 ;
      RECT 27.595 3.340 27.855 6.760 ;
      RECT 0.410 5.240 0.670 7.260 ;
      RECT 1.200 5.240 1.460 6.260 ;
      RECT 1.990 5.240 2.250 6.260 ;
      RECT 2.780 5.240 3.040 6.260 ;
      RECT 3.570 5.240 3.830 6.260 ;
      RECT 4.360 5.240 4.620 6.260 ;
      RECT 5.150 5.240 5.410 6.260 ;
      RECT 5.940 5.240 6.200 6.260 ;
      RECT 6.730 5.240 6.990 6.760 ;
      RECT 7.520 5.240 7.780 6.760 ;
      RECT 8.310 5.240 8.570 6.760 ;
      RECT 9.100 5.240 9.360 6.760 ;
      RECT 11.930 5.240 12.190 6.760 ;
      RECT 14.220 5.240 14.480 6.760 ;
      RECT 20.800 5.240 21.060 6.760 ;
      RECT 26.630 5.240 26.890 7.260 ;
    LAYER met2 ;
      RECT 1.565 1.370 9.785 1.630 ;
      RECT -0.835 1.870 27.315 2.130 ;
      RECT 10.755 2.870 16.945 3.130 ;
      RECT 13.045 3.370 27.885 3.630 ;
      RECT -0.835 6.970 26.920 7.230 ;
  END
END second_stage

END LIBRARY
