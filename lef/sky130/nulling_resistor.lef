# nulling_resistor, written by 'hodemir lef --kit sky130' from build/sky130/gds/nulling_resistor.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nulling_resistor
  CLASS BLOCK ;
  FOREIGN nulling_resistor ;
  ORIGIN 1.040 1.040 ;
  SIZE 5.780 BY 16.745 ;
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
        RECT 2.090 0.200 3.500 2.280 ;
    END
  END cz
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.915 -0.915 4.615 -0.505 ;
        RECT -0.915 -0.505 -0.505 15.170 ;
        RECT 4.205 -0.505 4.615 15.170 ;
        RECT -0.915 15.170 4.615 15.580 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.915 -0.915 4.615 -0.505 ;
      RECT -0.915 -0.505 -0.505 15.170 ;
      RECT 4.205 -0.505 4.615 15.170 ;
      RECT 0.200 0.200 1.610 2.280 ;
      RECT 2.090 0.200 3.500 2.280 ;
      RECT 0.200 12.385 1.610 14.465 ;
      RECT 2.090 12.385 3.500 14.465 ;
      RECT -0.915 15.170 4.615 15.580 ;
    LAYER met1 ;
      RECT 0.200 12.385 3.500 14.465 ;
    LAYER met2 ;
      RECT -0.915 -0.840 -0.550 -0.580 ;
      RECT -0.915 0.590 1.065 0.850 ;
      RECT -0.915 1.630 2.955 1.890 ;
  END
END nulling_resistor

END LIBRARY
