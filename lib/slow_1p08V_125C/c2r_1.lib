/* written by python -m plmuller.views c2r_1 */
library (plmuller_c2r_1_slow_1p08V_125C) {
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
  cell (c2r_1) {
    area : 25.4016;
    cell_footprint : "c2r";
    cell_leakage_power : 213.086;
    leakage_power () {
      value : 127.834;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 141.455;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 132.847;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 184.606;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 364.202;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 133.048;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 188.864;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 402.69;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 176.097;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 279.221;
      when : "A&B&RESET_B&Q";
    }
    statetable ("A B RESET_B", "IQ") {
      table : "- - L : - : L, \
               L L H : - : L, \
               H H H : - : H, \
               L H H : - : N, \
               H L H : - : N";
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
        sdf_cond : "B == 1'b1 && RESET_B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&RESET_B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.282098, 0.4739, 0.655503, 0.90744, 1.32603, 2.02478, 3.18873, 5.12909", \
            "0.311776, 0.503848, 0.686339, 0.93896, 1.35634, 2.05483, 3.2188, 5.15911", \
            "0.340947, 0.532845, 0.715708, 0.968706, 1.38639, 2.08506, 3.24912, 5.18943", \
            "0.398405, 0.590496, 0.773909, 1.0274, 1.44529, 2.14415, 3.3084, 5.24876", \
            "0.501067, 0.694252, 0.878072, 1.13218, 1.55092, 2.25056, 3.4153, 5.35596", \
            "0.656147, 0.851934, 1.03568, 1.28991, 1.70878, 2.40894, 3.57441, 5.51573", \
            "0.869013, 1.07326, 1.25678, 1.51058, 1.92926, 2.62925, 3.79495, 5.73702" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111948, 0.358757, 0.611642, 0.965173, 1.5503, 2.53035, 4.16397, 6.88667", \
            "0.111949, 0.358684, 0.611567, 0.965091, 1.55024, 2.53041, 4.16393, 6.88662", \
            "0.112045, 0.358682, 0.611553, 0.965059, 1.55016, 2.53027, 4.16388, 6.88657", \
            "0.112559, 0.358737, 0.611528, 0.965041, 1.55007, 2.53023, 4.16385, 6.88654", \
            "0.117063, 0.359716, 0.611671, 0.965076, 1.55017, 2.5302, 4.16381, 6.88654", \
            "0.129593, 0.363142, 0.613571, 0.965994, 1.55053, 2.53022, 4.16381, 6.88653", \
            "0.15732, 0.37344, 0.618249, 0.968331, 1.5523, 2.53131, 4.16416, 6.88654" \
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
            "0.339556, 0.469512, 0.578487, 0.72553, 0.969547, 1.3749, 2.04988, 3.17499", \
            "0.367628, 0.497986, 0.607619, 0.755634, 0.998302, 1.40303, 2.07791, 3.20286", \
            "0.394708, 0.525086, 0.634821, 0.782923, 1.02556, 1.43058, 2.10541, 3.23031", \
            "0.449918, 0.58056, 0.690558, 0.838914, 1.08183, 1.48705, 2.16188, 3.2867", \
            "0.557975, 0.690019, 0.800505, 0.949174, 1.19236, 1.59778, 2.27268, 3.39746", \
            "0.733561, 0.87322, 0.985244, 1.13452, 1.37782, 1.78344, 2.45845, 3.58323", \
            "0.989036, 1.14359, 1.25925, 1.40982, 1.65367, 2.05939, 2.73402, 3.85832" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0968921, 0.229141, 0.365792, 0.560935, 0.888552, 1.43975, 2.36002, 3.8944", \
            "0.0968082, 0.228953, 0.365603, 0.560818, 0.888217, 1.43958, 2.3599, 3.89421", \
            "0.0968857, 0.228951, 0.36559, 0.56072, 0.888068, 1.43951, 2.35975, 3.89412", \
            "0.0971923, 0.229036, 0.365552, 0.560766, 0.888149, 1.43947, 2.35968, 3.89403", \
            "0.100595, 0.229938, 0.365965, 0.560817, 0.888244, 1.4394, 2.35965, 3.89403", \
            "0.115454, 0.239249, 0.371602, 0.563873, 0.889366, 1.43955, 2.35964, 3.89397", \
            "0.143303, 0.259329, 0.38581, 0.573097, 0.894442, 1.44226, 2.3608, 3.89415" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1 && RESET_B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&RESET_B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.279027, 0.470098, 0.651128, 0.902926, 1.3208, 2.0195, 3.18373, 5.12454", \
            "0.306282, 0.49763, 0.679575, 0.931721, 1.34825, 2.04644, 3.21061, 5.15136", \
            "0.335436, 0.526618, 0.709077, 0.961692, 1.37896, 2.07745, 3.24162, 5.18233", \
            "0.395148, 0.586653, 0.769798, 1.023, 1.44054, 2.13913, 3.30343, 5.24413", \
            "0.501567, 0.694422, 0.877888, 1.1317, 1.55015, 2.24947, 3.41407, 5.35489", \
            "0.65576, 0.85063, 1.03429, 1.28841, 1.70693, 2.40665, 3.57173, 5.51289", \
            "0.859884, 1.06368, 1.24648, 1.49999, 1.91879, 2.6187, 3.78387, 5.72545" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111996, 0.358816, 0.611679, 0.965274, 1.55033, 2.53039, 4.164, 6.88667", \
            "0.111971, 0.358729, 0.611581, 0.965086, 1.55019, 2.53024, 4.1639, 6.88664", \
            "0.112086, 0.358719, 0.611534, 0.965086, 1.55014, 2.53025, 4.16389, 6.88661", \
            "0.112783, 0.358763, 0.61155, 0.964983, 1.5501, 2.53024, 4.16383, 6.88651", \
            "0.118546, 0.360111, 0.611688, 0.965044, 1.55013, 2.53017, 4.16377, 6.88648", \
            "0.133928, 0.36401, 0.614429, 0.966667, 1.55074, 2.53016, 4.16374, 6.88644", \
            "0.167805, 0.375191, 0.61906, 0.969276, 1.55337, 2.53205, 4.16428, 6.88644" \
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
            "0.365642, 0.495855, 0.604268, 0.751155, 0.995082, 1.40057, 2.07574, 3.20101", \
            "0.388397, 0.518808, 0.628102, 0.775773, 1.01769, 1.42248, 2.0976, 3.22281", \
            "0.415886, 0.546113, 0.655547, 0.803359, 1.04571, 1.45073, 2.12577, 3.25092", \
            "0.475925, 0.60616, 0.715915, 0.864018, 1.10668, 1.51192, 2.18691, 3.31195", \
            "0.598559, 0.730476, 0.840961, 0.989564, 1.23268, 1.63811, 2.3132, 3.43822", \
            "0.795939, 0.935641, 1.04771, 1.19721, 1.44069, 1.84676, 2.52233, 3.64769", \
            "1.06729, 1.22483, 1.33985, 1.49003, 1.73404, 2.14066, 2.81574, 3.94091" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0968891, 0.229169, 0.365883, 0.561181, 0.888664, 1.43995, 2.36001, 3.89435", \
            "0.0968141, 0.229043, 0.365769, 0.560921, 0.888389, 1.43971, 2.3599, 3.8943", \
            "0.0968464, 0.22902, 0.365716, 0.560793, 0.888324, 1.43957, 2.35983, 3.89423", \
            "0.0971765, 0.229107, 0.365618, 0.560815, 0.888252, 1.43936, 2.35975, 3.89411", \
            "0.100185, 0.229911, 0.365986, 0.560834, 0.888238, 1.43939, 2.35963, 3.894", \
            "0.11969, 0.239931, 0.372092, 0.564268, 0.889592, 1.43947, 2.35966, 3.89396", \
            "0.156417, 0.263795, 0.387451, 0.573758, 0.895526, 1.44352, 2.3617, 3.89412" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_cond : "A == 1'b1 && B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.289562, 0.48017, 0.660078, 0.910368, 1.3279, 2.0257, 3.18906, 5.12915", \
            "0.321205, 0.51266, 0.693905, 0.945086, 1.36046, 2.05821, 3.22145, 5.16141", \
            "0.346866, 0.538054, 0.719956, 0.971868, 1.38848, 2.08611, 3.24933, 5.18919", \
            "0.389533, 0.581324, 0.764146, 1.01681, 1.4337, 2.13145, 3.29473, 5.23454", \
            "0.460246, 0.653423, 0.836885, 1.09037, 1.50821, 2.20668, 3.37027, 5.31008", \
            "0.565912, 0.761646, 0.944866, 1.19864, 1.61707, 2.31624, 3.48047, 5.4206", \
            "0.701618, 0.906662, 1.09083, 1.34443, 1.7623, 2.4614, 3.62626, 5.56704" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111914, 0.35873, 0.611588, 0.965196, 1.55041, 2.53038, 4.16392, 6.88662", \
            "0.111952, 0.358703, 0.611543, 0.965075, 1.55021, 2.5303, 4.1639, 6.88661", \
            "0.112041, 0.358715, 0.611557, 0.965048, 1.55018, 2.53031, 4.1639, 6.88659", \
            "0.112793, 0.358783, 0.611542, 0.965073, 1.5502, 2.53028, 4.16387, 6.8866", \
            "0.114883, 0.359638, 0.611872, 0.965095, 1.55016, 2.53026, 4.16387, 6.88659", \
            "0.12448, 0.361047, 0.611938, 0.965018, 1.55011, 2.53025, 4.16385, 6.88655", \
            "0.148148, 0.372468, 0.617296, 0.966192, 1.55006, 2.5298, 4.1636, 6.88654" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23806, 0.350116, 0.455793, 0.602258, 0.847534, 1.25502, 1.93318, 3.06218", \
            "0.27165, 0.384878, 0.491154, 0.638414, 0.881171, 1.28811, 1.96618, 3.0951", \
            "0.307079, 0.421036, 0.527496, 0.674949, 0.918191, 1.32522, 2.00325, 3.13214", \
            "0.379763, 0.495017, 0.601965, 0.749638, 0.993197, 1.40035, 2.07826, 3.20705", \
            "0.518525, 0.635519, 0.742871, 0.890824, 1.13463, 1.54184, 2.21964, 3.34834", \
            "0.730337, 0.853766, 0.961467, 1.10937, 1.35302, 1.76008, 2.43777, 3.56637", \
            "1.03211, 1.16972, 1.2793, 1.42767, 1.67139, 2.07782, 2.75493, 3.88318" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0744955, 0.219065, 0.364615, 0.565313, 0.895854, 1.44847, 2.36944, 3.9041", \
            "0.0744056, 0.218914, 0.364514, 0.565283, 0.895731, 1.4486, 2.36927, 3.90404", \
            "0.0745728, 0.21885, 0.364516, 0.5652, 0.895759, 1.44848, 2.36933, 3.90408", \
            "0.0750646, 0.21876, 0.364361, 0.56516, 0.895833, 1.44859, 2.36924, 3.90403", \
            "0.0807948, 0.219437, 0.364263, 0.564903, 0.895418, 1.44843, 2.36913, 3.90397", \
            "0.0993183, 0.226953, 0.367642, 0.566083, 0.895868, 1.44839, 2.36932, 3.9041", \
            "0.130755, 0.247202, 0.382208, 0.575881, 0.900996, 1.45045, 2.37022, 3.90459" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00417921, 0.00433824, 0.00432148, 0.00432958, 0.00433991, 0.00429047, 0.00429388, 0.0042955", \
            "0.00410174, 0.00426745, 0.00427721, 0.00427048, 0.0042381, 0.00423743, 0.00424115, 0.00424579", \
            "0.00405302, 0.00421191, 0.00423675, 0.00424022, 0.00425422, 0.00428052, 0.00428756, 0.00429004", \
            "0.00395818, 0.00412046, 0.00416829, 0.00419549, 0.00420799, 0.00422845, 0.00424452, 0.00424894", \
            "0.00386319, 0.00402376, 0.00408858, 0.00413276, 0.00416609, 0.00419666, 0.00423101, 0.00424666", \
            "0.00385652, 0.00399696, 0.00406505, 0.0041208, 0.0041758, 0.00423911, 0.00430227, 0.00434363", \
            "0.0040537, 0.0041654, 0.00422895, 0.00428646, 0.00435122, 0.00443019, 0.00452385, 0.00460128" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00691596, 0.00705921, 0.00709055, 0.00707392, 0.00710745, 0.00714894, 0.0071648, 0.00718379", \
            "0.00684018, 0.00700044, 0.00701953, 0.00702785, 0.00703346, 0.00702933, 0.00704303, 0.0070572", \
            "0.00679711, 0.00695971, 0.00698389, 0.00699797, 0.00700939, 0.00703482, 0.0070467, 0.00705781", \
            "0.006732, 0.00690127, 0.00694041, 0.0069671, 0.00699439, 0.00701768, 0.00702951, 0.00703668", \
            "0.00664636, 0.0068325, 0.00689597, 0.00694525, 0.00699803, 0.00703478, 0.00705217, 0.0070561", \
            "0.00663948, 0.00681502, 0.00689322, 0.00696317, 0.00704029, 0.00710631, 0.00714082, 0.00714809", \
            "0.00683592, 0.00698327, 0.00706568, 0.00714761, 0.00724593, 0.00734275, 0.0074066, 0.00742708" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00456894, 0.0046944, 0.00466158, 0.00464567, 0.0046302, 0.00458219, 0.00457495, 0.00457366", \
            "0.00449013, 0.00462728, 0.00461832, 0.00459349, 0.00455824, 0.00453672, 0.00452762, 0.00452611", \
            "0.00442373, 0.00455424, 0.00456555, 0.004556, 0.00455427, 0.00455496, 0.00454811, 0.0045412", \
            "0.00430547, 0.00444573, 0.00448402, 0.00450164, 0.00450098, 0.00449641, 0.0044934, 0.00448822", \
            "0.00422356, 0.00436523, 0.00442169, 0.00445749, 0.00447721, 0.00448515, 0.00449803, 0.00449782", \
            "0.00426677, 0.00439264, 0.00445432, 0.00450406, 0.00454762, 0.00459131, 0.00462545, 0.00464338", \
            "0.00454765, 0.00464575, 0.00470484, 0.00475796, 0.00481484, 0.00487634, 0.00493991, 0.00498635" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00704832, 0.00719614, 0.00718616, 0.00714619, 0.0071575, 0.00717448, 0.0071802, 0.007191", \
            "0.00687521, 0.00703268, 0.00702597, 0.00700792, 0.00699023, 0.00698656, 0.00698939, 0.00699772", \
            "0.00678859, 0.00694143, 0.00694267, 0.00693187, 0.00692157, 0.00691777, 0.00691848, 0.00692392", \
            "0.00668885, 0.00683582, 0.00685651, 0.0068608, 0.0068625, 0.00686507, 0.00686496, 0.00686673", \
            "0.00655588, 0.00672929, 0.00678376, 0.00681719, 0.00684448, 0.00685759, 0.00686265, 0.00686216", \
            "0.00651314, 0.00667727, 0.00675169, 0.00681281, 0.00687383, 0.00692403, 0.00695174, 0.00696121", \
            "0.00672532, 0.00685617, 0.00693347, 0.00700592, 0.0070858, 0.00715903, 0.00720754, 0.00723176" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00458348, 0.00469924, 0.00462974, 0.00457396, 0.00453633, 0.00445713, 0.00443296, 0.00441688", \
            "0.00452515, 0.00466635, 0.00462978, 0.00456486, 0.0044897, 0.00444406, 0.00441457, 0.00439417", \
            "0.00448434, 0.00461448, 0.00460247, 0.00456301, 0.00450798, 0.00448606, 0.00445579, 0.00442978", \
            "0.00437471, 0.0045253, 0.00455053, 0.00454538, 0.00451295, 0.00447935, 0.00445185, 0.00442541", \
            "0.00429829, 0.00446241, 0.00451456, 0.00453721, 0.00454141, 0.00452425, 0.00450854, 0.00448469", \
            "0.00431941, 0.00447654, 0.00454233, 0.00458799, 0.00462316, 0.00464977, 0.00466404, 0.0046551", \
            "0.00457023, 0.0047045, 0.00477288, 0.00482947, 0.00488563, 0.00494561, 0.00499816, 0.00502507" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00793045, 0.00786438, 0.00785434, 0.00782921, 0.00788161, 0.00794011, 0.00798144, 0.00805961", \
            "0.00779357, 0.00779977, 0.00777072, 0.00775313, 0.00773299, 0.00776698, 0.00781185, 0.0078735", \
            "0.00771612, 0.0077708, 0.00775198, 0.00773919, 0.00773623, 0.00774573, 0.00778628, 0.00784057", \
            "0.00761588, 0.00774348, 0.00775421, 0.00775268, 0.00775011, 0.00776872, 0.00780237, 0.00784746", \
            "0.0075749, 0.00775351, 0.0078039, 0.00783481, 0.00787102, 0.00790725, 0.00793471, 0.00796839", \
            "0.0076867, 0.00787438, 0.00795169, 0.00800937, 0.00806294, 0.00810365, 0.00813291, 0.00815857", \
            "0.00810553, 0.00827103, 0.00835975, 0.00843886, 0.00852028, 0.00859184, 0.0086385, 0.00866425" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00294309;
      rise_capacitance : 0.00293462;
      rise_capacitance_range (0.0027685, 0.00308616);
      fall_capacitance : 0.00295157;
      fall_capacitance_range (0.00282957, 0.00310197);
      internal_power () {
        when : "!B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00135884, -0.00136124, -0.00136149, -0.00136174, -0.00136186, -0.00136197, -0.0013621" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00134909, 0.00134896, 0.00134882, 0.00134856, 0.00134855, 0.00134861, 0.00134877" \
          );
        }
      }
      internal_power () {
        when : "!B&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00130237, -0.00130364, -0.00130372, -0.00130365, -0.00130327, -0.00130225, -0.00130062" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00132799, 0.00130852, 0.00130557, 0.00130334, 0.00130194, 0.00130105, 0.00130036" \
          );
        }
      }
      internal_power () {
        when : "B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00104003, -0.00104618, -0.00104714, -0.00104633, -0.00104246, -0.00103219, -0.00101122" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00150649, 0.00150797, 0.00150945, 0.00151247, 0.00151917, 0.00153227, 0.00155586" \
          );
        }
      }
      internal_power () {
        when : "B&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0012509, -0.00129843, -0.00131048, -0.00132137, -0.0013308, -0.00133921, -0.00134675" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00157175, 0.00157866, 0.0015769, 0.00157697, 0.00157727, 0.00157796, 0.00157905" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00289656;
      rise_capacitance : 0.00288071;
      rise_capacitance_range (0.00268821, 0.0030918);
      fall_capacitance : 0.00291242;
      fall_capacitance_range (0.00272765, 0.00323209);
      internal_power () {
        when : "!A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0010484, -0.00105028, -0.00105, -0.00104962, -0.00104895, -0.00104784, -0.00104588" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0011246, 0.00112733, 0.00112807, 0.00112869, 0.00112965, 0.00113112, 0.00113333" \
          );
        }
      }
      internal_power () {
        when : "!A&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000881577, -0.000882087, -0.000881954, -0.000881606, -0.00088103, -0.000880041, -0.000878379" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00113339, 0.00109713, 0.00109219, 0.00108903, 0.00108718, 0.00108649, 0.00108701" \
          );
        }
      }
      internal_power () {
        when : "A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000731994, -0.000739501, -0.000740583, -0.000738675, -0.000732438, -0.000718996, -0.000693442" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00109763, 0.00110052, 0.00110295, 0.00110728, 0.00111676, 0.00113505, 0.00116683" \
          );
        }
      }
      internal_power () {
        when : "A&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000894065, -0.000910428, -0.000914228, -0.000917511, -0.000920343, -0.000922712, -0.00092457" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0011908, 0.00119658, 0.0011956, 0.00119569, 0.00119565, 0.00119555, 0.00119541" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00256953;
      rise_capacitance : 0.00260977;
      rise_capacitance_range (0.00252331, 0.0026833);
      fall_capacitance : 0.00252928;
      fall_capacitance_range (0.00247325, 0.00257352);
      internal_power () {
        when : "!A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000852156, -0.000853482, -0.000853561, -0.000853605, -0.000853616, -0.000853721, -0.000853685" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000861854, 0.000855455, 0.000854106, 0.000853662, 0.000854529, 0.000857256, 0.000862338" \
          );
        }
      }
      internal_power () {
        when : "!A&B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000738607, -0.000737811, -0.000737093, -0.000735618, -0.00073286, -0.00072864, -0.000722923" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000860106, 0.000854404, 0.000853369, 0.000853335, 0.000854553, 0.000857478, 0.000862158" \
          );
        }
      }
      internal_power () {
        when : "A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000756336, -0.000756379, -0.000756517, -0.000756626, -0.000756612, -0.0007566, -0.000756664" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000847305, 0.000841127, 0.000839395, 0.000837803, 0.000836454, 0.00083531, 0.000834377" \
          );
        }
      }
    }
  }
}
