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
    ANTENNADIFFAREA 36.5682 LAYER Metal1 ;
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
    ANTENNAGATEAREA 1.0530 LAYER Metal1 ;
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
      RECT 10.325 11.440 10.675 11.760 ;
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
      RECT 15.855 11.455 16.145 22.045 ;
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
      RECT 18.125 11.940 18.475 12.260 ;
      RECT 18.455 6.955 18.745 8.580 ;
      RECT 18.455 8.200 18.745 8.580 ;
      RECT 18.455 13.220 18.745 13.600 ;
      RECT 18.455 13.220 18.745 14.245 ;
      RECT 19.055 3.750 19.345 8.580 ;
      RECT 19.055 8.200 19.345 8.580 ;
      RECT 19.055 13.220 19.345 13.600 ;
      RECT 19.055 13.220 19.345 18.930 ;
      RECT 19.325 11.440 19.675 11.760 ;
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
      RECT 26.255 5.620 26.545 8.580 ;
      RECT 26.255 13.220 26.545 13.780 ;
      RECT 26.255 13.220 26.545 18.930 ;
      RECT 26.525 9.940 26.875 10.260 ;
      RECT 26.855 5.620 27.145 8.580 ;
      RECT 26.855 12.955 27.145 13.780 ;
      RECT 26.855 13.220 27.145 13.780 ;
      RECT 27.455 5.620 27.745 8.580 ;
      RECT 27.455 13.220 27.745 13.780 ;
      RECT 27.455 13.220 27.745 18.930 ;
      RECT 27.725 10.940 28.075 11.260 ;
      RECT 28.055 5.620 28.345 8.580 ;
      RECT 28.055 12.955 28.345 13.780 ;
      RECT 28.055 13.220 28.345 13.780 ;
      RECT 28.655 3.750 28.945 8.580 ;
      RECT 28.655 5.620 28.945 8.580 ;
      RECT 28.655 13.220 28.945 13.600 ;
      RECT 28.655 13.220 28.945 18.930 ;
      RECT 28.925 11.440 29.275 11.760 ;
      RECT 28.925 11.440 29.875 11.760 ;
      RECT 29.255 5.620 29.545 8.580 ;
      RECT 29.255 12.955 29.545 13.600 ;
      RECT 29.255 13.220 29.545 13.600 ;
      RECT 29.855 3.750 30.145 8.580 ;
      RECT 29.855 5.620 30.145 8.580 ;
      RECT 30.455 3.750 30.745 8.580 ;
      RECT 30.455 6.120 30.745 8.580 ;
      RECT 30.725 9.440 31.075 9.760 ;
      RECT 31.055 6.120 31.345 8.580 ;
      RECT 31.855 7.955 32.145 22.045 ;
      RECT 32.600 1.550 39.400 3.850 ;
      RECT 32.600 18.830 39.400 21.010 ;
      RECT 32.855 13.220 33.145 15.680 ;
      RECT 32.855 13.220 33.145 18.930 ;
      RECT 33.125 9.440 35.275 9.760 ;
      RECT 33.455 12.955 33.745 15.680 ;
      RECT 33.455 13.220 33.745 15.680 ;
      RECT 34.055 13.220 34.345 15.680 ;
      RECT 34.055 13.220 34.345 18.930 ;
      RECT 34.655 12.955 34.945 15.680 ;
      RECT 34.655 13.220 34.945 15.680 ;
      RECT 35.255 13.220 35.545 15.680 ;
      RECT 35.255 13.220 35.545 18.930 ;
      RECT 39.855 0.305 40.145 22.045 ;
      RECT 40.600 1.550 49.965 3.850 ;
      RECT 40.600 18.830 49.965 21.010 ;
      RECT 41.055 8.455 41.345 11.280 ;
      RECT 41.200 11.020 45.090 11.280 ;
      RECT 42.305 5.295 43.005 9.580 ;
      RECT 42.305 12.720 43.005 16.530 ;
      RECT 42.715 5.295 43.005 9.580 ;
      RECT 42.715 12.720 43.005 16.530 ;
      RECT 43.030 11.020 45.090 11.280 ;
      RECT 43.315 3.750 43.605 9.580 ;
      RECT 43.315 5.295 43.605 9.580 ;
      RECT 43.315 12.720 43.605 16.530 ;
      RECT 43.315 12.720 43.605 18.930 ;
      RECT 43.915 5.295 44.205 9.580 ;
      RECT 43.915 12.720 44.205 16.530 ;
      RECT 44.515 3.750 44.805 9.580 ;
      RECT 44.515 5.295 44.805 9.580 ;
      RECT 44.515 12.720 44.805 16.530 ;
      RECT 44.515 12.720 44.805 18.930 ;
      RECT 45.115 5.295 45.405 9.580 ;
      RECT 45.115 5.295 45.815 9.580 ;
      RECT 50.420 5.445 53.580 22.045 ;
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
      RECT 1.325 8.955 4.145 9.245 ;
      RECT 1.655 8.455 6.895 8.745 ;
      RECT 1.655 12.955 6.895 13.245 ;
      RECT 2.525 9.455 20.875 9.745 ;
      RECT 2.855 7.955 13.495 8.245 ;
      RECT 2.855 13.455 13.495 13.745 ;
      RECT 4.925 8.955 40.145 9.245 ;
      RECT 5.255 7.455 6.295 7.745 ;
      RECT 5.255 13.955 6.745 14.245 ;
      RECT 6.455 6.955 13.345 7.245 ;
      RECT 6.725 9.955 26.875 10.245 ;
      RECT 7.055 13.955 13.945 14.245 ;
      RECT 7.925 10.455 12.295 10.745 ;
      RECT 8.255 8.455 9.295 8.745 ;
      RECT 8.255 12.955 9.295 13.245 ;
      RECT 8.855 7.455 10.945 7.745 ;
      RECT 9.005 10.955 28.075 11.245 ;
      RECT 9.455 6.455 11.545 6.745 ;
      RECT 9.455 14.455 12.145 14.745 ;
      RECT 10.325 11.455 29.875 11.745 ;
      RECT 13.655 8.455 21.295 8.745 ;
      RECT 14.255 12.955 21.745 13.245 ;
      RECT 16.925 10.455 22.675 10.745 ;
      RECT 17.255 7.955 18.295 8.245 ;
      RECT 17.255 13.455 18.295 13.745 ;
      RECT 17.855 7.455 19.945 7.745 ;
      RECT 17.890 11.955 18.590 12.245 ;
      RECT 18.455 6.955 20.545 7.245 ;
      RECT 18.455 13.955 21.145 14.245 ;
      RECT 22.655 8.455 23.695 8.745 ;
      RECT 22.655 12.955 23.695 13.245 ;
      RECT 23.405 9.455 25.675 9.745 ;
      RECT 23.855 7.955 32.145 8.245 ;
      RECT 23.855 13.455 32.145 13.745 ;
      RECT 24.925 12.955 25.625 13.245 ;
      RECT 25.055 8.455 41.345 8.745 ;
      RECT 26.255 7.455 28.345 7.745 ;
      RECT 26.855 6.955 29.695 7.245 ;
      RECT 26.855 12.955 29.695 13.245 ;
      RECT 27.455 6.455 29.545 6.745 ;
      RECT 29.405 9.455 35.275 9.745 ;
      RECT 31.055 7.455 35.095 7.745 ;
      RECT 33.455 12.955 35.095 13.245 ;
      RECT 42.305 5.445 67.575 9.440 ;
      RECT 42.305 12.840 53.580 16.410 ;
      RECT 50.420 5.445 53.580 18.240 ;
      RECT 54.080 11.005 54.780 11.295 ;
    LAYER Metal3 ;
      RECT 6.005 7.455 6.295 14.245 ;
      RECT 6.605 8.455 6.895 13.245 ;
      RECT 9.005 8.455 9.295 13.245 ;
      RECT 12.005 6.955 12.295 14.245 ;
      RECT 13.205 7.955 13.495 13.745 ;
      RECT 18.005 7.955 18.295 13.745 ;
      RECT 21.005 8.455 21.295 13.245 ;
      RECT 23.405 8.455 23.695 13.245 ;
      RECT 25.205 8.455 25.495 13.245 ;
      RECT 29.405 6.955 29.695 13.245 ;
      RECT 34.805 7.455 35.095 13.245 ;
      RECT 34.805 10.850 54.780 11.450 ;
  END
END sf_dfrbp_4

END LIBRARY
