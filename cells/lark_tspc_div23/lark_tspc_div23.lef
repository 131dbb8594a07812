# lark_tspc_div23: LEF abstract written by lark_prescaler.lef from its GDS.
# Generated file: rebuild with `make cell-lark_tspc_div23`.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lark_tspc_div23
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lark_tspc_div23 0 0 ;
  SIZE 10.560 BY 7.560 ;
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
        RECT 9.470 5.740 9.730 6.100 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.990 0.520 9.250 0.880 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 10.560 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 10.560 0.220 ;
        RECT 0.000 7.340 10.560 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.220 0.610 1.170 ;
      RECT 0.350 2.370 0.610 3.560 ;
      RECT 0.350 6.210 0.610 6.850 ;
      RECT 0.350 6.850 1.550 6.990 ;
      RECT 0.370 4.210 0.590 4.250 ;
      RECT 0.370 4.250 1.550 4.330 ;
      RECT 0.370 4.330 1.570 4.470 ;
      RECT 0.370 4.470 0.590 6.210 ;
      RECT 0.370 6.990 1.550 7.070 ;
      RECT 0.370 7.070 0.590 7.110 ;
      RECT 0.830 1.460 1.090 1.820 ;
      RECT 0.830 5.740 1.090 6.100 ;
      RECT 0.850 1.820 1.070 2.310 ;
      RECT 0.850 4.210 1.070 4.250 ;
      RECT 0.850 4.470 1.070 4.510 ;
      RECT 0.850 5.250 1.070 5.290 ;
      RECT 0.850 5.290 2.030 5.510 ;
      RECT 0.850 5.510 1.070 5.740 ;
      RECT 0.850 6.100 1.070 6.590 ;
      RECT 0.850 6.810 1.070 6.850 ;
      RECT 0.850 7.070 1.070 7.110 ;
      RECT 1.310 2.370 1.570 3.230 ;
      RECT 1.310 4.470 1.570 4.690 ;
      RECT 1.330 0.450 1.550 0.490 ;
      RECT 1.330 0.490 2.510 0.570 ;
      RECT 1.330 0.570 2.530 0.710 ;
      RECT 1.330 0.710 1.550 2.370 ;
      RECT 1.330 3.230 1.550 3.350 ;
      RECT 1.330 4.210 1.550 4.250 ;
      RECT 1.330 5.250 1.550 5.290 ;
      RECT 1.330 5.510 1.550 5.550 ;
      RECT 1.330 5.770 1.550 5.810 ;
      RECT 1.330 5.810 2.050 6.030 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.330 6.290 1.550 6.330 ;
      RECT 1.330 6.330 2.030 6.550 ;
      RECT 1.330 6.550 1.550 6.850 ;
      RECT 1.330 7.070 1.550 7.110 ;
      RECT 1.790 1.460 2.050 1.530 ;
      RECT 1.790 1.530 3.010 1.750 ;
      RECT 1.790 1.750 2.050 1.820 ;
      RECT 1.790 5.740 2.050 5.810 ;
      RECT 1.790 6.030 2.050 6.100 ;
      RECT 1.810 0.450 2.030 0.490 ;
      RECT 1.810 0.710 2.030 0.750 ;
      RECT 1.810 4.210 2.030 5.290 ;
      RECT 1.810 5.510 2.030 5.550 ;
      RECT 1.810 6.290 2.030 6.330 ;
      RECT 1.810 6.550 2.030 6.590 ;
      RECT 2.270 0.710 2.530 0.970 ;
      RECT 2.270 2.330 2.530 3.230 ;
      RECT 2.270 4.000 2.530 4.690 ;
      RECT 2.270 6.390 2.530 7.340 ;
      RECT 2.290 0.450 2.510 0.490 ;
      RECT 2.290 1.490 2.510 1.530 ;
      RECT 2.290 1.750 2.510 1.790 ;
      RECT 2.290 2.010 2.510 2.330 ;
      RECT 2.750 1.460 3.010 1.530 ;
      RECT 2.750 1.750 3.010 1.820 ;
      RECT 2.750 5.740 3.010 6.100 ;
      RECT 2.770 1.820 2.990 2.050 ;
      RECT 2.770 2.050 4.430 2.270 ;
      RECT 2.770 2.270 2.990 2.310 ;
      RECT 2.770 6.100 2.990 6.590 ;
      RECT 3.230 0.570 3.490 1.010 ;
      RECT 3.230 1.010 3.950 1.030 ;
      RECT 3.230 4.330 3.490 5.190 ;
      RECT 3.250 0.450 3.470 0.570 ;
      RECT 3.250 1.030 3.950 1.230 ;
      RECT 3.250 1.230 3.470 1.270 ;
      RECT 3.250 2.010 3.470 2.050 ;
      RECT 3.250 2.270 3.470 2.310 ;
      RECT 3.250 5.190 3.490 5.290 ;
      RECT 3.250 5.290 3.950 5.510 ;
      RECT 3.250 5.510 3.470 5.550 ;
      RECT 3.250 5.770 3.470 5.810 ;
      RECT 3.250 5.810 4.930 6.030 ;
      RECT 3.250 6.030 3.470 6.070 ;
      RECT 3.710 1.460 3.970 1.820 ;
      RECT 3.710 5.740 3.970 5.810 ;
      RECT 3.710 6.030 3.970 6.100 ;
      RECT 3.730 0.970 3.950 1.010 ;
      RECT 3.730 1.230 3.950 1.270 ;
      RECT 3.730 2.010 3.950 2.050 ;
      RECT 3.730 2.270 3.950 2.310 ;
      RECT 3.730 4.210 3.950 4.250 ;
      RECT 3.730 4.250 4.430 4.330 ;
      RECT 3.730 4.330 4.450 4.470 ;
      RECT 3.730 4.470 3.950 4.510 ;
      RECT 3.730 5.250 3.950 5.290 ;
      RECT 3.730 5.510 3.950 5.550 ;
      RECT 4.190 0.220 4.450 1.030 ;
      RECT 4.190 2.870 4.450 3.560 ;
      RECT 4.190 4.470 4.450 5.210 ;
      RECT 4.190 6.590 4.450 6.990 ;
      RECT 4.210 1.490 4.430 1.530 ;
      RECT 4.210 1.530 4.930 1.750 ;
      RECT 4.210 1.750 4.430 2.050 ;
      RECT 4.210 2.270 4.430 2.310 ;
      RECT 4.210 4.210 4.430 4.250 ;
      RECT 4.210 5.770 4.430 5.810 ;
      RECT 4.210 6.030 4.430 6.070 ;
      RECT 4.210 6.290 4.430 6.590 ;
      RECT 4.210 6.990 4.430 7.110 ;
      RECT 4.670 1.460 4.930 1.530 ;
      RECT 4.670 1.750 4.930 1.820 ;
      RECT 4.670 5.740 4.930 5.810 ;
      RECT 4.670 6.030 4.930 6.100 ;
      RECT 4.690 2.010 4.910 2.050 ;
      RECT 4.690 2.050 6.350 2.270 ;
      RECT 4.690 2.270 4.910 3.090 ;
      RECT 4.690 3.090 5.410 3.230 ;
      RECT 4.690 3.230 5.390 3.310 ;
      RECT 4.690 3.310 4.910 3.350 ;
      RECT 4.690 6.810 4.910 6.850 ;
      RECT 4.690 6.850 5.410 6.990 ;
      RECT 4.690 6.990 5.390 7.070 ;
      RECT 4.690 7.070 4.910 7.110 ;
      RECT 5.150 2.870 5.410 3.090 ;
      RECT 5.150 4.330 5.410 5.210 ;
      RECT 5.150 6.390 5.410 6.850 ;
      RECT 5.170 2.010 5.390 2.050 ;
      RECT 5.170 2.270 5.390 2.310 ;
      RECT 5.170 3.310 5.390 3.350 ;
      RECT 5.170 4.210 5.390 4.330 ;
      RECT 5.170 7.070 5.390 7.110 ;
      RECT 5.630 1.460 5.890 1.820 ;
      RECT 5.630 5.740 5.890 6.100 ;
      RECT 5.650 0.970 5.870 1.460 ;
      RECT 5.650 2.010 5.870 2.050 ;
      RECT 5.650 2.270 5.870 2.310 ;
      RECT 5.650 5.250 5.870 5.740 ;
      RECT 6.110 0.570 6.370 1.350 ;
      RECT 6.110 4.000 6.370 5.390 ;
      RECT 6.110 6.390 6.370 6.990 ;
      RECT 6.130 1.350 6.350 2.050 ;
      RECT 6.130 2.270 6.350 2.310 ;
      RECT 6.130 6.290 6.350 6.390 ;
      RECT 6.590 5.740 6.850 6.100 ;
      RECT 6.610 0.450 6.830 0.490 ;
      RECT 6.610 0.490 7.330 0.710 ;
      RECT 6.610 0.710 6.830 3.090 ;
      RECT 6.610 3.090 7.330 3.280 ;
      RECT 6.610 3.280 7.310 3.310 ;
      RECT 6.610 3.310 6.830 3.350 ;
      RECT 6.610 4.210 6.830 4.250 ;
      RECT 6.610 4.250 8.270 4.330 ;
      RECT 6.610 4.330 8.290 4.470 ;
      RECT 6.610 4.470 6.830 4.510 ;
      RECT 6.610 4.730 6.830 5.290 ;
      RECT 6.610 5.290 7.310 5.510 ;
      RECT 6.610 5.510 6.830 5.550 ;
      RECT 7.070 0.470 7.330 0.490 ;
      RECT 7.070 0.710 7.330 0.830 ;
      RECT 7.070 2.920 7.330 3.090 ;
      RECT 7.070 6.390 7.330 7.340 ;
      RECT 7.090 0.450 7.310 0.470 ;
      RECT 7.090 3.310 7.310 3.350 ;
      RECT 7.090 4.210 7.310 4.250 ;
      RECT 7.090 4.470 7.310 4.510 ;
      RECT 7.090 5.250 7.310 5.290 ;
      RECT 7.090 5.510 7.310 5.810 ;
      RECT 7.090 5.810 7.810 6.030 ;
      RECT 7.090 6.030 7.310 6.070 ;
      RECT 7.550 1.460 7.810 1.530 ;
      RECT 7.550 1.530 8.770 1.750 ;
      RECT 7.550 1.750 7.810 1.820 ;
      RECT 7.550 5.740 7.810 5.810 ;
      RECT 7.550 6.030 7.810 6.100 ;
      RECT 7.570 4.210 7.790 4.250 ;
      RECT 7.570 4.470 7.790 4.510 ;
      RECT 7.570 6.290 7.790 6.330 ;
      RECT 7.570 6.330 8.270 6.390 ;
      RECT 7.570 6.390 8.290 6.550 ;
      RECT 7.570 6.550 7.790 6.590 ;
      RECT 8.030 0.220 8.290 0.830 ;
      RECT 8.030 2.920 8.290 3.560 ;
      RECT 8.030 4.470 8.290 5.390 ;
      RECT 8.030 6.550 8.290 6.990 ;
      RECT 8.050 1.490 8.270 1.530 ;
      RECT 8.050 1.750 8.270 1.790 ;
      RECT 8.050 4.210 8.270 4.250 ;
      RECT 8.050 5.770 8.270 5.810 ;
      RECT 8.050 5.810 8.750 6.030 ;
      RECT 8.050 6.030 8.270 6.070 ;
      RECT 8.050 6.290 8.270 6.330 ;
      RECT 8.510 1.460 8.770 1.530 ;
      RECT 8.510 1.750 8.770 1.820 ;
      RECT 8.530 4.210 8.750 4.250 ;
      RECT 8.530 4.250 9.230 4.330 ;
      RECT 8.530 4.330 9.250 4.470 ;
      RECT 8.530 4.470 8.750 5.810 ;
      RECT 8.530 6.030 8.750 6.850 ;
      RECT 8.530 6.850 9.250 7.040 ;
      RECT 8.530 7.040 9.230 7.070 ;
      RECT 8.530 7.070 8.750 7.110 ;
      RECT 8.990 2.750 9.250 3.230 ;
      RECT 8.990 4.470 9.250 4.790 ;
      RECT 8.990 6.680 9.250 6.850 ;
      RECT 9.010 0.450 9.230 0.520 ;
      RECT 9.010 0.880 9.230 2.750 ;
      RECT 9.010 3.230 9.230 3.350 ;
      RECT 9.010 4.210 9.230 4.250 ;
      RECT 9.010 7.070 9.230 7.110 ;
      RECT 9.470 1.460 9.730 1.820 ;
      RECT 9.950 0.220 10.210 0.880 ;
      RECT 9.950 2.750 10.210 3.560 ;
      RECT 9.950 4.000 10.210 4.790 ;
      RECT 9.950 6.680 10.210 7.340 ;
    LAYER Metal2 ;
      RECT 0.370 1.490 0.590 1.530 ;
      RECT 0.370 1.530 2.030 1.750 ;
      RECT 0.370 1.750 0.590 1.790 ;
      RECT 0.370 5.770 0.590 5.810 ;
      RECT 0.370 5.810 3.470 6.030 ;
      RECT 0.370 6.030 0.590 6.070 ;
      RECT 0.850 1.490 1.070 1.530 ;
      RECT 0.850 1.750 1.070 1.790 ;
      RECT 0.850 2.010 1.070 2.570 ;
      RECT 0.850 2.570 4.910 2.790 ;
      RECT 0.850 2.790 1.070 2.830 ;
      RECT 0.850 5.770 1.070 5.810 ;
      RECT 0.850 6.030 1.070 6.070 ;
      RECT 0.850 6.290 1.070 6.850 ;
      RECT 0.850 6.850 4.910 7.070 ;
      RECT 0.850 7.070 1.070 7.110 ;
      RECT 1.330 1.490 1.550 1.530 ;
      RECT 1.330 1.750 1.550 1.790 ;
      RECT 1.330 2.530 1.550 2.570 ;
      RECT 1.330 2.790 1.550 2.830 ;
      RECT 1.330 3.050 1.550 4.770 ;
      RECT 1.330 4.770 6.830 4.990 ;
      RECT 1.330 4.990 1.550 5.030 ;
      RECT 1.330 5.770 1.550 5.810 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.330 6.810 1.550 6.850 ;
      RECT 1.330 7.070 1.550 7.110 ;
      RECT 1.810 1.490 2.030 1.530 ;
      RECT 1.810 1.750 2.030 1.790 ;
      RECT 1.810 2.530 2.030 2.570 ;
      RECT 1.810 2.790 2.030 2.830 ;
      RECT 1.810 4.210 2.030 4.250 ;
      RECT 1.810 4.250 3.950 4.470 ;
      RECT 1.810 4.470 2.030 4.510 ;
      RECT 1.810 4.730 2.030 4.770 ;
      RECT 1.810 4.990 2.030 5.030 ;
      RECT 1.810 5.770 2.030 5.810 ;
      RECT 1.810 6.030 2.030 6.070 ;
      RECT 1.810 6.290 2.030 6.330 ;
      RECT 1.810 6.330 2.990 6.550 ;
      RECT 1.810 6.550 2.030 6.590 ;
      RECT 1.810 6.810 2.030 6.850 ;
      RECT 1.810 7.070 2.030 7.110 ;
      RECT 2.290 0.970 2.510 1.010 ;
      RECT 2.290 1.010 5.870 1.230 ;
      RECT 2.290 1.230 2.510 2.310 ;
      RECT 2.290 2.530 2.510 2.570 ;
      RECT 2.290 2.790 2.510 2.830 ;
      RECT 2.290 4.210 2.510 4.250 ;
      RECT 2.290 4.470 2.510 4.510 ;
      RECT 2.290 4.730 2.510 4.770 ;
      RECT 2.290 4.990 2.510 5.030 ;
      RECT 2.290 5.770 2.510 5.810 ;
      RECT 2.290 6.030 2.510 6.070 ;
      RECT 2.290 6.290 2.510 6.330 ;
      RECT 2.290 6.550 2.510 6.590 ;
      RECT 2.290 6.810 2.510 6.850 ;
      RECT 2.290 7.070 2.510 7.110 ;
      RECT 2.770 0.970 2.990 1.010 ;
      RECT 2.770 1.230 2.990 1.270 ;
      RECT 2.770 2.530 2.990 2.570 ;
      RECT 2.770 2.790 2.990 2.830 ;
      RECT 2.770 4.210 2.990 4.250 ;
      RECT 2.770 4.470 2.990 4.510 ;
      RECT 2.770 4.730 2.990 4.770 ;
      RECT 2.770 4.990 2.990 5.030 ;
      RECT 2.770 5.770 2.990 5.810 ;
      RECT 2.770 6.030 2.990 6.070 ;
      RECT 2.770 6.290 2.990 6.330 ;
      RECT 2.770 6.550 2.990 6.590 ;
      RECT 2.770 6.810 2.990 6.850 ;
      RECT 2.770 7.070 2.990 7.110 ;
      RECT 3.250 0.970 3.470 1.010 ;
      RECT 3.250 1.230 3.470 1.270 ;
      RECT 3.250 2.530 3.470 2.570 ;
      RECT 3.250 2.790 3.470 2.830 ;
      RECT 3.250 4.210 3.470 4.250 ;
      RECT 3.250 4.470 3.470 4.510 ;
      RECT 3.250 4.730 3.470 4.770 ;
      RECT 3.250 4.990 3.470 5.030 ;
      RECT 3.250 5.770 3.470 5.810 ;
      RECT 3.250 6.030 3.470 6.070 ;
      RECT 3.250 6.810 3.470 6.850 ;
      RECT 3.250 7.070 3.470 7.110 ;
      RECT 3.730 0.970 3.950 1.010 ;
      RECT 3.730 1.230 3.950 1.270 ;
      RECT 3.730 1.490 3.950 1.530 ;
      RECT 3.730 1.530 6.830 1.750 ;
      RECT 3.730 1.750 3.950 1.790 ;
      RECT 3.730 2.530 3.950 2.570 ;
      RECT 3.730 2.790 3.950 2.830 ;
      RECT 3.730 4.210 3.950 4.250 ;
      RECT 3.730 4.470 3.950 4.510 ;
      RECT 3.730 4.730 3.950 4.770 ;
      RECT 3.730 4.990 3.950 5.030 ;
      RECT 3.730 5.250 3.950 5.290 ;
      RECT 3.730 5.290 7.310 5.510 ;
      RECT 3.730 5.510 3.950 5.550 ;
      RECT 3.730 6.810 3.950 6.850 ;
      RECT 3.730 7.070 3.950 7.110 ;
      RECT 4.210 0.970 4.430 1.010 ;
      RECT 4.210 1.230 4.430 1.270 ;
      RECT 4.210 1.490 4.430 1.530 ;
      RECT 4.210 1.750 4.430 1.790 ;
      RECT 4.210 2.530 4.430 2.570 ;
      RECT 4.210 2.790 4.430 2.830 ;
      RECT 4.210 4.730 4.430 4.770 ;
      RECT 4.210 4.990 4.430 5.030 ;
      RECT 4.210 5.250 4.430 5.290 ;
      RECT 4.210 5.510 4.430 6.590 ;
      RECT 4.210 6.810 4.430 6.850 ;
      RECT 4.210 7.070 4.430 7.110 ;
      RECT 4.690 0.970 4.910 1.010 ;
      RECT 4.690 1.230 4.910 1.270 ;
      RECT 4.690 1.490 4.910 1.530 ;
      RECT 4.690 1.750 4.910 1.790 ;
      RECT 4.690 2.530 4.910 2.570 ;
      RECT 4.690 2.790 4.910 2.830 ;
      RECT 4.690 4.730 4.910 4.770 ;
      RECT 4.690 4.990 4.910 5.030 ;
      RECT 4.690 5.250 4.910 5.290 ;
      RECT 4.690 5.510 4.910 5.550 ;
      RECT 4.690 6.810 4.910 6.850 ;
      RECT 4.690 7.070 4.910 7.110 ;
      RECT 5.170 0.970 5.390 1.010 ;
      RECT 5.170 1.230 5.390 1.270 ;
      RECT 5.170 1.490 5.390 1.530 ;
      RECT 5.170 1.750 5.390 1.790 ;
      RECT 5.170 4.210 5.390 4.250 ;
      RECT 5.170 4.250 6.830 4.470 ;
      RECT 5.170 4.470 5.390 4.510 ;
      RECT 5.170 4.730 5.390 4.770 ;
      RECT 5.170 4.990 5.390 5.030 ;
      RECT 5.170 5.250 5.390 5.290 ;
      RECT 5.170 5.510 5.390 5.550 ;
      RECT 5.650 0.970 5.870 1.010 ;
      RECT 5.650 1.230 5.870 1.270 ;
      RECT 5.650 1.490 5.870 1.530 ;
      RECT 5.650 1.750 5.870 1.790 ;
      RECT 5.650 4.210 5.870 4.250 ;
      RECT 5.650 4.470 5.870 4.510 ;
      RECT 5.650 4.730 5.870 4.770 ;
      RECT 5.650 4.990 5.870 5.030 ;
      RECT 5.650 5.250 5.870 5.290 ;
      RECT 5.650 5.510 5.870 5.550 ;
      RECT 6.130 1.490 6.350 1.530 ;
      RECT 6.130 1.750 6.350 1.790 ;
      RECT 6.130 4.210 6.350 4.250 ;
      RECT 6.130 4.470 6.350 4.510 ;
      RECT 6.130 4.730 6.350 4.770 ;
      RECT 6.130 4.990 6.350 5.030 ;
      RECT 6.130 5.250 6.350 5.290 ;
      RECT 6.130 5.510 6.350 5.550 ;
      RECT 6.130 6.290 6.350 6.330 ;
      RECT 6.130 6.330 7.790 6.550 ;
      RECT 6.130 6.550 6.350 6.590 ;
      RECT 6.610 1.490 6.830 1.530 ;
      RECT 6.610 1.750 6.830 1.790 ;
      RECT 6.610 4.210 6.830 4.250 ;
      RECT 6.610 4.470 6.830 4.510 ;
      RECT 6.610 4.730 6.830 4.770 ;
      RECT 6.610 4.990 6.830 5.030 ;
      RECT 6.610 5.250 6.830 5.290 ;
      RECT 6.610 5.510 6.830 5.550 ;
      RECT 6.610 5.770 6.830 5.810 ;
      RECT 6.610 5.810 8.270 6.030 ;
      RECT 6.610 6.030 6.830 6.070 ;
      RECT 6.610 6.290 6.830 6.330 ;
      RECT 6.610 6.550 6.830 6.590 ;
      RECT 7.090 1.490 7.310 1.530 ;
      RECT 7.090 1.530 9.710 1.750 ;
      RECT 7.090 1.750 7.310 5.290 ;
      RECT 7.090 5.510 7.310 5.550 ;
      RECT 7.090 5.770 7.310 5.810 ;
      RECT 7.090 6.030 7.310 6.070 ;
      RECT 7.090 6.290 7.310 6.330 ;
      RECT 7.090 6.550 7.310 6.590 ;
      RECT 7.570 1.490 7.790 1.530 ;
      RECT 7.570 1.750 7.790 1.790 ;
      RECT 7.570 5.770 7.790 5.810 ;
      RECT 7.570 6.030 7.790 6.070 ;
      RECT 7.570 6.290 7.790 6.330 ;
      RECT 7.570 6.550 7.790 6.590 ;
      RECT 8.050 1.490 8.270 1.530 ;
      RECT 8.050 1.750 8.270 1.790 ;
      RECT 8.050 5.770 8.270 5.810 ;
      RECT 8.050 6.030 8.270 6.070 ;
      RECT 8.530 1.490 8.750 1.530 ;
      RECT 8.530 1.750 8.750 1.790 ;
      RECT 9.010 1.490 9.230 1.530 ;
      RECT 9.010 1.750 9.230 1.790 ;
      RECT 9.490 1.490 9.710 1.530 ;
      RECT 9.490 1.750 9.710 1.790 ;
  END
END lark_tspc_div23

END LIBRARY
