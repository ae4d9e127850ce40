# sf_dfrbp_4_cmos: written by `sfcells build` (crates/sfgeom/src/lefout.rs)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sf_dfrbp_4_cmos
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN sf_dfrbp_4_cmos 0.000 0.000 ;
  SIZE 80.000 BY 22.680 ;
  SYMMETRY X Y R90 ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 14.3352 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 50.420 21.720 53.580 22.680 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 39.660 0.000 40.340 0.900 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 39.660 21.720 40.340 22.680 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 3.660 21.720 4.340 22.680 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 15.660 21.720 16.340 22.680 ;
    END
  END RESET_B
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7161 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 31.660 21.720 32.340 22.680 ;
    END
  END Q_N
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
      RECT 0.300 1.550 3.400 3.850 ;
      RECT 0.300 18.830 3.400 21.010 ;
      RECT 1.055 3.750 1.345 8.580 ;
      RECT 1.055 7.880 1.345 8.580 ;
      RECT 1.055 13.220 1.345 14.300 ;
      RECT 1.055 13.220 1.345 18.930 ;
      RECT 1.325 8.940 1.675 9.260 ;
      RECT 1.655 7.880 1.945 8.580 ;
      RECT 1.655 7.880 1.945 8.745 ;
      RECT 1.655 12.955 1.945 14.300 ;
      RECT 1.655 13.220 1.945 14.300 ;
      RECT 2.255 3.750 2.545 8.580 ;
      RECT 2.255 7.880 2.545 8.580 ;
      RECT 2.255 13.220 2.545 14.300 ;
      RECT 2.255 13.220 2.545 18.930 ;
      RECT 2.525 9.440 2.875 9.760 ;
      RECT 2.855 7.880 3.145 8.580 ;
      RECT 2.855 13.220 3.145 14.300 ;
      RECT 3.855 8.955 4.145 22.045 ;
      RECT 4.600 1.550 15.400 3.850 ;
      RECT 4.600 18.830 15.400 21.010 ;
      RECT 4.655 3.750 4.945 8.580 ;
      RECT 4.655 8.200 4.945 8.580 ;
      RECT 4.655 13.220 4.945 13.820 ;
      RECT 4.655 13.220 4.945 18.930 ;
      RECT 4.925 8.940 5.275 9.260 ;
      RECT 5.255 7.455 5.545 8.580 ;
      RECT 5.255 8.200 5.545 8.580 ;
      RECT 5.255 13.220 5.545 13.820 ;
      RECT 5.255 13.220 5.545 14.245 ;
      RECT 5.855 7.455 6.145 8.580 ;
      RECT 5.855 8.200 6.145 8.580 ;
      RECT 6.125 9.440 6.475 9.760 ;
      RECT 6.455 6.955 6.745 8.580 ;
      RECT 6.455 8.200 6.745 8.580 ;
      RECT 6.455 13.220 6.745 13.600 ;
      RECT 6.455 13.220 6.745 14.245 ;
      RECT 6.725 9.940 7.075 10.260 ;
      RECT 7.055 13.220 7.345 13.600 ;
      RECT 7.055 13.220 7.345 14.245 ;
      RECT 7.655 3.750 7.945 8.580 ;
      RECT 7.655 8.200 7.945 8.580 ;
      RECT 7.655 13.220 7.945 13.820 ;
      RECT 7.655 13.220 7.945 18.930 ;
      RECT 7.925 10.440 8.275 10.760 ;
      RECT 8.255 8.200 8.545 8.580 ;
      RECT 8.255 8.200 8.545 8.745 ;
      RECT 8.255 12.955 8.545 13.820 ;
      RECT 8.255 13.220 8.545 13.820 ;
      RECT 8.855 7.455 9.145 8.580 ;
      RECT 8.855 8.200 9.145 8.580 ;
      RECT 8.855 13.220 9.145 13.600 ;
      RECT 8.855 13.220 9.145 18.930 ;
      RECT 9.125 10.940 9.475 11.260 ;
      RECT 9.455 6.455 9.745 8.580 ;
      RECT 9.455 8.200 9.745 8.580 ;
      RECT 9.455 13.220 9.745 13.600 ;
      RECT 9.455 13.220 9.745 14.745 ;
      RECT 10.055 3.750 10.345 8.580 ;
      RECT 10.055 8.200 10.345 8.580 ;
      RECT 10.055 13.220 10.345 13.600 ;
      RECT 10.055 13.220 10.345 18.930 ;
      RECT 10.325 10.940 10.675 11.260 ;
      RECT 10.655 7.455 10.945 8.580 ;
      RECT 10.655 8.200 10.945 8.580 ;
      RECT 10.655 13.220 10.945 13.600 ;
      RECT 10.655 13.220 10.945 14.745 ;
      RECT 11.255 6.455 11.545 8.580 ;
      RECT 11.255 8.200 11.545 8.580 ;
      RECT 11.525 9.940 11.875 10.260 ;
      RECT 11.855 6.955 12.145 8.580 ;
      RECT 11.855 8.200 12.145 8.580 ;
      RECT 11.855 13.220 12.145 13.600 ;
      RECT 11.855 13.220 12.145 14.745 ;
      RECT 12.125 9.440 12.475 9.760 ;
      RECT 12.455 13.220 12.745 13.600 ;
      RECT 12.455 13.220 12.745 14.245 ;
      RECT 13.055 6.955 13.345 8.580 ;
      RECT 13.055 8.200 13.345 8.580 ;
      RECT 13.325 9.940 13.675 10.260 ;
      RECT 13.655 8.200 13.945 8.580 ;
      RECT 13.655 8.200 13.945 8.745 ;
      RECT 13.655 13.220 13.945 13.600 ;
      RECT 13.655 13.220 13.945 14.245 ;
      RECT 13.925 9.440 14.275 9.760 ;
      RECT 14.255 12.955 14.545 13.600 ;
      RECT 14.255 13.220 14.545 13.600 ;
      RECT 15.855 10.955 16.145 22.045 ;
      RECT 16.600 1.550 31.400 3.850 ;
      RECT 16.600 18.830 31.400 21.010 ;
      RECT 16.655 3.750 16.945 8.580 ;
      RECT 16.655 8.200 16.945 8.580 ;
      RECT 16.655 13.220 16.945 13.820 ;
      RECT 16.655 13.220 16.945 18.930 ;
      RECT 16.925 10.440 17.275 10.760 ;
      RECT 17.255 7.955 17.545 8.580 ;
      RECT 17.255 8.200 17.545 8.580 ;
      RECT 17.255 13.220 17.545 13.820 ;
      RECT 17.855 7.455 18.145 8.580 ;
      RECT 17.855 8.200 18.145 8.580 ;
      RECT 17.855 13.220 18.145 13.600 ;
      RECT 17.855 13.220 18.145 18.930 ;
      RECT 18.125 11.440 18.475 11.760 ;
      RECT 18.455 6.955 18.745 8.580 ;
      RECT 18.455 8.200 18.745 8.580 ;
      RECT 18.455 13.220 18.745 13.600 ;
      RECT 18.455 13.220 18.745 14.245 ;
      RECT 19.055 3.750 19.345 8.580 ;
      RECT 19.055 8.200 19.345 8.580 ;
      RECT 19.055 13.220 19.345 13.600 ;
      RECT 19.055 13.220 19.345 18.930 ;
      RECT 19.325 10.940 19.675 11.260 ;
      RECT 19.655 7.455 19.945 8.580 ;
      RECT 19.655 8.200 19.945 8.580 ;
      RECT 19.655 13.220 19.945 13.600 ;
      RECT 19.655 13.220 19.945 14.245 ;
      RECT 20.255 6.955 20.545 8.580 ;
      RECT 20.255 8.200 20.545 8.580 ;
      RECT 20.525 9.440 20.875 9.760 ;
      RECT 20.855 8.200 21.145 8.580 ;
      RECT 20.855 8.200 21.145 8.745 ;
      RECT 20.855 13.220 21.145 13.600 ;
      RECT 20.855 13.220 21.145 14.245 ;
      RECT 21.125 9.940 21.475 10.260 ;
      RECT 21.455 12.955 21.745 13.600 ;
      RECT 21.455 13.220 21.745 13.600 ;
      RECT 22.055 3.750 22.345 8.580 ;
      RECT 22.055 7.880 22.345 8.580 ;
      RECT 22.055 13.220 22.345 14.300 ;
      RECT 22.055 13.220 22.345 18.930 ;
      RECT 22.325 10.440 22.675 10.760 ;
      RECT 22.655 7.880 22.945 8.580 ;
      RECT 22.655 7.880 22.945 8.745 ;
      RECT 22.655 12.955 22.945 14.300 ;
      RECT 22.655 13.220 22.945 14.300 ;
      RECT 23.255 3.750 23.545 8.580 ;
      RECT 23.255 7.880 23.545 8.580 ;
      RECT 23.255 13.220 23.545 14.300 ;
      RECT 23.255 13.220 23.545 18.930 ;
      RECT 23.525 9.440 23.875 9.760 ;
      RECT 23.855 7.880 24.145 8.580 ;
      RECT 23.855 13.220 24.145 14.300 ;
      RECT 24.455 3.750 24.745 8.580 ;
      RECT 24.455 7.880 24.745 8.580 ;
      RECT 24.455 13.220 24.745 14.300 ;
      RECT 24.455 13.220 24.745 18.930 ;
      RECT 24.725 9.440 25.675 9.760 ;
      RECT 25.055 7.880 25.345 8.580 ;
      RECT 25.055 7.880 25.345 8.745 ;
      RECT 25.055 12.955 25.345 14.300 ;
      RECT 25.055 13.220 25.345 14.300 ;
      RECT 25.655 3.750 25.945 8.580 ;
      RECT 25.655 7.880 25.945 8.580 ;
      RECT 25.655 13.220 25.945 14.300 ;
      RECT 25.655 13.220 25.945 18.930 ;
      RECT 31.855 7.955 32.145 22.045 ;
      RECT 32.600 1.550 39.400 3.850 ;
      RECT 32.600 18.830 39.400 21.010 ;
      RECT 39.855 0.305 40.145 22.045 ;
      RECT 40.600 1.550 49.965 3.850 ;
      RECT 40.600 18.830 49.965 21.010 ;
      RECT 41.055 8.455 41.345 11.280 ;
      RECT 41.200 11.020 45.690 11.280 ;
      RECT 42.305 6.020 43.005 9.580 ;
      RECT 42.305 12.720 43.005 17.000 ;
      RECT 42.715 6.020 43.005 9.580 ;
      RECT 42.715 12.720 43.005 17.000 ;
      RECT 43.030 11.020 45.690 11.280 ;
      RECT 43.315 3.750 43.605 9.580 ;
      RECT 43.315 6.020 43.605 9.580 ;
      RECT 43.315 12.720 43.605 17.000 ;
      RECT 43.315 12.720 43.605 18.930 ;
      RECT 43.915 6.020 44.205 9.580 ;
      RECT 43.915 12.720 44.205 17.000 ;
      RECT 44.515 3.750 44.805 9.580 ;
      RECT 44.515 6.020 44.805 9.580 ;
      RECT 44.515 12.720 44.805 17.000 ;
      RECT 44.515 12.720 44.805 18.930 ;
      RECT 45.115 6.020 45.405 9.580 ;
      RECT 45.115 6.020 45.815 9.580 ;
      RECT 45.115 12.720 45.405 17.000 ;
      RECT 45.715 12.720 46.005 17.000 ;
      RECT 45.715 12.720 46.005 18.930 ;
      RECT 50.420 6.220 53.580 22.045 ;
      RECT 54.035 1.550 79.700 3.850 ;
      RECT 54.035 18.830 79.700 21.010 ;
    LAYER Metal2 ;
      RECT 0.000 1.200 80.000 4.200 ;
      RECT 0.000 18.480 80.000 21.480 ;
      RECT 1.325 8.955 4.145 9.245 ;
      RECT 1.655 8.455 6.895 8.745 ;
      RECT 1.655 12.955 6.895 13.245 ;
      RECT 2.525 9.455 20.875 9.745 ;
      RECT 2.855 7.955 11.695 8.245 ;
      RECT 2.855 13.455 11.695 13.745 ;
      RECT 4.925 8.955 40.145 9.245 ;
      RECT 5.255 7.455 6.295 7.745 ;
      RECT 5.255 13.955 6.745 14.245 ;
      RECT 6.455 6.955 13.345 7.245 ;
      RECT 6.725 9.955 21.475 10.245 ;
      RECT 7.055 13.955 13.945 14.245 ;
      RECT 7.925 10.455 12.295 10.745 ;
      RECT 8.255 8.455 9.295 8.745 ;
      RECT 8.255 12.955 9.295 13.245 ;
      RECT 8.855 7.455 10.945 7.745 ;
      RECT 8.890 10.955 9.590 11.245 ;
      RECT 9.455 6.455 11.545 6.745 ;
      RECT 9.455 14.455 12.145 14.745 ;
      RECT 10.325 10.955 19.675 11.245 ;
      RECT 13.655 8.455 21.295 8.745 ;
      RECT 14.255 12.955 21.745 13.245 ;
      RECT 16.925 10.455 22.675 10.745 ;
      RECT 17.255 7.955 18.295 8.245 ;
      RECT 17.255 13.455 18.295 13.745 ;
      RECT 17.855 7.455 19.945 7.745 ;
      RECT 17.890 11.455 18.590 11.745 ;
      RECT 18.455 6.955 20.545 7.245 ;
      RECT 18.455 13.955 21.145 14.245 ;
      RECT 22.655 8.455 23.695 8.745 ;
      RECT 22.655 12.955 23.695 13.245 ;
      RECT 23.405 9.455 25.675 9.745 ;
      RECT 23.855 7.955 32.145 8.245 ;
      RECT 23.855 13.455 32.145 13.745 ;
      RECT 24.925 12.955 25.625 13.245 ;
      RECT 25.055 8.455 41.345 8.745 ;
      RECT 42.305 6.220 53.580 9.380 ;
      RECT 42.305 12.870 53.580 16.850 ;
      RECT 50.420 6.220 53.580 18.240 ;
    LAYER Metal3 ;
      RECT 6.005 7.455 6.295 14.245 ;
      RECT 6.605 8.455 6.895 13.245 ;
      RECT 9.005 8.455 9.295 13.245 ;
      RECT 11.405 7.955 11.695 13.745 ;
      RECT 12.005 6.955 12.295 14.245 ;
      RECT 18.005 7.955 18.295 13.745 ;
      RECT 21.005 8.455 21.295 13.245 ;
      RECT 23.405 8.455 23.695 13.245 ;
      RECT 25.205 8.455 25.495 13.245 ;
  END
END sf_dfrbp_4_cmos

END LIBRARY
