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
    variable_1 : input_net_transition ;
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
    cell_leakage_power : 0.003194624 ;
    leakage_power () {
      when : "!A" ;
      value : 0.001225426 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.005163822 ;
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
      capacitance : 0.006731306 ;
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
          values ("0.02359261, 0.03415762, 0.05253465, 0.09854439, 0.5238797", \
                  "0.04150337, 0.05460647, 0.07515591, 0.1227949, 0.5492883", \
                  "0.06173667, 0.07966298, 0.1056835, 0.1597548, 0.5903781", \
                  "0.09581325, 0.1224746, 0.1593365, 0.2297158, 0.6855158", \
                  "0.270985, 0.3276011, 0.4089729, 0.5595609, 1.280305") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01294854, 0.0172814, 0.02434159, 0.04172551, 0.2031502", \
                  "0.02006323, 0.0278754, 0.03892025, 0.06095957, 0.2256471", \
                  "0.02330721, 0.03496287, 0.05098902, 0.08095359, 0.2613529", \
                  "0.02162875, 0.03946558, 0.06375876, 0.1076989, 0.3315623", \
                  "-0.06071482, -0.01779922, 0.04031374, 0.1440137, 0.6023535") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01589528, 0.02909265, 0.05416806, 0.1195396, 0.7332655", \
                  "0.02322728, 0.03595531, 0.05913798, 0.1214435, 0.7332941", \
                  "0.03402172, 0.04853882, 0.07260864, 0.1325383, 0.7335729", \
                  "0.05356135, 0.07290754, 0.101209, 0.164058, 0.7429773", \
                  "0.1394872, 0.1813099, 0.2414571, 0.3502393, 0.9680783") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.0065197, 0.01109311, 0.01976699, 0.04286731, 0.2626377", \
                  "0.01286714, 0.01863761, 0.02796011, 0.05007002, 0.2630778", \
                  "0.0209868, 0.02866254, 0.04004867, 0.06463134, 0.2703134", \
                  "0.03569026, 0.04707427, 0.06260339, 0.09317492, 0.3029824", \
                  "0.1134911, 0.1394323, 0.1748703, 0.2374645, 0.5465602") ;
        }
      }
      internal_power () {
        related_pin : A ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01710478, 0.02243133, 0.03177167, 0.05518482, 0.2718033", \
                  "0.01650318, 0.02146601, 0.03068071, 0.05428929, 0.271558", \
                  "0.01655328, 0.02133736, 0.03035663, 0.05376841, 0.2712502", \
                  "0.01705873, 0.02167165, 0.03047611, 0.05359068, 0.2707958", \
                  "0.02320841, 0.02706545, 0.03504828, 0.05697401, 0.2712462") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("-0.004445356, -0.00867407, -0.01724344, -0.04010613, -0.2562922", \
                  "-0.005552156, -0.009733113, -0.01802223, -0.04052725, -0.2563712", \
                  "-0.00584048, -0.01023635, -0.01861108, -0.04098795, -0.2564804", \
                  "-0.00559174, -0.01026619, -0.01893081, -0.04148487, -0.2566789", \
                  "0.0001428408, -0.005454488, -0.0152685, -0.03941679, -0.2566858") ;
        }
      }
    }
  }
}
