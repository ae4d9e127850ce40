VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sf_inv_4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN sf_inv_4 0.000 0.000 ;
  SIZE 80.000 BY 22.680 ;
  SYMMETRY Y ;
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
      RECT 0.440 1.550 39.400 3.850 ;
      RECT 0.440 18.830 39.400 21.010 ;
      RECT 8.005 3.750 8.295 9.580 ;
      RECT 8.005 9.265 8.295 9.580 ;
      RECT 8.005 12.720 8.295 14.050 ;
      RECT 8.005 12.720 8.295 18.930 ;
      RECT 8.320 11.020 8.580 11.280 ;
      RECT 8.320 11.020 45.780 11.280 ;
      RECT 8.605 9.265 8.895 9.580 ;
      RECT 8.605 12.720 8.895 14.050 ;
      RECT 10.650 9.805 11.170 10.065 ;
      RECT 10.695 8.620 10.985 9.580 ;
      RECT 11.010 9.805 20.270 10.065 ;
      RECT 11.295 8.620 11.585 9.580 ;
      RECT 11.895 8.620 12.185 9.580 ;
      RECT 12.495 8.620 12.785 9.580 ;
      RECT 13.095 8.620 13.385 9.580 ;
      RECT 13.695 8.620 13.985 9.580 ;
      RECT 14.295 8.620 14.585 9.580 ;
      RECT 14.895 8.620 15.185 9.580 ;
      RECT 15.495 8.620 15.785 9.580 ;
      RECT 16.095 8.620 16.385 9.580 ;
      RECT 16.695 8.620 16.985 9.580 ;
      RECT 17.295 8.620 17.585 9.580 ;
      RECT 17.895 8.620 18.185 9.580 ;
      RECT 18.495 8.620 18.785 9.580 ;
      RECT 19.095 8.620 19.385 9.580 ;
      RECT 19.695 8.620 19.985 9.580 ;
      RECT 20.295 8.620 20.585 9.580 ;
      RECT 39.855 0.305 40.145 22.045 ;
      RECT 40.600 1.550 47.400 3.850 ;
      RECT 40.600 18.830 47.400 21.010 ;
      RECT 44.005 3.750 44.295 9.580 ;
      RECT 44.005 8.740 44.295 9.580 ;
      RECT 44.005 12.720 44.295 13.600 ;
      RECT 44.005 12.720 44.295 18.930 ;
      RECT 44.320 11.020 45.780 11.280 ;
      RECT 44.605 8.740 44.895 9.580 ;
      RECT 44.605 12.720 44.895 13.600 ;
      RECT 45.205 3.750 45.495 9.580 ;
      RECT 45.205 8.740 45.495 9.580 ;
      RECT 45.205 12.720 45.495 13.600 ;
      RECT 45.205 12.720 45.495 18.930 ;
      RECT 45.805 8.740 46.095 9.580 ;
      RECT 45.805 12.720 46.095 13.600 ;
      RECT 47.855 17.710 48.145 22.045 ;
      RECT 48.600 1.550 79.560 3.850 ;
      RECT 48.600 18.830 79.560 21.010 ;
    LAYER Metal2 ;
      RECT 0.000 1.200 80.000 4.200 ;
      RECT 0.000 18.480 80.000 21.480 ;
      RECT 8.605 9.285 9.690 9.575 ;
      RECT 8.605 13.240 9.690 13.530 ;
      RECT 9.400 9.285 9.690 13.530 ;
      RECT 9.400 9.790 10.985 10.080 ;
      RECT 10.695 8.620 21.380 8.910 ;
      RECT 11.295 9.290 19.985 9.580 ;
      RECT 21.090 8.620 21.380 9.030 ;
      RECT 21.090 8.740 44.750 9.030 ;
      RECT 44.605 8.740 48.145 9.030 ;
      RECT 44.605 13.015 48.145 13.305 ;
      RECT 47.855 8.740 48.145 18.000 ;
    LAYER Metal3 ;
      RECT 11.150 9.290 11.730 18.980 ;
      RECT 12.350 9.290 12.930 18.980 ;
      RECT 13.550 9.290 14.130 18.980 ;
      RECT 14.750 9.290 15.330 18.980 ;
      RECT 15.950 9.290 16.530 18.980 ;
      RECT 17.150 9.290 17.730 18.980 ;
      RECT 18.350 9.290 18.930 18.980 ;
      RECT 19.550 9.290 20.130 18.980 ;
  END
END sf_inv_4

END LIBRARY
