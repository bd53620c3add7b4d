# Gaddra library LEF: site gad_site and every cell (Gaddra specification §9.4).
# GENERATED FILE, do not edit.  Regenerate with `make lef-update`
# (views/views.mk: Magic `lef write -toplayer` per cell, then views/lef_lib.tcl).
# Read it after the kit's technology LEF sky130_fd_sc_hd__nom.tlef,
# whose units it uses (DATABASE MICRONS 1000, MANUFACTURINGGRID 0.005).
# No radiation or silicon results are claimed; total-dose behaviour was not simulated.
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
SITE gad_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 4.760 ;
END gad_site
MACRO gad_gr
  CLASS CORE WELLTAP ;
  FOREIGN gad_gr ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.760 ;
  SYMMETRY X Y ;
  SITE gad_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.400 0.460 3.700 ;
    END
  END VDD
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VVDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.520 0.460 5.000 ;
    END
  END VVDD
  OBS
    LAYER li1 ;
      RECT -0.085 -0.085 0.545 0.085 ;
      RECT -0.085 0.085 0.085 2.255 ;
      RECT 0.375 0.085 0.545 2.255 ;
      RECT -0.085 2.255 0.545 2.425 ;
      RECT -0.085 3.385 0.085 3.715 ;
      RECT 0.000 4.675 0.460 4.845 ;
    LAYER met1 ;
      RECT -0.115 3.390 0.390 3.710 ;
  END
END gad_gr
MACRO gad_ha_x1
  CLASS CORE ;
  FOREIGN gad_ha_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 4.760 ;
  SYMMETRY X Y ;
  SITE gad_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.006500 ;
    PORT
      LAYER met1 ;
        RECT 1.495 1.730 1.725 2.950 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.006500 ;
    PORT
      LAYER met1 ;
        RECT 0.665 0.435 4.025 0.665 ;
        RECT 0.665 0.665 0.895 2.950 ;
        RECT 3.795 0.665 4.025 2.950 ;
    END
  END B
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.536600 ;
    PORT
      LAYER met1 ;
        RECT 5.635 0.865 6.510 1.155 ;
        RECT 5.635 1.155 5.865 3.085 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.536600 ;
    PORT
      LAYER met1 ;
        RECT 6.555 1.650 7.390 1.940 ;
        RECT 6.555 1.940 6.785 3.085 ;
    END
  END SUM
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.400 8.280 3.700 ;
    END
  END VDD
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VVDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.520 8.280 5.000 ;
    END
  END VVDD
  OBS
    LAYER li1 ;
      RECT -0.085 -0.085 8.365 0.085 ;
      RECT -0.085 0.085 0.085 2.255 ;
      RECT 0.980 0.085 1.150 1.175 ;
      RECT 3.240 0.085 3.410 1.175 ;
      RECT 4.050 0.085 4.220 1.175 ;
      RECT 5.865 0.085 6.035 0.480 ;
      RECT 7.635 0.085 7.805 0.480 ;
      RECT 8.195 0.085 8.365 2.255 ;
      RECT 6.750 0.400 6.920 0.480 ;
      RECT 5.865 0.480 7.805 0.650 ;
      RECT 5.865 0.650 6.035 1.410 ;
      RECT 6.750 0.650 6.920 1.410 ;
      RECT 7.635 0.650 7.805 1.410 ;
      RECT 1.790 0.845 1.960 1.360 ;
      RECT 4.860 0.845 5.030 1.710 ;
      RECT 6.310 0.845 6.480 1.175 ;
      RECT 7.190 0.845 7.360 1.880 ;
      RECT 1.790 1.360 4.660 1.530 ;
      RECT 4.490 1.530 4.660 2.040 ;
      RECT 0.695 1.710 0.865 2.040 ;
      RECT 1.525 1.710 1.695 2.040 ;
      RECT 3.825 1.710 3.995 2.040 ;
      RECT 4.860 1.710 6.990 1.880 ;
      RECT 6.820 1.880 6.990 2.040 ;
      RECT -0.085 2.255 8.365 2.425 ;
      RECT 0.615 2.720 0.945 2.890 ;
      RECT 1.445 2.720 1.775 2.890 ;
      RECT 3.745 2.720 4.075 2.890 ;
      RECT 4.410 2.720 4.740 2.890 ;
      RECT 7.405 2.720 7.735 2.890 ;
      RECT 5.235 2.775 5.405 4.675 ;
      RECT 5.665 2.775 5.835 4.125 ;
      RECT 6.125 2.775 6.295 4.675 ;
      RECT 6.585 2.775 6.755 4.125 ;
      RECT 7.015 2.775 7.185 4.675 ;
      RECT 0.480 3.105 0.650 4.675 ;
      RECT 1.110 3.105 1.280 4.115 ;
      RECT 1.740 3.105 1.910 4.675 ;
      RECT 2.655 3.105 2.825 4.675 ;
      RECT 4.155 3.105 4.325 4.115 ;
      RECT 4.705 3.105 4.875 4.675 ;
      RECT -0.085 3.385 0.085 3.715 ;
      RECT 0.000 4.675 8.280 4.845 ;
    LAYER met1 ;
      RECT 5.085 1.650 5.315 3.535 ;
      RECT 4.460 1.730 4.690 3.090 ;
      RECT 7.455 2.660 7.685 3.535 ;
      RECT 1.050 3.090 4.690 3.395 ;
      RECT -0.115 3.390 0.390 3.710 ;
      RECT 4.095 3.535 7.685 3.765 ;
  END
END gad_ha_x1
MACRO gad_inv_x1
  CLASS CORE ;
  FOREIGN gad_inv_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.760 ;
  SYMMETRY X Y ;
  SITE gad_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.792000 ;
    PORT
      LAYER met1 ;
        RECT 0.575 1.730 0.805 2.950 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.400 2.300 3.700 ;
    END
  END VDD
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VVDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.520 2.300 5.000 ;
    END
  END VVDD
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.536600 ;
    PORT
      LAYER met1 ;
        RECT 1.035 0.865 1.265 3.085 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT -0.085 -0.085 2.385 0.085 ;
      RECT -0.085 0.085 0.085 2.255 ;
      RECT 0.620 0.085 0.790 0.480 ;
      RECT 1.510 0.085 1.680 0.480 ;
      RECT 2.215 0.085 2.385 2.255 ;
      RECT 0.620 0.480 1.680 0.650 ;
      RECT 0.620 0.650 0.790 1.410 ;
      RECT 1.510 0.650 1.680 1.410 ;
      RECT 1.065 0.845 1.235 1.175 ;
      RECT 0.605 1.710 0.775 2.040 ;
      RECT -0.085 2.255 2.385 2.425 ;
      RECT 0.235 2.640 0.775 2.970 ;
      RECT 1.065 2.775 1.305 3.105 ;
      RECT 1.570 2.775 1.740 4.675 ;
      RECT 1.135 3.105 1.305 4.125 ;
      RECT 0.700 3.140 0.870 4.675 ;
      RECT -0.085 3.385 0.085 3.715 ;
      RECT 0.000 4.675 2.300 4.845 ;
    LAYER met1 ;
      RECT -0.115 3.390 0.390 3.710 ;
  END
END gad_inv_x1
END LIBRARY
