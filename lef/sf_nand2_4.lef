# sf_nand2_4: written by `sfcells build` (crates/sfgeom/src/lefout.rs)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sf_nand2_4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN sf_nand2_4 0.000 0.000 ;
  SIZE 80.000 BY 22.680 ;
  SYMMETRY X Y R90 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 11.8008 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 46.420 21.720 49.580 22.680 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.8112 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 39.660 0.000 40.340 0.900 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 39.660 21.720 40.340 22.680 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.8112 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 55.660 21.720 56.340 22.680 ;
    END
  END B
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
      RECT 33.925 3.750 34.215 9.580 ;
      RECT 33.925 8.620 34.215 9.580 ;
      RECT 33.925 12.720 34.215 13.680 ;
      RECT 33.925 12.720 34.215 18.930 ;
      RECT 34.240 11.020 35.100 11.280 ;
      RECT 34.525 8.620 34.815 9.580 ;
      RECT 34.525 12.720 34.815 13.680 ;
      RECT 34.940 11.020 37.045 11.280 ;
      RECT 35.125 12.720 35.415 13.680 ;
      RECT 35.125 12.720 35.415 18.930 ;
      RECT 37.505 8.420 37.795 9.580 ;
      RECT 37.505 12.720 37.795 13.880 ;
      RECT 37.505 12.720 37.795 18.930 ;
      RECT 37.820 11.020 38.080 11.280 ;
      RECT 37.820 11.020 42.090 11.280 ;
      RECT 38.105 8.420 38.395 9.580 ;
      RECT 38.105 12.720 38.395 13.880 ;
      RECT 38.405 9.805 38.695 10.120 ;
      RECT 38.420 9.805 38.680 10.065 ;
      RECT 38.705 3.750 38.995 9.580 ;
      RECT 38.705 8.420 38.995 9.580 ;
      RECT 38.705 12.720 38.995 13.880 ;
      RECT 38.705 12.720 38.995 18.930 ;
      RECT 39.855 0.305 40.145 22.045 ;
      RECT 40.325 12.235 41.990 12.495 ;
      RECT 40.600 1.550 45.965 3.850 ;
      RECT 40.600 18.830 45.965 21.010 ;
      RECT 41.105 5.780 41.805 9.580 ;
      RECT 41.105 12.720 41.805 16.680 ;
      RECT 41.515 5.780 41.805 9.580 ;
      RECT 41.515 12.720 41.805 16.680 ;
      RECT 41.830 11.020 42.090 11.280 ;
      RECT 41.830 12.235 42.690 12.495 ;
      RECT 42.115 5.780 42.405 9.580 ;
      RECT 42.115 12.720 42.405 16.680 ;
      RECT 42.115 12.720 42.405 18.930 ;
      RECT 42.415 9.805 42.705 10.120 ;
      RECT 42.430 9.805 42.690 10.065 ;
      RECT 42.715 3.750 43.005 9.580 ;
      RECT 42.715 5.780 43.005 9.580 ;
      RECT 42.715 12.720 43.005 16.680 ;
      RECT 42.715 12.720 43.415 16.680 ;
      RECT 46.420 5.815 49.580 22.045 ;
      RECT 50.035 1.550 55.400 3.850 ;
      RECT 50.035 18.830 55.400 21.010 ;
      RECT 50.285 9.805 50.575 11.295 ;
      RECT 50.875 5.620 51.575 9.580 ;
      RECT 51.285 5.620 51.575 9.580 ;
      RECT 51.730 9.820 52.330 18.930 ;
      RECT 51.885 5.620 52.175 9.580 ;
      RECT 51.885 5.620 52.175 18.930 ;
      RECT 55.855 9.820 56.145 22.045 ;
      RECT 56.600 1.550 79.700 3.850 ;
      RECT 56.600 18.830 79.700 21.010 ;
    LAYER Metal2 ;
      RECT 0.000 1.200 80.000 4.200 ;
      RECT 0.000 18.480 80.000 21.480 ;
      RECT 34.525 8.955 36.210 9.245 ;
      RECT 34.525 13.055 36.210 13.345 ;
      RECT 36.710 8.855 37.000 13.445 ;
      RECT 36.710 8.855 37.795 9.145 ;
      RECT 36.710 13.155 38.395 13.445 ;
      RECT 38.200 9.820 38.900 10.110 ;
      RECT 40.165 12.220 40.865 12.510 ;
      RECT 41.105 5.815 51.575 9.465 ;
      RECT 41.105 12.915 49.580 16.485 ;
      RECT 42.210 9.820 42.910 10.110 ;
      RECT 46.420 5.815 49.580 18.240 ;
      RECT 50.080 11.005 50.780 11.295 ;
      RECT 55.650 9.820 56.350 10.110 ;
    LAYER Metal3 ;
      RECT 35.920 8.955 36.210 13.345 ;
      RECT 35.920 12.220 40.660 12.510 ;
      RECT 36.710 11.005 50.780 11.295 ;
      RECT 38.405 9.820 56.145 10.110 ;
  END
END sf_nand2_4

END LIBRARY
