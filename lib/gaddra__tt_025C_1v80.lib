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
  cell (gad_ha_x1) {
    area : 39.4128 ;
    cell_leakage_power : 0.01159426 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 0.01167802 ;
    }
    leakage_power () {
      when : "!A&B" ;
      value : 0.0124646 ;
    }
    leakage_power () {
      when : "A&B" ;
      value : 0.01248404 ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 0.009750384 ;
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
      capacitance : 0.009031528 ;
      related_power_pin : VVDD ;
      related_ground_pin : VGND ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.009715167 ;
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
          values ("0.07531467, 0.08687945, 0.1046939, 0.1446354, 0.4821524", \
                  "0.09271583, 0.10433, 0.1221705, 0.1622003, 0.4999606", \
                  "0.1115342, 0.1233091, 0.1413522, 0.181687, 0.5200223", \
                  "0.137565, 0.1498572, 0.1683103, 0.2090446, 0.5484177", \
                  "0.1634195, 0.1819938, 0.2064862, 0.2520135, 0.592791") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.1302297, 0.1414216, 0.1570684, 0.1868596, 0.3666336", \
                  "0.1536809, 0.1649105, 0.1805278, 0.2103346, 0.3901954", \
                  "0.1907208, 0.202132, 0.2180535, 0.2482207, 0.4285957", \
                  "0.262276, 0.2748876, 0.29214, 0.3241418, 0.5071302", \
                  "0.6046445, 0.6234658, 0.6491009, 0.6950108, 0.903926") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02297094, 0.03360262, 0.05275619, 0.1025489, 0.5783454", \
                  "0.02326939, 0.03391832, 0.05319031, 0.1028036, 0.5783783", \
                  "0.02422204, 0.03477089, 0.05398303, 0.1035879, 0.5784131", \
                  "0.02668917, 0.03676931, 0.05581674, 0.104766, 0.5790151", \
                  "0.04617821, 0.05706222, 0.07327898, 0.1154112, 0.5805341") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.0251528, 0.03227259, 0.04327462, 0.06772968, 0.2726579", \
                  "0.02521738, 0.03231923, 0.04338187, 0.06778825, 0.2727783", \
                  "0.02638133, 0.03341004, 0.04455839, 0.06872882, 0.2729018", \
                  "0.03022763, 0.03785162, 0.04897457, 0.07283672, 0.274412", \
                  "0.05283999, 0.06365625, 0.07894389, 0.1053125, 0.2894792") ;
        }
      }
      internal_power () {
        related_pin : A ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.04270453, 0.0476919, 0.0570519, 0.08081365, 0.2978521", \
                  "0.04223535, 0.0471694, 0.05645059, 0.08016617, 0.2973401", \
                  "0.04182749, 0.04669947, 0.05590517, 0.07955166, 0.2968435", \
                  "0.04151364, 0.04630392, 0.05541848, 0.07896535, 0.296347", \
                  "0.04358801, 0.04817053, 0.05704018, 0.08027224, 0.2974748") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.06383246, 0.05936085, 0.05106267, 0.0288876, -0.1863699", \
                  "0.06307808, 0.05858139, 0.05024434, 0.02805601, -0.1871157", \
                  "0.06253279, 0.05798226, 0.04956836, 0.0273059, -0.1877492", \
                  "0.06235093, 0.05769961, 0.04916485, 0.02677197, -0.1881715", \
                  "0.06600471, 0.06093628, 0.05194904, 0.02902979, -0.1861772") ;
        }
      }
      timing () {
        related_pin : B ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.08378014, 0.09533794, 0.1131467, 0.1530991, 0.490587", \
                  "0.09945442, 0.1110637, 0.1289201, 0.1689411, 0.5065743", \
                  "0.1177097, 0.1295809, 0.1476793, 0.1879896, 0.5260412", \
                  "0.1453911, 0.1579461, 0.1766441, 0.2175498, 0.5564678", \
                  "0.1856117, 0.2043486, 0.2293488, 0.2760915, 0.617795") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.1641594, 0.1760605, 0.1923914, 0.2229656, 0.4050494", \
                  "0.1870306, 0.1990294, 0.2153165, 0.2458776, 0.4280079", \
                  "0.2258596, 0.2379185, 0.2543798, 0.2851117, 0.4675086", \
                  "0.3038319, 0.3170849, 0.3345871, 0.3666637, 0.5509348", \
                  "0.6855535, 0.7049761, 0.7310657, 0.776067, 0.9821184") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02298948, 0.03345013, 0.0527466, 0.1025462, 0.5783732", \
                  "0.02307607, 0.0338216, 0.05305239, 0.1027091, 0.5783824", \
                  "0.02411347, 0.03479845, 0.05392235, 0.1033604, 0.5784321", \
                  "0.02668095, 0.03702404, 0.05583167, 0.1047097, 0.5787216", \
                  "0.04524197, 0.05660095, 0.07373224, 0.1165823, 0.5800335") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02809107, 0.03518495, 0.04589447, 0.07000788, 0.2742738", \
                  "0.02820738, 0.034993, 0.04574522, 0.07005818, 0.2746272", \
                  "0.02878604, 0.03566985, 0.04648961, 0.07054757, 0.2747428", \
                  "0.03211519, 0.0394372, 0.0501788, 0.07367949, 0.2755306", \
                  "0.05459454, 0.06491012, 0.07896701, 0.1030958, 0.2883585") ;
        }
      }
      internal_power () {
        related_pin : B ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.04515263, 0.05013651, 0.05949417, 0.08325983, 0.3002727", \
                  "0.04485181, 0.04980484, 0.05911796, 0.08286101, 0.2999602", \
                  "0.04450713, 0.04941172, 0.05866336, 0.0823593, 0.2995775", \
                  "0.04409997, 0.04892822, 0.05809315, 0.08170431, 0.2990553", \
                  "0.04490501, 0.04950936, 0.0584085, 0.08169984, 0.2990019") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.07744103, 0.07283649, 0.06434588, 0.04206241, -0.1730675", \
                  "0.07652605, 0.07191392, 0.06340987, 0.04111141, -0.1739742", \
                  "0.07611356, 0.0714739, 0.0629247, 0.04056051, -0.1744719", \
                  "0.07604163, 0.07132505, 0.06268165, 0.04019252, -0.1748045", \
                  "0.07918816, 0.07409546, 0.06505126, 0.0420643, -0.1732783") ;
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
          values ("0.08242294, 0.0933249, 0.1103371, 0.1491528, 0.4883224", \
                  "0.09735839, 0.1083167, 0.1253823, 0.164258, 0.5035649", \
                  "0.1140969, 0.1252881, 0.1425609, 0.1816374, 0.5212659", \
                  "0.1404589, 0.1522897, 0.1700891, 0.2095619, 0.5498107", \
                  "0.1759683, 0.1938144, 0.217557, 0.2620076, 0.6036579") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.2835024, 0.2986008, 0.3186047, 0.3540326, 0.5495196", \
                  "0.2996646, 0.3147558, 0.3347382, 0.3701575, 0.565666", \
                  "0.3292356, 0.344285, 0.3642621, 0.3996566, 0.5951795", \
                  "0.3951266, 0.4104587, 0.4307147, 0.4664908, 0.6627597", \
                  "0.7693524, 0.7880716, 0.8125865, 0.8543838, 1.063682") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02114612, 0.03142499, 0.05040656, 0.1004656, 0.5844748", \
                  "0.02110321, 0.03156334, 0.05065519, 0.1006127, 0.5844653", \
                  "0.02194794, 0.03238137, 0.05138037, 0.1010976, 0.5845096", \
                  "0.02451796, 0.03465525, 0.05317752, 0.1020616, 0.5848592", \
                  "0.04207909, 0.05296621, 0.06960508, 0.1121741, 0.5856576") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.03968136, 0.04756977, 0.05849297, 0.0824788, 0.2910502", \
                  "0.03953153, 0.04750651, 0.0585027, 0.08244648, 0.2910441", \
                  "0.03965365, 0.04760886, 0.05856273, 0.08250024, 0.2910806", \
                  "0.04066166, 0.04863575, 0.05971823, 0.08351146, 0.2913893", \
                  "0.05362166, 0.06301023, 0.07506963, 0.09884692, 0.3011339") ;
        }
      }
      timing () {
        related_pin : A ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.2013829, 0.2121849, 0.2290659, 0.2677494, 0.6066514", \
                  "0.224825, 0.2356268, 0.2525085, 0.2911929, 0.6300934", \
                  "0.262626, 0.2734389, 0.2903288, 0.3290096, 0.6679821", \
                  "0.3384479, 0.3493019, 0.3662185, 0.4049603, 0.7440682", \
                  "0.7081141, 0.7196318, 0.7369378, 0.7759226, 1.116109") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.1660759, 0.1754595, 0.1884216, 0.2133524, 0.3834651", \
                  "0.1835674, 0.1929962, 0.2059353, 0.2308539, 0.4009895", \
                  "0.2031937, 0.2126279, 0.2255893, 0.2505259, 0.4207226", \
                  "0.2311062, 0.2405525, 0.2535272, 0.2784874, 0.4487406", \
                  "0.2802055, 0.2898075, 0.3029898, 0.328198, 0.4988221") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02149746, 0.03192845, 0.05096354, 0.1008038, 0.5840768", \
                  "0.0214971, 0.03193379, 0.05097042, 0.1007935, 0.584172", \
                  "0.0214126, 0.03195024, 0.05102045, 0.1008595, 0.584145", \
                  "0.02182013, 0.03218113, 0.05118426, 0.1010023, 0.5841325", \
                  "0.02567514, 0.0348655, 0.05301433, 0.1021488, 0.584616") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02052272, 0.026423, 0.03587912, 0.05834489, 0.2739556", \
                  "0.02057105, 0.02649206, 0.03592475, 0.058364, 0.273947", \
                  "0.02064294, 0.02655187, 0.03599084, 0.05845258, 0.2739588", \
                  "0.02074452, 0.026696, 0.03607858, 0.05852003, 0.2734069", \
                  "0.02182811, 0.02778788, 0.03703579, 0.0593156, 0.2737283") ;
        }
      }
      internal_power () {
        related_pin : A ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.06546949, 0.07037755, 0.07950454, 0.1029657, 0.3198644", \
                  "0.0647187, 0.06962621, 0.07875218, 0.1022127, 0.3191135", \
                  "0.0641833, 0.06908554, 0.07820678, 0.1016602, 0.3185696", \
                  "0.0640207, 0.06890521, 0.07800748, 0.1014443, 0.3183934", \
                  "0.06775031, 0.07254681, 0.08156026, 0.1049089, 0.3219799") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.04798679, 0.04319881, 0.03444646, 0.01184269, -0.2030928", \
                  "0.04706494, 0.04227356, 0.03351904, 0.01091184, -0.2040198", \
                  "0.04664351, 0.04184856, 0.03308726, 0.01046132, -0.2044799", \
                  "0.04642002, 0.04160102, 0.03281078, 0.01013532, -0.2048277", \
                  "0.04751795, 0.04246592, 0.03342814, 0.01042719, -0.2048415") ;
        }
      }
      timing () {
        related_pin : B ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.07323482, 0.08392686, 0.1006781, 0.1389856, 0.4771626", \
                  "0.08927521, 0.1000572, 0.1168878, 0.1553314, 0.4936958", \
                  "0.1060672, 0.1171193, 0.1342133, 0.1729875, 0.5117881", \
                  "0.130243, 0.1420563, 0.1597864, 0.1990746, 0.5386873", \
                  "0.1494829, 0.1679589, 0.1925641, 0.2378033, 0.5792998") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.262545, 0.2776929, 0.2976174, 0.3330495, 0.5285165", \
                  "0.2784486, 0.293544, 0.3134711, 0.3488993, 0.5444236", \
                  "0.3126188, 0.3277457, 0.3476561, 0.383051, 0.5785484", \
                  "0.3908094, 0.4064211, 0.4268337, 0.4627385, 0.6591052", \
                  "0.8005757, 0.8213203, 0.8486626, 0.8941947, 1.104433") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02027283, 0.0305841, 0.04948267, 0.09954234, 0.5840037", \
                  "0.02044448, 0.03092626, 0.04988549, 0.09974914, 0.5839782", \
                  "0.02145062, 0.03186284, 0.05073532, 0.100393, 0.5840201", \
                  "0.02440921, 0.03440726, 0.05268545, 0.1015905, 0.5843975", \
                  "0.04389934, 0.05509158, 0.07194943, 0.1136653, 0.5853469") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.03953579, 0.04748424, 0.05849259, 0.08241506, 0.2911859", \
                  "0.03949516, 0.04749256, 0.05850542, 0.08240077, 0.2911623", \
                  "0.03959777, 0.04759473, 0.05858617, 0.08250161, 0.2909767", \
                  "0.0415367, 0.04960397, 0.06052306, 0.08402483, 0.2916121", \
                  "0.06176439, 0.07228882, 0.08525855, 0.1076459, 0.3011194") ;
        }
      }
      timing () {
        related_pin : B ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.2435073, 0.2544401, 0.2714769, 0.3103568, 0.649717", \
                  "0.2664516, 0.2773818, 0.2944172, 0.3333017, 0.6726728", \
                  "0.3058272, 0.3167719, 0.3338018, 0.3726955, 0.7120812", \
                  "0.3874465, 0.398412, 0.4154681, 0.4543941, 0.7939243", \
                  "0.7954898, 0.8068912, 0.8242091, 0.8633395, 1.203831") ;
        }
        cell_fall (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.174696, 0.1840508, 0.1970138, 0.2219543, 0.3920832", \
                  "0.1903161, 0.199724, 0.2126639, 0.23759, 0.4077346", \
                  "0.2093976, 0.2187384, 0.2316842, 0.2566142, 0.4267731", \
                  "0.2391507, 0.2485743, 0.2615405, 0.2864814, 0.4566927", \
                  "0.3015881, 0.3112393, 0.3244833, 0.3497457, 0.5204022") ;
        }
        rise_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02188029, 0.03242813, 0.05136683, 0.1013253, 0.5845395", \
                  "0.02183052, 0.03240871, 0.05136848, 0.1013582, 0.5844847", \
                  "0.02201488, 0.0323444, 0.05140361, 0.1013918, 0.5845307", \
                  "0.02197875, 0.03246722, 0.05157393, 0.1015097, 0.5845125", \
                  "0.02477492, 0.03438482, 0.05276533, 0.1023606, 0.5850716") ;
        }
        fall_transition (gad_delay_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.02053221, 0.02640908, 0.03587655, 0.05834065, 0.2739511", \
                  "0.02052424, 0.02648697, 0.03596698, 0.05836855, 0.2738954", \
                  "0.02055834, 0.02652566, 0.035906, 0.05836944, 0.2739411", \
                  "0.02071791, 0.02669445, 0.03603681, 0.0585042, 0.2735985", \
                  "0.02196979, 0.0278808, 0.03720678, 0.0594815, 0.2732256") ;
        }
      }
      internal_power () {
        related_pin : B ;
        rise_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.07909975, 0.0839895, 0.09308654, 0.1164973, 0.3333556", \
                  "0.07818353, 0.08307249, 0.09216959, 0.1155798, 0.3324419", \
                  "0.07777812, 0.08266673, 0.09176154, 0.1151704, 0.3320429", \
                  "0.0777228, 0.08260392, 0.09169224, 0.1150953, 0.3319859", \
                  "0.08093978, 0.08575078, 0.09477619, 0.1181264, 0.3351397") ;
        }
        fall_power (gad_power_5x5) {
          index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5") ;
          index_2 ("0.0005, 0.003395301, 0.008847744, 0.02305614, 0.1565651") ;
          values ("0.04391036, 0.03914562, 0.03081846, 0.008535078, -0.2069636", \
                  "0.04323493, 0.03884127, 0.03050165, 0.00821196, -0.207279", \
                  "0.04289882, 0.03849959, 0.03014944, 0.007856746, -0.2076153", \
                  "0.04250799, 0.03809638, 0.02972606, 0.007419397, -0.2080142", \
                  "0.0452407, 0.04005478, 0.0308786, 0.007988373, -0.2072668") ;
        }
      }
    }
  }
  cell (gad_inv_x1) {
    area : 10.948 ;
    cell_leakage_power : 0.003036525 ;
    leakage_power () {
      when : "!A" ;
      value : 0.001220591 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.004852458 ;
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
                  "-0.006805213, -0.01149672, -0.0201819, -0.04271961, -0.2575898", \
                  "-0.0004367646, -0.006078612, -0.01596672, -0.04024258, -0.2577387") ;
        }
      }
    }
  }
}
