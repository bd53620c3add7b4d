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
  cell (gad_ha_x1) {
    area : 39.4128 ;
    cell_leakage_power : 0.04865309 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 0.06100226 ;
    }
    leakage_power () {
      when : "!A&B" ;
      value : 0.03936834 ;
    }
    leakage_power () {
      when : "A&B" ;
      value : 0.03996717 ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 0.05427461 ;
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
      capacitance : 0.008827875 ;
      related_power_pin : VVDD ;
      related_ground_pin : VGND ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.009511 ;
      related_power_pin : VVDD ;
      related_ground_pin : VGND ;
    }
    pin (COUT) {
      direction : output ;
      function : "A&B" ;
      max_capacitance : 0.1565651 ;
      related_power_pin : VVDD ;
      related_ground_pin : VGND ;
      power_down_function : "!VVDD + VGND" ;
      timing () {
        related_pin : A ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.1080744, 0.1238062, 0.1479341, 0.2016289, 0.652994", \
                  "0.1292296, 0.1449508, 0.1690417, 0.2227844, 0.6743531", \
                  "0.1562556, 0.1721668, 0.1964766, 0.2505143, 0.702534", \
                  "0.1999687, 0.2163697, 0.2411931, 0.2958584, 0.7492711", \
                  "0.3319948, 0.3549442, 0.3854117, 0.4447206, 0.9009726") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.1843568, 0.199586, 0.2208156, 0.261675, 0.515046", \
                  "0.2105127, 0.2256653, 0.2468624, 0.2877478, 0.5412072", \
                  "0.2528832, 0.2680691, 0.2893493, 0.3303833, 0.5840934", \
                  "0.339758, 0.3561235, 0.3784679, 0.42084, 0.6765211", \
                  "0.7703043, 0.7945539, 0.8267324, 0.883506, 1.162838") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.03193366, 0.04583083, 0.07111001, 0.1366494, 0.7618531", \
                  "0.03208586, 0.04586784, 0.07131435, 0.136772, 0.7619905", \
                  "0.03291826, 0.04690286, 0.0721332, 0.1374808, 0.7619594", \
                  "0.03507602, 0.04909786, 0.07403759, 0.1390703, 0.7624204", \
                  "0.05682831, 0.06973881, 0.09114539, 0.1493342, 0.7651001") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.03410496, 0.04359902, 0.05865111, 0.09352601, 0.38749", \
                  "0.03417998, 0.04350197, 0.05886527, 0.09357522, 0.387404", \
                  "0.03470195, 0.04415862, 0.05930027, 0.09404801, 0.3875827", \
                  "0.03822731, 0.04766666, 0.06291275, 0.09712087, 0.3882955", \
                  "0.06472501, 0.07721152, 0.09515098, 0.1289118, 0.4017499") ;
        }
      }
      internal_power () {
        related_pin : A ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.03425058, 0.03820091, 0.04559713, 0.06435436, 0.2358002", \
                  "0.03397304, 0.03789778, 0.04525152, 0.06399317, 0.2355151", \
                  "0.03366065, 0.03754606, 0.0448534, 0.06355798, 0.2351801", \
                  "0.03328789, 0.03712283, 0.04437276, 0.06301936, 0.2347307", \
                  "0.03353329, 0.03723056, 0.0443281, 0.06279339, 0.2344782") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.05043654, 0.04696551, 0.04045726, 0.02295803, -0.1471351", \
                  "0.04998159, 0.04650025, 0.03997918, 0.02248354, -0.1475604", \
                  "0.04951382, 0.0460085, 0.03944113, 0.02190505, -0.1480554", \
                  "0.04911973, 0.04555622, 0.03891546, 0.02130187, -0.148551", \
                  "0.04985685, 0.04610128, 0.03922629, 0.0213277, -0.1485264") ;
        }
      }
      timing () {
        related_pin : B ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.1213759, 0.1370998, 0.1612141, 0.2149222, 0.6662094", \
                  "0.1410822, 0.1568288, 0.1809343, 0.2346761, 0.686141", \
                  "0.1659196, 0.181912, 0.2062495, 0.2602524, 0.7119924", \
                  "0.2094581, 0.2261435, 0.2511838, 0.3059477, 0.7586933", \
                  "0.3611828, 0.3840815, 0.4151332, 0.4757986, 0.9326517") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.2331182, 0.2489761, 0.2707663, 0.3124484, 0.5690928", \
                  "0.2583809, 0.2742246, 0.2959879, 0.3376651, 0.594359", \
                  "0.3018393, 0.3177975, 0.3395769, 0.38125, 0.6380531", \
                  "0.3954951, 0.4121077, 0.4345253, 0.4770306, 0.7350922", \
                  "0.8778145, 0.901467, 0.9323099, 0.9867513, 1.263735") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.03184217, 0.0456235, 0.07102043, 0.1366894, 0.7619538", \
                  "0.03175221, 0.0458276, 0.07113148, 0.1367263, 0.7620002", \
                  "0.03258116, 0.04665969, 0.07188282, 0.1372548, 0.7619177", \
                  "0.03529108, 0.04903447, 0.07416478, 0.1388427, 0.7621695", \
                  "0.05463422, 0.06813737, 0.09101372, 0.1504388, 0.7641348") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.03676371, 0.04625774, 0.06132049, 0.09602623, 0.3899865", \
                  "0.03680656, 0.04601711, 0.06114005, 0.09607788, 0.3903054", \
                  "0.03689041, 0.04635892, 0.06151223, 0.09622702, 0.3907156", \
                  "0.03935225, 0.0487843, 0.0638327, 0.0982036, 0.3909367", \
                  "0.06345053, 0.07468601, 0.09158424, 0.1245799, 0.4012277") ;
        }
      }
      internal_power () {
        related_pin : B ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.03611154, 0.04005998, 0.0474535, 0.06621523, 0.2376444", \
                  "0.03594132, 0.03987582, 0.04724829, 0.06600389, 0.2374777", \
                  "0.03572034, 0.03963065, 0.04697216, 0.06570817, 0.2372562", \
                  "0.03539477, 0.03926349, 0.04655506, 0.06524989, 0.2369025", \
                  "0.03505922, 0.03878977, 0.04592756, 0.06444819, 0.236202") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.06165327, 0.05808501, 0.05144997, 0.0338834, -0.1360766", \
                  "0.06109046, 0.05752334, 0.05088516, 0.03331678, -0.1366187", \
                  "0.06082397, 0.05724388, 0.05058095, 0.03297722, -0.1369244", \
                  "0.0606602, 0.05704364, 0.05032963, 0.03265664, -0.137196", \
                  "0.06129661, 0.05751327, 0.05060128, 0.03266581, -0.1372594") ;
        }
      }
    }
    pin (SUM) {
      direction : output ;
      function : "A^B" ;
      max_capacitance : 0.1565651 ;
      related_power_pin : VVDD ;
      related_ground_pin : VGND ;
      power_down_function : "!VVDD + VGND" ;
      timing () {
        related_pin : A ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.122028, 0.1369293, 0.1600645, 0.2123541, 0.6654032", \
                  "0.1415046, 0.1564353, 0.1795926, 0.231923, 0.6851132", \
                  "0.1645772, 0.1797323, 0.2030674, 0.2555628, 0.7089659", \
                  "0.2053822, 0.2211508, 0.2450554, 0.2980801, 0.7522183", \
                  "0.3529351, 0.3746694, 0.4040993, 0.4619845, 0.9185042") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.4246205, 0.4443537, 0.471147, 0.5198277, 0.7955634", \
                  "0.4428894, 0.4629313, 0.4895437, 0.5382476, 0.8140226", \
                  "0.4750321, 0.4948904, 0.5216301, 0.5702839, 0.8460493", \
                  "0.5489572, 0.5688688, 0.595694, 0.6445178, 0.9205678", \
                  "0.9931107, 1.016188, 1.046636, 1.100814, 1.389217") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.0298396, 0.04327722, 0.06836268, 0.1338623, 0.7689921", \
                  "0.02967762, 0.04352947, 0.06857914, 0.1340031, 0.7689662", \
                  "0.03027076, 0.0440787, 0.06911595, 0.1343259, 0.7690456", \
                  "0.03254579, 0.04592965, 0.07078516, 0.1354689, 0.7693191", \
                  "0.05007261, 0.06384491, 0.08617851, 0.1451318, 0.7706838") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.05283564, 0.06266245, 0.07864143, 0.1138234, 0.4109333", \
                  "0.05258285, 0.06268152, 0.07852206, 0.1137996, 0.4112281", \
                  "0.05268525, 0.06263472, 0.07836576, 0.1138666, 0.4110331", \
                  "0.05273216, 0.06307313, 0.07890851, 0.1142158, 0.4113332", \
                  "0.06462465, 0.07549669, 0.09173835, 0.1275616, 0.4203229") ;
        }
      }
      timing () {
        related_pin : A ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.2850097, 0.2997566, 0.3226616, 0.3746758, 0.8270929", \
                  "0.31106, 0.3258116, 0.3487142, 0.4007266, 0.8531263", \
                  "0.3536166, 0.368376, 0.3912769, 0.4432956, 0.895701", \
                  "0.4438582, 0.4586374, 0.4815774, 0.5336306, 0.9862122", \
                  "0.9051922, 0.9204988, 0.9438381, 0.996276, 1.450004") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.2415515, 0.2542686, 0.2720526, 0.3066991, 0.5474167", \
                  "0.2626765, 0.2753768, 0.2931285, 0.3277672, 0.568556", \
                  "0.2905876, 0.3032192, 0.3209696, 0.3556017, 0.596381", \
                  "0.3363613, 0.3491095, 0.366855, 0.4015277, 0.6423838", \
                  "0.4915829, 0.5043916, 0.5223002, 0.5571514, 0.7983718") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02980918, 0.04374761, 0.06860601, 0.1341104, 0.7683002", \
                  "0.02986357, 0.04370766, 0.068575, 0.1338906, 0.7682051", \
                  "0.0300811, 0.04366151, 0.06855281, 0.1339401, 0.768273", \
                  "0.03013922, 0.04402247, 0.06889438, 0.134044, 0.7682694", \
                  "0.03306319, 0.04614529, 0.07041178, 0.1353607, 0.7686439") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02786611, 0.03596618, 0.04941838, 0.08144486, 0.387018", \
                  "0.02788179, 0.03609536, 0.04934665, 0.08136089, 0.3875631", \
                  "0.02789552, 0.03600379, 0.04937369, 0.08149925, 0.3866887", \
                  "0.02799511, 0.0362893, 0.04963141, 0.08164504, 0.3866014", \
                  "0.02894018, 0.03709305, 0.05044317, 0.08224578, 0.3874017") ;
        }
      }
      internal_power () {
        related_pin : A ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.05172231, 0.05562244, 0.06285424, 0.08141694, 0.2528438", \
                  "0.0512708, 0.05517101, 0.06240003, 0.08096342, 0.2523903", \
                  "0.05080533, 0.0547034, 0.0619318, 0.08049171, 0.2519245", \
                  "0.05042174, 0.05431255, 0.06153224, 0.0800829, 0.2515342", \
                  "0.05118979, 0.0550299, 0.06219701, 0.08069187, 0.2522379") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.03845992, 0.03478462, 0.0279437, 0.01013548, -0.1596413", \
                  "0.03788368, 0.03420809, 0.02736847, 0.009560589, -0.1602117", \
                  "0.03754707, 0.03386837, 0.02702588, 0.009210973, -0.1605664", \
                  "0.03729598, 0.03361201, 0.02675868, 0.008921821, -0.1608656", \
                  "0.03726792, 0.03349971, 0.0265435, 0.008550429, -0.1613544") ;
        }
      }
      timing () {
        related_pin : B ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.1070786, 0.1216596, 0.1443562, 0.1958282, 0.6472767", \
                  "0.1279413, 0.1425722, 0.1652869, 0.216849, 0.6683885", \
                  "0.1520624, 0.1669455, 0.1899357, 0.2417847, 0.6937294", \
                  "0.1922322, 0.2078793, 0.2315796, 0.2841691, 0.7370315", \
                  "0.322163, 0.3446236, 0.3748843, 0.4332661, 0.8890965") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.3950527, 0.4149656, 0.4415762, 0.4902956, 0.7660274", \
                  "0.4115184, 0.4313658, 0.4580553, 0.5067707, 0.7825469", \
                  "0.4466767, 0.4665042, 0.4931535, 0.5418225, 0.8175798", \
                  "0.5333996, 0.5534337, 0.5802177, 0.6290377, 0.9050996", \
                  "1.035686, 1.061054, 1.093608, 1.149318, 1.436226") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02834201, 0.04201086, 0.06696027, 0.1323855, 0.7681769", \
                  "0.02843314, 0.04206793, 0.06709085, 0.1324801, 0.7681264", \
                  "0.02932097, 0.04310866, 0.06799527, 0.1330091, 0.768206", \
                  "0.03180163, 0.045396, 0.07002073, 0.1344533, 0.7684902", \
                  "0.05280387, 0.06587503, 0.08797369, 0.1458639, 0.769865") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.05215117, 0.06256927, 0.07831476, 0.1138004, 0.4113807", \
                  "0.05207811, 0.06247874, 0.0784165, 0.1138168, 0.4113549", \
                  "0.05195179, 0.06242894, 0.07836105, 0.1137904, 0.4113121", \
                  "0.05284211, 0.06316819, 0.07905025, 0.1143194, 0.4115757", \
                  "0.07307837, 0.08410547, 0.09941301, 0.1318987, 0.4197005") ;
        }
      }
      timing () {
        related_pin : B ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.3434594, 0.3584029, 0.3815564, 0.4339147, 0.8872615", \
                  "0.3687705, 0.3837155, 0.4068646, 0.4592176, 0.9125623", \
                  "0.4127526, 0.4276893, 0.450841, 0.5031941, 0.95658", \
                  "0.5089965, 0.5239742, 0.5471465, 0.5995408, 1.053002", \
                  "1.018421, 1.03369, 1.057082, 1.109716, 1.564183") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.2551254, 0.2677794, 0.2855363, 0.3201967, 0.5609763", \
                  "0.2746593, 0.2873443, 0.3050979, 0.339742, 0.5805403", \
                  "0.3001827, 0.3128618, 0.3306066, 0.3652437, 0.6060129", \
                  "0.3460618, 0.3587925, 0.3765397, 0.4111957, 0.6519854", \
                  "0.5195843, 0.5324731, 0.5504418, 0.5853559, 0.8266669") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.03040981, 0.04454229, 0.06958951, 0.1347712, 0.7690145", \
                  "0.03053074, 0.04454034, 0.06957637, 0.1347651, 0.7689696", \
                  "0.03051894, 0.04449494, 0.06947129, 0.1347857, 0.7688351", \
                  "0.03047323, 0.04453259, 0.06945743, 0.1348662, 0.7690724", \
                  "0.03215352, 0.04589345, 0.07059746, 0.1358133, 0.7693271") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02772026, 0.03598003, 0.04947551, 0.08145295, 0.3868737", \
                  "0.02787474, 0.0359878, 0.04939881, 0.08141244, 0.3874403", \
                  "0.02788987, 0.03613556, 0.04944421, 0.08147384, 0.3866452", \
                  "0.02790521, 0.03625074, 0.04957111, 0.08156076, 0.3866564", \
                  "0.02914702, 0.03708755, 0.05058585, 0.08236971, 0.3870336") ;
        }
      }
      internal_power () {
        related_pin : B ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.0629534, 0.06683817, 0.0740408, 0.09255903, 0.2639634", \
                  "0.06238868, 0.06627167, 0.07347399, 0.09199286, 0.2633982", \
                  "0.06212442, 0.06600819, 0.073211, 0.09173019, 0.2631384", \
                  "0.06196776, 0.06585026, 0.07305092, 0.0915665, 0.262985", \
                  "0.06263387, 0.06648543, 0.07365698, 0.09214387, 0.2636358") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.03536911, 0.03169518, 0.02485522, 0.007271235, -0.162723", \
                  "0.0346675, 0.03123478, 0.02467182, 0.007090797, -0.1631377", \
                  "0.03445074, 0.03101537, 0.02444601, 0.006861638, -0.1633564", \
                  "0.03413402, 0.03069119, 0.02410846, 0.006515062, -0.1636801", \
                  "0.03467649, 0.0308566, 0.02384165, 0.006044872, -0.164034") ;
        }
      }
    }
  }
  cell (gad_inv_x1) {
    area : 10.948 ;
    cell_leakage_power : 0.009693399 ;
    leakage_power () {
      when : "!A" ;
      value : 0.01574561 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.003641184 ;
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
