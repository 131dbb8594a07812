# lark_tspc_div2: LEF abstract written by lark_prescaler.lef from its GDS.
# Generated file: rebuild with `make cell-lark_tspc_div2`.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lark_tspc_div2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lark_tspc_div2 0 0 ;
  SIZE 4.800 BY 7.560 ;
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
        RECT 0.350 6.600 0.610 6.990 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 0.000 7.340 4.800 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.350 2.580 0.610 3.230 ;
      RECT 0.350 4.330 0.610 4.980 ;
      RECT 0.370 0.970 0.590 1.010 ;
      RECT 0.370 1.010 1.570 1.210 ;
      RECT 0.370 1.210 1.550 1.230 ;
      RECT 0.370 1.230 0.590 2.580 ;
      RECT 0.370 4.980 0.590 6.600 ;
      RECT 0.370 6.990 0.590 7.110 ;
      RECT 0.830 1.460 1.090 1.820 ;
      RECT 0.830 5.740 1.090 6.100 ;
      RECT 0.850 0.970 1.070 1.010 ;
      RECT 0.850 1.230 1.070 1.270 ;
      RECT 0.850 1.820 1.070 2.050 ;
      RECT 0.850 2.050 2.510 2.270 ;
      RECT 0.850 2.270 1.070 2.310 ;
      RECT 0.850 4.730 1.070 5.740 ;
      RECT 1.310 0.570 1.570 1.010 ;
      RECT 1.310 4.000 1.570 4.980 ;
      RECT 1.310 6.600 1.570 7.340 ;
      RECT 1.330 1.230 1.550 1.790 ;
      RECT 1.330 2.010 1.550 2.050 ;
      RECT 1.330 2.270 1.550 2.310 ;
      RECT 1.790 1.460 2.050 1.820 ;
      RECT 1.790 5.740 2.050 6.100 ;
      RECT 1.810 0.970 2.030 1.460 ;
      RECT 1.810 2.010 2.030 2.050 ;
      RECT 1.810 2.270 2.030 2.310 ;
      RECT 1.810 4.210 2.030 5.740 ;
      RECT 2.270 0.220 2.530 1.090 ;
      RECT 2.270 2.740 2.530 3.560 ;
      RECT 2.270 4.330 4.430 4.470 ;
      RECT 2.270 4.470 2.530 5.340 ;
      RECT 2.290 1.490 2.510 1.530 ;
      RECT 2.290 1.530 3.010 1.750 ;
      RECT 2.290 1.750 2.510 2.050 ;
      RECT 2.290 2.270 2.510 2.310 ;
      RECT 2.290 4.210 2.510 4.250 ;
      RECT 2.290 4.250 4.430 4.330 ;
      RECT 2.290 5.770 2.510 5.810 ;
      RECT 2.290 5.810 3.010 6.030 ;
      RECT 2.290 6.030 2.510 6.070 ;
      RECT 2.750 1.460 3.010 1.530 ;
      RECT 2.750 1.750 3.010 1.820 ;
      RECT 2.750 5.740 3.010 5.810 ;
      RECT 2.750 6.030 3.010 6.100 ;
      RECT 2.770 4.210 2.990 4.250 ;
      RECT 2.770 4.470 2.990 4.510 ;
      RECT 3.230 2.740 3.490 3.230 ;
      RECT 3.230 6.470 3.490 6.990 ;
      RECT 3.250 0.970 3.470 1.010 ;
      RECT 3.250 1.010 4.450 1.230 ;
      RECT 3.250 1.230 3.470 2.740 ;
      RECT 3.250 3.230 3.470 3.350 ;
      RECT 3.250 4.210 3.470 4.250 ;
      RECT 3.250 4.470 3.470 6.470 ;
      RECT 3.250 6.990 3.470 7.110 ;
      RECT 3.710 1.460 3.970 1.820 ;
      RECT 3.730 0.970 3.950 1.010 ;
      RECT 3.730 1.230 3.950 1.270 ;
      RECT 3.730 4.210 3.950 4.250 ;
      RECT 3.730 4.470 3.950 4.510 ;
      RECT 4.190 0.570 4.450 1.010 ;
      RECT 4.190 1.230 4.450 1.350 ;
      RECT 4.210 4.210 4.430 4.250 ;
      RECT 4.210 4.470 4.430 4.510 ;
    LAYER Metal2 ;
      RECT 0.370 1.490 0.590 1.530 ;
      RECT 0.370 1.530 1.070 1.750 ;
      RECT 0.370 1.750 0.590 1.790 ;
      RECT 0.370 5.770 0.590 5.810 ;
      RECT 0.370 5.810 2.510 6.030 ;
      RECT 0.370 6.030 0.590 6.070 ;
      RECT 0.850 1.490 1.070 1.530 ;
      RECT 0.850 1.750 1.070 1.790 ;
      RECT 0.850 4.730 1.070 4.770 ;
      RECT 0.850 4.770 2.510 4.990 ;
      RECT 0.850 4.990 1.070 5.030 ;
      RECT 0.850 5.770 1.070 5.810 ;
      RECT 0.850 6.030 1.070 6.070 ;
      RECT 1.330 1.490 1.550 1.530 ;
      RECT 1.330 1.530 3.950 1.750 ;
      RECT 1.330 1.750 1.550 1.790 ;
      RECT 1.330 4.730 1.550 4.770 ;
      RECT 1.330 4.990 1.550 5.030 ;
      RECT 1.330 5.770 1.550 5.810 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.810 0.970 2.030 1.010 ;
      RECT 1.810 1.010 4.430 1.230 ;
      RECT 1.810 1.230 2.030 1.270 ;
      RECT 1.810 1.490 2.030 1.530 ;
      RECT 1.810 1.750 2.030 1.790 ;
      RECT 1.810 3.050 2.030 3.090 ;
      RECT 1.810 3.090 3.470 3.310 ;
      RECT 1.810 3.310 2.030 4.510 ;
      RECT 1.810 4.730 2.030 4.770 ;
      RECT 1.810 4.990 2.030 5.030 ;
      RECT 1.810 5.770 2.030 5.810 ;
      RECT 1.810 6.030 2.030 6.070 ;
      RECT 2.290 0.970 2.510 1.010 ;
      RECT 2.290 1.230 2.510 1.270 ;
      RECT 2.290 1.490 2.510 1.530 ;
      RECT 2.290 1.750 2.510 1.790 ;
      RECT 2.290 3.050 2.510 3.090 ;
      RECT 2.290 3.310 2.510 3.350 ;
      RECT 2.290 4.730 2.510 4.770 ;
      RECT 2.290 4.990 2.510 5.030 ;
      RECT 2.290 5.770 2.510 5.810 ;
      RECT 2.290 6.030 2.510 6.070 ;
      RECT 2.770 0.970 2.990 1.010 ;
      RECT 2.770 1.230 2.990 1.270 ;
      RECT 2.770 1.490 2.990 1.530 ;
      RECT 2.770 1.750 2.990 1.790 ;
      RECT 2.770 3.050 2.990 3.090 ;
      RECT 2.770 3.310 2.990 3.350 ;
      RECT 3.250 0.970 3.470 1.010 ;
      RECT 3.250 1.230 3.470 1.270 ;
      RECT 3.250 1.490 3.470 1.530 ;
      RECT 3.250 1.750 3.470 1.790 ;
      RECT 3.250 3.050 3.470 3.090 ;
      RECT 3.250 3.310 3.470 3.350 ;
      RECT 3.730 0.970 3.950 1.010 ;
      RECT 3.730 1.230 3.950 1.270 ;
      RECT 3.730 1.490 3.950 1.530 ;
      RECT 3.730 1.750 3.950 1.790 ;
      RECT 4.210 0.970 4.430 1.010 ;
      RECT 4.210 1.230 4.430 4.510 ;
  END
END lark_tspc_div2

END LIBRARY
