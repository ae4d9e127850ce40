# sf_tap: written by `sfcells build` (crates/sfgeom/src/lefout.rs)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sf_tap
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN sf_tap 0.000 0.000 ;
  SIZE 80.000 BY 22.680 ;
  SYMMETRY X Y R90 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.200 80.000 4.200 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 18.480 80.000 21.480 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.300 1.550 79.700 3.850 ;
      RECT 0.300 18.830 79.700 21.010 ;
      RECT 2.160 5.160 77.840 6.840 ;
      RECT 3.710 3.750 4.290 5.260 ;
      RECT 11.710 3.750 12.290 5.260 ;
      RECT 19.710 3.750 20.290 5.260 ;
      RECT 27.710 3.750 28.290 5.260 ;
      RECT 35.710 3.750 36.290 5.260 ;
      RECT 43.710 3.750 44.290 5.260 ;
      RECT 51.710 3.750 52.290 5.260 ;
      RECT 59.710 3.750 60.290 5.260 ;
      RECT 67.710 3.750 68.290 5.260 ;
      RECT 75.710 3.750 76.290 5.260 ;
    LAYER Metal2 ;
      RECT 0.000 1.200 80.000 4.200 ;
      RECT 0.000 18.480 80.000 21.480 ;
  END
END sf_tap

END LIBRARY
