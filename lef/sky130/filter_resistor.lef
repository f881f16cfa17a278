# filter_resistor, written by 'hodemir lef --kit sky130' from build/sky130/gds/filter_resistor.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO filter_resistor
  CLASS BLOCK ;
  FOREIGN filter_resistor ;
  ORIGIN 1.040 1.040 ;
  SIZE 3.890 BY 22.800 ;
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
        RECT 0.200 18.440 1.610 20.520 ;
    END
  END inp_f
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.915 -0.915 2.725 -0.505 ;
        RECT -0.915 -0.505 -0.505 21.225 ;
        RECT 2.315 -0.505 2.725 21.225 ;
        RECT -0.915 21.225 2.725 21.635 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.915 -0.915 2.725 -0.505 ;
      RECT -0.915 -0.505 -0.505 21.225 ;
      RECT 2.315 -0.505 2.725 21.225 ;
      RECT 0.200 0.200 1.610 2.280 ;
      RECT 0.200 18.440 1.610 20.520 ;
      RECT -0.915 21.225 2.725 21.635 ;
    LAYER met2 ;
      RECT -0.915 -0.840 -0.550 -0.580 ;
      RECT -0.915 0.590 1.065 0.850 ;
      RECT -0.915 19.870 1.065 20.130 ;
  END
END filter_resistor

END LIBRARY
