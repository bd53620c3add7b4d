/* Gaddra cell library, corner ss: ss models, 100 C, VDD = VVDD = 1.60 V (Gaddra specification §6, §7). */
/* Generated file: written by char/liberty.tcl from char/characterize.tcl's ngspice runs on the Magic-extracted */
/* netlists with R and C; regenerate with `make lib-update`. Do not edit. */
/* Internal energy (rise_power, fall_power) in pJ; switching energy 0.5*C*V^2 per edge is not in it. */
/* No radiation or silicon results are claimed; total-dose behaviour was not simulated. */
library (gaddra__ss_100C_1v60) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_temperature : 100 ;
  nom_voltage : 1.6 ;
  operating_conditions (ss_100C_1v60) {
    process : 1 ;
    temperature : 100 ;
    voltage : 1.6 ;
  }
  default_operating_conditions : ss_100C_1v60 ;
  default_max_transition : 1.5 ;
  default_fanout_load : 1 ;
  voltage_map (VGND, 0) ;
  voltage_map (VVDD, 1.6) ;
  voltage_map (VDD, 1.6) ;
  lu_table_template (gad_delay_5x5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
    index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
  }
  power_lut_template (gad_power_5x5) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
    index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
  }
  cell (gad_gr) {
    area : 2.1896 ;
    is_tap_cell : true ;
    dont_touch : true ;
    dont_use : true ;
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VVDD) {
      pg_type : primary_power ;
      related_bias_pin : VDD ;
      voltage_name : VVDD ;
    }
    pg_pin (VDD) {
      pg_type : nwell ;
      physical_connection : device_layer ;
      voltage_name : VDD ;
    }
  }
  cell (gad_inv_x1) {
    area : 10.948 ;
    cell_leakage_power : 0.009693054 ;
    leakage_power () {
      when : "!A" ;
      value : 0.01574561 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.003640496 ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VVDD) {
      pg_type : primary_power ;
      related_bias_pin : VDD ;
      voltage_name : VVDD ;
    }
    pg_pin (VDD) {
      pg_type : nwell ;
      physical_connection : device_layer ;
      voltage_name : VDD ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.007443656 ;
      related_power_pin : VVDD ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.1565651 ;
      related_power_pin : VVDD ;
      related_ground_pin : VGND ;
      power_down_function : "!VVDD + VGND" ;
      timing () {
        related_pin : A ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02942765, 0.040687, 0.06011532, 0.1088516, 0.5607584", \
                  "0.0503125, 0.06393497, 0.08556595, 0.1359926, 0.5889283", \
                  "0.07453363, 0.09317644, 0.1205184, 0.1775729, 0.6345817", \
                  "0.1150194, 0.1432847, 0.1825215, 0.2571421, 0.7401076", \
                  "0.2936145, 0.3652609, 0.4620028, 0.6326752, 1.409771") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01844025, 0.02426884, 0.03415062, 0.05891518, 0.2890558", \
                  "0.03123192, 0.0404355, 0.0539879, 0.08241248, 0.3142417", \
                  "0.04212444, 0.05552587, 0.07450458, 0.1112679, 0.3549108", \
                  "0.0550299, 0.0758058, 0.1043569, 0.1568258, 0.442271", \
                  "0.04982438, 0.1045097, 0.177961, 0.3057022, 0.8593454") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01873886, 0.03262597, 0.05891476, 0.127198, 0.7682175", \
                  "0.02579112, 0.03892171, 0.0633601, 0.1287912, 0.7687429", \
                  "0.03754077, 0.05224882, 0.07728058, 0.1397094, 0.7684657", \
                  "0.060666, 0.07935096, 0.1081136, 0.1731839, 0.7771912", \
                  "0.1728681, 0.2165063, 0.276278, 0.3807646, 1.014155") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.009408941, 0.01600632, 0.02859514, 0.06183781, 0.375303", \
                  "0.01597062, 0.02323768, 0.03575893, 0.06705624, 0.3753247", \
                  "0.02521214, 0.03428755, 0.04871477, 0.08144979, 0.3789694", \
                  "0.04275455, 0.05547679, 0.07405375, 0.1124587, 0.4050357", \
                  "0.1364619, 0.167933, 0.2092009, 0.2813821, 0.6628094") ;
        }
      }
      internal_power () {
        related_pin : A ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.0157612, 0.01996165, 0.02726644, 0.04567642, 0.2167463", \
                  "0.01505837, 0.01907316, 0.02643179, 0.04510305, 0.2166151", \
                  "0.0149281, 0.01880391, 0.02603303, 0.04464807, 0.2164375", \
                  "0.01503621, 0.01878365, 0.02586567, 0.04429766, 0.2161245", \
                  "0.01731686, 0.02071803, 0.02737499, 0.04514816, 0.2156592") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("-0.003894819, -0.007199428, -0.01393734, -0.03197638, -0.2027718", \
                  "-0.004915232, -0.008140289, -0.01461702, -0.03233784, -0.202837", \
                  "-0.005316432, -0.008691601, -0.01520313, -0.0327718, -0.2029351", \
                  "-0.00539739, -0.008966884, -0.01567861, -0.03332863, -0.2031321", \
                  "-0.003293939, -0.007308051, -0.01459935, -0.03309174, -0.2037045") ;
        }
      }
    }
  }
}
