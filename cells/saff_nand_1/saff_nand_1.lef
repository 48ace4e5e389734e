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
        RECT 0.145 1.105 0.775 1.275 ;
        RECT 0.525 1.105 0.855 1.275 ;
        RECT 0.605 0.935 0.775 1.275 ;
        RECT 0.605 0.935 1.235 1.105 ;
        RECT 1.065 0.935 1.235 1.275 ;
        RECT 1.065 1.105 1.235 1.275 ;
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
        RECT 7.505 0.425 7.905 0.595 ;
        RECT 7.735 0.345 7.905 0.675 ;
        RECT 7.735 0.425 7.905 0.765 ;
        RECT 7.735 0.595 8.365 0.765 ;
        RECT 8.195 0.595 8.365 0.765 ;
        RECT 8.195 1.705 8.365 2.035 ;
        RECT 8.195 1.785 8.365 1.955 ;
        RECT 9.805 1.105 9.975 1.445 ;
        RECT 9.805 1.275 9.975 1.445 ;
        RECT 9.825 1.025 9.995 1.355 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.865 1.105 8.195 1.275 ;
        RECT 7.965 1.105 8.135 1.275 ;
        RECT 9.575 0.425 9.745 0.595 ;
        RECT 9.575 0.425 10.435 0.595 ;
        RECT 9.575 1.705 9.745 2.035 ;
        RECT 9.575 1.785 9.745 1.955 ;
        RECT 9.955 0.425 10.285 0.595 ;
        RECT 10.265 0.425 10.435 1.445 ;
        RECT 10.265 1.275 10.435 1.445 ;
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
        RECT 1.525 0.765 1.695 1.615 ;
        RECT 1.525 0.765 1.925 0.935 ;
        RECT 1.525 1.445 1.925 1.615 ;
        RECT 1.755 0.345 1.925 0.675 ;
        RECT 1.755 0.425 1.925 0.935 ;
        RECT 1.755 1.445 1.925 1.955 ;
        RECT 1.755 1.705 1.925 2.035 ;
        RECT 1.755 1.785 1.925 1.955 ;
        RECT 1.865 1.105 2.195 1.275 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 2.215 0.345 2.385 0.675 ;
        RECT 2.215 0.425 2.385 0.595 ;
        RECT 2.215 1.615 2.845 1.785 ;
        RECT 2.215 1.705 2.385 2.035 ;
        RECT 2.215 1.785 2.385 2.465 ;
        RECT 2.445 1.025 2.615 1.355 ;
        RECT 2.445 1.105 2.615 1.785 ;
        RECT 2.675 0.345 2.845 0.675 ;
        RECT 2.675 0.425 2.845 0.595 ;
        RECT 2.675 1.705 2.845 2.035 ;
        RECT 2.675 1.785 2.845 2.465 ;
        RECT 2.905 1.105 3.075 1.445 ;
        RECT 2.905 1.275 4.225 1.445 ;
        RECT 2.945 1.025 3.115 1.355 ;
        RECT 3.135 0.345 3.305 0.675 ;
        RECT 3.135 0.425 3.305 0.765 ;
        RECT 3.135 0.595 3.305 0.765 ;
        RECT 3.135 1.705 3.305 2.035 ;
        RECT 3.135 1.785 3.305 1.955 ;
        RECT 3.595 0.595 3.765 0.935 ;
        RECT 3.595 0.595 4.455 0.765 ;
        RECT 3.595 0.765 3.765 0.935 ;
        RECT 3.595 1.785 3.765 1.955 ;
        RECT 3.595 1.785 3.765 2.125 ;
        RECT 3.595 1.955 4.455 2.125 ;
        RECT 3.825 1.275 3.995 1.445 ;
        RECT 4.055 1.275 4.225 1.615 ;
        RECT 4.055 1.445 5.145 1.615 ;
        RECT 4.285 0.425 4.455 0.765 ;
        RECT 4.285 0.425 4.685 0.595 ;
        RECT 4.285 1.785 4.455 2.125 ;
        RECT 4.285 1.785 4.685 1.955 ;
        RECT 4.435 0.425 4.765 0.595 ;
        RECT 4.515 1.785 4.685 1.955 ;
        RECT 4.975 0.345 5.145 0.675 ;
        RECT 4.975 0.425 5.145 0.595 ;
        RECT 4.975 1.445 5.145 1.955 ;
        RECT 4.975 1.705 5.145 2.035 ;
        RECT 5.435 -0.085 5.605 0.595 ;
        RECT 5.435 0.345 5.605 0.675 ;
        RECT 5.435 1.705 5.605 2.035 ;
        RECT 5.435 1.785 5.605 2.465 ;
        RECT 5.895 0.345 6.065 0.675 ;
        RECT 5.895 0.425 6.065 0.595 ;
        RECT 5.895 1.445 6.065 1.955 ;
        RECT 5.895 1.445 6.755 1.615 ;
        RECT 5.895 1.705 6.065 2.035 ;
        RECT 6.045 1.105 6.375 1.275 ;
        RECT 6.125 1.105 6.295 1.275 ;
        RECT 6.355 0.345 6.525 0.675 ;
        RECT 6.355 0.425 6.525 0.595 ;
        RECT 6.585 1.445 6.755 1.615 ;
        RECT 7.735 1.705 7.905 2.035 ;
        RECT 7.735 1.785 7.905 2.465 ;
        RECT 8.365 1.105 8.695 1.275 ;
        RECT 8.425 1.105 8.595 1.275 ;
        RECT 8.655 -0.085 8.825 0.595 ;
        RECT 8.655 0.345 8.825 0.675 ;
        RECT 8.655 1.705 8.825 2.035 ;
        RECT 8.655 1.785 8.825 2.465 ;
        RECT 9.115 -0.085 9.285 0.595 ;
        RECT 9.115 0.345 9.285 0.675 ;
        RECT 9.115 1.705 9.285 2.035 ;
        RECT 9.115 1.785 9.285 2.465 ;
        RECT 9.245 1.105 9.575 1.275 ;
        RECT 9.345 1.105 9.515 1.275 ;
        RECT 10.035 1.705 10.205 2.035 ;
        RECT 10.035 1.785 10.205 2.465 ;
      LAYER met1 ;
        RECT 0.300 0.380 0.620 0.640 ;
        RECT 0.300 1.740 0.620 2.000 ;
        RECT 0.315 0.395 0.605 0.625 ;
        RECT 0.315 1.755 0.605 1.985 ;
        RECT 1.005 1.075 1.295 1.305 ;
        RECT 1.080 1.120 1.680 1.260 ;
        RECT 1.450 1.060 1.770 1.320 ;
        RECT 1.450 1.570 1.770 1.830 ;
        RECT 1.540 1.630 1.680 1.940 ;
        RECT 1.540 1.800 1.910 1.940 ;
        RECT 1.695 1.755 1.985 1.985 ;
        RECT 1.925 1.075 2.215 1.305 ;
        RECT 2.000 0.780 2.140 1.600 ;
        RECT 2.000 0.780 3.290 0.920 ;
        RECT 2.000 1.460 2.830 1.600 ;
        RECT 2.140 0.380 2.460 0.640 ;
        RECT 2.155 0.395 2.445 0.625 ;
        RECT 2.600 0.380 2.920 0.640 ;
        RECT 2.615 0.395 2.905 0.625 ;
        RECT 2.690 1.460 2.830 1.940 ;
        RECT 2.690 1.800 3.290 1.940 ;
        RECT 3.075 0.565 3.365 0.795 ;
        RECT 3.075 1.755 3.365 1.985 ;
        RECT 3.150 0.440 3.290 0.920 ;
        RECT 3.150 0.440 4.210 0.580 ;
        RECT 3.520 0.720 3.840 0.980 ;
        RECT 3.520 1.740 3.840 2.000 ;
        RECT 3.535 0.735 3.825 0.965 ;
        RECT 3.535 1.755 3.825 1.985 ;
        RECT 3.765 1.245 4.055 1.475 ;
        RECT 3.840 1.290 3.980 1.600 ;
        RECT 3.840 1.460 4.210 1.600 ;
        RECT 3.980 0.550 4.300 0.810 ;
        RECT 3.980 1.570 4.300 1.830 ;
        RECT 4.070 0.440 4.210 0.750 ;
        RECT 4.070 1.460 4.210 1.770 ;
        RECT 4.210 1.060 4.530 1.320 ;
        RECT 4.300 1.120 4.670 1.260 ;
        RECT 4.440 1.570 4.760 1.830 ;
        RECT 4.455 1.075 4.745 1.305 ;
        RECT 4.455 1.755 4.745 1.985 ;
        RECT 4.530 1.630 4.670 1.940 ;
        RECT 4.915 0.395 5.205 0.625 ;
        RECT 4.990 0.440 6.050 0.580 ;
        RECT 5.835 0.395 6.125 0.625 ;
        RECT 6.050 1.230 6.370 1.490 ;
        RECT 6.065 1.075 6.355 1.305 ;
        RECT 6.140 1.120 6.280 1.430 ;
        RECT 6.280 0.380 6.600 0.640 ;
        RECT 6.295 0.395 6.585 0.625 ;
        RECT 6.510 0.890 6.830 1.150 ;
        RECT 6.525 1.415 6.815 1.645 ;
        RECT 6.600 0.950 6.740 1.600 ;
        RECT 7.200 1.740 7.520 2.000 ;
        RECT 7.290 1.800 7.660 1.940 ;
        RECT 7.520 1.630 7.660 1.940 ;
        RECT 7.520 1.630 7.890 1.770 ;
        RECT 7.750 1.460 7.890 1.770 ;
        RECT 7.750 1.460 8.580 1.600 ;
        RECT 7.890 1.060 8.210 1.320 ;
        RECT 7.905 1.075 8.195 1.305 ;
        RECT 8.135 0.565 8.425 0.795 ;
        RECT 8.135 1.755 8.425 1.985 ;
        RECT 8.210 0.610 8.350 0.920 ;
        RECT 8.210 0.780 9.040 0.920 ;
        RECT 8.210 1.800 9.040 1.940 ;
        RECT 8.365 1.075 8.655 1.305 ;
        RECT 8.440 1.120 8.580 1.600 ;
        RECT 8.900 0.780 9.040 1.940 ;
        RECT 8.900 1.460 9.960 1.600 ;
        RECT 9.270 1.060 9.590 1.320 ;
        RECT 9.285 1.075 9.575 1.305 ;
        RECT 9.500 0.380 9.820 0.640 ;
        RECT 9.515 0.395 9.805 0.625 ;
        RECT 9.515 1.755 9.805 1.985 ;
        RECT 9.590 1.800 10.420 1.940 ;
        RECT 9.745 1.245 10.035 1.475 ;
        RECT 9.820 1.290 9.960 1.600 ;
        RECT 10.205 1.245 10.495 1.475 ;
        RECT 10.280 1.290 10.420 1.940 ;
      LAYER met2 ;
        RECT 0.300 0.380 0.620 0.640 ;
        RECT 0.300 1.740 0.620 2.000 ;
        RECT 0.390 0.440 0.530 0.750 ;
        RECT 0.390 0.610 0.990 0.750 ;
        RECT 0.390 1.800 1.220 1.940 ;
        RECT 0.850 0.610 0.990 1.940 ;
        RECT 1.080 1.800 1.220 2.110 ;
        RECT 1.080 1.970 3.290 2.110 ;
        RECT 1.450 1.060 1.770 1.320 ;
        RECT 1.450 1.570 1.770 1.830 ;
        RECT 1.540 1.120 4.440 1.260 ;
        RECT 1.540 1.630 2.600 1.770 ;
        RECT 2.140 0.380 2.460 0.640 ;
        RECT 2.230 0.440 2.370 0.920 ;
        RECT 2.230 0.780 3.750 0.920 ;
        RECT 2.460 1.460 2.600 1.770 ;
        RECT 2.460 1.460 4.210 1.600 ;
        RECT 2.600 0.380 2.920 0.640 ;
        RECT 2.690 0.270 2.830 0.580 ;
        RECT 2.690 0.270 6.510 0.410 ;
        RECT 3.150 1.800 3.290 2.110 ;
        RECT 3.150 1.800 3.750 1.940 ;
        RECT 3.520 0.720 3.840 0.980 ;
        RECT 3.520 1.740 3.840 2.000 ;
        RECT 3.980 0.550 4.300 0.810 ;
        RECT 3.980 1.570 4.300 1.830 ;
        RECT 4.070 0.610 6.050 0.750 ;
        RECT 4.070 1.460 4.210 2.110 ;
        RECT 4.070 1.970 7.430 2.110 ;
        RECT 4.210 1.060 4.530 1.320 ;
        RECT 4.440 1.570 4.760 1.830 ;
        RECT 4.530 1.630 6.280 1.770 ;
        RECT 5.910 0.610 6.050 0.920 ;
        RECT 5.910 0.780 6.280 0.920 ;
        RECT 6.050 1.230 6.370 1.490 ;
        RECT 6.140 0.780 6.280 1.090 ;
        RECT 6.140 0.950 6.970 1.090 ;
        RECT 6.140 1.290 6.280 1.770 ;
        RECT 6.280 0.380 6.600 0.640 ;
        RECT 6.370 0.270 6.510 0.580 ;
        RECT 6.510 0.890 6.830 1.150 ;
        RECT 6.830 0.950 6.970 1.260 ;
        RECT 6.830 1.120 7.660 1.260 ;
        RECT 7.200 1.740 7.520 2.000 ;
        RECT 7.290 1.800 7.430 2.110 ;
        RECT 7.520 1.120 7.660 1.600 ;
        RECT 7.520 1.460 8.580 1.600 ;
        RECT 7.890 1.060 8.210 1.320 ;
        RECT 7.980 0.950 8.120 1.260 ;
        RECT 7.980 0.950 8.350 1.090 ;
        RECT 8.210 0.440 8.350 1.090 ;
        RECT 8.210 0.440 9.730 0.580 ;
        RECT 8.440 1.290 8.580 1.600 ;
        RECT 8.440 1.290 8.810 1.430 ;
        RECT 8.670 1.120 8.810 1.430 ;
        RECT 8.670 1.120 9.500 1.260 ;
        RECT 9.270 1.060 9.590 1.320 ;
        RECT 9.500 0.380 9.820 0.640 ;
  END
END saff_nand_1

END LIBRARY
