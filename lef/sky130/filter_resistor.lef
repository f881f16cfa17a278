# filter_resistor, written by 'hodemir lef --kit sky130' from build/sky130/gds/filter_resistor.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO filter_resistor
  CLASS BLOCK ;
  FOREIGN filter_resistor ;
  ORIGIN 1.040 1.040 ;
  SIZE 9.560 BY 22.800 ;
  SYMMETRY X Y ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.200 0.200 1.610 2.280 ;
    END
  END inp
  PIN inp_f
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.870 0.200 7.280 2.280 ;
    END
  END inp_f
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.915 -0.915 8.395 -0.505 ;
        RECT -0.915 -0.505 -0.505 21.225 ;
        RECT 7.985 -0.505 8.395 21.225 ;
        RECT -0.915 21.225 8.395 21.635 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.915 -0.915 8.395 -0.505 ;
      RECT -0.915 -0.505 -0.505 21.225 ;
      RECT 7.985 -0.505 8.395 21.225 ;
      RECT 0.200 0.200 1.610 2.280 ;
      RECT 2.090 0.200 3.500 2.280 ;
      RECT 3.980 0.200 5.390 2.280 ;
      RECT 5.870 0.200 7.280 2.280 ;
      RECT 0.200 18.440 1.610 20.520 ;
      RECT 2.090 18.440 3.500 20.520 ;
      RECT 3.980 18.440 5.390 20.520 ;
      RECT 5.870 18.440 7.280 20.520 ;
      RECT -0.915 21.225 8.395 21.635 ;
    LAYER met1 ;
      RECT 2.090 0.200 5.390 2.280 ;
      RECT 0.200 18.440 3.500 20.520 ;
      RECT 3.980 18.440 7.280 20.520 ;
    LAYER met2 ;
      RECT -0.915 -0.840 -0.550 -0.580 ;
      RECT -0.915 0.590 1.065 0.850 ;
      RECT -0.915 1.630 6.735 1.890 ;
  END
END filter_resistor

END LIBRARY
