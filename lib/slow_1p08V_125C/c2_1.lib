/* written by python -m plmuller.views c2_1 */
library (plmuller_c2_1_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (c2_1) {
    area : 18.144;
    cell_footprint : "c2";
    cell_leakage_power : 994.971;
    leakage_power () {
      value : 1252.17;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 1308.1;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 727.878;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 1320.42;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 890.32;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 470.932;
      when : "A&B&Q";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.125598, 0.231765, 0.325429, 0.447631, 0.641671, 0.965971, 1.50593, 2.40564", \
            "0.157955, 0.264138, 0.358176, 0.480667, 0.675375, 0.999298, 1.5392, 2.43894", \
            "0.189496, 0.295558, 0.389583, 0.512006, 0.706541, 1.0305, 1.57041, 2.47007", \
            "0.248065, 0.355443, 0.449398, 0.571763, 0.766378, 1.09063, 1.63057, 2.53024", \
            "0.341009, 0.456319, 0.550914, 0.67312, 0.867693, 1.19193, 1.73189, 2.63154", \
            "0.481335, 0.613017, 0.710337, 0.83353, 1.02813, 1.35217, 1.89203, 2.79163", \
            "0.690087, 0.85249, 0.954611, 1.07928, 1.27372, 1.5974, 2.13717, 3.03669" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0411255, 0.166591, 0.285714, 0.446431, 0.714164, 1.17096, 1.93965, 3.22256", \
            "0.0409971, 0.166397, 0.285459, 0.446242, 0.714205, 1.17087, 1.93973, 3.22248", \
            "0.0411393, 0.166215, 0.285213, 0.446006, 0.714048, 1.17105, 1.93993, 3.22243", \
            "0.0449888, 0.166412, 0.284991, 0.445778, 0.713827, 1.17097, 1.93981, 3.22245", \
            "0.0549951, 0.171456, 0.287024, 0.446279, 0.71382, 1.17092, 1.93985, 3.22263", \
            "0.0742693, 0.183949, 0.294776, 0.45065, 0.715527, 1.17128, 1.93986, 3.22262", \
            "0.106499, 0.20926, 0.309717, 0.458302, 0.718676, 1.17188, 1.94028, 3.22284" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.155512, 0.279529, 0.36793, 0.475002, 0.648581, 0.939345, 1.42535, 2.23535", \
            "0.186233, 0.309868, 0.398532, 0.505976, 0.680298, 0.971781, 1.45785, 2.26781", \
            "0.216925, 0.339742, 0.428309, 0.535799, 0.710212, 1.00232, 1.48835, 2.29832", \
            "0.280149, 0.40204, 0.490352, 0.597578, 0.771829, 1.06324, 1.54919, 2.35913", \
            "0.391362, 0.519166, 0.607308, 0.714527, 0.888696, 1.18004, 1.66602, 2.47589", \
            "0.582828, 0.721533, 0.811459, 0.919039, 1.09325, 1.38435, 1.87021, 2.68005", \
            "0.918979, 1.07171, 1.16372, 1.27163, 1.44548, 1.7365, 2.22255, 3.03225" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0572636, 0.164601, 0.253747, 0.383535, 0.6098, 1.00295, 1.66111, 2.75888", \
            "0.0569745, 0.164325, 0.253534, 0.383371, 0.609652, 1.00292, 1.66108, 2.75883", \
            "0.0564957, 0.163882, 0.253218, 0.383128, 0.609579, 1.00278, 1.66101, 2.75872", \
            "0.0590576, 0.163292, 0.252745, 0.382821, 0.609531, 1.00272, 1.66084, 2.75871", \
            "0.0698734, 0.166476, 0.253533, 0.382732, 0.609453, 1.0029, 1.66137, 2.75899", \
            "0.0867742, 0.175765, 0.259038, 0.385771, 0.610455, 1.0032, 1.66137, 2.75896", \
            "0.110041, 0.188352, 0.266364, 0.389443, 0.611995, 1.00403, 1.66207, 2.7593" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133874, 0.240494, 0.334226, 0.456322, 0.650651, 0.974292, 1.51411, 2.41369", \
            "0.166134, 0.27257, 0.366557, 0.488874, 0.683273, 1.00716, 1.54689, 2.4465", \
            "0.199557, 0.305665, 0.399646, 0.522012, 0.716536, 1.04029, 1.58013, 2.47967", \
            "0.263472, 0.370639, 0.46447, 0.586732, 0.781242, 1.10536, 1.64514, 2.54465", \
            "0.360958, 0.477269, 0.571927, 0.693996, 0.888454, 1.21264, 1.75235, 2.65188", \
            "0.502924, 0.639529, 0.736664, 0.859843, 1.05484, 1.37887, 1.91853, 2.81802", \
            "0.710886, 0.885113, 0.987413, 1.11154, 1.30585, 1.62988, 2.17039, 3.06976" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0412718, 0.166739, 0.285866, 0.446547, 0.714339, 1.17094, 1.93964, 3.22258", \
            "0.0410628, 0.166495, 0.285573, 0.446281, 0.714271, 1.17117, 1.93982, 3.22259", \
            "0.0410386, 0.166232, 0.285213, 0.446009, 0.714114, 1.17105, 1.93995, 3.22268", \
            "0.0455447, 0.166294, 0.284924, 0.445705, 0.713893, 1.1708, 1.93986, 3.22245", \
            "0.0587432, 0.172395, 0.287515, 0.446475, 0.71371, 1.17085, 1.93985, 3.22243", \
            "0.0834375, 0.186829, 0.296028, 0.451759, 0.716534, 1.17194, 1.93988, 3.22246", \
            "0.122157, 0.218063, 0.313035, 0.459476, 0.719584, 1.17356, 1.94163, 3.22355" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15899, 0.283336, 0.371721, 0.478666, 0.652314, 0.942408, 1.42826, 2.23812", \
            "0.189628, 0.313227, 0.401754, 0.508991, 0.682883, 0.974046, 1.4599, 2.26972", \
            "0.224696, 0.347072, 0.435486, 0.54282, 0.717028, 1.00871, 1.49456, 2.30438", \
            "0.300218, 0.420906, 0.509024, 0.616319, 0.790432, 1.08169, 1.56754, 2.37734", \
            "0.436626, 0.562709, 0.650245, 0.757355, 0.931419, 1.22254, 1.70845, 2.51828", \
            "0.671083, 0.80821, 0.897167, 1.00487, 1.17919, 1.47012, 1.95599, 2.7658", \
            "1.08396, 1.23558, 1.32608, 1.43301, 1.60704, 1.89857, 2.38499, 3.19469" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.057674, 0.164845, 0.253933, 0.383628, 0.609894, 1.00282, 1.66097, 2.7589", \
            "0.0571103, 0.164401, 0.253585, 0.383419, 0.609689, 1.00292, 1.66108, 2.75881", \
            "0.0562657, 0.163722, 0.253082, 0.383096, 0.609614, 1.00269, 1.66124, 2.75888", \
            "0.0579397, 0.162867, 0.252492, 0.382689, 0.609386, 1.00288, 1.66131, 2.7589", \
            "0.07132, 0.165551, 0.252918, 0.382478, 0.609321, 1.00286, 1.66131, 2.75892", \
            "0.0923888, 0.174624, 0.258552, 0.385952, 0.611018, 1.00329, 1.66128, 2.75886", \
            "0.119721, 0.186994, 0.264504, 0.388794, 0.612998, 1.00554, 1.66315, 2.75955" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0090681, 0.0091992, 0.00923853, 0.00922472, 0.00921231, 0.00943041, 0.00930815, 0.00931253", \
            "0.0089706, 0.00909562, 0.00913074, 0.00915571, 0.00917488, 0.00914716, 0.00912141, 0.00912017", \
            "0.00893539, 0.00906052, 0.00909646, 0.00911219, 0.00916321, 0.00923228, 0.00921244, 0.00921618", \
            "0.00902036, 0.00913729, 0.00917777, 0.00919601, 0.00920619, 0.00914863, 0.00915865, 0.00915547", \
            "0.00936187, 0.00944917, 0.00948745, 0.00950985, 0.00952466, 0.00953006, 0.00953943, 0.00954489", \
            "0.0101781, 0.0101982, 0.0102233, 0.0102413, 0.0102552, 0.0102684, 0.0102712, 0.0102687", \
            "0.0118568, 0.0117556, 0.0117511, 0.0117519, 0.011759, 0.0117598, 0.0117798, 0.011795" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0162425, 0.0163106, 0.0163237, 0.0163963, 0.0163936, 0.0163292, 0.0164033, 0.0164317", \
            "0.0162609, 0.016326, 0.0163578, 0.016382, 0.0163842, 0.0164175, 0.0164687, 0.0164904", \
            "0.0164142, 0.016468, 0.0165056, 0.0165399, 0.0165614, 0.0165426, 0.0166009, 0.0166156", \
            "0.017079, 0.0171037, 0.01714, 0.0171601, 0.0171996, 0.0172111, 0.0172438, 0.0172155", \
            "0.0186825, 0.018635, 0.018662, 0.018686, 0.0187025, 0.018694, 0.0187209, 0.0187432", \
            "0.0219095, 0.021756, 0.0217601, 0.0217749, 0.0217923, 0.0218225, 0.0218461, 0.0218253", \
            "0.0279991, 0.0276993, 0.0276626, 0.0276545, 0.0276533, 0.0276641, 0.0276439, 0.0277022" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00988707, 0.0100399, 0.0100666, 0.0100686, 0.0100504, 0.0102533, 0.0101667, 0.0101732", \
            "0.00979352, 0.00993209, 0.00996737, 0.00998122, 0.00997944, 0.0100576, 0.0100415, 0.0100424", \
            "0.00971078, 0.00984007, 0.00988525, 0.0099162, 0.00995876, 0.00999256, 0.00997682, 0.00997536", \
            "0.00976563, 0.00987796, 0.0099253, 0.00994948, 0.00995405, 0.00984843, 0.00985606, 0.00985308", \
            "0.010121, 0.0101917, 0.0102361, 0.0102661, 0.0102838, 0.0102807, 0.0102898, 0.0102987", \
            "0.011027, 0.0110177, 0.0110458, 0.0110699, 0.0110959, 0.0111237, 0.0111308, 0.0111293", \
            "0.0129427, 0.0127856, 0.0127769, 0.01278, 0.01279, 0.0128192, 0.0128144, 0.0128458" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0160024, 0.0160615, 0.0160669, 0.0161048, 0.0160867, 0.0159999, 0.0159953, 0.0160332", \
            "0.0159115, 0.0159655, 0.0159892, 0.0160056, 0.0159989, 0.0159874, 0.01602, 0.0160302", \
            "0.0160501, 0.0160909, 0.0161219, 0.0161438, 0.0161631, 0.0161376, 0.01621, 0.0162029", \
            "0.0169074, 0.0169163, 0.0169489, 0.0169738, 0.0169832, 0.016957, 0.01698, 0.0169548", \
            "0.0190778, 0.0190012, 0.0190165, 0.0190395, 0.0190449, 0.0189998, 0.0190198, 0.0190504", \
            "0.0232491, 0.0230433, 0.0230263, 0.0230329, 0.0230409, 0.0230449, 0.0230466, 0.0230883", \
            "0.0309143, 0.030538, 0.0304821, 0.0304476, 0.0304329, 0.0303854, 0.0304559, 0.0304251" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00229671;
      rise_capacitance : 0.0022763;
      rise_capacitance_range (0.00218443, 0.00237165);
      fall_capacitance : 0.00231712;
      fall_capacitance_range (0.0022013, 0.00246747);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00128156, -0.0013062, -0.00131644, -0.00132705, -0.00133717, -0.00134539, -0.00135121" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00131454, 0.0012957, 0.00129283, 0.00129075, 0.00128941, 0.00128888, 0.00128862" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00111005, -0.00118271, -0.00119945, -0.00121512, -0.00122921, -0.00124156, -0.00125292" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00139528, 0.00138741, 0.00138833, 0.00138806, 0.00138763, 0.00138756, 0.00138749" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00227019;
      rise_capacitance : 0.00227486;
      rise_capacitance_range (0.00190696, 0.00294617);
      fall_capacitance : 0.00226552;
      fall_capacitance_range (0.00182009, 0.0029509);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00151986, -0.00155427, -0.00156667, -0.00157683, -0.00158285, -0.0015837, -0.0015792" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00168314, 0.0016861, 0.00168676, 0.00168773, 0.00168966, 0.00169278, 0.00169788" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000284469, -0.000283916, -0.000283239, -0.000282659, -0.000281864, -0.00028038, -0.000278005" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000362213, 0.000361981, 0.000362517, 0.000363354, 0.000364938, 0.00036737, 0.00037063" \
          );
        }
      }
    }
  }
}
