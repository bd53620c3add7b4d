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
    cell_leakage_power : 0.00955969 ;
    leakage_power () {
      when : "!A" ;
      value : 0.01574997 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.003369406 ;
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
      capacitance : 0.006601219 ;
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
          values ("0.03134972, 0.04546695, 0.06998309, 0.1316584, 0.7041939", \
                  "0.05288416, 0.06914116, 0.09544153, 0.1584211, 0.7321673", \
                  "0.0785225, 0.1001915, 0.1321433, 0.2008644, 0.7773141", \
                  "0.121698, 0.1539115, 0.1986059, 0.2850765, 0.8817017", \
                  "0.314784, 0.3953349, 0.5034015, 0.6930813, 1.582155") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01735769, 0.02310627, 0.0328827, 0.05754902, 0.2876138", \
                  "0.02971836, 0.03911805, 0.05270114, 0.08108253, 0.3127666", \
                  "0.03993795, 0.05382624, 0.07306753, 0.1099036, 0.3533778", \
                  "0.05153447, 0.0732219, 0.1024201, 0.155323, 0.4406916", \
                  "0.03718504, 0.0952673, 0.1715957, 0.3019199, 0.8579655") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02148514, 0.03910382, 0.07234698, 0.1588487, 0.9711955", \
                  "0.02828681, 0.04466148, 0.07586549, 0.159765, 0.971285", \
                  "0.04017596, 0.05804253, 0.08899426, 0.1687621, 0.9714387", \
                  "0.06356687, 0.08558812, 0.1207344, 0.2008215, 0.9762348", \
                  "0.1765403, 0.2272782, 0.2944615, 0.4170246, 1.191514") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.008828698, 0.01538353, 0.02796318, 0.06117785, 0.3746309", \
                  "0.01533814, 0.02275629, 0.0352909, 0.06649389, 0.3746875", \
                  "0.02453815, 0.03377102, 0.0482862, 0.08111134, 0.3783079", \
                  "0.04199833, 0.0549406, 0.07363599, 0.1121277, 0.4042642", \
                  "0.136433, 0.1685826, 0.2099474, 0.2818966, 0.6625024") ;
        }
      }
      internal_power () {
        related_pin : A ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01384489, 0.0180341, 0.02533381, 0.04373972, 0.2148005", \
                  "0.01320739, 0.0172069, 0.02454556, 0.04319383, 0.2146739", \
                  "0.0130882, 0.01695933, 0.02417324, 0.04276178, 0.2145014", \
                  "0.0131787, 0.0169279, 0.02400646, 0.04243368, 0.214201", \
                  "0.01515952, 0.01858629, 0.02528087, 0.04312717, 0.2137082") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("-0.003116203, -0.006507648, -0.01332714, -0.03142559, -0.2022626", \
                  "-0.004003453, -0.007262745, -0.01383045, -0.0316784, -0.2023079", \
                  "-0.004367739, -0.00774398, -0.01429801, -0.03199118, -0.202373", \
                  "-0.004451733, -0.008012699, -0.01472327, -0.03242606, -0.2025041", \
                  "-0.002590515, -0.006586356, -0.01384673, -0.0322859, -0.2028842") ;
        }
      }
    }
  }
}
