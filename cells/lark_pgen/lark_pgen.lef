# lark_pgen: LEF abstract written by lark_prescaler.lef from its GDS.
# Generated file: rebuild with `make cell-lark_pgen`.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lark_pgen
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lark_pgen 0 0 ;
  SIZE 3.840 BY 7.560 ;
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
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 0.570 0.610 1.030 ;
    END
  END P
  PIN PN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 6.680 0.610 7.040 ;
    END
  END PN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
        RECT 0.000 7.340 3.840 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.350 2.370 0.610 3.230 ;
      RECT 0.350 4.330 0.610 4.770 ;
      RECT 0.350 4.770 1.070 4.790 ;
      RECT 0.370 0.450 0.590 0.570 ;
      RECT 0.370 1.030 0.590 2.370 ;
      RECT 0.370 3.230 0.590 3.350 ;
      RECT 0.370 4.210 0.590 4.330 ;
      RECT 0.370 4.790 1.070 4.990 ;
      RECT 0.370 4.990 0.590 5.030 ;
      RECT 0.370 5.250 0.590 5.810 ;
      RECT 0.370 5.810 1.090 6.030 ;
      RECT 0.370 6.030 0.590 6.070 ;
      RECT 0.370 7.040 1.070 7.070 ;
      RECT 0.370 7.070 0.590 7.110 ;
      RECT 0.610 6.850 1.070 7.040 ;
      RECT 0.830 1.460 1.090 1.820 ;
      RECT 0.830 5.740 1.090 5.810 ;
      RECT 0.830 6.030 1.090 6.100 ;
      RECT 0.850 0.970 1.070 1.460 ;
      RECT 0.850 4.730 1.070 4.770 ;
      RECT 0.850 4.990 1.070 5.290 ;
      RECT 0.850 5.290 2.030 5.510 ;
      RECT 0.850 5.510 1.070 5.550 ;
      RECT 0.850 6.810 1.070 6.850 ;
      RECT 0.850 7.070 1.070 7.110 ;
      RECT 1.310 0.220 1.570 1.030 ;
      RECT 1.310 2.770 1.570 3.560 ;
      RECT 1.310 4.000 1.570 4.640 ;
      RECT 1.310 6.730 1.570 7.340 ;
      RECT 1.330 5.250 1.550 5.290 ;
      RECT 1.330 5.510 1.550 5.550 ;
      RECT 1.330 5.770 1.550 5.810 ;
      RECT 1.330 5.810 3.010 6.030 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.790 1.460 2.050 1.820 ;
      RECT 1.790 5.740 2.050 5.810 ;
      RECT 1.790 6.030 2.050 6.100 ;
      RECT 1.810 0.970 2.030 1.010 ;
      RECT 1.810 1.010 3.490 1.230 ;
      RECT 1.810 1.230 2.030 1.270 ;
      RECT 1.810 1.820 2.030 2.310 ;
      RECT 1.810 4.210 2.030 4.250 ;
      RECT 1.810 4.250 3.470 4.280 ;
      RECT 1.810 4.280 3.490 4.470 ;
      RECT 1.810 4.470 2.030 4.510 ;
      RECT 1.810 5.250 2.030 5.290 ;
      RECT 1.810 5.510 2.030 5.550 ;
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
      RECT 3.230 1.230 3.490 1.350 ;
      RECT 3.230 2.770 3.490 3.560 ;
      RECT 3.230 4.470 3.490 4.640 ;
      RECT 3.230 6.730 3.490 7.090 ;
      RECT 3.250 4.210 3.470 4.250 ;
      RECT 3.250 4.640 3.470 6.730 ;
      RECT 3.250 7.090 3.470 7.110 ;
    LAYER Metal2 ;
      RECT 0.370 1.490 0.590 1.530 ;
      RECT 0.370 1.530 2.990 1.750 ;
      RECT 0.370 1.750 0.590 1.790 ;
      RECT 0.370 3.050 0.590 5.550 ;
      RECT 0.370 5.770 0.590 5.810 ;
      RECT 0.370 5.810 1.550 6.030 ;
      RECT 0.370 6.030 0.590 6.070 ;
      RECT 0.850 0.970 1.070 1.010 ;
      RECT 0.850 1.010 2.030 1.230 ;
      RECT 0.850 1.230 1.070 1.270 ;
      RECT 0.850 1.490 1.070 1.530 ;
      RECT 0.850 1.750 1.070 1.790 ;
      RECT 0.850 5.770 1.070 5.810 ;
      RECT 0.850 6.030 1.070 6.070 ;
      RECT 0.850 6.290 1.070 6.330 ;
      RECT 0.850 6.330 2.030 6.550 ;
      RECT 0.850 6.550 1.070 7.110 ;
      RECT 1.330 0.970 1.550 1.010 ;
      RECT 1.330 1.230 1.550 1.270 ;
      RECT 1.330 1.490 1.550 1.530 ;
      RECT 1.330 1.750 1.550 1.790 ;
      RECT 1.330 5.770 1.550 5.810 ;
      RECT 1.330 6.030 1.550 6.070 ;
      RECT 1.330 6.290 1.550 6.330 ;
      RECT 1.330 6.550 1.550 6.590 ;
      RECT 1.810 0.970 2.030 1.010 ;
      RECT 1.810 1.230 2.030 1.270 ;
      RECT 1.810 1.490 2.030 1.530 ;
      RECT 1.810 1.750 2.030 1.790 ;
      RECT 1.810 2.010 2.030 4.510 ;
      RECT 1.810 5.250 2.030 6.330 ;
      RECT 1.810 6.550 2.030 6.590 ;
      RECT 2.290 1.490 2.510 1.530 ;
      RECT 2.290 1.750 2.510 1.790 ;
      RECT 2.770 1.490 2.990 1.530 ;
      RECT 2.770 1.750 2.990 1.790 ;
  END
END lark_pgen

END LIBRARY
