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
    cell_leakage_power : 0.009558626 ;
    leakage_power () {
      when : "!A" ;
      value : 0.01574785 ;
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
      capacitance : 0.006336438 ;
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
          values ("0.03057442, 0.04490471, 0.06963058, 0.1317593, 0.7085418", \
                  "0.05184413, 0.06846311, 0.09506768, 0.1585368, 0.7364907", \
                  "0.07693651, 0.09920679, 0.1316294, 0.2009641, 0.7816705", \
                  "0.1190278, 0.1523435, 0.1977801, 0.2850691, 0.8861031", \
                  "0.3071798, 0.3902103, 0.5001709, 0.6923407, 1.586783") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01681903, 0.02265398, 0.03246096, 0.05713274, 0.2872457", \
                  "0.02878298, 0.03846268, 0.05224377, 0.08083819, 0.3127212", \
                  "0.03853632, 0.05282194, 0.07237584, 0.1095698, 0.3538548", \
                  "0.04935309, 0.07165279, 0.1012897, 0.1546587, 0.4417566", \
                  "0.03233705, 0.09151883, 0.168709, 0.2998073, 0.8581576") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02035523, 0.03828625, 0.07214943, 0.1602468, 0.9874832", \
                  "0.0271559, 0.04394603, 0.07576964, 0.1611716, 0.9877389", \
                  "0.03925315, 0.05722941, 0.0889093, 0.1701312, 0.9877217", \
                  "0.06211774, 0.0847046, 0.12043, 0.2020635, 0.9920535", \
                  "0.1731041, 0.224744, 0.2933508, 0.4180825, 1.205735") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.008428693, 0.01494484, 0.02749806, 0.06069738, 0.3743867", \
                  "0.01483932, 0.0223853, 0.03503605, 0.06632943, 0.3744392", \
                  "0.02387711, 0.03325547, 0.047959, 0.08118119, 0.3784629", \
                  "0.04088391, 0.05409373, 0.07309587, 0.1120584, 0.4054077", \
                  "0.1336084, 0.1658764, 0.2081052, 0.2805674, 0.6648853") ;
        }
      }
      internal_power () {
        related_pin : A ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.01320683, 0.01741438, 0.02471469, 0.04311532, 0.2141695", \
                  "0.01259767, 0.01660059, 0.02393804, 0.04258033, 0.2140458", \
                  "0.01249036, 0.01636167, 0.02357451, 0.04215815, 0.2138781", \
                  "0.01259134, 0.01633855, 0.02341571, 0.04183763, 0.2135874", \
                  "0.01460284, 0.01801503, 0.02470233, 0.04254337, 0.2131186") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("-0.00317969, -0.006569116, -0.01339763, -0.03150376, -0.2023461", \
                  "-0.004040838, -0.00729687, -0.01387539, -0.03174447, -0.2023972", \
                  "-0.004384574, -0.007760963, -0.01432123, -0.03203648, -0.202458", \
                  "-0.004452805, -0.008016483, -0.01472935, -0.03244536, -0.2025771", \
                  "-0.002568222, -0.006577712, -0.0138473, -0.03229037, -0.2029075") ;
        }
      }
    }
  }
}
