# second_stage, written by 'hodemir lef --kit sky130' from build/sky130/gds/second_stage.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO second_stage
  CLASS BLOCK ;
  FOREIGN second_stage ;
  ORIGIN 0.960 0.965 ;
  SIZE 30.440 BY 9.060 ;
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
        RECT -0.835 6.470 28.675 6.730 ;
    END
  END casc
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 2.370 10.575 2.630 ;
    END
  END out
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.835 -0.840 29.355 -0.430 ;
        RECT -0.835 -0.430 -0.425 7.560 ;
        RECT 28.945 -0.430 29.355 7.560 ;
        RECT -0.835 7.560 29.355 7.970 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.835 -0.840 29.355 -0.430 ;
      RECT -0.835 -0.430 -0.425 7.560 ;
      RECT 28.945 -0.430 29.355 7.560 ;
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
      RECT 11.620 -0.020 11.790 5.020 ;
      RECT 13.910 -0.020 14.080 5.020 ;
      RECT 16.200 -0.020 16.370 5.020 ;
      RECT 17.490 -0.020 17.660 5.020 ;
      RECT 25.780 -0.020 25.950 5.020 ;
      RECT 27.070 -0.020 27.240 5.020 ;
      RECT 27.860 -0.020 28.030 5.020 ;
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
      RECT 12.085 5.210 13.615 5.560 ;
      RECT 14.375 5.210 15.905 5.560 ;
      RECT 17.895 5.210 25.545 5.560 ;
      RECT 27.465 5.210 27.635 5.560 ;
      RECT -0.835 7.560 29.355 7.970 ;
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
      RECT 11.575 0.040 11.835 4.960 ;
      RECT 13.865 0.040 14.125 4.960 ;
      RECT 16.155 0.040 16.415 4.960 ;
      RECT 17.445 0.040 17.705 4.960 ;
      RECT 25.735 0.040 25.995 4.960 ;
      RECT 27.025 0.040 27.285 4.960 ;
      RECT 27.815 0.040 28.075 4.960 ;
      RECT 28.385 3.340 28.645 6.760 ;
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
      RECT 9.890 5.240 10.150 6.760 ;
      RECT 12.720 5.240 12.980 6.760 ;
      RECT 15.010 5.240 15.270 6.760 ;
      RECT 21.590 5.240 21.850 6.760 ;
      RECT 27.420 5.240 27.680 7.260 ;
    LAYER met2 ;
      RECT 1.565 1.370 9.785 1.630 ;
      RECT -0.835 1.870 28.105 2.130 ;
      RECT 11.545 2.870 17.735 3.130 ;
      RECT 13.835 3.370 28.675 3.630 ;
      RECT -0.835 6.970 27.710 7.230 ;
  END
END second_stage

END LIBRARY
