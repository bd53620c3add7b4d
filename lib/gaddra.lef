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
