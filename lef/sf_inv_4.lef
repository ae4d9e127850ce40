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
      RECT 30.225 8.620 30.515 9.580 ;
      RECT 30.540 9.805 32.600 10.065 ;
      RECT 30.825 8.620 31.115 9.580 ;
      RECT 31.425 8.620 31.715 9.580 ;
      RECT 32.025 8.620 32.315 9.580 ;
      RECT 32.440 9.805 32.960 10.065 ;
      RECT 32.625 8.620 32.915 9.580 ;
      RECT 33.925 3.750 34.215 9.580 ;
      RECT 33.925 8.870 34.215 9.580 ;
      RECT 33.925 12.720 34.215 13.430 ;
      RECT 33.925 12.720 34.215 18.930 ;
      RECT 34.240 11.020 35.100 11.280 ;
      RECT 34.525 8.870 34.815 9.580 ;
      RECT 34.525 12.720 34.815 13.430 ;
      RECT 34.940 11.020 37.045 11.280 ;
      RECT 35.125 12.720 35.415 13.430 ;
      RECT 35.125 12.720 35.415 18.930 ;
      RECT 37.505 3.750 37.795 9.580 ;
      RECT 37.505 9.080 37.795 9.580 ;
      RECT 37.505 12.720 37.795 13.450 ;
      RECT 37.505 12.720 37.795 18.930 ;
      RECT 37.820 11.020 38.680 11.280 ;
      RECT 37.820 11.020 43.380 11.280 ;
      RECT 38.105 9.080 38.395 9.580 ;
      RECT 38.105 12.720 38.395 13.450 ;
      RECT 38.705 12.720 38.995 13.450 ;
      RECT 38.705 12.720 38.995 18.930 ;
      RECT 39.855 0.305 40.145 22.045 ;
      RECT 40.570 12.235 41.480 12.495 ;
      RECT 40.600 1.550 47.400 3.850 ;
      RECT 40.600 18.830 47.400 21.010 ;
      RECT 41.005 3.750 41.295 9.580 ;
      RECT 41.005 8.610 41.295 9.580 ;
      RECT 41.005 12.720 41.295 13.680 ;
      RECT 41.005 12.720 41.295 18.930 ;
      RECT 41.320 11.020 43.380 11.280 ;
      RECT 41.320 12.235 44.580 12.495 ;
      RECT 41.605 8.610 41.895 9.580 ;
      RECT 41.605 12.720 41.895 13.680 ;
      RECT 42.205 3.750 42.495 9.580 ;
      RECT 42.205 8.610 42.495 9.580 ;
      RECT 42.205 12.720 42.495 13.680 ;
      RECT 42.205 12.720 42.495 18.930 ;
      RECT 42.805 8.610 43.095 9.580 ;
      RECT 42.805 12.720 43.095 13.680 ;
      RECT 43.405 3.750 43.695 9.580 ;
      RECT 43.405 8.610 43.695 9.580 ;
      RECT 43.405 12.720 43.695 13.680 ;
      RECT 43.405 12.720 43.695 18.930 ;
      RECT 44.005 12.720 44.295 13.680 ;
      RECT 44.605 12.720 44.895 13.680 ;
      RECT 44.605 12.720 44.895 18.930 ;
      RECT 47.855 17.710 48.145 22.045 ;
      RECT 48.600 1.550 79.700 3.850 ;
      RECT 48.600 18.830 79.700 21.010 ;
    LAYER Metal2 ;
      RECT 0.000 1.200 80.000 4.200 ;
      RECT 0.000 18.480 80.000 21.480 ;
      RECT 30.225 8.620 41.895 8.910 ;
      RECT 30.825 9.290 32.315 9.580 ;
      RECT 32.625 9.790 37.000 10.080 ;
      RECT 34.525 9.120 36.210 9.410 ;
      RECT 34.525 12.930 36.210 13.220 ;
      RECT 36.710 9.185 37.000 13.230 ;
      RECT 36.710 9.185 38.395 9.475 ;
      RECT 36.710 12.940 38.395 13.230 ;
      RECT 40.410 12.220 41.110 12.510 ;
      RECT 41.605 8.620 48.145 8.910 ;
      RECT 41.605 13.055 48.145 13.345 ;
      RECT 47.855 8.620 48.145 18.000 ;
    LAYER Metal3 ;
      RECT 30.680 9.290 31.260 18.980 ;
      RECT 31.880 9.290 32.460 18.980 ;
      RECT 35.920 9.120 36.210 13.220 ;
      RECT 35.920 12.220 40.905 12.510 ;
  END
END sf_inv_4

END LIBRARY
