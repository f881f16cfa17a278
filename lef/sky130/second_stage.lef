# second_stage, written by 'hodemir lef --kit sky130' from build/sky130/gds/second_stage.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO second_stage
  CLASS BLOCK ;
  FOREIGN second_stage ;
  ORIGIN 0.960 0.965 ;
  SIZE 30.150 BY 9.060 ;
  SYMMETRY X Y ;
  PIN c
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 5.970 5.440 6.230 ;
    END
  END c
  PIN casc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 6.470 28.385 6.730 ;
    END
  END casc
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -0.835 2.370 9.495 2.630 ;
    END
  END out
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.835 -0.840 29.065 -0.430 ;
        RECT -0.835 -0.430 -0.425 7.560 ;
        RECT 28.655 -0.430 29.065 7.560 ;
        RECT -0.835 7.560 29.065 7.970 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.835 -0.840 29.065 -0.430 ;
      RECT -0.835 -0.430 -0.425 7.560 ;
      RECT 28.655 -0.430 29.065 7.560 ;
      RECT 0.060 -0.020 0.230 5.020 ;
      RECT 0.850 -0.020 1.020 5.020 ;
      RECT 1.640 -0.020 1.810 5.020 ;
      RECT 2.430 -0.020 2.600 5.020 ;
      RECT 3.220 -0.020 3.390 5.020 ;
      RECT 4.010 -0.020 4.180 5.020 ;
      RECT 4.800 -0.020 4.970 5.020 ;
      RECT 5.590 -0.020 5.760 5.020 ;
      RECT 6.880 -0.020 7.050 5.020 ;
      RECT 7.670 -0.020 7.840 5.020 ;
      RECT 8.460 -0.020 8.630 5.020 ;
      RECT 9.250 -0.020 9.420 5.020 ;
      RECT 10.040 -0.020 10.210 5.020 ;
      RECT 11.330 -0.020 11.500 5.020 ;
      RECT 13.620 -0.020 13.790 5.020 ;
      RECT 15.910 -0.020 16.080 5.020 ;
      RECT 17.200 -0.020 17.370 5.020 ;
      RECT 25.490 -0.020 25.660 5.020 ;
      RECT 26.780 -0.020 26.950 5.020 ;
      RECT 27.570 -0.020 27.740 5.020 ;
      RECT 0.455 5.210 0.625 5.560 ;
      RECT 1.245 5.210 1.415 5.560 ;
      RECT 2.035 5.210 2.205 5.560 ;
      RECT 2.825 5.210 2.995 5.560 ;
      RECT 3.615 5.210 3.785 5.560 ;
      RECT 4.405 5.210 4.575 5.560 ;
      RECT 5.195 5.210 5.365 5.560 ;
      RECT 7.275 5.210 7.445 5.560 ;
      RECT 8.065 5.210 8.235 5.560 ;
      RECT 8.855 5.210 9.025 5.560 ;
      RECT 9.645 5.210 9.815 5.560 ;
      RECT 11.795 5.210 13.325 5.560 ;
      RECT 14.085 5.210 15.615 5.560 ;
      RECT 17.605 5.210 25.255 5.560 ;
      RECT 27.175 5.210 27.345 5.560 ;
      RECT -0.835 7.560 29.065 7.970 ;
    LAYER met1 ;
      RECT 0.015 0.040 0.275 4.960 ;
      RECT 0.805 0.040 1.065 4.960 ;
      RECT 1.595 0.040 1.855 4.960 ;
      RECT 2.385 0.040 2.645 4.960 ;
      RECT 3.175 0.040 3.435 4.960 ;
      RECT 3.965 0.040 4.225 4.960 ;
      RECT 4.755 0.040 5.015 4.960 ;
      RECT 5.545 0.040 5.805 4.960 ;
      RECT 6.835 0.040 7.095 4.960 ;
      RECT 7.625 0.040 7.885 4.960 ;
      RECT 8.415 0.040 8.675 4.960 ;
      RECT 9.205 0.040 9.465 4.960 ;
      RECT 9.995 0.040 10.255 4.960 ;
      RECT 11.285 0.040 11.545 4.960 ;
      RECT 13.575 0.040 13.835 4.960 ;
      RECT 15.865 0.040 16.125 4.960 ;
      RECT 17.155 0.040 17.415 4.960 ;
      RECT 25.445 0.040 25.705 4.960 ;
      RECT 26.735 0.040 26.995 4.960 ;
      RECT 27.525 0.040 27.785 4.960 ;
      RECT 28.095 3.340 28.355 6.760 ;
      RECT 0.410 5.240 0.670 7.260 ;
      RECT 1.200 5.240 1.460 6.260 ;
      RECT 1.990 5.240 2.250 6.260 ;
      RECT 2.780 5.240 3.040 6.260 ;
      RECT 3.570 5.240 3.830 6.260 ;
      RECT 4.360 5.240 4.620 6.260 ;
      RECT 5.150 5.240 5.410 6.260 ;
      RECT 7.230 5.240 7.490 6.760 ;
      RECT 8.020 5.240 8.280 6.760 ;
      RECT 8.810 5.240 9.070 6.760 ;
      RECT 9.600 5.240 9.860 6.760 ;
      RECT 12.430 5.240 12.690 6.760 ;
      RECT 14.720 5.240 14.980 6.760 ;
      RECT 21.300 5.240 21.560 6.760 ;
      RECT 27.130 5.240 27.390 7.260 ;
    LAYER met2 ;
      RECT 1.565 1.370 10.285 1.630 ;
      RECT -0.835 1.870 27.815 2.130 ;
      RECT 11.255 2.870 17.445 3.130 ;
      RECT 13.545 3.370 28.385 3.630 ;
      RECT -0.835 6.970 27.420 7.230 ;
  END
END second_stage

END LIBRARY
