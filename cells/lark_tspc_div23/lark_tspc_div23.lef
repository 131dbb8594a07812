# lark_tspc_div23: LEF abstract written by lark_prescaler.lef from its GDS.
# Generated file: rebuild with `make cell-lark_tspc_div23`.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lark_tspc_div23
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lark_tspc_div23 0 0 ;
  SIZE 9.600 BY 7.560 ;
  SYMMETRY X ;
  SITE lark_dsite ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.380 0.105 0.580 7.455 ;
    END
  END CK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 1.460 1.090 1.820 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.030 0.570 8.290 1.030 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.600 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
        RECT 0.000 7.340 9.600 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.520 0.610 0.880 ;
      RECT 0.350 2.770 0.610 3.230 ;
      RECT 0.350 6.390 0.610 6.990 ;
      RECT 0.370 0.450 0.590 0.520 ;
      RECT 0.370 0.880 0.590 2.770 ;
      RECT 0.370 3.230 0.590 3.350 ;
      RECT 0.370 5.250 0.590 5.290 ;
      RECT 0.370 5.290 2.510 5.510 ;
      RECT 0.370 5.510 0.590 6.390 ;
      RECT 0.830 5.740 1.090 6.100 ;
      RECT 0.850 5.250 1.070 5.290 ;
      RECT 0.850 5.510 1.070 5.550 ;
      RECT 0.850 6.100 1.070 6.590 ;
      RECT 1.310 0.220 1.570 0.880 ;
      RECT 1.310 2.770 1.570 3.560 ;
      RECT 1.310 4.330 1.570 4.870 ;
      RECT 1.330 4.210 1.550 4.330 ;
      RECT 1.330 4.870 1.550 5.290 ;
      RECT 1.330 5.510 1.550 5.550 ;
      RECT 1.330 5.770 1.550 5.810 ;
      RECT 1.330 5.810 2.050 6.030 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.790 1.460 2.050 1.820 ;
      RECT 1.790 5.740 2.050 5.810 ;
      RECT 1.790 6.030 2.050 6.100 ;
      RECT 1.810 5.250 2.030 5.290 ;
      RECT 1.810 5.510 2.030 5.550 ;
      RECT 2.270 2.370 2.530 3.230 ;
      RECT 2.270 4.000 2.530 4.870 ;
      RECT 2.270 6.500 2.530 7.340 ;
      RECT 2.290 0.450 2.510 0.490 ;
      RECT 2.290 0.490 3.470 0.570 ;
      RECT 2.290 0.570 3.490 0.710 ;
      RECT 2.290 0.710 2.510 2.370 ;
      RECT 2.290 3.230 2.510 3.350 ;
      RECT 2.290 5.250 2.510 5.290 ;
      RECT 2.290 5.510 2.510 5.810 ;
      RECT 2.290 5.810 3.010 6.030 ;
      RECT 2.290 6.030 2.510 6.070 ;
      RECT 2.750 1.460 3.010 1.530 ;
      RECT 2.750 1.530 3.970 1.750 ;
      RECT 2.750 1.750 3.010 1.820 ;
      RECT 2.750 5.740 3.010 5.810 ;
      RECT 2.750 6.030 3.010 6.100 ;
      RECT 2.770 0.450 2.990 0.490 ;
      RECT 2.770 0.710 2.990 0.750 ;
      RECT 3.230 0.710 3.490 1.060 ;
      RECT 3.230 2.520 3.490 3.230 ;
      RECT 3.230 4.330 3.490 4.770 ;
      RECT 3.230 4.770 3.950 4.990 ;
      RECT 3.230 4.990 3.490 5.190 ;
      RECT 3.250 0.450 3.470 0.490 ;
      RECT 3.250 1.490 3.470 1.530 ;
      RECT 3.250 1.750 3.470 1.790 ;
      RECT 3.250 2.010 3.470 2.050 ;
      RECT 3.250 2.050 6.350 2.270 ;
      RECT 3.250 2.270 3.470 2.520 ;
      RECT 3.250 5.770 3.470 5.810 ;
      RECT 3.250 5.810 4.930 6.030 ;
      RECT 3.250 6.030 3.470 6.070 ;
      RECT 3.710 1.460 3.970 1.530 ;
      RECT 3.710 1.750 3.970 1.820 ;
      RECT 3.710 5.740 3.970 5.810 ;
      RECT 3.710 6.030 3.970 6.100 ;
      RECT 3.730 2.010 3.950 2.050 ;
      RECT 3.730 2.270 3.950 2.310 ;
      RECT 3.730 4.730 3.950 4.770 ;
      RECT 3.730 4.990 3.950 5.030 ;
      RECT 4.190 0.570 4.450 1.030 ;
      RECT 4.190 4.330 4.450 5.210 ;
      RECT 4.190 6.500 4.910 6.550 ;
      RECT 4.190 6.550 4.450 6.990 ;
      RECT 4.210 0.450 4.430 0.570 ;
      RECT 4.210 1.030 4.430 2.050 ;
      RECT 4.210 2.270 4.430 2.310 ;
      RECT 4.210 5.210 4.450 5.290 ;
      RECT 4.210 5.290 4.910 5.510 ;
      RECT 4.210 5.510 4.430 5.550 ;
      RECT 4.210 5.770 4.430 5.810 ;
      RECT 4.210 6.030 4.430 6.070 ;
      RECT 4.210 6.290 4.430 6.330 ;
      RECT 4.210 6.330 4.910 6.500 ;
      RECT 4.210 6.990 4.430 7.110 ;
      RECT 4.670 1.460 4.930 1.820 ;
      RECT 4.670 5.740 4.930 5.810 ;
      RECT 4.670 6.030 4.930 6.100 ;
      RECT 4.690 0.970 4.910 1.460 ;
      RECT 4.690 2.010 4.910 2.050 ;
      RECT 4.690 2.270 4.910 2.310 ;
      RECT 4.690 5.250 4.910 5.290 ;
      RECT 4.690 5.510 4.910 5.550 ;
      RECT 4.690 6.290 4.910 6.330 ;
      RECT 4.690 6.550 4.910 6.590 ;
      RECT 4.690 6.810 4.910 6.850 ;
      RECT 4.690 6.850 5.410 6.990 ;
      RECT 4.690 6.990 5.390 7.070 ;
      RECT 4.690 7.070 4.910 7.110 ;
      RECT 5.150 0.220 5.410 1.030 ;
      RECT 5.150 2.690 5.410 3.560 ;
      RECT 5.150 4.330 5.410 5.210 ;
      RECT 5.150 6.390 5.410 6.850 ;
      RECT 5.170 1.490 5.390 1.530 ;
      RECT 5.170 1.530 5.890 1.750 ;
      RECT 5.170 1.750 5.390 1.790 ;
      RECT 5.170 2.010 5.390 2.050 ;
      RECT 5.170 2.270 5.390 2.310 ;
      RECT 5.170 4.210 5.390 4.330 ;
      RECT 5.170 7.070 5.390 7.110 ;
      RECT 5.630 1.460 5.890 1.530 ;
      RECT 5.630 1.750 5.890 1.820 ;
      RECT 5.630 5.740 5.890 6.100 ;
      RECT 5.650 2.010 5.870 2.050 ;
      RECT 5.650 2.270 5.870 2.310 ;
      RECT 5.650 2.530 5.870 2.570 ;
      RECT 5.650 2.570 6.830 2.790 ;
      RECT 5.650 2.790 5.870 3.090 ;
      RECT 5.650 3.090 6.370 3.230 ;
      RECT 5.650 3.230 6.350 3.310 ;
      RECT 5.650 3.310 5.870 3.350 ;
      RECT 5.650 4.730 5.870 5.740 ;
      RECT 5.650 6.100 5.870 6.590 ;
      RECT 6.110 2.790 6.370 3.090 ;
      RECT 6.110 4.000 6.370 5.390 ;
      RECT 6.110 6.390 6.370 6.850 ;
      RECT 6.110 6.850 6.830 6.990 ;
      RECT 6.130 1.490 6.350 1.530 ;
      RECT 6.130 1.530 6.850 1.750 ;
      RECT 6.130 1.750 6.350 2.050 ;
      RECT 6.130 2.270 6.350 2.310 ;
      RECT 6.130 2.530 6.350 2.570 ;
      RECT 6.130 3.310 6.350 3.350 ;
      RECT 6.130 5.770 6.350 5.810 ;
      RECT 6.130 5.810 6.850 6.030 ;
      RECT 6.130 6.030 6.350 6.070 ;
      RECT 6.130 6.990 6.830 7.070 ;
      RECT 6.130 7.070 6.350 7.110 ;
      RECT 6.590 1.460 6.850 1.530 ;
      RECT 6.590 1.750 6.850 1.820 ;
      RECT 6.590 5.740 6.850 5.810 ;
      RECT 6.590 6.030 6.850 6.100 ;
      RECT 6.610 2.010 6.830 2.050 ;
      RECT 6.610 2.050 7.310 2.270 ;
      RECT 6.610 2.270 6.830 2.570 ;
      RECT 6.610 2.790 6.830 2.830 ;
      RECT 6.610 3.050 6.830 3.090 ;
      RECT 6.610 3.090 7.790 3.310 ;
      RECT 6.610 3.310 6.830 3.350 ;
      RECT 6.610 4.210 6.830 4.250 ;
      RECT 6.610 4.250 8.270 4.330 ;
      RECT 6.610 4.330 8.290 4.470 ;
      RECT 6.610 4.470 6.830 4.510 ;
      RECT 6.610 6.810 6.830 6.850 ;
      RECT 6.610 7.070 6.830 7.110 ;
      RECT 7.070 0.570 7.330 1.170 ;
      RECT 7.070 6.390 7.330 7.340 ;
      RECT 7.090 1.170 7.310 2.050 ;
      RECT 7.090 2.270 7.310 2.310 ;
      RECT 7.090 3.050 7.310 3.090 ;
      RECT 7.090 3.310 7.310 3.350 ;
      RECT 7.090 4.210 7.310 4.250 ;
      RECT 7.090 4.470 7.310 4.510 ;
      RECT 7.550 5.740 7.810 6.100 ;
      RECT 7.570 0.450 7.790 0.490 ;
      RECT 7.570 0.490 8.270 0.570 ;
      RECT 7.570 0.570 8.030 0.710 ;
      RECT 7.570 0.710 7.790 2.570 ;
      RECT 7.570 2.570 8.290 2.790 ;
      RECT 7.570 2.790 7.790 2.830 ;
      RECT 7.570 3.050 7.790 3.090 ;
      RECT 7.570 3.310 7.790 3.350 ;
      RECT 7.570 4.210 7.790 4.250 ;
      RECT 7.570 4.470 7.790 4.510 ;
      RECT 7.570 4.730 7.790 5.740 ;
      RECT 7.570 6.810 7.790 6.850 ;
      RECT 7.570 6.850 8.290 6.990 ;
      RECT 7.570 6.990 8.270 7.070 ;
      RECT 7.570 7.070 7.790 7.110 ;
      RECT 8.030 2.370 8.290 2.570 ;
      RECT 8.030 2.790 8.290 3.230 ;
      RECT 8.030 4.470 8.290 5.390 ;
      RECT 8.030 6.390 8.290 6.850 ;
      RECT 8.050 0.450 8.270 0.490 ;
      RECT 8.050 4.210 8.270 4.250 ;
      RECT 8.050 7.070 8.270 7.110 ;
      RECT 8.510 1.460 8.770 1.820 ;
      RECT 8.990 0.220 9.250 1.030 ;
      RECT 8.990 2.370 9.250 3.560 ;
    LAYER Metal2 ;
      RECT 0.370 0.970 0.590 1.010 ;
      RECT 0.370 1.010 2.510 1.230 ;
      RECT 0.370 1.230 0.590 1.270 ;
      RECT 0.370 3.050 0.590 5.290 ;
      RECT 0.370 5.290 3.950 5.510 ;
      RECT 0.370 5.510 0.590 5.550 ;
      RECT 0.370 5.770 0.590 5.810 ;
      RECT 0.370 5.810 3.470 6.030 ;
      RECT 0.370 6.030 0.590 6.070 ;
      RECT 0.850 0.970 1.070 1.010 ;
      RECT 0.850 1.230 1.070 1.270 ;
      RECT 0.850 5.250 1.070 5.290 ;
      RECT 0.850 5.510 1.070 5.550 ;
      RECT 0.850 5.770 1.070 5.810 ;
      RECT 0.850 6.030 1.070 6.070 ;
      RECT 0.850 6.290 1.070 6.850 ;
      RECT 0.850 6.850 6.350 7.070 ;
      RECT 0.850 7.070 1.070 7.110 ;
      RECT 1.330 0.970 1.550 1.010 ;
      RECT 1.330 1.230 1.550 1.270 ;
      RECT 1.330 5.250 1.550 5.290 ;
      RECT 1.330 5.510 1.550 5.550 ;
      RECT 1.330 5.770 1.550 5.810 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.330 6.810 1.550 6.850 ;
      RECT 1.330 7.070 1.550 7.110 ;
      RECT 1.810 0.970 2.030 1.010 ;
      RECT 1.810 1.230 2.030 1.270 ;
      RECT 1.810 1.490 2.030 2.570 ;
      RECT 1.810 2.570 5.870 2.790 ;
      RECT 1.810 2.790 2.030 2.830 ;
      RECT 1.810 5.250 2.030 5.290 ;
      RECT 1.810 5.510 2.030 5.550 ;
      RECT 1.810 5.770 2.030 5.810 ;
      RECT 1.810 6.030 2.030 6.070 ;
      RECT 1.810 6.810 2.030 6.850 ;
      RECT 1.810 7.070 2.030 7.110 ;
      RECT 2.290 0.970 2.510 1.010 ;
      RECT 2.290 1.230 2.510 1.530 ;
      RECT 2.290 1.530 5.390 1.750 ;
      RECT 2.290 1.750 2.510 1.790 ;
      RECT 2.290 2.530 2.510 2.570 ;
      RECT 2.290 2.790 2.510 2.830 ;
      RECT 2.290 3.050 2.510 3.090 ;
      RECT 2.290 3.090 6.830 3.310 ;
      RECT 2.290 3.310 2.510 3.350 ;
      RECT 2.290 5.250 2.510 5.290 ;
      RECT 2.290 5.510 2.510 5.550 ;
      RECT 2.290 5.770 2.510 5.810 ;
      RECT 2.290 6.030 2.510 6.070 ;
      RECT 2.290 6.810 2.510 6.850 ;
      RECT 2.290 7.070 2.510 7.110 ;
      RECT 2.770 1.490 2.990 1.530 ;
      RECT 2.770 1.750 2.990 1.790 ;
      RECT 2.770 2.530 2.990 2.570 ;
      RECT 2.770 2.790 2.990 2.830 ;
      RECT 2.770 3.050 2.990 3.090 ;
      RECT 2.770 3.310 2.990 3.350 ;
      RECT 2.770 5.250 2.990 5.290 ;
      RECT 2.770 5.510 2.990 5.550 ;
      RECT 2.770 5.770 2.990 5.810 ;
      RECT 2.770 6.030 2.990 6.070 ;
      RECT 2.770 6.810 2.990 6.850 ;
      RECT 2.770 7.070 2.990 7.110 ;
      RECT 3.250 1.490 3.470 1.530 ;
      RECT 3.250 1.750 3.470 1.790 ;
      RECT 3.250 2.530 3.470 2.570 ;
      RECT 3.250 2.790 3.470 2.830 ;
      RECT 3.250 3.050 3.470 3.090 ;
      RECT 3.250 3.310 3.470 3.350 ;
      RECT 3.250 5.250 3.470 5.290 ;
      RECT 3.250 5.510 3.470 5.550 ;
      RECT 3.250 5.770 3.470 5.810 ;
      RECT 3.250 6.030 3.470 6.070 ;
      RECT 3.250 6.810 3.470 6.850 ;
      RECT 3.250 7.070 3.470 7.110 ;
      RECT 3.730 1.490 3.950 1.530 ;
      RECT 3.730 1.750 3.950 1.790 ;
      RECT 3.730 2.530 3.950 2.570 ;
      RECT 3.730 2.790 3.950 2.830 ;
      RECT 3.730 3.050 3.950 3.090 ;
      RECT 3.730 3.310 3.950 3.350 ;
      RECT 3.730 4.730 3.950 4.770 ;
      RECT 3.730 4.770 7.310 4.990 ;
      RECT 3.730 4.990 3.950 5.030 ;
      RECT 3.730 5.250 3.950 5.290 ;
      RECT 3.730 5.510 3.950 5.810 ;
      RECT 3.730 5.810 6.350 6.030 ;
      RECT 3.730 6.030 3.950 6.070 ;
      RECT 3.730 6.810 3.950 6.850 ;
      RECT 3.730 7.070 3.950 7.110 ;
      RECT 4.210 1.490 4.430 1.530 ;
      RECT 4.210 1.750 4.430 1.790 ;
      RECT 4.210 2.530 4.430 2.570 ;
      RECT 4.210 2.790 4.430 2.830 ;
      RECT 4.210 3.050 4.430 3.090 ;
      RECT 4.210 3.310 4.430 3.350 ;
      RECT 4.210 4.730 4.430 4.770 ;
      RECT 4.210 4.990 4.430 5.030 ;
      RECT 4.210 5.770 4.430 5.810 ;
      RECT 4.210 6.030 4.430 6.070 ;
      RECT 4.210 6.810 4.430 6.850 ;
      RECT 4.210 7.070 4.430 7.110 ;
      RECT 4.690 0.970 4.910 1.010 ;
      RECT 4.690 1.010 7.790 1.230 ;
      RECT 4.690 1.230 4.910 1.270 ;
      RECT 4.690 1.490 4.910 1.530 ;
      RECT 4.690 1.750 4.910 1.790 ;
      RECT 4.690 2.530 4.910 2.570 ;
      RECT 4.690 2.790 4.910 2.830 ;
      RECT 4.690 3.050 4.910 3.090 ;
      RECT 4.690 3.310 4.910 3.350 ;
      RECT 4.690 4.730 4.910 4.770 ;
      RECT 4.690 4.990 4.910 5.030 ;
      RECT 4.690 5.250 4.910 5.290 ;
      RECT 4.690 5.290 6.830 5.510 ;
      RECT 4.690 5.510 4.910 5.550 ;
      RECT 4.690 5.770 4.910 5.810 ;
      RECT 4.690 6.030 4.910 6.070 ;
      RECT 4.690 6.290 4.910 6.330 ;
      RECT 4.690 6.330 5.870 6.550 ;
      RECT 4.690 6.550 4.910 6.590 ;
      RECT 4.690 6.810 4.910 6.850 ;
      RECT 4.690 7.070 4.910 7.110 ;
      RECT 5.170 0.970 5.390 1.010 ;
      RECT 5.170 1.230 5.390 1.270 ;
      RECT 5.170 1.490 5.390 1.530 ;
      RECT 5.170 1.750 5.390 1.790 ;
      RECT 5.170 2.530 5.390 2.570 ;
      RECT 5.170 2.790 5.390 2.830 ;
      RECT 5.170 3.050 5.390 3.090 ;
      RECT 5.170 3.310 5.390 3.350 ;
      RECT 5.170 4.210 5.390 4.250 ;
      RECT 5.170 4.250 6.830 4.470 ;
      RECT 5.170 4.470 5.390 4.510 ;
      RECT 5.170 4.730 5.390 4.770 ;
      RECT 5.170 4.990 5.390 5.030 ;
      RECT 5.170 5.250 5.390 5.290 ;
      RECT 5.170 5.510 5.390 5.550 ;
      RECT 5.170 5.770 5.390 5.810 ;
      RECT 5.170 6.030 5.390 6.070 ;
      RECT 5.170 6.290 5.390 6.330 ;
      RECT 5.170 6.550 5.390 6.590 ;
      RECT 5.170 6.810 5.390 6.850 ;
      RECT 5.170 7.070 5.390 7.110 ;
      RECT 5.650 0.970 5.870 1.010 ;
      RECT 5.650 1.230 5.870 1.270 ;
      RECT 5.650 2.530 5.870 2.570 ;
      RECT 5.650 2.790 5.870 2.830 ;
      RECT 5.650 3.050 5.870 3.090 ;
      RECT 5.650 3.310 5.870 3.350 ;
      RECT 5.650 4.210 5.870 4.250 ;
      RECT 5.650 4.470 5.870 4.510 ;
      RECT 5.650 4.730 5.870 4.770 ;
      RECT 5.650 4.990 5.870 5.030 ;
      RECT 5.650 5.250 5.870 5.290 ;
      RECT 5.650 5.510 5.870 5.550 ;
      RECT 5.650 5.770 5.870 5.810 ;
      RECT 5.650 6.030 5.870 6.070 ;
      RECT 5.650 6.290 5.870 6.330 ;
      RECT 5.650 6.550 5.870 6.590 ;
      RECT 5.650 6.810 5.870 6.850 ;
      RECT 5.650 7.070 5.870 7.110 ;
      RECT 6.130 0.970 6.350 1.010 ;
      RECT 6.130 1.230 6.350 1.270 ;
      RECT 6.130 3.050 6.350 3.090 ;
      RECT 6.130 3.310 6.350 3.350 ;
      RECT 6.130 4.210 6.350 4.250 ;
      RECT 6.130 4.470 6.350 4.510 ;
      RECT 6.130 4.730 6.350 4.770 ;
      RECT 6.130 4.990 6.350 5.030 ;
      RECT 6.130 5.250 6.350 5.290 ;
      RECT 6.130 5.510 6.350 5.550 ;
      RECT 6.130 5.770 6.350 5.810 ;
      RECT 6.130 6.030 6.350 6.070 ;
      RECT 6.130 6.290 6.350 6.330 ;
      RECT 6.130 6.330 6.830 6.550 ;
      RECT 6.130 6.550 6.350 6.850 ;
      RECT 6.130 7.070 6.350 7.110 ;
      RECT 6.610 0.970 6.830 1.010 ;
      RECT 6.610 1.230 6.830 1.270 ;
      RECT 6.610 3.050 6.830 3.090 ;
      RECT 6.610 3.310 6.830 3.350 ;
      RECT 6.610 4.210 6.830 4.250 ;
      RECT 6.610 4.470 6.830 4.510 ;
      RECT 6.610 4.730 6.830 4.770 ;
      RECT 6.610 4.990 6.830 5.030 ;
      RECT 6.610 5.250 6.830 5.290 ;
      RECT 6.610 5.510 6.830 6.330 ;
      RECT 6.610 6.550 6.830 6.590 ;
      RECT 6.610 6.810 6.830 6.850 ;
      RECT 6.610 6.850 7.790 7.070 ;
      RECT 6.610 7.070 6.830 7.110 ;
      RECT 7.090 0.970 7.310 1.010 ;
      RECT 7.090 1.230 7.310 1.270 ;
      RECT 7.090 1.490 7.310 1.530 ;
      RECT 7.090 1.530 8.750 1.750 ;
      RECT 7.090 1.750 7.310 4.770 ;
      RECT 7.090 4.990 7.310 5.030 ;
      RECT 7.090 6.810 7.310 6.850 ;
      RECT 7.090 7.070 7.310 7.110 ;
      RECT 7.570 0.970 7.790 1.010 ;
      RECT 7.570 1.230 7.790 1.270 ;
      RECT 7.570 1.490 7.790 1.530 ;
      RECT 7.570 1.750 7.790 1.790 ;
      RECT 7.570 3.050 7.790 5.030 ;
      RECT 7.570 6.810 7.790 6.850 ;
      RECT 7.570 7.070 7.790 7.110 ;
      RECT 8.050 1.490 8.270 1.530 ;
      RECT 8.050 1.750 8.270 1.790 ;
      RECT 8.530 1.490 8.750 1.530 ;
      RECT 8.530 1.750 8.750 1.790 ;
  END
END lark_tspc_div23

END LIBRARY
