# lark_pl_div2_core: LEF abstract written by lark_prescaler.lef from its GDS.
# Generated file: rebuild with `make cell-lark_pl_div2_core`.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lark_pl_div2_core
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lark_pl_div2_core 0 0 ;
  SIZE 6.720 BY 7.560 ;
  SYMMETRY X ;
  SITE lark_dsite ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 5.740 1.090 6.100 ;
    END
  END P
  PIN PN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 5.740 2.050 6.100 ;
    END
  END PN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 0.570 0.610 1.030 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
        RECT 0.000 7.340 6.720 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.350 2.470 0.610 3.230 ;
      RECT 0.350 4.280 1.070 4.470 ;
      RECT 0.350 4.470 0.610 4.640 ;
      RECT 0.350 6.630 0.610 6.990 ;
      RECT 0.370 0.450 0.590 0.570 ;
      RECT 0.370 1.030 0.590 2.470 ;
      RECT 0.370 4.210 0.590 4.250 ;
      RECT 0.370 4.250 1.070 4.280 ;
      RECT 0.370 5.250 0.590 5.290 ;
      RECT 0.370 5.290 2.030 5.510 ;
      RECT 0.370 5.510 0.590 6.630 ;
      RECT 0.370 6.990 0.590 7.110 ;
      RECT 0.830 1.460 1.090 1.820 ;
      RECT 0.850 1.820 1.070 2.050 ;
      RECT 0.850 2.050 2.510 2.270 ;
      RECT 0.850 2.270 1.070 2.310 ;
      RECT 0.850 4.210 1.070 4.250 ;
      RECT 0.850 4.470 1.070 4.510 ;
      RECT 0.850 4.730 1.070 4.770 ;
      RECT 0.850 4.770 1.550 4.990 ;
      RECT 0.850 4.990 1.070 5.030 ;
      RECT 0.850 5.250 1.070 5.290 ;
      RECT 0.850 5.510 1.070 5.550 ;
      RECT 1.310 0.220 1.570 0.930 ;
      RECT 1.310 2.670 1.570 3.560 ;
      RECT 1.310 4.280 1.570 4.640 ;
      RECT 1.310 4.640 1.550 4.770 ;
      RECT 1.310 6.730 1.570 7.090 ;
      RECT 1.330 2.010 1.550 2.050 ;
      RECT 1.330 2.270 1.550 2.310 ;
      RECT 1.330 4.210 1.550 4.280 ;
      RECT 1.330 4.990 1.550 5.030 ;
      RECT 1.330 5.250 1.550 5.290 ;
      RECT 1.330 5.510 1.550 5.550 ;
      RECT 1.330 5.770 1.550 6.730 ;
      RECT 1.330 7.090 1.550 7.110 ;
      RECT 1.790 1.460 2.050 1.820 ;
      RECT 1.810 2.010 2.030 2.050 ;
      RECT 1.810 2.270 2.030 2.570 ;
      RECT 1.810 2.570 2.510 2.670 ;
      RECT 1.810 2.670 2.530 2.790 ;
      RECT 1.810 2.790 2.030 2.830 ;
      RECT 1.810 4.730 2.030 4.770 ;
      RECT 1.810 4.770 2.530 4.890 ;
      RECT 1.810 4.890 2.510 4.990 ;
      RECT 1.810 4.990 2.030 5.290 ;
      RECT 1.810 5.510 2.030 5.550 ;
      RECT 2.270 0.570 2.530 0.930 ;
      RECT 2.270 2.790 2.530 3.230 ;
      RECT 2.270 4.330 3.490 4.470 ;
      RECT 2.270 4.470 2.530 4.770 ;
      RECT 2.270 6.730 2.530 7.090 ;
      RECT 2.290 0.450 2.510 0.570 ;
      RECT 2.290 0.930 2.510 2.050 ;
      RECT 2.290 2.270 2.510 2.310 ;
      RECT 2.290 2.530 2.510 2.570 ;
      RECT 2.290 4.210 2.510 4.250 ;
      RECT 2.290 4.250 3.470 4.330 ;
      RECT 2.290 4.990 2.510 5.030 ;
      RECT 2.290 5.250 2.510 6.730 ;
      RECT 2.290 7.090 2.510 7.110 ;
      RECT 2.770 4.210 2.990 4.250 ;
      RECT 2.770 4.470 2.990 4.510 ;
      RECT 3.230 0.470 3.490 0.830 ;
      RECT 3.230 2.920 3.490 3.280 ;
      RECT 3.230 4.470 3.490 5.190 ;
      RECT 3.230 6.390 3.490 6.990 ;
      RECT 3.250 0.450 3.470 0.470 ;
      RECT 3.250 0.830 3.470 2.920 ;
      RECT 3.250 3.280 3.470 3.350 ;
      RECT 3.250 4.210 3.470 4.250 ;
      RECT 3.250 5.190 3.470 6.390 ;
      RECT 3.710 1.460 3.970 1.530 ;
      RECT 3.710 1.530 5.890 1.750 ;
      RECT 3.710 1.750 3.970 1.820 ;
      RECT 3.710 5.740 3.970 6.100 ;
      RECT 3.730 4.210 3.950 5.740 ;
      RECT 4.190 0.220 4.450 0.830 ;
      RECT 4.190 2.920 4.450 3.560 ;
      RECT 4.190 4.000 4.450 5.190 ;
      RECT 4.190 6.390 4.450 7.340 ;
      RECT 4.210 1.490 4.430 1.530 ;
      RECT 4.210 1.750 4.430 1.790 ;
      RECT 4.670 1.460 4.930 1.530 ;
      RECT 4.670 1.750 4.930 1.820 ;
      RECT 5.170 1.490 5.390 1.530 ;
      RECT 5.170 1.750 5.390 1.790 ;
      RECT 5.630 1.460 5.890 1.530 ;
      RECT 5.630 1.750 5.890 1.820 ;
      RECT 6.110 0.545 6.370 0.905 ;
      RECT 6.110 2.770 6.370 3.230 ;
      RECT 6.130 0.450 6.350 0.545 ;
      RECT 6.130 0.905 6.350 2.770 ;
      RECT 6.130 3.230 6.350 3.350 ;
    LAYER Metal2 ;
      RECT 0.370 1.490 0.590 1.530 ;
      RECT 0.370 1.530 2.030 1.750 ;
      RECT 0.370 1.750 0.590 4.770 ;
      RECT 0.370 4.770 1.070 4.990 ;
      RECT 0.370 4.990 0.590 5.030 ;
      RECT 0.850 1.490 1.070 1.530 ;
      RECT 0.850 1.750 1.070 1.790 ;
      RECT 0.850 3.050 1.070 3.090 ;
      RECT 0.850 3.090 3.470 3.310 ;
      RECT 0.850 3.310 1.070 4.510 ;
      RECT 0.850 4.730 1.070 4.770 ;
      RECT 0.850 4.990 1.070 5.290 ;
      RECT 0.850 5.290 1.550 5.510 ;
      RECT 0.850 5.510 1.070 5.550 ;
      RECT 1.330 1.490 1.550 1.530 ;
      RECT 1.330 1.750 1.550 1.790 ;
      RECT 1.330 3.050 1.550 3.090 ;
      RECT 1.330 3.310 1.550 3.350 ;
      RECT 1.330 5.250 1.550 5.290 ;
      RECT 1.330 5.510 1.550 6.070 ;
      RECT 1.810 1.490 2.030 1.530 ;
      RECT 1.810 1.750 2.030 1.790 ;
      RECT 1.810 3.050 2.030 3.090 ;
      RECT 1.810 3.310 2.030 3.350 ;
      RECT 2.290 1.490 2.510 1.530 ;
      RECT 2.290 1.530 3.950 1.750 ;
      RECT 2.290 1.750 2.510 1.790 ;
      RECT 2.290 3.050 2.510 3.090 ;
      RECT 2.290 3.310 2.510 5.550 ;
      RECT 2.770 1.490 2.990 1.530 ;
      RECT 2.770 1.750 2.990 1.790 ;
      RECT 2.770 3.050 2.990 3.090 ;
      RECT 2.770 3.310 2.990 3.350 ;
      RECT 3.250 1.490 3.470 1.530 ;
      RECT 3.250 1.750 3.470 1.790 ;
      RECT 3.250 3.050 3.470 3.090 ;
      RECT 3.250 3.310 3.470 3.350 ;
      RECT 3.730 1.490 3.950 1.530 ;
      RECT 3.730 1.750 3.950 1.790 ;
      RECT 3.730 3.050 3.950 3.090 ;
      RECT 3.730 3.090 6.350 3.310 ;
      RECT 3.730 3.310 3.950 4.510 ;
      RECT 4.210 3.050 4.430 3.090 ;
      RECT 4.210 3.310 4.430 3.350 ;
      RECT 4.690 3.050 4.910 3.090 ;
      RECT 4.690 3.310 4.910 3.350 ;
      RECT 5.170 3.050 5.390 3.090 ;
      RECT 5.170 3.310 5.390 3.350 ;
      RECT 5.650 3.050 5.870 3.090 ;
      RECT 5.650 3.310 5.870 3.350 ;
      RECT 6.130 3.050 6.350 3.090 ;
      RECT 6.130 3.310 6.350 3.350 ;
  END
END lark_pl_div2_core

END LIBRARY
