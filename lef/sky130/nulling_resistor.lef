# nulling_resistor, written by 'hodemir lef --kit sky130' from build/sky130/gds/nulling_resistor.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nulling_resistor
  CLASS BLOCK ;
  FOREIGN nulling_resistor ;
  ORIGIN 1.040 1.040 ;
  SIZE 7.670 BY 21.355 ;
  SYMMETRY X Y ;
  PIN c
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.200 0.200 1.610 2.280 ;
    END
  END c
  PIN cz
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.980 16.995 5.390 19.075 ;
    END
  END cz
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.915 -0.915 6.505 -0.505 ;
        RECT -0.915 -0.505 -0.505 19.780 ;
        RECT 6.095 -0.505 6.505 19.780 ;
        RECT -0.915 19.780 6.505 20.190 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.915 -0.915 6.505 -0.505 ;
      RECT -0.915 -0.505 -0.505 19.780 ;
      RECT 6.095 -0.505 6.505 19.780 ;
      RECT 0.200 0.200 1.610 2.280 ;
      RECT 2.090 0.200 3.500 2.280 ;
      RECT 3.980 0.200 5.390 2.280 ;
      RECT 0.200 16.995 1.610 19.075 ;
      RECT 2.090 16.995 3.500 19.075 ;
      RECT 3.980 16.995 5.390 19.075 ;
      RECT -0.915 19.780 6.505 20.190 ;
    LAYER met1 ;
      RECT 2.090 0.200 5.390 2.280 ;
      RECT 0.200 16.995 3.500 19.075 ;
    LAYER met2 ;
      RECT -0.915 -0.840 -0.550 -0.580 ;
      RECT -0.915 0.590 1.065 0.850 ;
      RECT -0.915 18.425 4.845 18.685 ;
  END
END nulling_resistor

END LIBRARY
