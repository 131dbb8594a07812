# lark_pl_div2: LEF abstract written by lark_prescaler.lef from its GDS.
# Generated file: rebuild with `make cell-lark_pl_div2`.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lark_pl_div2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lark_pl_div2 0 0 ;
  SIZE 8.640 BY 7.560 ;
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
        RECT 0.000 3.560 8.640 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.640 0.220 ;
        RECT 0.000 7.340 8.640 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.570 0.610 1.030 ;
      RECT 0.350 2.370 0.610 3.230 ;
      RECT 0.350 4.000 0.610 4.640 ;
      RECT 0.350 6.730 0.610 7.340 ;
      RECT 0.370 0.450 0.590 0.570 ;
      RECT 0.370 1.030 0.590 2.370 ;
      RECT 0.370 3.230 0.590 3.350 ;
      RECT 0.830 1.460 1.090 1.820 ;
      RECT 0.830 5.740 1.090 5.810 ;
      RECT 0.830 5.810 3.010 6.030 ;
      RECT 0.830 6.030 1.090 6.100 ;
      RECT 0.850 0.970 1.070 1.460 ;
      RECT 1.310 0.220 1.570 1.030 ;
      RECT 1.310 2.770 1.570 3.560 ;
      RECT 1.330 5.770 1.550 5.810 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.790 1.460 2.050 1.820 ;
      RECT 1.790 5.740 2.050 5.810 ;
      RECT 1.790 6.030 2.050 6.100 ;
      RECT 1.810 0.970 2.030 1.010 ;
      RECT 1.810 1.010 3.490 1.170 ;
      RECT 1.810 1.170 3.470 1.230 ;
      RECT 1.810 1.230 2.030 1.270 ;
      RECT 1.810 1.820 2.030 2.310 ;
      RECT 1.810 4.210 2.030 4.250 ;
      RECT 1.810 4.250 3.470 4.280 ;
      RECT 1.810 4.280 3.490 4.470 ;
      RECT 1.810 4.470 2.030 4.510 ;
      RECT 2.270 2.770 2.530 3.230 ;
      RECT 2.290 0.970 2.510 1.010 ;
      RECT 2.290 1.230 2.510 2.770 ;
      RECT 2.290 3.230 2.510 3.350 ;
      RECT 2.290 4.210 2.510 4.250 ;
      RECT 2.290 4.470 2.510 4.510 ;
      RECT 2.290 5.770 2.510 5.810 ;
      RECT 2.290 6.030 2.510 6.070 ;
      RECT 2.750 1.460 3.010 1.820 ;
      RECT 2.750 5.740 3.010 5.810 ;
      RECT 2.750 6.030 3.010 6.100 ;
      RECT 2.770 0.970 2.990 1.010 ;
      RECT 2.770 1.230 2.990 1.270 ;
      RECT 2.770 4.210 2.990 4.250 ;
      RECT 2.770 4.470 2.990 4.510 ;
      RECT 3.230 0.570 3.490 1.010 ;
      RECT 3.230 2.770 3.490 3.560 ;
      RECT 3.230 4.470 3.490 4.640 ;
      RECT 3.230 6.730 3.490 7.090 ;
      RECT 3.250 1.230 3.470 1.270 ;
      RECT 3.250 4.210 3.470 4.250 ;
      RECT 3.250 4.640 3.470 6.730 ;
      RECT 3.250 7.090 3.470 7.110 ;
      RECT 3.730 4.210 3.950 6.590 ;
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
      RECT 5.650 6.100 5.870 6.590 ;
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
      RECT 7.550 1.460 7.810 1.820 ;
      RECT 7.550 5.740 7.810 6.100 ;
      RECT 7.570 4.210 7.790 5.740 ;
      RECT 8.030 0.220 8.290 0.830 ;
      RECT 8.030 2.920 8.290 3.560 ;
      RECT 8.030 4.000 8.290 5.190 ;
      RECT 8.030 6.390 8.290 7.340 ;
    LAYER Metal2 ;
      RECT 0.370 1.490 0.590 1.530 ;
      RECT 0.370 1.530 2.990 1.750 ;
      RECT 0.370 1.750 0.590 1.790 ;
      RECT 0.370 3.050 0.590 5.290 ;
      RECT 0.370 5.290 1.550 5.510 ;
      RECT 0.370 5.510 0.590 5.550 ;
      RECT 0.370 5.770 0.590 5.810 ;
      RECT 0.370 5.810 1.070 6.030 ;
      RECT 0.370 6.030 0.590 6.070 ;
      RECT 0.850 0.970 1.070 1.010 ;
      RECT 0.850 1.010 2.030 1.230 ;
      RECT 0.850 1.230 1.070 1.270 ;
      RECT 0.850 1.490 1.070 1.530 ;
      RECT 0.850 1.750 1.070 1.790 ;
      RECT 0.850 5.250 1.070 5.290 ;
      RECT 0.850 5.510 1.070 5.550 ;
      RECT 0.850 5.770 1.070 5.810 ;
      RECT 0.850 6.030 1.070 6.070 ;
      RECT 1.330 0.970 1.550 1.010 ;
      RECT 1.330 1.230 1.550 1.270 ;
      RECT 1.330 1.490 1.550 1.530 ;
      RECT 1.330 1.750 1.550 1.790 ;
      RECT 1.330 5.250 1.550 5.290 ;
      RECT 1.330 5.510 1.550 5.810 ;
      RECT 1.330 5.810 4.910 6.030 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.810 0.970 2.030 1.010 ;
      RECT 1.810 1.230 2.030 1.270 ;
      RECT 1.810 1.490 2.030 1.530 ;
      RECT 1.810 1.750 2.030 1.790 ;
      RECT 1.810 2.010 2.030 4.510 ;
      RECT 1.810 5.770 2.030 5.810 ;
      RECT 1.810 6.030 2.030 6.070 ;
      RECT 2.290 1.490 2.510 1.530 ;
      RECT 2.290 1.750 2.510 1.790 ;
      RECT 2.290 3.050 2.510 4.250 ;
      RECT 2.290 4.250 3.950 4.470 ;
      RECT 2.290 4.470 2.510 4.510 ;
      RECT 2.290 5.770 2.510 5.810 ;
      RECT 2.290 6.030 2.510 6.070 ;
      RECT 2.770 1.490 2.990 1.530 ;
      RECT 2.770 1.750 2.990 1.790 ;
      RECT 2.770 4.210 2.990 4.250 ;
      RECT 2.770 4.470 2.990 4.510 ;
      RECT 2.770 5.770 2.990 5.810 ;
      RECT 2.770 6.030 2.990 6.070 ;
      RECT 3.250 4.210 3.470 4.250 ;
      RECT 3.250 4.470 3.470 4.510 ;
      RECT 3.250 5.770 3.470 5.810 ;
      RECT 3.250 6.030 3.470 6.070 ;
      RECT 3.730 4.210 3.950 4.250 ;
      RECT 3.730 4.470 3.950 4.510 ;
      RECT 3.730 5.770 3.950 5.810 ;
      RECT 3.730 6.030 3.950 6.070 ;
      RECT 3.730 6.290 3.950 6.330 ;
      RECT 3.730 6.330 5.870 6.550 ;
      RECT 3.730 6.550 3.950 6.590 ;
      RECT 4.210 1.490 4.430 1.530 ;
      RECT 4.210 1.530 5.870 1.750 ;
      RECT 4.210 1.750 4.430 4.770 ;
      RECT 4.210 4.770 4.910 4.990 ;
      RECT 4.210 4.990 4.430 5.030 ;
      RECT 4.210 5.770 4.430 5.810 ;
      RECT 4.210 6.030 4.430 6.070 ;
      RECT 4.210 6.290 4.430 6.330 ;
      RECT 4.210 6.550 4.430 6.590 ;
      RECT 4.690 1.490 4.910 1.530 ;
      RECT 4.690 1.750 4.910 1.790 ;
      RECT 4.690 4.210 4.910 4.250 ;
      RECT 4.690 4.250 7.790 4.470 ;
      RECT 4.690 4.470 4.910 4.510 ;
      RECT 4.690 4.730 4.910 4.770 ;
      RECT 4.690 4.990 4.910 5.290 ;
      RECT 4.690 5.290 5.390 5.510 ;
      RECT 4.690 5.510 4.910 5.550 ;
      RECT 4.690 5.770 4.910 5.810 ;
      RECT 4.690 6.030 4.910 6.070 ;
      RECT 4.690 6.290 4.910 6.330 ;
      RECT 4.690 6.550 4.910 6.590 ;
      RECT 5.170 1.490 5.390 1.530 ;
      RECT 5.170 1.750 5.390 1.790 ;
      RECT 5.170 4.210 5.390 4.250 ;
      RECT 5.170 4.470 5.390 4.510 ;
      RECT 5.170 5.250 5.390 5.290 ;
      RECT 5.170 5.510 5.390 6.070 ;
      RECT 5.170 6.290 5.390 6.330 ;
      RECT 5.170 6.550 5.390 6.590 ;
      RECT 5.650 1.490 5.870 1.530 ;
      RECT 5.650 1.750 5.870 1.790 ;
      RECT 5.650 4.210 5.870 4.250 ;
      RECT 5.650 4.470 5.870 4.510 ;
      RECT 5.650 6.290 5.870 6.330 ;
      RECT 5.650 6.550 5.870 6.590 ;
      RECT 6.130 1.490 6.350 1.530 ;
      RECT 6.130 1.530 7.790 1.750 ;
      RECT 6.130 1.750 6.350 1.790 ;
      RECT 6.130 4.210 6.350 4.250 ;
      RECT 6.130 4.470 6.350 5.550 ;
      RECT 6.610 1.490 6.830 1.530 ;
      RECT 6.610 1.750 6.830 1.790 ;
      RECT 6.610 4.210 6.830 4.250 ;
      RECT 6.610 4.470 6.830 4.510 ;
      RECT 7.090 1.490 7.310 1.530 ;
      RECT 7.090 1.750 7.310 1.790 ;
      RECT 7.090 3.050 7.310 4.250 ;
      RECT 7.090 4.470 7.310 4.510 ;
      RECT 7.570 1.490 7.790 1.530 ;
      RECT 7.570 1.750 7.790 1.790 ;
      RECT 7.570 4.210 7.790 4.250 ;
      RECT 7.570 4.470 7.790 4.510 ;
  END
END lark_pl_div2

END LIBRARY
