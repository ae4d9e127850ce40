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
    ANTENNADIFFAREA 16.0436 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 50.420 21.720 53.580 22.680 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1794 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 39.660 0.000 40.340 0.900 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 39.660 21.720 40.340 22.680 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 3.660 21.720 4.340 22.680 ;
    END
  END RESET_B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.9620 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 7.660 21.720 8.340 22.680 ;
    END
  END CLK
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7161 LAYER Metal1 ;
    PORT
      LAYER Metal2 ;
        RECT 35.660 21.720 36.340 22.680 ;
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
      RECT 3.855 8.955 4.145 22.045 ;
      RECT 4.600 1.550 7.400 3.850 ;
      RECT 4.600 18.830 7.400 21.010 ;
      RECT 7.855 9.955 8.145 22.045 ;
      RECT 8.600 1.550 35.400 3.850 ;
      RECT 8.600 18.830 35.400 21.010 ;
      RECT 19.655 3.750 19.945 8.580 ;
      RECT 19.655 7.140 19.945 8.580 ;
      RECT 19.655 13.220 19.945 15.400 ;
      RECT 19.655 13.220 19.945 18.930 ;
      RECT 19.925 9.940 20.875 10.260 ;
      RECT 20.255 7.140 20.545 8.580 ;
      RECT 20.255 7.140 20.545 8.745 ;
      RECT 20.255 12.955 20.545 15.400 ;
      RECT 20.255 13.220 20.545 15.400 ;
      RECT 20.855 3.750 21.145 8.580 ;
      RECT 20.855 7.140 21.145 8.580 ;
      RECT 20.855 13.220 21.145 15.400 ;
      RECT 20.855 13.220 21.145 18.930 ;
      RECT 21.125 9.940 22.075 10.260 ;
      RECT 21.455 7.140 21.745 8.580 ;
      RECT 21.455 13.220 21.745 15.400 ;
      RECT 22.055 3.750 22.345 8.580 ;
      RECT 22.055 7.140 22.345 8.580 ;
      RECT 22.055 13.220 22.345 15.400 ;
      RECT 22.055 13.220 22.345 18.930 ;
      RECT 22.325 8.940 22.675 9.260 ;
      RECT 22.655 6.455 22.945 8.580 ;
      RECT 22.655 7.880 22.945 8.580 ;
      RECT 22.655 13.220 22.945 13.820 ;
      RECT 22.655 13.220 22.945 15.245 ;
      RECT 22.925 10.940 23.275 11.260 ;
      RECT 23.255 5.455 23.545 8.580 ;
      RECT 23.255 7.880 23.545 8.580 ;
      RECT 23.255 13.220 23.545 13.820 ;
      RECT 23.255 13.220 23.545 18.930 ;
      RECT 23.525 9.940 24.475 10.260 ;
      RECT 23.855 6.455 24.145 8.580 ;
      RECT 23.855 7.690 24.145 8.580 ;
      RECT 24.455 5.455 24.745 8.580 ;
      RECT 24.455 7.690 24.745 8.580 ;
      RECT 24.455 13.220 24.745 14.575 ;
      RECT 24.455 13.220 24.745 16.245 ;
      RECT 24.725 11.940 25.675 12.260 ;
      RECT 25.055 13.220 25.345 14.575 ;
      RECT 25.055 13.220 25.345 15.245 ;
      RECT 25.655 13.220 25.945 14.575 ;
      RECT 25.655 13.220 25.945 16.245 ;
      RECT 25.925 9.940 26.275 10.260 ;
      RECT 26.255 6.455 26.545 8.580 ;
      RECT 26.255 8.200 26.545 8.580 ;
      RECT 26.255 12.955 26.545 13.600 ;
      RECT 26.255 13.220 26.545 13.600 ;
      RECT 26.525 11.940 26.875 12.260 ;
      RECT 26.855 8.200 27.145 8.580 ;
      RECT 26.855 8.200 27.145 8.745 ;
      RECT 26.855 13.220 27.145 13.600 ;
      RECT 26.855 13.220 27.145 18.930 ;
      RECT 27.125 10.440 27.475 10.760 ;
      RECT 27.455 7.455 27.745 8.580 ;
      RECT 27.455 8.200 27.745 8.580 ;
      RECT 27.455 12.955 27.745 13.600 ;
      RECT 27.455 13.220 27.745 13.600 ;
      RECT 27.725 8.940 28.075 9.260 ;
      RECT 28.055 3.750 28.345 8.580 ;
      RECT 28.055 8.200 28.345 8.580 ;
      RECT 28.055 13.220 28.345 13.600 ;
      RECT 28.055 13.220 28.345 18.930 ;
      RECT 28.325 9.440 29.275 9.760 ;
      RECT 28.655 7.140 28.945 8.580 ;
      RECT 28.655 7.140 28.945 8.745 ;
      RECT 28.655 12.955 28.945 15.400 ;
      RECT 28.655 13.220 28.945 15.400 ;
      RECT 29.255 3.750 29.545 8.580 ;
      RECT 29.255 7.140 29.545 8.580 ;
      RECT 29.255 13.220 29.545 15.400 ;
      RECT 29.255 13.220 29.545 18.930 ;
      RECT 29.855 7.455 30.145 8.580 ;
      RECT 29.855 7.690 30.145 8.580 ;
      RECT 30.125 11.940 31.075 12.260 ;
      RECT 30.455 7.690 30.745 8.580 ;
      RECT 30.455 7.690 30.745 8.745 ;
      RECT 31.055 7.455 31.345 8.580 ;
      RECT 31.055 7.690 31.345 8.580 ;
      RECT 31.055 13.220 31.345 14.575 ;
      RECT 31.325 9.940 32.275 10.260 ;
      RECT 31.655 12.955 31.945 14.575 ;
      RECT 31.655 13.220 31.945 14.575 ;
      RECT 32.255 13.220 32.545 14.245 ;
      RECT 32.255 13.220 32.545 14.575 ;
      RECT 32.525 11.940 32.875 12.260 ;
      RECT 32.855 7.455 33.145 8.580 ;
      RECT 32.855 8.200 33.145 8.580 ;
      RECT 32.855 12.955 33.145 13.600 ;
      RECT 32.855 13.220 33.145 13.600 ;
      RECT 33.125 9.940 33.475 10.260 ;
      RECT 33.455 8.200 33.745 8.580 ;
      RECT 33.455 8.200 33.745 8.745 ;
      RECT 33.455 12.955 33.745 13.600 ;
      RECT 33.455 13.220 33.745 13.600 ;
      RECT 33.725 9.940 34.075 10.260 ;
      RECT 34.055 3.750 34.345 8.580 ;
      RECT 34.055 8.200 34.345 8.580 ;
      RECT 34.055 13.220 34.345 13.600 ;
      RECT 34.055 13.220 34.345 18.930 ;
      RECT 34.325 8.940 34.675 9.260 ;
      RECT 34.655 8.200 34.945 8.580 ;
      RECT 34.655 8.200 34.945 8.745 ;
      RECT 34.655 12.955 34.945 13.600 ;
      RECT 34.655 13.220 34.945 13.600 ;
      RECT 34.925 8.940 35.275 9.260 ;
      RECT 35.255 6.455 35.545 8.580 ;
      RECT 35.255 8.200 35.545 8.580 ;
      RECT 35.255 13.220 35.545 13.600 ;
      RECT 35.255 13.220 35.545 18.930 ;
      RECT 35.855 8.455 36.145 22.045 ;
      RECT 36.455 7.380 36.745 8.580 ;
      RECT 36.455 13.220 36.745 15.040 ;
      RECT 36.600 1.550 39.400 3.850 ;
      RECT 36.600 18.830 39.400 21.010 ;
      RECT 36.725 8.940 38.275 9.260 ;
      RECT 37.055 3.750 37.345 8.580 ;
      RECT 37.055 7.380 37.345 8.580 ;
      RECT 37.055 13.220 37.345 15.040 ;
      RECT 37.055 13.220 37.345 18.930 ;
      RECT 37.655 7.380 37.945 8.580 ;
      RECT 37.655 13.220 37.945 15.040 ;
      RECT 38.255 3.750 38.545 8.580 ;
      RECT 38.255 7.380 38.545 8.580 ;
      RECT 38.255 13.220 38.545 15.040 ;
      RECT 38.255 13.220 38.545 18.930 ;
      RECT 38.525 8.940 38.875 9.260 ;
      RECT 38.855 7.880 39.145 8.580 ;
      RECT 38.855 7.880 39.145 8.745 ;
      RECT 38.855 12.955 39.145 14.300 ;
      RECT 38.855 13.220 39.145 14.300 ;
      RECT 39.855 0.305 40.145 22.045 ;
      RECT 40.600 1.550 49.965 3.850 ;
      RECT 40.600 18.830 49.965 21.010 ;
      RECT 41.055 7.455 41.345 11.280 ;
      RECT 41.200 11.020 46.890 11.280 ;
      RECT 42.305 6.020 43.005 9.580 ;
      RECT 42.305 12.720 43.005 17.310 ;
      RECT 42.715 6.020 43.005 9.580 ;
      RECT 42.715 12.720 43.005 17.310 ;
      RECT 43.030 11.020 46.890 11.280 ;
      RECT 43.315 3.750 43.605 9.580 ;
      RECT 43.315 6.020 43.605 9.580 ;
      RECT 43.315 12.720 43.605 17.310 ;
      RECT 43.315 12.720 43.605 18.930 ;
      RECT 43.915 6.020 44.205 9.580 ;
      RECT 43.915 12.720 44.205 17.310 ;
      RECT 44.515 3.750 44.805 9.580 ;
      RECT 44.515 6.020 44.805 9.580 ;
      RECT 44.515 12.720 44.805 17.310 ;
      RECT 44.515 12.720 44.805 18.930 ;
      RECT 45.115 6.020 45.405 9.580 ;
      RECT 45.115 12.720 45.405 17.310 ;
      RECT 45.715 3.750 46.005 9.580 ;
      RECT 45.715 6.020 46.005 9.580 ;
      RECT 45.715 12.720 46.005 17.310 ;
      RECT 45.715 12.720 46.005 18.930 ;
      RECT 46.315 12.720 46.605 17.310 ;
      RECT 46.915 12.720 47.205 17.310 ;
      RECT 46.915 12.720 47.205 18.930 ;
      RECT 50.420 6.220 53.580 22.045 ;
      RECT 54.035 1.550 79.700 3.850 ;
      RECT 54.035 18.830 79.700 21.010 ;
    LAYER Metal2 ;
      RECT 0.000 1.200 80.000 4.200 ;
      RECT 0.000 18.480 80.000 21.480 ;
      RECT 3.855 8.955 34.675 9.245 ;
      RECT 7.855 9.955 20.875 10.245 ;
      RECT 20.255 8.455 24.295 8.745 ;
      RECT 20.255 12.955 24.295 13.245 ;
      RECT 21.125 9.955 33.475 10.245 ;
      RECT 21.455 7.455 26.695 7.745 ;
      RECT 21.455 13.955 26.695 14.245 ;
      RECT 22.450 6.455 23.150 6.745 ;
      RECT 22.655 14.955 25.345 15.245 ;
      RECT 22.925 10.955 40.145 11.245 ;
      RECT 23.255 5.455 24.745 5.745 ;
      RECT 23.855 6.455 26.545 6.745 ;
      RECT 24.455 15.955 26.095 16.245 ;
      RECT 24.725 11.955 32.875 12.245 ;
      RECT 25.805 9.455 29.275 9.745 ;
      RECT 26.255 12.955 27.745 13.245 ;
      RECT 26.650 8.455 27.350 8.745 ;
      RECT 27.125 10.455 29.095 10.745 ;
      RECT 27.250 7.455 27.950 7.745 ;
      RECT 28.655 8.455 30.745 8.745 ;
      RECT 28.655 12.955 31.945 13.245 ;
      RECT 29.855 7.455 35.695 7.745 ;
      RECT 31.055 13.955 35.695 14.245 ;
      RECT 32.855 12.955 33.745 13.245 ;
      RECT 33.250 8.455 33.950 8.745 ;
      RECT 33.725 9.955 35.095 10.245 ;
      RECT 34.450 8.455 35.150 8.745 ;
      RECT 34.525 12.955 35.225 13.245 ;
      RECT 34.805 6.455 35.545 6.745 ;
      RECT 34.925 8.955 38.875 9.245 ;
      RECT 35.855 8.455 39.145 8.745 ;
      RECT 35.855 12.955 39.145 13.245 ;
      RECT 36.455 7.455 41.345 7.745 ;
      RECT 36.455 13.955 38.095 14.245 ;
      RECT 42.305 6.220 53.580 9.380 ;
      RECT 42.305 12.820 53.580 17.210 ;
      RECT 50.420 6.220 53.580 18.240 ;
    LAYER Metal3 ;
      RECT 23.405 5.455 23.695 15.245 ;
      RECT 24.005 8.455 24.295 13.245 ;
      RECT 25.805 6.455 26.095 16.245 ;
      RECT 26.405 7.455 26.695 14.245 ;
      RECT 28.805 8.455 29.095 13.245 ;
      RECT 34.805 6.455 35.095 13.245 ;
      RECT 35.405 7.455 35.695 14.245 ;
      RECT 37.805 7.455 38.095 14.245 ;
  END
END sf_dfrbp_4_cmos

END LIBRARY
