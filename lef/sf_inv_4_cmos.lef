# sf_inv_4_cmos: written by `sfcells build` (crates/sfgeom/src/lefout.rs)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sf_inv_4_cmos
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN sf_inv_4_cmos 0.000 0.000 ;
  SIZE 80.000 BY 22.680 ;
  SYMMETRY X Y R90 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 47.660 21.720 48.340 22.680 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 39.660 0.000 40.340 0.900 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 39.660 21.720 40.340 22.680 ;
    END
  END A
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
      RECT 0.300 1.550 39.400 3.850 ;
      RECT 0.300 18.830 39.400 21.010 ;
      RECT 39.855 0.305 40.145 22.045 ;
      RECT 40.000 11.020 43.380 11.280 ;
      RECT 40.600 1.550 47.400 3.850 ;
      RECT 40.600 18.830 47.400 21.010 ;
      RECT 41.005 3.750 41.295 9.580 ;
      RECT 41.005 8.660 41.295 9.580 ;
      RECT 41.005 12.720 41.295 13.800 ;
      RECT 41.005 12.720 41.295 18.930 ;
      RECT 41.320 11.020 43.380 11.280 ;
      RECT 41.605 8.660 41.895 9.580 ;
      RECT 41.605 12.720 41.895 13.800 ;
      RECT 42.205 3.750 42.495 9.580 ;
      RECT 42.205 8.660 42.495 9.580 ;
      RECT 42.205 12.720 42.495 13.800 ;
      RECT 42.205 12.720 42.495 18.930 ;
      RECT 42.805 8.660 43.095 9.580 ;
      RECT 42.805 12.720 43.095 13.800 ;
      RECT 43.405 12.720 43.695 13.800 ;
      RECT 43.405 12.720 43.695 18.930 ;
      RECT 47.855 17.710 48.145 22.045 ;
      RECT 48.600 1.550 79.700 3.850 ;
      RECT 48.600 18.830 79.700 21.010 ;
    LAYER Metal2 ;
      RECT 0.000 1.200 80.000 4.200 ;
      RECT 0.000 18.480 80.000 21.480 ;
      RECT 41.605 8.660 48.145 8.950 ;
      RECT 41.605 13.115 48.145 13.405 ;
      RECT 47.855 8.660 48.145 18.000 ;
  END
END sf_inv_4_cmos

END LIBRARY
