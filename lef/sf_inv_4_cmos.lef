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
    ANTENNADIFFAREA 5.4832 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 46.420 21.720 49.580 22.680 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.9568 LAYER Metal1 ;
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
      RECT 40.000 11.020 42.690 11.280 ;
      RECT 40.600 1.550 45.965 3.850 ;
      RECT 40.600 18.830 45.965 21.010 ;
      RECT 41.105 6.740 41.805 9.580 ;
      RECT 41.105 12.720 41.805 14.920 ;
      RECT 41.515 6.740 41.805 9.580 ;
      RECT 41.515 12.720 41.805 14.920 ;
      RECT 41.830 11.020 42.690 11.280 ;
      RECT 42.115 3.750 42.405 9.580 ;
      RECT 42.115 6.740 42.405 9.580 ;
      RECT 42.115 12.720 42.405 14.920 ;
      RECT 42.115 12.720 42.405 18.930 ;
      RECT 42.715 12.720 43.005 14.920 ;
      RECT 42.715 12.720 43.415 14.920 ;
      RECT 46.420 6.785 49.580 22.045 ;
      RECT 50.035 1.550 79.700 3.850 ;
      RECT 50.035 18.830 79.700 21.010 ;
    LAYER Metal2 ;
      RECT 0.000 1.200 80.000 4.200 ;
      RECT 0.000 18.480 80.000 21.480 ;
      RECT 41.105 6.785 49.580 9.535 ;
      RECT 41.105 12.855 49.580 14.785 ;
      RECT 46.420 6.785 49.580 18.240 ;
  END
END sf_inv_4_cmos

END LIBRARY
