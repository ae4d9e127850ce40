# sf_dfrbp_4: written by `sfcells build` (crates/sfgeom/src/lefout.rs)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sf_dfrbp_4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN sf_dfrbp_4 0.000 0.000 ;
  SIZE 80.000 BY 22.680 ;
  SYMMETRY X Y R90 ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 41.7735 LAYER Metal1 ;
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
    ANTENNAGATEAREA 1.2324 LAYER Metal1 ;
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
      RECT 13.055 3.750 13.345 8.580 ;
      RECT 13.055 7.140 13.345 8.580 ;
      RECT 13.055 13.220 13.345 15.400 ;
      RECT 13.055 13.220 13.345 18.930 ;
      RECT 13.325 9.940 14.275 10.260 ;
      RECT 13.655 7.140 13.945 8.580 ;
      RECT 13.655 7.140 13.945 8.745 ;
      RECT 13.655 12.955 13.945 15.400 ;
      RECT 13.655 13.220 13.945 15.400 ;
      RECT 14.255 3.750 14.545 8.580 ;
      RECT 14.255 7.140 14.545 8.580 ;
      RECT 14.255 13.220 14.545 15.400 ;
      RECT 14.255 13.220 14.545 18.930 ;
      RECT 14.525 9.940 15.475 10.260 ;
      RECT 14.855 7.140 15.145 8.580 ;
      RECT 14.855 13.220 15.145 15.400 ;
      RECT 15.455 3.750 15.745 8.580 ;
      RECT 15.455 7.140 15.745 8.580 ;
      RECT 15.455 13.220 15.745 15.400 ;
      RECT 15.455 13.220 15.745 18.930 ;
      RECT 15.725 8.940 16.075 9.260 ;
      RECT 16.055 6.455 16.345 8.580 ;
      RECT 16.055 7.880 16.345 8.580 ;
      RECT 16.055 13.220 16.345 13.820 ;
      RECT 16.055 13.220 16.345 15.245 ;
      RECT 16.325 10.940 16.675 11.260 ;
      RECT 16.655 5.455 16.945 8.580 ;
      RECT 16.655 7.880 16.945 8.580 ;
      RECT 16.655 13.220 16.945 13.820 ;
      RECT 16.655 13.220 16.945 18.930 ;
      RECT 16.925 9.940 17.875 10.260 ;
      RECT 17.255 6.455 17.545 8.580 ;
      RECT 17.255 7.690 17.545 8.580 ;
      RECT 17.855 5.455 18.145 8.580 ;
      RECT 17.855 7.690 18.145 8.580 ;
      RECT 17.855 13.220 18.145 14.575 ;
      RECT 17.855 13.220 18.145 16.245 ;
      RECT 18.125 11.940 19.075 12.260 ;
      RECT 18.455 13.220 18.745 14.575 ;
      RECT 18.455 13.220 18.745 15.245 ;
      RECT 19.055 13.220 19.345 14.575 ;
      RECT 19.055 13.220 19.345 16.245 ;
      RECT 19.325 9.940 19.675 10.260 ;
      RECT 19.655 6.455 19.945 8.580 ;
      RECT 19.655 8.200 19.945 8.580 ;
      RECT 19.655 12.955 19.945 13.600 ;
      RECT 19.655 13.220 19.945 13.600 ;
      RECT 19.925 11.940 20.275 12.260 ;
      RECT 20.255 8.200 20.545 8.580 ;
      RECT 20.255 8.200 20.545 8.745 ;
      RECT 20.255 13.220 20.545 13.600 ;
      RECT 20.255 13.220 20.545 18.930 ;
      RECT 20.525 10.440 20.875 10.760 ;
      RECT 20.855 6.455 21.145 8.580 ;
      RECT 20.855 8.200 21.145 8.580 ;
      RECT 20.855 12.955 21.145 13.600 ;
      RECT 20.855 13.220 21.145 13.600 ;
      RECT 21.125 8.940 21.475 9.260 ;
      RECT 21.455 3.750 21.745 8.580 ;
      RECT 21.455 8.200 21.745 8.580 ;
      RECT 21.455 13.220 21.745 13.600 ;
      RECT 21.455 13.220 21.745 18.930 ;
      RECT 21.725 9.440 22.675 9.760 ;
      RECT 22.055 7.140 22.345 8.580 ;
      RECT 22.055 7.140 22.345 8.745 ;
      RECT 22.055 12.955 22.345 15.400 ;
      RECT 22.055 13.220 22.345 15.400 ;
      RECT 22.655 3.750 22.945 8.580 ;
      RECT 22.655 7.140 22.945 8.580 ;
      RECT 22.655 13.220 22.945 15.400 ;
      RECT 22.655 13.220 22.945 18.930 ;
      RECT 23.255 6.455 23.545 8.580 ;
      RECT 23.255 7.690 23.545 8.580 ;
      RECT 23.525 11.940 24.475 12.260 ;
      RECT 23.855 7.690 24.145 8.580 ;
      RECT 23.855 7.690 24.145 8.745 ;
      RECT 24.455 6.455 24.745 8.580 ;
      RECT 24.455 7.690 24.745 8.580 ;
      RECT 24.455 13.220 24.745 14.575 ;
      RECT 24.725 9.940 25.675 10.260 ;
      RECT 25.055 12.955 25.345 14.575 ;
      RECT 25.055 13.220 25.345 14.575 ;
      RECT 25.655 13.220 25.945 14.245 ;
      RECT 25.655 13.220 25.945 14.575 ;
      RECT 25.925 11.940 26.275 12.260 ;
      RECT 26.255 6.455 26.545 8.580 ;
      RECT 26.255 8.200 26.545 8.580 ;
      RECT 26.255 12.955 26.545 13.600 ;
      RECT 26.255 13.220 26.545 13.600 ;
      RECT 26.525 9.940 26.875 10.260 ;
      RECT 26.855 8.200 27.145 8.580 ;
      RECT 26.855 8.200 27.145 8.745 ;
      RECT 26.855 12.955 27.145 13.600 ;
      RECT 26.855 13.220 27.145 13.600 ;
      RECT 27.125 9.940 27.475 10.260 ;
      RECT 27.455 3.750 27.745 8.580 ;
      RECT 27.455 8.200 27.745 8.580 ;
      RECT 27.455 13.220 27.745 13.600 ;
      RECT 27.455 13.220 27.745 18.930 ;
      RECT 27.725 8.940 28.075 9.260 ;
      RECT 28.055 8.200 28.345 8.580 ;
      RECT 28.055 8.200 28.345 8.745 ;
      RECT 28.055 12.955 28.345 13.600 ;
      RECT 28.055 13.220 28.345 13.600 ;
      RECT 28.325 9.440 28.675 9.760 ;
      RECT 28.655 7.455 28.945 8.580 ;
      RECT 28.655 8.200 28.945 8.580 ;
      RECT 28.655 13.220 28.945 13.600 ;
      RECT 28.655 13.220 28.945 18.930 ;
      RECT 28.925 9.440 30.475 9.760 ;
      RECT 29.255 7.380 29.545 8.580 ;
      RECT 29.255 7.380 29.545 8.745 ;
      RECT 29.255 12.955 29.545 15.040 ;
      RECT 29.255 13.220 29.545 15.040 ;
      RECT 29.525 9.440 31.075 9.760 ;
      RECT 29.855 3.750 30.145 8.580 ;
      RECT 29.855 7.380 30.145 8.580 ;
      RECT 29.855 13.220 30.145 15.040 ;
      RECT 29.855 13.220 30.145 18.930 ;
      RECT 30.455 7.380 30.745 8.580 ;
      RECT 30.455 7.380 30.745 8.745 ;
      RECT 30.455 12.955 30.745 15.040 ;
      RECT 30.455 13.220 30.745 15.040 ;
      RECT 31.055 3.750 31.345 8.580 ;
      RECT 31.055 7.380 31.345 8.580 ;
      RECT 31.325 9.440 31.675 9.760 ;
      RECT 31.655 7.455 31.945 8.580 ;
      RECT 31.655 7.880 31.945 8.580 ;
      RECT 31.655 12.955 31.945 14.300 ;
      RECT 31.655 13.220 31.945 14.300 ;
      RECT 31.925 9.440 32.275 9.760 ;
      RECT 32.255 13.220 32.545 14.300 ;
      RECT 32.255 13.220 32.545 18.930 ;
      RECT 32.525 11.940 32.875 12.260 ;
      RECT 32.855 5.620 33.145 8.580 ;
      RECT 32.855 13.220 33.145 13.780 ;
      RECT 32.855 13.220 33.145 14.245 ;
      RECT 33.125 11.940 33.475 12.260 ;
      RECT 33.455 5.455 33.745 8.580 ;
      RECT 33.455 5.620 33.745 8.580 ;
      RECT 33.455 13.220 33.745 13.780 ;
      RECT 33.455 13.220 33.745 18.930 ;
      RECT 33.725 10.440 34.075 10.760 ;
      RECT 34.055 4.455 34.345 8.580 ;
      RECT 34.055 5.620 34.345 8.580 ;
      RECT 34.055 13.220 34.345 13.780 ;
      RECT 34.055 13.220 34.345 14.245 ;
      RECT 34.325 8.940 34.675 9.260 ;
      RECT 34.325 8.940 35.275 9.260 ;
      RECT 34.655 3.750 34.945 8.580 ;
      RECT 34.655 5.620 34.945 8.580 ;
      RECT 34.655 13.220 34.945 13.600 ;
      RECT 34.655 13.220 34.945 18.930 ;
      RECT 35.255 4.455 35.545 8.580 ;
      RECT 35.255 5.620 35.545 8.580 ;
      RECT 35.855 7.455 36.145 22.045 ;
      RECT 36.455 3.750 36.745 8.580 ;
      RECT 36.455 6.120 36.745 8.580 ;
      RECT 36.455 13.220 36.745 15.680 ;
      RECT 36.455 13.220 36.745 18.930 ;
      RECT 36.600 1.550 39.400 3.850 ;
      RECT 36.600 18.830 39.400 21.010 ;
      RECT 36.725 9.940 37.075 10.260 ;
      RECT 36.725 9.940 38.875 10.260 ;
      RECT 37.055 6.120 37.345 8.580 ;
      RECT 37.055 12.955 37.345 15.680 ;
      RECT 37.055 13.220 37.345 15.680 ;
      RECT 37.655 13.220 37.945 15.680 ;
      RECT 37.655 13.220 37.945 18.930 ;
      RECT 38.255 12.955 38.545 15.680 ;
      RECT 38.255 13.220 38.545 15.680 ;
      RECT 38.855 13.220 39.145 15.680 ;
      RECT 38.855 13.220 39.145 18.930 ;
      RECT 39.855 0.305 40.145 22.045 ;
      RECT 40.600 1.550 49.965 3.850 ;
      RECT 40.600 18.830 49.965 21.010 ;
      RECT 41.055 8.455 41.345 11.280 ;
      RECT 41.200 11.020 46.290 11.280 ;
      RECT 42.305 5.440 43.005 9.580 ;
      RECT 42.305 12.720 43.005 16.865 ;
      RECT 42.715 5.440 43.005 9.580 ;
      RECT 42.715 12.720 43.005 16.865 ;
      RECT 43.030 11.020 46.290 11.280 ;
      RECT 43.315 3.750 43.605 9.580 ;
      RECT 43.315 5.440 43.605 9.580 ;
      RECT 43.315 12.720 43.605 16.865 ;
      RECT 43.315 12.720 43.605 18.930 ;
      RECT 43.915 5.440 44.205 9.580 ;
      RECT 43.915 12.720 44.205 16.865 ;
      RECT 44.515 3.750 44.805 9.580 ;
      RECT 44.515 5.440 44.805 9.580 ;
      RECT 44.515 12.720 44.805 16.865 ;
      RECT 44.515 12.720 44.805 18.930 ;
      RECT 45.115 5.440 45.405 9.580 ;
      RECT 45.115 12.720 45.405 16.865 ;
      RECT 45.115 12.720 45.815 16.865 ;
      RECT 45.715 3.750 46.005 9.580 ;
      RECT 45.715 5.440 46.005 9.580 ;
      RECT 46.315 5.440 46.605 9.580 ;
      RECT 46.315 5.440 47.015 9.580 ;
      RECT 50.420 5.460 53.580 22.045 ;
      RECT 54.035 1.550 79.700 3.850 ;
      RECT 54.035 18.830 79.700 21.010 ;
      RECT 54.285 9.805 54.575 11.295 ;
      RECT 54.875 5.320 55.575 9.580 ;
      RECT 55.285 5.320 55.575 9.580 ;
      RECT 55.730 9.820 56.330 18.930 ;
      RECT 55.885 5.320 56.175 9.580 ;
      RECT 55.885 5.320 56.175 18.930 ;
      RECT 56.485 5.320 56.775 9.580 ;
      RECT 56.930 9.820 57.530 18.930 ;
      RECT 57.085 5.320 57.375 9.580 ;
      RECT 57.085 5.320 57.375 18.930 ;
      RECT 57.685 5.320 57.975 9.580 ;
      RECT 58.130 9.820 58.730 18.930 ;
      RECT 58.285 5.320 58.575 9.580 ;
      RECT 58.285 5.320 58.575 18.930 ;
      RECT 58.885 5.320 59.175 9.580 ;
      RECT 59.330 9.820 59.930 18.930 ;
      RECT 59.485 5.320 59.775 9.580 ;
      RECT 59.485 5.320 59.775 18.930 ;
      RECT 60.085 5.320 60.375 9.580 ;
      RECT 60.530 9.820 61.130 18.930 ;
      RECT 60.685 5.320 60.975 9.580 ;
      RECT 60.685 5.320 60.975 18.930 ;
      RECT 61.285 5.320 61.575 9.580 ;
      RECT 61.730 9.820 62.330 18.930 ;
      RECT 61.885 5.320 62.175 9.580 ;
      RECT 61.885 5.320 62.175 18.930 ;
      RECT 62.485 5.320 62.775 9.580 ;
      RECT 62.930 9.820 63.530 18.930 ;
      RECT 63.085 5.320 63.375 9.580 ;
      RECT 63.085 5.320 63.375 18.930 ;
      RECT 63.685 5.320 63.975 9.580 ;
      RECT 64.130 9.820 64.730 18.930 ;
      RECT 64.285 5.320 64.575 9.580 ;
      RECT 64.285 5.320 64.575 18.930 ;
      RECT 64.885 5.320 65.175 9.580 ;
      RECT 65.330 9.820 65.930 18.930 ;
      RECT 65.485 5.320 65.775 9.580 ;
      RECT 65.485 5.320 65.775 18.930 ;
      RECT 66.085 5.320 66.375 9.580 ;
      RECT 66.530 9.820 67.130 18.930 ;
      RECT 66.685 5.320 66.975 9.580 ;
      RECT 66.685 5.320 66.975 18.930 ;
      RECT 67.285 5.320 67.575 9.580 ;
      RECT 67.730 9.820 68.330 18.930 ;
      RECT 67.885 5.320 68.175 9.580 ;
      RECT 67.885 5.320 68.175 18.930 ;
    LAYER Metal2 ;
      RECT 0.000 1.200 80.000 4.200 ;
      RECT 0.000 18.480 80.000 21.480 ;
      RECT 3.855 8.955 35.275 9.245 ;
      RECT 7.855 9.955 14.275 10.245 ;
      RECT 13.655 8.455 17.695 8.745 ;
      RECT 13.655 12.955 17.695 13.245 ;
      RECT 14.525 9.955 26.875 10.245 ;
      RECT 14.855 7.455 23.695 7.745 ;
      RECT 14.855 13.955 23.695 14.245 ;
      RECT 15.850 6.455 16.550 6.745 ;
      RECT 16.055 14.955 18.745 15.245 ;
      RECT 16.325 10.955 40.145 11.245 ;
      RECT 16.655 5.455 18.145 5.745 ;
      RECT 17.255 6.455 19.945 6.745 ;
      RECT 17.855 15.955 19.495 16.245 ;
      RECT 18.125 11.955 33.475 12.245 ;
      RECT 19.205 9.455 22.675 9.745 ;
      RECT 19.655 12.955 21.145 13.245 ;
      RECT 20.050 8.455 20.750 8.745 ;
      RECT 20.525 10.455 34.075 10.745 ;
      RECT 20.650 6.455 21.350 6.745 ;
      RECT 22.055 8.455 24.295 8.745 ;
      RECT 22.055 12.955 25.345 13.245 ;
      RECT 23.255 6.455 29.095 6.745 ;
      RECT 24.455 13.955 29.095 14.245 ;
      RECT 26.255 12.955 27.145 13.245 ;
      RECT 26.650 8.455 27.350 8.745 ;
      RECT 27.125 9.955 28.495 10.245 ;
      RECT 27.850 8.455 28.550 8.745 ;
      RECT 27.925 12.955 28.625 13.245 ;
      RECT 28.205 7.455 28.945 7.745 ;
      RECT 28.325 9.455 32.275 9.745 ;
      RECT 29.255 8.455 41.345 8.745 ;
      RECT 29.255 12.955 30.895 13.245 ;
      RECT 31.655 7.455 36.145 7.745 ;
      RECT 31.655 12.955 36.145 13.245 ;
      RECT 32.855 6.455 34.495 6.745 ;
      RECT 32.855 13.955 34.495 14.245 ;
      RECT 33.250 5.455 33.950 5.745 ;
      RECT 34.055 4.455 35.545 4.745 ;
      RECT 34.205 9.955 38.875 10.245 ;
      RECT 37.055 7.455 38.695 7.745 ;
      RECT 37.055 12.955 38.695 13.245 ;
      RECT 42.305 5.460 67.575 9.500 ;
      RECT 42.305 12.800 53.580 16.780 ;
      RECT 50.420 5.460 53.580 18.240 ;
      RECT 54.080 11.005 54.780 11.295 ;
    LAYER Metal3 ;
      RECT 16.805 5.455 17.095 15.245 ;
      RECT 17.405 8.455 17.695 13.245 ;
      RECT 19.205 6.455 19.495 16.245 ;
      RECT 23.405 7.455 23.695 14.245 ;
      RECT 24.005 8.455 24.295 13.245 ;
      RECT 28.205 7.455 28.495 13.245 ;
      RECT 28.805 6.455 29.095 14.245 ;
      RECT 30.605 8.455 30.895 13.245 ;
      RECT 34.205 6.455 34.495 14.245 ;
      RECT 38.405 7.455 38.695 13.245 ;
      RECT 38.405 10.850 54.780 11.450 ;
  END
END sf_dfrbp_4

END LIBRARY
