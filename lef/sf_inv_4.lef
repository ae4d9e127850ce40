# sf_inv_4: written by `sfcells build` (crates/sfgeom/src/lefout.rs)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sf_inv_4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN sf_inv_4 0.000 0.000 ;
  SIZE 80.000 BY 22.680 ;
  SYMMETRY X Y R90 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 43.660 21.720 44.340 22.680 ;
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
      RECT 26.415 8.620 26.705 9.580 ;
      RECT 26.730 9.805 35.990 10.065 ;
      RECT 27.015 8.620 27.305 9.580 ;
      RECT 27.615 8.620 27.905 9.580 ;
      RECT 28.215 8.620 28.505 9.580 ;
      RECT 28.815 8.620 29.105 9.580 ;
      RECT 29.415 8.620 29.705 9.580 ;
      RECT 30.015 8.620 30.305 9.580 ;
      RECT 30.615 8.620 30.905 9.580 ;
      RECT 31.215 8.620 31.505 9.580 ;
      RECT 31.815 8.620 32.105 9.580 ;
      RECT 32.415 8.620 32.705 9.580 ;
      RECT 33.015 8.620 33.305 9.580 ;
      RECT 33.615 8.620 33.905 9.580 ;
      RECT 34.215 8.620 34.505 9.580 ;
      RECT 34.815 8.620 35.105 9.580 ;
      RECT 35.415 8.620 35.705 9.580 ;
      RECT 35.830 9.805 36.350 10.065 ;
      RECT 36.015 8.620 36.305 9.580 ;
      RECT 38.105 3.750 38.395 9.580 ;
      RECT 38.105 9.265 38.395 9.580 ;
      RECT 38.105 12.720 38.395 14.050 ;
      RECT 38.105 12.720 38.395 18.930 ;
      RECT 38.420 11.020 38.680 11.280 ;
      RECT 38.420 11.020 42.780 11.280 ;
      RECT 38.705 9.265 38.995 9.580 ;
      RECT 38.705 12.720 38.995 14.050 ;
      RECT 39.855 0.305 40.145 22.045 ;
      RECT 40.600 1.550 43.400 3.850 ;
      RECT 40.600 18.830 43.400 21.010 ;
      RECT 41.005 3.750 41.295 9.580 ;
      RECT 41.005 8.740 41.295 9.580 ;
      RECT 41.005 12.720 41.295 13.600 ;
      RECT 41.005 12.720 41.295 18.930 ;
      RECT 41.320 11.020 42.780 11.280 ;
      RECT 41.605 8.740 41.895 9.580 ;
      RECT 41.605 12.720 41.895 13.600 ;
      RECT 42.205 3.750 42.495 9.580 ;
      RECT 42.205 8.740 42.495 9.580 ;
      RECT 42.205 12.720 42.495 13.600 ;
      RECT 42.205 12.720 42.495 18.930 ;
      RECT 42.805 8.740 43.095 9.580 ;
      RECT 42.805 12.720 43.095 13.600 ;
      RECT 43.855 17.710 44.145 22.045 ;
      RECT 44.600 1.550 79.700 3.850 ;
      RECT 44.600 18.830 79.700 21.010 ;
    LAYER Metal2 ;
      RECT 0.000 1.200 80.000 4.200 ;
      RECT 0.000 18.480 80.000 21.480 ;
      RECT 26.415 8.740 41.895 9.030 ;
      RECT 27.015 9.290 35.705 9.580 ;
      RECT 36.015 9.790 37.600 10.080 ;
      RECT 37.310 9.285 37.600 13.530 ;
      RECT 37.310 9.285 38.995 9.575 ;
      RECT 37.310 13.240 38.995 13.530 ;
      RECT 41.605 8.740 44.145 9.030 ;
      RECT 41.605 13.015 44.145 13.305 ;
      RECT 43.855 8.740 44.145 18.000 ;
    LAYER Metal3 ;
      RECT 26.870 9.290 27.450 18.980 ;
      RECT 28.070 9.290 28.650 18.980 ;
      RECT 29.270 9.290 29.850 18.980 ;
      RECT 30.470 9.290 31.050 18.980 ;
      RECT 31.670 9.290 32.250 18.980 ;
      RECT 32.870 9.290 33.450 18.980 ;
      RECT 34.070 9.290 34.650 18.980 ;
      RECT 35.270 9.290 35.850 18.980 ;
  END
END sf_inv_4

END LIBRARY
