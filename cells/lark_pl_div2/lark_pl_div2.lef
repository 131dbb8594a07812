# lark_pl_div2: LEF abstract written by lark_prescaler.lef from its GDS.
# Generated file: rebuild with `make cell-lark_pl_div2`.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lark_pl_div2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lark_pl_div2 0 0 ;
  SIZE 11.520 BY 7.560 ;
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
        RECT 5.150 0.570 5.410 1.030 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 11.520 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 11.520 0.220 ;
        RECT 0.000 7.340 11.520 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.520 0.610 0.880 ;
      RECT 0.350 2.770 0.610 3.230 ;
      RECT 0.350 4.330 1.070 4.470 ;
      RECT 0.350 4.470 0.610 5.190 ;
      RECT 0.350 6.530 0.610 6.990 ;
      RECT 0.370 0.450 0.590 0.520 ;
      RECT 0.370 0.880 0.590 2.770 ;
      RECT 0.370 3.230 0.590 3.350 ;
      RECT 0.370 4.210 0.590 4.250 ;
      RECT 0.370 4.250 1.070 4.330 ;
      RECT 0.370 5.190 0.590 6.530 ;
      RECT 0.370 6.990 0.590 7.110 ;
      RECT 0.830 1.460 1.090 1.820 ;
      RECT 0.830 5.740 1.090 6.100 ;
      RECT 0.850 1.820 1.070 2.310 ;
      RECT 0.850 4.210 1.070 4.250 ;
      RECT 0.850 4.470 1.070 4.510 ;
      RECT 0.850 6.100 1.070 6.590 ;
      RECT 1.310 0.220 1.570 0.830 ;
      RECT 1.310 2.770 1.570 3.560 ;
      RECT 1.310 4.000 1.570 4.790 ;
      RECT 1.310 6.530 1.570 7.340 ;
      RECT 1.790 1.460 2.050 1.530 ;
      RECT 1.790 1.530 3.970 1.750 ;
      RECT 1.790 1.750 2.050 1.820 ;
      RECT 1.790 5.740 2.050 6.100 ;
      RECT 1.810 4.210 2.030 5.740 ;
      RECT 1.810 6.290 2.030 6.330 ;
      RECT 1.810 6.330 3.470 6.390 ;
      RECT 1.810 6.390 3.490 6.550 ;
      RECT 1.810 6.550 2.030 6.590 ;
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
      RECT 2.290 6.290 2.510 6.330 ;
      RECT 2.290 6.550 2.510 6.590 ;
      RECT 2.750 1.460 3.010 1.530 ;
      RECT 2.750 1.750 3.010 1.820 ;
      RECT 2.750 5.740 3.010 5.810 ;
      RECT 2.750 6.030 3.010 6.100 ;
      RECT 2.770 5.250 2.990 5.290 ;
      RECT 2.770 5.510 2.990 5.550 ;
      RECT 2.770 6.290 2.990 6.330 ;
      RECT 2.770 6.550 2.990 6.590 ;
      RECT 3.230 4.000 3.490 4.790 ;
      RECT 3.230 6.550 3.490 6.990 ;
      RECT 3.250 1.490 3.470 1.530 ;
      RECT 3.250 1.750 3.470 1.790 ;
      RECT 3.250 5.250 3.470 5.290 ;
      RECT 3.250 5.510 3.470 6.330 ;
      RECT 3.710 1.460 3.970 1.530 ;
      RECT 3.710 1.750 3.970 1.820 ;
      RECT 4.190 0.470 4.450 0.830 ;
      RECT 4.190 2.170 4.450 3.230 ;
      RECT 4.210 0.450 4.430 0.470 ;
      RECT 4.210 0.830 4.430 2.170 ;
      RECT 4.210 3.230 4.430 3.350 ;
      RECT 4.690 4.210 4.910 6.590 ;
      RECT 5.150 2.470 5.410 3.230 ;
      RECT 5.150 4.280 5.870 4.470 ;
      RECT 5.150 4.470 5.410 4.640 ;
      RECT 5.150 6.630 5.410 6.990 ;
      RECT 5.170 0.450 5.390 0.570 ;
      RECT 5.170 1.030 5.390 2.470 ;
      RECT 5.170 4.210 5.390 4.250 ;
      RECT 5.170 4.250 5.870 4.280 ;
      RECT 5.170 5.250 5.390 5.290 ;
      RECT 5.170 5.290 6.830 5.510 ;
      RECT 5.170 5.510 5.390 6.630 ;
      RECT 5.170 6.990 5.390 7.110 ;
      RECT 5.630 1.460 5.890 1.820 ;
      RECT 5.630 5.740 5.890 6.100 ;
      RECT 5.650 1.820 5.870 2.050 ;
      RECT 5.650 2.050 7.310 2.270 ;
      RECT 5.650 2.270 5.870 2.310 ;
      RECT 5.650 4.210 5.870 4.250 ;
      RECT 5.650 4.470 5.870 4.510 ;
      RECT 5.650 4.730 5.870 4.770 ;
      RECT 5.650 4.770 6.350 4.990 ;
      RECT 5.650 4.990 5.870 5.030 ;
      RECT 5.650 5.250 5.870 5.290 ;
      RECT 5.650 5.510 5.870 5.550 ;
      RECT 6.110 0.220 6.370 0.930 ;
      RECT 6.110 2.670 6.370 3.560 ;
      RECT 6.110 4.280 6.370 4.640 ;
      RECT 6.110 4.640 6.350 4.770 ;
      RECT 6.110 6.730 6.370 7.090 ;
      RECT 6.130 2.010 6.350 2.050 ;
      RECT 6.130 2.270 6.350 2.310 ;
      RECT 6.130 4.210 6.350 4.280 ;
      RECT 6.130 4.990 6.350 5.030 ;
      RECT 6.130 5.250 6.350 5.290 ;
      RECT 6.130 5.510 6.350 5.550 ;
      RECT 6.130 5.770 6.350 6.730 ;
      RECT 6.130 7.090 6.350 7.110 ;
      RECT 6.590 1.460 6.850 1.820 ;
      RECT 6.590 5.740 6.850 6.100 ;
      RECT 6.610 2.010 6.830 2.050 ;
      RECT 6.610 2.270 6.830 2.570 ;
      RECT 6.610 2.570 7.310 2.670 ;
      RECT 6.610 2.670 7.330 2.790 ;
      RECT 6.610 2.790 6.830 2.830 ;
      RECT 6.610 4.730 6.830 4.770 ;
      RECT 6.610 4.770 7.330 4.890 ;
      RECT 6.610 4.890 7.310 4.990 ;
      RECT 6.610 4.990 6.830 5.290 ;
      RECT 6.610 5.510 6.830 5.550 ;
      RECT 6.610 6.100 6.830 6.590 ;
      RECT 7.070 0.570 7.330 0.930 ;
      RECT 7.070 2.790 7.330 3.230 ;
      RECT 7.070 4.330 8.290 4.470 ;
      RECT 7.070 4.470 7.330 4.770 ;
      RECT 7.070 6.730 7.330 7.090 ;
      RECT 7.090 0.450 7.310 0.570 ;
      RECT 7.090 0.930 7.310 2.050 ;
      RECT 7.090 2.270 7.310 2.310 ;
      RECT 7.090 2.530 7.310 2.570 ;
      RECT 7.090 4.210 7.310 4.250 ;
      RECT 7.090 4.250 8.270 4.330 ;
      RECT 7.090 4.990 7.310 5.030 ;
      RECT 7.090 5.250 7.310 6.730 ;
      RECT 7.090 7.090 7.310 7.110 ;
      RECT 7.570 4.210 7.790 4.250 ;
      RECT 7.570 4.470 7.790 4.510 ;
      RECT 8.030 0.470 8.290 0.830 ;
      RECT 8.030 2.920 8.290 3.280 ;
      RECT 8.030 4.470 8.290 5.190 ;
      RECT 8.030 6.390 8.290 6.990 ;
      RECT 8.050 0.450 8.270 0.470 ;
      RECT 8.050 0.830 8.270 2.920 ;
      RECT 8.050 3.280 8.270 3.350 ;
      RECT 8.050 4.210 8.270 4.250 ;
      RECT 8.050 5.190 8.270 6.390 ;
      RECT 8.510 1.460 8.770 1.530 ;
      RECT 8.510 1.530 10.690 1.750 ;
      RECT 8.510 1.750 8.770 1.820 ;
      RECT 8.510 5.740 8.770 6.100 ;
      RECT 8.530 4.210 8.750 5.740 ;
      RECT 8.990 0.220 9.250 0.830 ;
      RECT 8.990 2.920 9.250 3.560 ;
      RECT 8.990 4.000 9.250 5.190 ;
      RECT 8.990 6.390 9.250 7.340 ;
      RECT 9.010 1.490 9.230 1.530 ;
      RECT 9.010 1.750 9.230 1.790 ;
      RECT 9.470 1.460 9.730 1.530 ;
      RECT 9.470 1.750 9.730 1.820 ;
      RECT 9.970 1.490 10.190 1.530 ;
      RECT 9.970 1.750 10.190 1.790 ;
      RECT 10.430 1.460 10.690 1.530 ;
      RECT 10.430 1.750 10.690 1.820 ;
      RECT 10.910 0.545 11.170 0.905 ;
      RECT 10.910 2.770 11.170 3.230 ;
      RECT 10.930 0.450 11.150 0.545 ;
      RECT 10.930 0.905 11.150 2.770 ;
      RECT 10.930 3.230 11.150 3.350 ;
    LAYER Metal2 ;
      RECT 0.370 0.970 0.590 1.010 ;
      RECT 0.370 1.010 2.510 1.230 ;
      RECT 0.370 1.230 0.590 1.270 ;
      RECT 0.370 1.490 0.590 1.530 ;
      RECT 0.370 1.530 2.030 1.750 ;
      RECT 0.370 1.750 0.590 1.790 ;
      RECT 0.370 5.770 0.590 5.810 ;
      RECT 0.370 5.810 2.510 6.030 ;
      RECT 0.370 6.030 0.590 6.070 ;
      RECT 0.850 0.970 1.070 1.010 ;
      RECT 0.850 1.230 1.070 1.270 ;
      RECT 0.850 1.490 1.070 1.530 ;
      RECT 0.850 1.750 1.070 1.790 ;
      RECT 0.850 2.010 1.070 5.290 ;
      RECT 0.850 5.290 2.990 5.510 ;
      RECT 0.850 5.510 1.070 5.550 ;
      RECT 0.850 5.770 1.070 5.810 ;
      RECT 0.850 6.030 1.070 6.070 ;
      RECT 0.850 6.290 1.070 6.330 ;
      RECT 0.850 6.330 2.030 6.550 ;
      RECT 0.850 6.550 1.070 6.590 ;
      RECT 1.330 0.970 1.550 1.010 ;
      RECT 1.330 1.230 1.550 1.270 ;
      RECT 1.330 1.490 1.550 1.530 ;
      RECT 1.330 1.750 1.550 1.790 ;
      RECT 1.330 5.250 1.550 5.290 ;
      RECT 1.330 5.510 1.550 5.550 ;
      RECT 1.330 5.770 1.550 5.810 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.330 6.290 1.550 6.330 ;
      RECT 1.330 6.550 1.550 6.590 ;
      RECT 1.810 0.970 2.030 1.010 ;
      RECT 1.810 1.230 2.030 1.270 ;
      RECT 1.810 1.490 2.030 1.530 ;
      RECT 1.810 1.750 2.030 1.790 ;
      RECT 1.810 3.050 2.030 3.090 ;
      RECT 1.810 3.090 4.430 3.310 ;
      RECT 1.810 3.310 2.030 4.510 ;
      RECT 1.810 5.250 2.030 5.290 ;
      RECT 1.810 5.510 2.030 5.550 ;
      RECT 1.810 5.770 2.030 5.810 ;
      RECT 1.810 6.030 2.030 6.070 ;
      RECT 1.810 6.290 2.030 6.330 ;
      RECT 1.810 6.550 2.030 6.590 ;
      RECT 2.290 0.970 2.510 1.010 ;
      RECT 2.290 1.230 2.510 2.570 ;
      RECT 2.290 2.570 4.910 2.790 ;
      RECT 2.290 2.790 2.510 2.830 ;
      RECT 2.290 3.050 2.510 3.090 ;
      RECT 2.290 3.310 2.510 3.350 ;
      RECT 2.290 5.250 2.510 5.290 ;
      RECT 2.290 5.510 2.510 5.550 ;
      RECT 2.290 5.770 2.510 5.810 ;
      RECT 2.290 6.030 2.510 6.070 ;
      RECT 2.770 2.530 2.990 2.570 ;
      RECT 2.770 2.790 2.990 2.830 ;
      RECT 2.770 3.050 2.990 3.090 ;
      RECT 2.770 3.310 2.990 3.350 ;
      RECT 2.770 5.250 2.990 5.290 ;
      RECT 2.770 5.510 2.990 5.810 ;
      RECT 2.770 5.810 5.870 6.030 ;
      RECT 2.770 6.030 2.990 6.070 ;
      RECT 3.250 2.530 3.470 2.570 ;
      RECT 3.250 2.790 3.470 2.830 ;
      RECT 3.250 3.050 3.470 3.090 ;
      RECT 3.250 3.310 3.470 3.350 ;
      RECT 3.250 5.770 3.470 5.810 ;
      RECT 3.250 6.030 3.470 6.070 ;
      RECT 3.730 2.530 3.950 2.570 ;
      RECT 3.730 2.790 3.950 2.830 ;
      RECT 3.730 3.050 3.950 3.090 ;
      RECT 3.730 3.310 3.950 3.350 ;
      RECT 3.730 5.770 3.950 5.810 ;
      RECT 3.730 6.030 3.950 6.070 ;
      RECT 4.210 2.530 4.430 2.570 ;
      RECT 4.210 2.790 4.430 2.830 ;
      RECT 4.210 3.050 4.430 3.090 ;
      RECT 4.210 3.310 4.430 3.350 ;
      RECT 4.210 5.770 4.430 5.810 ;
      RECT 4.210 6.030 4.430 6.070 ;
      RECT 4.690 2.530 4.910 2.570 ;
      RECT 4.690 2.790 4.910 4.510 ;
      RECT 4.690 5.770 4.910 5.810 ;
      RECT 4.690 6.030 4.910 6.070 ;
      RECT 4.690 6.290 4.910 6.330 ;
      RECT 4.690 6.330 6.830 6.550 ;
      RECT 4.690 6.550 4.910 6.590 ;
      RECT 5.170 1.490 5.390 1.530 ;
      RECT 5.170 1.530 6.830 1.750 ;
      RECT 5.170 1.750 5.390 4.770 ;
      RECT 5.170 4.770 5.870 4.990 ;
      RECT 5.170 4.990 5.390 5.030 ;
      RECT 5.170 5.770 5.390 5.810 ;
      RECT 5.170 6.030 5.390 6.070 ;
      RECT 5.170 6.290 5.390 6.330 ;
      RECT 5.170 6.550 5.390 6.590 ;
      RECT 5.650 1.490 5.870 1.530 ;
      RECT 5.650 1.750 5.870 1.790 ;
      RECT 5.650 3.050 5.870 3.090 ;
      RECT 5.650 3.090 8.270 3.310 ;
      RECT 5.650 3.310 5.870 4.510 ;
      RECT 5.650 4.730 5.870 4.770 ;
      RECT 5.650 4.990 5.870 5.290 ;
      RECT 5.650 5.290 6.350 5.510 ;
      RECT 5.650 5.510 5.870 5.550 ;
      RECT 5.650 5.770 5.870 5.810 ;
      RECT 5.650 6.030 5.870 6.070 ;
      RECT 5.650 6.290 5.870 6.330 ;
      RECT 5.650 6.550 5.870 6.590 ;
      RECT 6.130 1.490 6.350 1.530 ;
      RECT 6.130 1.750 6.350 1.790 ;
      RECT 6.130 3.050 6.350 3.090 ;
      RECT 6.130 3.310 6.350 3.350 ;
      RECT 6.130 5.250 6.350 5.290 ;
      RECT 6.130 5.510 6.350 6.070 ;
      RECT 6.130 6.290 6.350 6.330 ;
      RECT 6.130 6.550 6.350 6.590 ;
      RECT 6.610 1.490 6.830 1.530 ;
      RECT 6.610 1.750 6.830 1.790 ;
      RECT 6.610 3.050 6.830 3.090 ;
      RECT 6.610 3.310 6.830 3.350 ;
      RECT 6.610 6.290 6.830 6.330 ;
      RECT 6.610 6.550 6.830 6.590 ;
      RECT 7.090 1.490 7.310 1.530 ;
      RECT 7.090 1.530 8.750 1.750 ;
      RECT 7.090 1.750 7.310 1.790 ;
      RECT 7.090 3.050 7.310 3.090 ;
      RECT 7.090 3.310 7.310 5.550 ;
      RECT 7.570 1.490 7.790 1.530 ;
      RECT 7.570 1.750 7.790 1.790 ;
      RECT 7.570 3.050 7.790 3.090 ;
      RECT 7.570 3.310 7.790 3.350 ;
      RECT 8.050 1.490 8.270 1.530 ;
      RECT 8.050 1.750 8.270 1.790 ;
      RECT 8.050 3.050 8.270 3.090 ;
      RECT 8.050 3.310 8.270 3.350 ;
      RECT 8.530 1.490 8.750 1.530 ;
      RECT 8.530 1.750 8.750 1.790 ;
      RECT 8.530 3.050 8.750 3.090 ;
      RECT 8.530 3.090 11.150 3.310 ;
      RECT 8.530 3.310 8.750 4.510 ;
      RECT 9.010 3.050 9.230 3.090 ;
      RECT 9.010 3.310 9.230 3.350 ;
      RECT 9.490 3.050 9.710 3.090 ;
      RECT 9.490 3.310 9.710 3.350 ;
      RECT 9.970 3.050 10.190 3.090 ;
      RECT 9.970 3.310 10.190 3.350 ;
      RECT 10.450 3.050 10.670 3.090 ;
      RECT 10.450 3.310 10.670 3.350 ;
      RECT 10.930 3.050 11.150 3.090 ;
      RECT 10.930 3.310 11.150 3.350 ;
  END
END lark_pl_div2

END LIBRARY
