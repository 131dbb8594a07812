# lark_pl_div2: LEF abstract written by lark_prescaler.lef from its GDS.
# Generated file: rebuild with `make cell-lark_pl_div2`.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lark_pl_div2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lark_pl_div2 0 0 ;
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
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.190 0.570 4.450 1.030 ;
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
      RECT 0.350 0.220 0.610 0.830 ;
      RECT 0.350 2.170 0.610 3.560 ;
      RECT 0.350 4.330 0.610 5.190 ;
      RECT 0.350 6.530 0.610 6.990 ;
      RECT 0.370 5.190 0.590 6.530 ;
      RECT 0.370 6.990 0.590 7.110 ;
      RECT 0.830 1.460 1.090 1.530 ;
      RECT 0.830 1.530 3.010 1.750 ;
      RECT 0.830 1.750 1.090 1.820 ;
      RECT 0.830 5.740 1.090 6.100 ;
      RECT 0.850 5.250 1.070 5.740 ;
      RECT 1.310 4.000 1.570 4.790 ;
      RECT 1.310 6.530 1.570 7.340 ;
      RECT 1.330 1.490 1.550 1.530 ;
      RECT 1.330 1.750 1.550 1.790 ;
      RECT 1.790 1.460 2.050 1.530 ;
      RECT 1.790 1.750 2.050 1.820 ;
      RECT 1.790 5.740 2.050 6.100 ;
      RECT 1.810 4.210 2.030 5.740 ;
      RECT 2.270 4.330 2.530 4.790 ;
      RECT 2.290 1.490 2.510 1.530 ;
      RECT 2.290 1.750 2.510 1.790 ;
      RECT 2.290 4.210 2.510 4.330 ;
      RECT 2.290 4.790 2.510 5.290 ;
      RECT 2.290 5.290 3.470 5.510 ;
      RECT 2.290 5.510 2.510 5.550 ;
      RECT 2.290 5.770 2.510 5.810 ;
      RECT 2.290 5.810 3.010 6.030 ;
      RECT 2.290 6.030 2.510 6.070 ;
      RECT 2.750 1.460 3.010 1.530 ;
      RECT 2.750 1.750 3.010 1.820 ;
      RECT 2.750 5.740 3.010 5.810 ;
      RECT 2.750 6.030 3.010 6.100 ;
      RECT 2.770 5.250 2.990 5.290 ;
      RECT 2.770 5.510 2.990 5.550 ;
      RECT 3.230 0.470 3.490 0.830 ;
      RECT 3.230 2.170 3.490 3.230 ;
      RECT 3.230 4.000 3.490 4.790 ;
      RECT 3.230 6.390 3.490 6.990 ;
      RECT 3.250 0.450 3.470 0.470 ;
      RECT 3.250 0.830 3.470 2.170 ;
      RECT 3.250 3.230 3.470 3.350 ;
      RECT 3.250 5.250 3.470 5.290 ;
      RECT 3.250 5.510 3.470 6.390 ;
      RECT 3.250 6.990 3.470 7.110 ;
      RECT 4.190 2.470 4.450 3.230 ;
      RECT 4.190 4.280 4.910 4.470 ;
      RECT 4.190 4.470 4.450 4.640 ;
      RECT 4.190 6.630 4.450 6.990 ;
      RECT 4.210 0.450 4.430 0.570 ;
      RECT 4.210 1.030 4.430 2.470 ;
      RECT 4.210 4.210 4.430 4.250 ;
      RECT 4.210 4.250 4.910 4.280 ;
      RECT 4.210 5.250 4.430 5.290 ;
      RECT 4.210 5.290 5.870 5.510 ;
      RECT 4.210 5.510 4.430 6.630 ;
      RECT 4.210 6.990 4.430 7.110 ;
      RECT 4.670 1.460 4.930 1.820 ;
      RECT 4.670 5.740 4.930 6.100 ;
      RECT 4.690 1.820 4.910 2.050 ;
      RECT 4.690 2.050 6.350 2.270 ;
      RECT 4.690 2.270 4.910 2.310 ;
      RECT 4.690 4.210 4.910 4.250 ;
      RECT 4.690 4.470 4.910 4.510 ;
      RECT 4.690 4.730 4.910 4.770 ;
      RECT 4.690 4.770 5.390 4.990 ;
      RECT 4.690 4.990 4.910 5.030 ;
      RECT 4.690 5.250 4.910 5.290 ;
      RECT 4.690 5.510 4.910 5.550 ;
      RECT 4.690 6.100 4.910 6.590 ;
      RECT 5.150 0.220 5.410 0.930 ;
      RECT 5.150 2.670 5.410 3.560 ;
      RECT 5.150 4.280 5.410 4.640 ;
      RECT 5.150 4.640 5.390 4.770 ;
      RECT 5.150 6.730 5.410 7.090 ;
      RECT 5.170 2.010 5.390 2.050 ;
      RECT 5.170 2.270 5.390 2.310 ;
      RECT 5.170 4.210 5.390 4.280 ;
      RECT 5.170 4.990 5.390 5.030 ;
      RECT 5.170 5.250 5.390 5.290 ;
      RECT 5.170 5.510 5.390 5.550 ;
      RECT 5.170 5.770 5.390 6.730 ;
      RECT 5.170 7.090 5.390 7.110 ;
      RECT 5.630 1.460 5.890 1.820 ;
      RECT 5.630 5.740 5.890 6.100 ;
      RECT 5.650 2.010 5.870 2.050 ;
      RECT 5.650 2.270 5.870 2.570 ;
      RECT 5.650 2.570 6.350 2.670 ;
      RECT 5.650 2.670 6.370 2.790 ;
      RECT 5.650 2.790 5.870 2.830 ;
      RECT 5.650 4.730 5.870 4.770 ;
      RECT 5.650 4.770 6.370 4.890 ;
      RECT 5.650 4.890 6.350 4.990 ;
      RECT 5.650 4.990 5.870 5.290 ;
      RECT 5.650 5.510 5.870 5.550 ;
      RECT 5.650 6.100 5.870 7.110 ;
      RECT 6.110 0.570 6.370 0.930 ;
      RECT 6.110 2.790 6.370 3.230 ;
      RECT 6.110 4.330 7.330 4.470 ;
      RECT 6.110 4.470 6.370 4.770 ;
      RECT 6.110 6.730 6.370 7.090 ;
      RECT 6.130 0.450 6.350 0.570 ;
      RECT 6.130 0.930 6.350 2.050 ;
      RECT 6.130 2.270 6.350 2.310 ;
      RECT 6.130 2.530 6.350 2.570 ;
      RECT 6.130 4.210 6.350 4.250 ;
      RECT 6.130 4.250 7.310 4.330 ;
      RECT 6.130 4.990 6.350 5.030 ;
      RECT 6.130 5.250 6.350 6.730 ;
      RECT 6.130 7.090 6.350 7.110 ;
      RECT 6.610 4.210 6.830 4.250 ;
      RECT 6.610 4.470 6.830 4.510 ;
      RECT 7.070 0.470 7.330 0.830 ;
      RECT 7.070 2.920 7.330 3.280 ;
      RECT 7.070 4.470 7.330 5.190 ;
      RECT 7.070 6.390 7.330 6.990 ;
      RECT 7.090 0.450 7.310 0.470 ;
      RECT 7.090 0.830 7.310 2.920 ;
      RECT 7.090 3.280 7.310 3.350 ;
      RECT 7.090 4.210 7.310 4.250 ;
      RECT 7.090 5.190 7.310 6.390 ;
      RECT 7.550 1.460 7.810 1.530 ;
      RECT 7.550 1.530 9.730 1.750 ;
      RECT 7.550 1.750 7.810 1.820 ;
      RECT 7.550 5.740 7.810 6.100 ;
      RECT 7.570 4.210 7.790 5.740 ;
      RECT 8.030 0.220 8.290 0.830 ;
      RECT 8.030 2.920 8.290 3.560 ;
      RECT 8.030 4.000 8.290 5.190 ;
      RECT 8.030 6.390 8.290 7.340 ;
      RECT 8.050 1.490 8.270 1.530 ;
      RECT 8.050 1.750 8.270 1.790 ;
      RECT 8.510 1.460 8.770 1.530 ;
      RECT 8.510 1.750 8.770 1.820 ;
      RECT 9.010 1.490 9.230 1.530 ;
      RECT 9.010 1.750 9.230 1.790 ;
      RECT 9.470 1.460 9.730 1.530 ;
      RECT 9.470 1.750 9.730 1.820 ;
      RECT 9.950 0.545 10.210 0.905 ;
      RECT 9.950 2.770 10.210 3.230 ;
      RECT 9.970 0.450 10.190 0.545 ;
      RECT 9.970 0.905 10.190 2.770 ;
      RECT 9.970 3.230 10.190 3.350 ;
    LAYER Metal2 ;
      RECT 0.370 1.490 0.590 1.530 ;
      RECT 0.370 1.530 1.070 1.750 ;
      RECT 0.370 1.750 0.590 1.790 ;
      RECT 0.370 5.770 0.590 5.810 ;
      RECT 0.370 5.810 2.510 6.030 ;
      RECT 0.370 6.030 0.590 6.070 ;
      RECT 0.370 6.290 0.590 6.330 ;
      RECT 0.370 6.330 4.910 6.550 ;
      RECT 0.370 6.550 0.590 6.590 ;
      RECT 0.850 1.490 1.070 1.530 ;
      RECT 0.850 1.750 1.070 1.790 ;
      RECT 0.850 5.250 1.070 5.290 ;
      RECT 0.850 5.290 2.510 5.510 ;
      RECT 0.850 5.510 1.070 5.550 ;
      RECT 0.850 5.770 1.070 5.810 ;
      RECT 0.850 6.030 1.070 6.070 ;
      RECT 0.850 6.290 1.070 6.330 ;
      RECT 0.850 6.550 1.070 6.590 ;
      RECT 1.330 5.250 1.550 5.290 ;
      RECT 1.330 5.510 1.550 5.550 ;
      RECT 1.330 5.770 1.550 5.810 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.330 6.290 1.550 6.330 ;
      RECT 1.330 6.550 1.550 6.590 ;
      RECT 1.810 3.050 2.030 3.090 ;
      RECT 1.810 3.090 3.470 3.310 ;
      RECT 1.810 3.310 2.030 4.510 ;
      RECT 1.810 5.250 2.030 5.290 ;
      RECT 1.810 5.510 2.030 5.550 ;
      RECT 1.810 5.770 2.030 5.810 ;
      RECT 1.810 6.030 2.030 6.070 ;
      RECT 1.810 6.290 2.030 6.330 ;
      RECT 1.810 6.550 2.030 6.590 ;
      RECT 2.290 3.050 2.510 3.090 ;
      RECT 2.290 3.310 2.510 3.350 ;
      RECT 2.290 5.250 2.510 5.290 ;
      RECT 2.290 5.510 2.510 5.550 ;
      RECT 2.290 5.770 2.510 5.810 ;
      RECT 2.290 6.030 2.510 6.070 ;
      RECT 2.290 6.290 2.510 6.330 ;
      RECT 2.290 6.550 2.510 6.590 ;
      RECT 2.770 3.050 2.990 3.090 ;
      RECT 2.770 3.310 2.990 3.350 ;
      RECT 2.770 6.290 2.990 6.330 ;
      RECT 2.770 6.550 2.990 6.590 ;
      RECT 3.250 3.050 3.470 3.090 ;
      RECT 3.250 3.310 3.470 3.350 ;
      RECT 3.250 6.290 3.470 6.330 ;
      RECT 3.250 6.550 3.470 6.590 ;
      RECT 3.250 6.810 3.470 6.850 ;
      RECT 3.250 6.850 5.870 7.070 ;
      RECT 3.250 7.070 3.470 7.110 ;
      RECT 3.730 6.290 3.950 6.330 ;
      RECT 3.730 6.550 3.950 6.590 ;
      RECT 3.730 6.810 3.950 6.850 ;
      RECT 3.730 7.070 3.950 7.110 ;
      RECT 4.210 1.490 4.430 1.530 ;
      RECT 4.210 1.530 5.870 1.750 ;
      RECT 4.210 1.750 4.430 4.770 ;
      RECT 4.210 4.770 4.910 4.990 ;
      RECT 4.210 4.990 4.430 5.030 ;
      RECT 4.210 6.290 4.430 6.330 ;
      RECT 4.210 6.550 4.430 6.590 ;
      RECT 4.210 6.810 4.430 6.850 ;
      RECT 4.210 7.070 4.430 7.110 ;
      RECT 4.690 1.490 4.910 1.530 ;
      RECT 4.690 1.750 4.910 1.790 ;
      RECT 4.690 3.050 4.910 3.090 ;
      RECT 4.690 3.090 7.310 3.310 ;
      RECT 4.690 3.310 4.910 4.510 ;
      RECT 4.690 4.730 4.910 4.770 ;
      RECT 4.690 4.990 4.910 5.290 ;
      RECT 4.690 5.290 5.390 5.510 ;
      RECT 4.690 5.510 4.910 5.550 ;
      RECT 4.690 6.290 4.910 6.330 ;
      RECT 4.690 6.550 4.910 6.590 ;
      RECT 4.690 6.810 4.910 6.850 ;
      RECT 4.690 7.070 4.910 7.110 ;
      RECT 5.170 1.490 5.390 1.530 ;
      RECT 5.170 1.750 5.390 1.790 ;
      RECT 5.170 3.050 5.390 3.090 ;
      RECT 5.170 3.310 5.390 3.350 ;
      RECT 5.170 5.250 5.390 5.290 ;
      RECT 5.170 5.510 5.390 6.070 ;
      RECT 5.170 6.810 5.390 6.850 ;
      RECT 5.170 7.070 5.390 7.110 ;
      RECT 5.650 1.490 5.870 1.530 ;
      RECT 5.650 1.750 5.870 1.790 ;
      RECT 5.650 3.050 5.870 3.090 ;
      RECT 5.650 3.310 5.870 3.350 ;
      RECT 5.650 6.810 5.870 6.850 ;
      RECT 5.650 7.070 5.870 7.110 ;
      RECT 6.130 1.490 6.350 1.530 ;
      RECT 6.130 1.530 7.790 1.750 ;
      RECT 6.130 1.750 6.350 1.790 ;
      RECT 6.130 3.050 6.350 3.090 ;
      RECT 6.130 3.310 6.350 5.550 ;
      RECT 6.610 1.490 6.830 1.530 ;
      RECT 6.610 1.750 6.830 1.790 ;
      RECT 6.610 3.050 6.830 3.090 ;
      RECT 6.610 3.310 6.830 3.350 ;
      RECT 7.090 1.490 7.310 1.530 ;
      RECT 7.090 1.750 7.310 1.790 ;
      RECT 7.090 3.050 7.310 3.090 ;
      RECT 7.090 3.310 7.310 3.350 ;
      RECT 7.570 1.490 7.790 1.530 ;
      RECT 7.570 1.750 7.790 1.790 ;
      RECT 7.570 3.050 7.790 3.090 ;
      RECT 7.570 3.090 10.190 3.310 ;
      RECT 7.570 3.310 7.790 4.510 ;
      RECT 8.050 3.050 8.270 3.090 ;
      RECT 8.050 3.310 8.270 3.350 ;
      RECT 8.530 3.050 8.750 3.090 ;
      RECT 8.530 3.310 8.750 3.350 ;
      RECT 9.010 3.050 9.230 3.090 ;
      RECT 9.010 3.310 9.230 3.350 ;
      RECT 9.490 3.050 9.710 3.090 ;
      RECT 9.490 3.310 9.710 3.350 ;
      RECT 9.970 3.050 10.190 3.090 ;
      RECT 9.970 3.310 10.190 3.350 ;
  END
END lark_pl_div2

END LIBRARY
