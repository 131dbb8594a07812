# lark_pl_div2: LEF abstract written by lark_prescaler.lef from its GDS.
# Generated file: rebuild with `make cell-lark_pl_div2`.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lark_pl_div2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lark_pl_div2 0 0 ;
  SIZE 13.440 BY 7.560 ;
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
        RECT 7.070 0.570 7.330 1.030 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 13.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.440 0.220 ;
        RECT 0.000 7.340 13.440 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.350 4.330 0.610 4.690 ;
      RECT 0.350 6.730 0.610 7.090 ;
      RECT 0.370 4.210 0.590 4.330 ;
      RECT 0.370 4.690 0.590 5.290 ;
      RECT 0.370 5.290 1.550 5.510 ;
      RECT 0.370 5.510 0.590 6.730 ;
      RECT 0.370 7.090 0.590 7.110 ;
      RECT 0.830 5.740 1.090 6.100 ;
      RECT 0.850 5.250 1.070 5.290 ;
      RECT 0.850 5.510 1.070 5.550 ;
      RECT 1.310 4.000 1.570 4.690 ;
      RECT 1.310 6.730 1.570 7.340 ;
      RECT 1.330 5.250 1.550 5.290 ;
      RECT 1.330 5.510 1.550 5.810 ;
      RECT 1.330 5.810 2.050 6.030 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.790 5.740 2.050 5.810 ;
      RECT 1.790 6.030 2.050 6.100 ;
      RECT 1.810 4.210 2.030 4.250 ;
      RECT 1.810 4.250 2.510 4.330 ;
      RECT 1.810 4.330 2.530 4.470 ;
      RECT 1.810 4.470 2.030 4.510 ;
      RECT 2.270 0.520 2.530 0.880 ;
      RECT 2.270 2.170 2.530 3.230 ;
      RECT 2.270 4.470 2.530 5.390 ;
      RECT 2.270 6.390 2.530 6.990 ;
      RECT 2.290 0.450 2.510 0.520 ;
      RECT 2.290 0.880 2.510 2.170 ;
      RECT 2.290 3.230 2.510 3.350 ;
      RECT 2.290 4.210 2.510 4.250 ;
      RECT 2.290 5.390 2.510 5.810 ;
      RECT 2.290 5.810 3.970 6.030 ;
      RECT 2.290 6.030 2.510 6.390 ;
      RECT 2.750 1.460 3.010 1.530 ;
      RECT 2.750 1.530 4.930 1.750 ;
      RECT 2.750 1.750 3.010 1.820 ;
      RECT 2.770 4.210 2.990 5.290 ;
      RECT 2.770 5.290 4.430 5.510 ;
      RECT 2.770 5.510 2.990 5.550 ;
      RECT 2.770 5.770 2.990 5.810 ;
      RECT 2.770 6.030 2.990 6.070 ;
      RECT 3.230 4.000 3.490 4.790 ;
      RECT 3.230 6.390 4.910 6.550 ;
      RECT 3.230 6.550 3.490 6.990 ;
      RECT 3.250 1.490 3.470 1.530 ;
      RECT 3.250 1.750 3.470 1.790 ;
      RECT 3.250 5.250 3.470 5.290 ;
      RECT 3.250 5.510 3.470 5.550 ;
      RECT 3.250 5.770 3.470 5.810 ;
      RECT 3.250 6.030 3.470 6.070 ;
      RECT 3.250 6.290 3.470 6.330 ;
      RECT 3.250 6.330 4.910 6.390 ;
      RECT 3.710 1.460 3.970 1.530 ;
      RECT 3.710 1.750 3.970 1.820 ;
      RECT 3.710 5.740 3.970 5.810 ;
      RECT 3.710 6.030 3.970 6.100 ;
      RECT 3.730 5.250 3.950 5.290 ;
      RECT 3.730 5.510 3.950 5.550 ;
      RECT 3.730 6.290 3.950 6.330 ;
      RECT 3.730 6.550 3.950 6.590 ;
      RECT 4.190 4.330 4.450 4.770 ;
      RECT 4.190 4.770 4.910 4.790 ;
      RECT 4.210 1.490 4.430 1.530 ;
      RECT 4.210 1.750 4.430 1.790 ;
      RECT 4.210 4.210 4.430 4.330 ;
      RECT 4.210 4.790 4.910 4.990 ;
      RECT 4.210 4.990 4.430 5.030 ;
      RECT 4.210 5.250 4.430 5.290 ;
      RECT 4.210 5.510 4.430 5.810 ;
      RECT 4.210 5.810 4.930 6.030 ;
      RECT 4.210 6.030 4.430 6.070 ;
      RECT 4.210 6.290 4.430 6.330 ;
      RECT 4.210 6.550 4.430 6.590 ;
      RECT 4.670 1.460 4.930 1.530 ;
      RECT 4.670 1.750 4.930 1.820 ;
      RECT 4.670 5.740 4.930 5.810 ;
      RECT 4.670 6.030 4.930 6.100 ;
      RECT 4.690 4.730 4.910 4.770 ;
      RECT 4.690 4.990 4.910 5.290 ;
      RECT 4.690 5.290 5.390 5.510 ;
      RECT 4.690 5.510 4.910 5.550 ;
      RECT 4.690 6.290 4.910 6.330 ;
      RECT 4.690 6.550 4.910 6.590 ;
      RECT 5.150 0.220 5.410 0.880 ;
      RECT 5.150 2.470 5.410 3.560 ;
      RECT 5.150 4.000 5.410 4.790 ;
      RECT 5.150 6.390 5.410 7.340 ;
      RECT 5.170 5.250 5.390 5.290 ;
      RECT 5.170 5.510 5.390 5.810 ;
      RECT 5.170 5.810 5.890 6.030 ;
      RECT 5.170 6.030 5.390 6.070 ;
      RECT 5.630 1.460 5.890 1.820 ;
      RECT 5.630 5.740 5.890 5.810 ;
      RECT 5.630 6.030 5.890 6.100 ;
      RECT 5.650 4.210 5.870 4.250 ;
      RECT 5.650 4.250 6.350 4.330 ;
      RECT 5.650 4.330 6.370 4.470 ;
      RECT 5.650 4.470 5.870 4.510 ;
      RECT 6.110 0.570 6.370 1.030 ;
      RECT 6.110 2.470 6.370 3.230 ;
      RECT 6.110 4.470 6.370 5.430 ;
      RECT 6.110 6.390 6.370 6.990 ;
      RECT 6.130 0.450 6.350 0.570 ;
      RECT 6.130 1.030 6.350 2.470 ;
      RECT 6.130 3.230 6.350 3.350 ;
      RECT 6.130 4.210 6.350 4.250 ;
      RECT 6.130 5.430 6.350 6.390 ;
      RECT 7.070 2.470 7.330 3.230 ;
      RECT 7.070 4.280 7.790 4.470 ;
      RECT 7.070 4.470 7.330 4.640 ;
      RECT 7.070 6.630 7.330 6.990 ;
      RECT 7.090 0.450 7.310 0.570 ;
      RECT 7.090 1.030 7.310 2.470 ;
      RECT 7.090 4.210 7.310 4.250 ;
      RECT 7.090 4.250 7.790 4.280 ;
      RECT 7.090 5.250 7.310 5.290 ;
      RECT 7.090 5.290 8.750 5.510 ;
      RECT 7.090 5.510 7.310 6.630 ;
      RECT 7.090 6.990 7.310 7.110 ;
      RECT 7.550 1.460 7.810 1.820 ;
      RECT 7.550 5.740 7.810 6.100 ;
      RECT 7.570 1.820 7.790 2.050 ;
      RECT 7.570 2.050 9.230 2.270 ;
      RECT 7.570 2.270 7.790 2.310 ;
      RECT 7.570 4.210 7.790 4.250 ;
      RECT 7.570 4.470 7.790 4.510 ;
      RECT 7.570 4.730 7.790 4.770 ;
      RECT 7.570 4.770 8.270 4.990 ;
      RECT 7.570 4.990 7.790 5.030 ;
      RECT 7.570 5.250 7.790 5.290 ;
      RECT 7.570 5.510 7.790 5.550 ;
      RECT 8.030 0.220 8.290 0.930 ;
      RECT 8.030 2.670 8.290 3.560 ;
      RECT 8.030 4.280 8.290 4.640 ;
      RECT 8.030 4.640 8.270 4.770 ;
      RECT 8.030 6.730 8.290 7.090 ;
      RECT 8.050 2.010 8.270 2.050 ;
      RECT 8.050 2.270 8.270 2.310 ;
      RECT 8.050 4.210 8.270 4.280 ;
      RECT 8.050 4.990 8.270 5.030 ;
      RECT 8.050 5.250 8.270 5.290 ;
      RECT 8.050 5.510 8.270 5.550 ;
      RECT 8.050 5.770 8.270 6.730 ;
      RECT 8.050 7.090 8.270 7.110 ;
      RECT 8.510 1.460 8.770 1.820 ;
      RECT 8.510 5.740 8.770 6.100 ;
      RECT 8.530 2.010 8.750 2.050 ;
      RECT 8.530 2.270 8.750 2.570 ;
      RECT 8.530 2.570 9.230 2.670 ;
      RECT 8.530 2.670 9.250 2.790 ;
      RECT 8.530 2.790 8.750 2.830 ;
      RECT 8.530 4.730 8.750 4.770 ;
      RECT 8.530 4.770 9.250 4.890 ;
      RECT 8.530 4.890 9.230 4.990 ;
      RECT 8.530 4.990 8.750 5.290 ;
      RECT 8.530 5.510 8.750 5.550 ;
      RECT 8.530 6.100 8.750 6.590 ;
      RECT 8.990 0.570 9.250 0.930 ;
      RECT 8.990 2.790 9.250 3.230 ;
      RECT 8.990 4.330 10.210 4.470 ;
      RECT 8.990 4.470 9.250 4.770 ;
      RECT 8.990 6.730 9.250 7.090 ;
      RECT 9.010 0.450 9.230 0.570 ;
      RECT 9.010 0.930 9.230 2.050 ;
      RECT 9.010 2.270 9.230 2.310 ;
      RECT 9.010 2.530 9.230 2.570 ;
      RECT 9.010 4.210 9.230 4.250 ;
      RECT 9.010 4.250 10.190 4.330 ;
      RECT 9.010 4.990 9.230 5.030 ;
      RECT 9.010 5.250 9.230 6.730 ;
      RECT 9.010 7.090 9.230 7.110 ;
      RECT 9.490 4.210 9.710 4.250 ;
      RECT 9.490 4.470 9.710 4.510 ;
      RECT 9.950 0.470 10.210 0.830 ;
      RECT 9.950 2.920 10.210 3.280 ;
      RECT 9.950 4.470 10.210 5.190 ;
      RECT 9.950 6.390 10.210 6.990 ;
      RECT 9.970 0.450 10.190 0.470 ;
      RECT 9.970 0.830 10.190 2.920 ;
      RECT 9.970 3.280 10.190 3.350 ;
      RECT 9.970 4.210 10.190 4.250 ;
      RECT 9.970 5.190 10.190 6.390 ;
      RECT 10.430 1.460 10.690 1.530 ;
      RECT 10.430 1.530 12.610 1.750 ;
      RECT 10.430 1.750 10.690 1.820 ;
      RECT 10.430 5.740 10.690 6.100 ;
      RECT 10.450 4.210 10.670 5.740 ;
      RECT 10.910 0.220 11.170 0.830 ;
      RECT 10.910 2.920 11.170 3.560 ;
      RECT 10.910 4.000 11.170 5.190 ;
      RECT 10.910 6.390 11.170 7.340 ;
      RECT 10.930 1.490 11.150 1.530 ;
      RECT 10.930 1.750 11.150 1.790 ;
      RECT 11.390 1.460 11.650 1.530 ;
      RECT 11.390 1.750 11.650 1.820 ;
      RECT 11.890 1.490 12.110 1.530 ;
      RECT 11.890 1.750 12.110 1.790 ;
      RECT 12.350 1.460 12.610 1.530 ;
      RECT 12.350 1.750 12.610 1.820 ;
      RECT 12.830 0.545 13.090 0.905 ;
      RECT 12.830 2.770 13.090 3.230 ;
      RECT 12.850 0.450 13.070 0.545 ;
      RECT 12.850 0.905 13.070 2.770 ;
      RECT 12.850 3.230 13.070 3.350 ;
    LAYER Metal2 ;
      RECT 0.370 5.770 0.590 5.810 ;
      RECT 0.370 5.810 1.070 6.030 ;
      RECT 0.370 6.030 0.590 6.070 ;
      RECT 0.850 5.770 1.070 5.810 ;
      RECT 0.850 6.030 1.070 6.070 ;
      RECT 1.810 1.490 2.030 1.530 ;
      RECT 1.810 1.530 2.990 1.750 ;
      RECT 1.810 1.750 2.030 4.510 ;
      RECT 2.290 1.490 2.510 1.530 ;
      RECT 2.290 1.750 2.510 1.790 ;
      RECT 2.290 3.050 2.510 4.250 ;
      RECT 2.290 4.250 2.990 4.470 ;
      RECT 2.290 4.470 2.510 4.510 ;
      RECT 2.770 1.490 2.990 1.530 ;
      RECT 2.770 1.750 2.990 1.790 ;
      RECT 2.770 4.210 2.990 4.250 ;
      RECT 2.770 4.470 2.990 4.510 ;
      RECT 4.690 5.250 4.910 6.590 ;
      RECT 5.650 1.490 5.870 4.510 ;
      RECT 5.650 4.730 5.870 4.770 ;
      RECT 5.650 4.770 6.350 4.990 ;
      RECT 5.650 4.990 5.870 6.330 ;
      RECT 5.650 6.330 8.750 6.550 ;
      RECT 5.650 6.550 5.870 6.590 ;
      RECT 6.130 3.050 6.350 4.770 ;
      RECT 6.130 4.990 6.350 5.030 ;
      RECT 6.130 5.770 6.350 5.810 ;
      RECT 6.130 5.810 7.790 6.030 ;
      RECT 6.130 6.030 6.350 6.070 ;
      RECT 6.130 6.290 6.350 6.330 ;
      RECT 6.130 6.550 6.350 6.590 ;
      RECT 6.610 5.770 6.830 5.810 ;
      RECT 6.610 6.030 6.830 6.070 ;
      RECT 6.610 6.290 6.830 6.330 ;
      RECT 6.610 6.550 6.830 6.590 ;
      RECT 7.090 1.490 7.310 1.530 ;
      RECT 7.090 1.530 8.750 1.750 ;
      RECT 7.090 1.750 7.310 4.770 ;
      RECT 7.090 4.770 7.790 4.990 ;
      RECT 7.090 4.990 7.310 5.030 ;
      RECT 7.090 5.770 7.310 5.810 ;
      RECT 7.090 6.030 7.310 6.070 ;
      RECT 7.090 6.290 7.310 6.330 ;
      RECT 7.090 6.550 7.310 6.590 ;
      RECT 7.570 1.490 7.790 1.530 ;
      RECT 7.570 1.750 7.790 1.790 ;
      RECT 7.570 3.050 7.790 3.090 ;
      RECT 7.570 3.090 10.190 3.310 ;
      RECT 7.570 3.310 7.790 4.510 ;
      RECT 7.570 4.730 7.790 4.770 ;
      RECT 7.570 4.990 7.790 5.290 ;
      RECT 7.570 5.290 8.270 5.510 ;
      RECT 7.570 5.510 7.790 5.550 ;
      RECT 7.570 5.770 7.790 5.810 ;
      RECT 7.570 6.030 7.790 6.070 ;
      RECT 7.570 6.290 7.790 6.330 ;
      RECT 7.570 6.550 7.790 6.590 ;
      RECT 8.050 1.490 8.270 1.530 ;
      RECT 8.050 1.750 8.270 1.790 ;
      RECT 8.050 3.050 8.270 3.090 ;
      RECT 8.050 3.310 8.270 3.350 ;
      RECT 8.050 5.250 8.270 5.290 ;
      RECT 8.050 5.510 8.270 6.070 ;
      RECT 8.050 6.290 8.270 6.330 ;
      RECT 8.050 6.550 8.270 6.590 ;
      RECT 8.530 1.490 8.750 1.530 ;
      RECT 8.530 1.750 8.750 1.790 ;
      RECT 8.530 3.050 8.750 3.090 ;
      RECT 8.530 3.310 8.750 3.350 ;
      RECT 8.530 6.290 8.750 6.330 ;
      RECT 8.530 6.550 8.750 6.590 ;
      RECT 9.010 1.490 9.230 1.530 ;
      RECT 9.010 1.530 10.670 1.750 ;
      RECT 9.010 1.750 9.230 1.790 ;
      RECT 9.010 3.050 9.230 3.090 ;
      RECT 9.010 3.310 9.230 5.550 ;
      RECT 9.490 1.490 9.710 1.530 ;
      RECT 9.490 1.750 9.710 1.790 ;
      RECT 9.490 3.050 9.710 3.090 ;
      RECT 9.490 3.310 9.710 3.350 ;
      RECT 9.970 1.490 10.190 1.530 ;
      RECT 9.970 1.750 10.190 1.790 ;
      RECT 9.970 3.050 10.190 3.090 ;
      RECT 9.970 3.310 10.190 3.350 ;
      RECT 10.450 1.490 10.670 1.530 ;
      RECT 10.450 1.750 10.670 1.790 ;
      RECT 10.450 3.050 10.670 3.090 ;
      RECT 10.450 3.090 13.070 3.310 ;
      RECT 10.450 3.310 10.670 4.510 ;
      RECT 10.930 3.050 11.150 3.090 ;
      RECT 10.930 3.310 11.150 3.350 ;
      RECT 11.410 3.050 11.630 3.090 ;
      RECT 11.410 3.310 11.630 3.350 ;
      RECT 11.890 3.050 12.110 3.090 ;
      RECT 11.890 3.310 12.110 3.350 ;
      RECT 12.370 3.050 12.590 3.090 ;
      RECT 12.370 3.310 12.590 3.350 ;
      RECT 12.850 3.050 13.070 3.090 ;
      RECT 12.850 3.310 13.070 3.350 ;
  END
END lark_pl_div2

END LIBRARY
