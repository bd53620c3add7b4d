/* Gaddra cell library, corner tt: tt models, 25 C, VDD = VVDD = 1.80 V (Gaddra specification §6, §7). */
/* Generated file: written by char/liberty.tcl from char/characterize.tcl's ngspice runs on the Magic-extracted */
/* netlists with R and C; regenerate with `make lib-update`. Do not edit. */
/* Internal energy (rise_power, fall_power) in pJ; switching energy 0.5*C*V^2 per edge is not in it. */
/* No radiation or silicon results are claimed; total-dose behaviour was not simulated. */
library (gaddra__tt_025C_1v80) {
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
  nom_temperature : 25 ;
  nom_voltage : 1.8 ;
  operating_conditions (tt_025C_1v80) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.8 ;
  }
  default_operating_conditions : tt_025C_1v80 ;
  default_max_transition : 1.5 ;
  default_fanout_load : 1 ;
  voltage_map (VGND, 0) ;
  voltage_map (VVDD, 1.8) ;
  voltage_map (VDD, 1.8) ;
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
    cell_leakage_power : 0.003036124 ;
    leakage_power () {
      when : "!A" ;
      value : 0.00122059 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.004851659 ;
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
      capacitance : 0.007586972 ;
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
          values ("0.02273089, 0.03130682, 0.04602832, 0.0827594, 0.4217537", \
                  "0.039883, 0.05109549, 0.06832854, 0.107191, 0.447375", \
                  "0.05898445, 0.07455941, 0.09712413, 0.1428716, 0.4889895", \
                  "0.09094566, 0.1144455, 0.14704, 0.2083929, 0.5843196", \
                  "0.2535513, 0.3039269, 0.3764853, 0.5121283, 1.147948") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01371458, 0.01806957, 0.02519666, 0.04265511, 0.204147", \
                  "0.02128227, 0.0288695, 0.03981658, 0.06185104, 0.2266371", \
                  "0.02513675, 0.03634357, 0.05207005, 0.08186334, 0.2623197", \
                  "0.02464625, 0.04168539, 0.06535711, 0.1087824, 0.3324115", \
                  "-0.04957884, -0.009128274, 0.04663568, 0.1478663, 0.6030865") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01403753, 0.02450253, 0.0444446, 0.09649245, 0.5848177", \
                  "0.02145874, 0.03177688, 0.0502888, 0.09933773, 0.5848897", \
                  "0.0323652, 0.04417994, 0.06375956, 0.1118169, 0.5856763", \
                  "0.05149598, 0.06757573, 0.09136573, 0.1434101, 0.5991779", \
                  "0.1386148, 0.1739337, 0.2254701, 0.3209681, 0.8354347") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.006888827, 0.01145553, 0.0201589, 0.0432821, 0.2630624", \
                  "0.01324717, 0.01891178, 0.02819384, 0.05032383, 0.2635136", \
                  "0.02148019, 0.02898483, 0.04026524, 0.06478432, 0.2709551", \
                  "0.03616282, 0.04728256, 0.06281049, 0.09327461, 0.3033983", \
                  "0.1129225, 0.1384856, 0.1736974, 0.2362887, 0.5457582") ;
        }
      }
      internal_power () {
        related_pin : A ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01954747, 0.02489769, 0.03425105, 0.05767506, 0.2743105", \
                  "0.01886726, 0.02384843, 0.03308654, 0.0567301, 0.2740559", \
                  "0.0189126, 0.02370623, 0.03274139, 0.05617996, 0.2737357", \
                  "0.01947066, 0.02407718, 0.03287813, 0.05599597, 0.2732666", \
                  "0.02635664, 0.03015048, 0.03804081, 0.05984945, 0.273862") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("-0.005553734, -0.009681806, -0.01813352, -0.04089904, -0.2570121", \
                  "-0.006786005, -0.01095281, -0.019152, -0.04148968, -0.257125", \
                  "-0.007093876, -0.01150383, -0.0198587, -0.04211151, -0.2572895", \
                  "-0.006805215, -0.01149672, -0.0201819, -0.04271961, -0.2575898", \
                  "-0.0004367646, -0.006078612, -0.01596672, -0.04024258, -0.2577387") ;
        }
      }
    }
  }
}
