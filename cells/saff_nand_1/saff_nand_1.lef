VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO saff_nand_1
  CLASS CORE ;
  FOREIGN saff_nand_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 2.380 ;
  SYMMETRY X Y ;
  SITE probefabric_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.145 1.105 5.475 1.275 ;
        RECT 5.205 1.105 5.375 1.275 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 1.005 1.275 ;
        RECT 0.525 1.105 0.855 1.275 ;
        RECT 0.835 1.105 1.005 1.275 ;
        RECT 4.515 1.105 4.685 1.275 ;
        RECT 4.515 1.105 4.915 1.275 ;
        RECT 4.645 1.105 4.975 1.275 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.045 0.425 7.215 1.955 ;
        RECT 7.045 0.425 7.905 0.595 ;
        RECT 7.045 1.785 7.445 1.955 ;
        RECT 7.195 1.785 7.525 1.955 ;
        RECT 7.275 1.785 7.445 1.955 ;
        RECT 7.655 0.425 7.985 0.595 ;
        RECT 8.195 1.705 8.365 2.035 ;
        RECT 8.195 1.785 8.365 1.955 ;
        RECT 9.745 1.105 10.075 1.275 ;
        RECT 9.805 1.105 9.975 1.275 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.965 1.025 8.135 1.355 ;
        RECT 7.965 1.105 8.135 1.445 ;
        RECT 7.965 1.275 8.135 1.445 ;
        RECT 9.115 1.705 9.285 2.035 ;
        RECT 9.115 1.785 9.285 1.955 ;
        RECT 9.955 0.425 10.285 0.595 ;
        RECT 10.035 0.425 10.435 0.595 ;
        RECT 10.035 1.445 10.205 1.955 ;
        RECT 10.035 1.445 10.435 1.615 ;
        RECT 10.035 1.705 10.205 2.035 ;
        RECT 10.035 1.785 10.205 1.955 ;
        RECT 10.265 0.425 10.435 1.615 ;
    END
  END QB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.580 1.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.060 10.580 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 10.580 2.620 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.580 0.085 ;
        RECT 0.000 2.295 10.580 2.465 ;
        RECT 0.375 0.345 0.545 0.675 ;
        RECT 0.375 0.425 0.545 0.595 ;
        RECT 0.375 1.705 0.545 2.035 ;
        RECT 0.375 1.785 0.545 1.955 ;
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 0.835 0.345 1.005 0.675 ;
        RECT 0.835 1.705 1.005 2.035 ;
        RECT 0.835 1.785 1.005 2.465 ;
        RECT 1.525 0.425 1.695 1.955 ;
        RECT 1.525 0.425 1.925 0.595 ;
        RECT 1.525 1.785 1.925 1.955 ;
        RECT 1.675 0.425 2.005 0.595 ;
        RECT 1.675 1.785 2.005 1.955 ;
        RECT 1.755 0.425 1.925 0.595 ;
        RECT 1.865 1.105 2.195 1.275 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 2.215 0.345 2.385 0.675 ;
        RECT 2.215 0.425 2.385 0.765 ;
        RECT 2.215 0.595 2.385 0.765 ;
        RECT 2.215 1.615 2.845 1.785 ;
        RECT 2.215 1.705 2.385 2.035 ;
        RECT 2.215 1.785 2.385 2.465 ;
        RECT 2.445 1.025 2.615 1.355 ;
        RECT 2.445 1.105 2.615 1.785 ;
        RECT 2.675 0.345 2.845 0.675 ;
        RECT 2.675 0.425 2.845 0.595 ;
        RECT 2.675 1.705 2.845 2.035 ;
        RECT 2.675 1.785 2.845 2.465 ;
        RECT 2.865 1.105 3.195 1.275 ;
        RECT 2.905 1.105 3.075 1.275 ;
        RECT 3.135 0.345 3.305 0.675 ;
        RECT 3.135 0.425 3.305 0.935 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 3.135 1.445 3.305 1.955 ;
        RECT 3.135 1.445 3.535 1.615 ;
        RECT 3.135 1.705 3.305 2.035 ;
        RECT 3.135 1.785 3.305 1.955 ;
        RECT 3.365 0.765 3.535 1.615 ;
        RECT 3.825 1.275 3.995 1.445 ;
        RECT 3.825 1.275 3.995 1.955 ;
        RECT 3.825 1.785 5.145 1.955 ;
        RECT 4.515 0.345 4.685 0.675 ;
        RECT 4.515 0.425 4.685 0.595 ;
        RECT 4.895 1.785 5.225 1.955 ;
        RECT 4.975 0.345 5.145 0.675 ;
        RECT 4.975 0.425 5.145 0.595 ;
        RECT 5.435 -0.085 5.605 0.595 ;
        RECT 5.435 0.345 5.605 0.675 ;
        RECT 5.435 1.705 5.605 2.035 ;
        RECT 5.435 1.785 5.605 2.465 ;
        RECT 5.895 0.345 6.065 0.675 ;
        RECT 5.895 0.425 6.065 0.595 ;
        RECT 5.895 1.705 6.065 2.035 ;
        RECT 5.895 1.785 6.065 1.955 ;
        RECT 6.125 1.025 6.295 1.355 ;
        RECT 6.125 1.105 6.295 1.445 ;
        RECT 6.125 1.275 6.525 1.445 ;
        RECT 6.355 0.345 6.525 0.675 ;
        RECT 6.355 0.425 6.525 0.595 ;
        RECT 6.355 1.275 6.525 1.615 ;
        RECT 6.355 1.445 6.525 1.615 ;
        RECT 7.385 1.105 7.715 1.275 ;
        RECT 7.505 1.105 7.675 1.275 ;
        RECT 7.735 1.705 7.905 2.035 ;
        RECT 7.735 1.785 7.905 2.465 ;
        RECT 8.385 1.105 8.715 1.275 ;
        RECT 8.425 1.105 8.595 1.275 ;
        RECT 8.655 -0.085 8.825 0.595 ;
        RECT 8.655 0.345 8.825 0.675 ;
        RECT 8.655 1.705 8.825 2.035 ;
        RECT 8.655 1.785 8.825 2.465 ;
        RECT 9.115 -0.085 9.285 0.595 ;
        RECT 9.115 0.345 9.285 0.675 ;
        RECT 9.245 1.105 9.575 1.275 ;
        RECT 9.345 1.105 9.515 1.275 ;
        RECT 9.575 1.705 9.745 2.035 ;
        RECT 9.575 1.785 9.745 2.465 ;
      LAYER met1 ;
        RECT 0.300 1.740 0.620 2.000 ;
        RECT 0.315 0.395 0.605 0.625 ;
        RECT 0.315 1.755 0.605 1.985 ;
        RECT 0.390 0.440 0.530 0.750 ;
        RECT 0.390 0.610 1.450 0.750 ;
        RECT 0.760 1.060 1.080 1.320 ;
        RECT 0.775 1.075 1.065 1.305 ;
        RECT 1.220 0.550 1.540 0.810 ;
        RECT 1.680 0.550 2.000 0.810 ;
        RECT 1.695 0.395 1.985 0.625 ;
        RECT 1.770 0.440 1.910 0.750 ;
        RECT 1.925 1.075 2.215 1.305 ;
        RECT 2.000 1.120 2.140 1.600 ;
        RECT 2.000 1.460 2.830 1.600 ;
        RECT 2.155 0.565 2.445 0.795 ;
        RECT 2.230 0.610 2.370 0.920 ;
        RECT 2.230 0.780 3.750 0.920 ;
        RECT 2.600 0.380 2.920 0.640 ;
        RECT 2.615 0.395 2.905 0.625 ;
        RECT 2.690 1.460 2.830 1.940 ;
        RECT 2.690 1.800 3.290 1.940 ;
        RECT 2.845 1.075 3.135 1.305 ;
        RECT 2.920 1.120 3.290 1.260 ;
        RECT 3.060 1.230 3.380 1.490 ;
        RECT 3.075 1.755 3.365 1.985 ;
        RECT 3.150 1.120 3.290 1.430 ;
        RECT 3.150 1.290 3.980 1.430 ;
        RECT 3.150 1.630 3.290 1.940 ;
        RECT 3.150 1.630 4.670 1.770 ;
        RECT 3.610 0.440 3.750 0.920 ;
        RECT 3.610 0.440 4.670 0.580 ;
        RECT 3.765 1.245 4.055 1.475 ;
        RECT 3.840 1.120 3.980 1.430 ;
        RECT 3.840 1.120 4.210 1.260 ;
        RECT 3.980 0.720 4.300 0.980 ;
        RECT 4.070 0.780 4.210 1.260 ;
        RECT 4.440 1.060 4.760 1.320 ;
        RECT 4.440 1.570 4.760 1.830 ;
        RECT 4.455 0.395 4.745 0.625 ;
        RECT 4.455 1.075 4.745 1.305 ;
        RECT 4.915 0.395 5.205 0.625 ;
        RECT 4.990 0.440 6.050 0.580 ;
        RECT 5.820 1.570 6.140 1.830 ;
        RECT 5.835 0.395 6.125 0.625 ;
        RECT 5.835 1.755 6.125 1.985 ;
        RECT 5.910 1.630 6.050 1.940 ;
        RECT 6.280 0.380 6.600 0.640 ;
        RECT 6.280 1.400 6.600 1.660 ;
        RECT 6.295 0.395 6.585 0.625 ;
        RECT 6.295 1.415 6.585 1.645 ;
        RECT 6.740 0.720 7.060 0.980 ;
        RECT 6.740 1.400 7.060 1.660 ;
        RECT 6.830 0.780 6.970 1.600 ;
        RECT 6.830 1.120 7.660 1.260 ;
        RECT 7.215 1.755 7.505 1.985 ;
        RECT 7.290 1.800 8.350 1.940 ;
        RECT 7.445 1.075 7.735 1.305 ;
        RECT 7.905 1.245 8.195 1.475 ;
        RECT 7.980 1.290 8.120 1.600 ;
        RECT 7.980 1.460 8.810 1.600 ;
        RECT 8.120 1.740 8.440 2.000 ;
        RECT 8.135 1.755 8.425 1.985 ;
        RECT 8.365 1.075 8.655 1.305 ;
        RECT 8.440 1.120 8.810 1.260 ;
        RECT 8.580 1.060 8.900 1.320 ;
        RECT 8.670 1.460 8.810 1.940 ;
        RECT 8.670 1.800 10.190 1.940 ;
        RECT 9.055 1.755 9.345 1.985 ;
        RECT 9.270 1.060 9.590 1.320 ;
        RECT 9.285 1.075 9.575 1.305 ;
        RECT 9.730 1.060 10.050 1.320 ;
        RECT 9.745 1.075 10.035 1.305 ;
        RECT 9.975 1.755 10.265 1.985 ;
      LAYER met2 ;
        RECT 0.300 1.740 0.620 2.000 ;
        RECT 0.390 1.800 0.530 2.110 ;
        RECT 0.390 1.970 6.510 2.110 ;
        RECT 0.760 1.060 1.080 1.320 ;
        RECT 0.850 0.270 0.990 1.260 ;
        RECT 0.850 0.270 2.370 0.410 ;
        RECT 1.220 0.550 1.540 0.810 ;
        RECT 1.310 0.610 1.450 2.110 ;
        RECT 1.680 0.550 2.000 0.810 ;
        RECT 1.770 0.610 1.910 1.430 ;
        RECT 1.770 1.290 3.290 1.430 ;
        RECT 2.230 0.270 2.370 1.090 ;
        RECT 2.230 0.950 3.750 1.090 ;
        RECT 2.600 0.380 2.920 0.640 ;
        RECT 2.690 0.270 2.830 0.580 ;
        RECT 2.690 0.270 6.510 0.410 ;
        RECT 3.060 1.230 3.380 1.490 ;
        RECT 3.610 0.950 3.750 1.260 ;
        RECT 3.610 1.120 4.670 1.260 ;
        RECT 3.980 0.720 4.300 0.980 ;
        RECT 4.070 0.610 4.210 0.920 ;
        RECT 4.070 0.610 6.050 0.750 ;
        RECT 4.440 1.060 4.760 1.320 ;
        RECT 4.440 1.570 4.760 1.830 ;
        RECT 4.530 1.630 6.050 1.770 ;
        RECT 5.820 1.570 6.140 1.830 ;
        RECT 5.910 0.610 6.050 0.920 ;
        RECT 5.910 0.780 6.970 0.920 ;
        RECT 5.910 1.120 6.050 1.770 ;
        RECT 5.910 1.120 8.350 1.260 ;
        RECT 6.280 0.380 6.600 0.640 ;
        RECT 6.280 1.400 6.600 1.660 ;
        RECT 6.370 0.270 6.510 0.580 ;
        RECT 6.370 1.460 6.510 2.110 ;
        RECT 6.740 0.720 7.060 0.980 ;
        RECT 6.740 1.400 7.060 1.660 ;
        RECT 6.830 1.460 8.810 1.600 ;
        RECT 8.120 1.740 8.440 2.000 ;
        RECT 8.210 0.780 8.350 1.260 ;
        RECT 8.210 0.780 9.270 0.920 ;
        RECT 8.210 1.800 9.500 1.940 ;
        RECT 8.580 1.060 8.900 1.320 ;
        RECT 8.670 1.120 8.810 1.600 ;
        RECT 9.130 0.780 9.270 1.260 ;
        RECT 9.130 1.120 9.500 1.260 ;
        RECT 9.270 1.060 9.590 1.320 ;
        RECT 9.360 1.460 9.500 1.940 ;
        RECT 9.360 1.460 9.960 1.600 ;
        RECT 9.730 1.060 10.050 1.320 ;
        RECT 9.820 1.120 9.960 1.600 ;
  END
END saff_nand_1

END LIBRARY
