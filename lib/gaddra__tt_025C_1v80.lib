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
    cell_leakage_power : 0.003193424 ;
    leakage_power () {
      when : "!A" ;
      value : 0.001223025 ;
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
      capacitance : 0.006466778 ;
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
          values ("0.02312283, 0.03389518, 0.05250514, 0.09903154, 0.5291911", \
                  "0.04061099, 0.05410841, 0.0749738, 0.1231606, 0.5544882", \
                  "0.06019846, 0.0786929, 0.1052006, 0.1599237, 0.5953952", \
                  "0.09321632, 0.1207004, 0.1581563, 0.2294195, 0.690097", \
                  "0.2645331, 0.3220984, 0.4042722, 0.5565838, 1.282431") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01253622, 0.01696546, 0.02406696, 0.04146761, 0.2029352", \
                  "0.01929779, 0.02732314, 0.03853511, 0.06077789, 0.2257931", \
                  "0.0221987, 0.0341456, 0.05039788, 0.08063015, 0.2619633", \
                  "0.0200119, 0.03824614, 0.0628632, 0.1070855, 0.3323938", \
                  "-0.06352587, -0.01968777, 0.03897992, 0.1429056, 0.6018912") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01514677, 0.02863357, 0.05436526, 0.1214171, 0.750996", \
                  "0.02242836, 0.03555463, 0.05936496, 0.1233723, 0.7510603", \
                  "0.03290201, 0.04793894, 0.07274845, 0.1343521, 0.7516952", \
                  "0.05192005, 0.07165479, 0.100995, 0.1657043, 0.7604174", \
                  "0.1359303, 0.1779968, 0.2396608, 0.3500255, 0.9832456") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.00625788, 0.01082207, 0.0194834, 0.04256088, 0.2625224", \
                  "0.01242241, 0.01831338, 0.02776458, 0.05005781, 0.2630566", \
                  "0.02028546, 0.02815139, 0.03972987, 0.06466473, 0.2708877", \
                  "0.03449784, 0.04617074, 0.0620006, 0.09289727, 0.3043723", \
                  "0.1104664, 0.1369722, 0.1728201, 0.235681, 0.5473068") ;
        }
      }
      internal_power () {
        related_pin : A ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.0163088, 0.02165221, 0.03099108, 0.05439443, 0.2710056", \
                  "0.01574302, 0.02070602, 0.029918, 0.05351833, 0.270766", \
                  "0.01580595, 0.02058849, 0.02960514, 0.05301379, 0.2704707", \
                  "0.01632115, 0.02093062, 0.02973232, 0.05284337, 0.2700274", \
                  "0.02250323, 0.0263244, 0.0342927, 0.05621697, 0.2705045") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("-0.004527661, -0.008761952, -0.01735146, -0.04023077, -0.2564286", \
                  "-0.005586511, -0.009768657, -0.01807731, -0.04062196, -0.2565146", \
                  "-0.005850241, -0.01024955, -0.01863187, -0.04104245, -0.256612", \
                  "-0.005581451, -0.01026617, -0.01893536, -0.04150145, -0.2567842", \
                  "0.00017316, -0.005459326, -0.01529545, -0.03945209, -0.2567158") ;
        }
      }
    }
  }
}
