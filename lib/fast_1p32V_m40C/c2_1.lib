/* written by python -m plmuller.views c2_1 */
library (plmuller_c2_1_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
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
    cell_leakage_power : 129.858;
    leakage_power () {
      value : 97.9964;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 106.316;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 146.062;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 134.577;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 132.78;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 161.417;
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
            "0.083732, 0.156302, 0.225813, 0.322228, 0.482095, 0.749222, 1.19516, 1.9375", \
            "0.106014, 0.178916, 0.248872, 0.345685, 0.50542, 0.772586, 1.21781, 1.95982", \
            "0.123722, 0.196928, 0.267083, 0.364137, 0.524178, 0.791812, 1.23748, 1.98027", \
            "0.149612, 0.223173, 0.293342, 0.390483, 0.550663, 0.81848, 1.26444, 2.007", \
            "0.18306, 0.258312, 0.328463, 0.425583, 0.585804, 0.85371, 1.29997, 2.04259", \
            "0.220838, 0.300821, 0.371386, 0.468935, 0.629623, 0.897906, 1.34446, 2.08759", \
            "0.254531, 0.345339, 0.417878, 0.517094, 0.679771, 0.949862, 1.39764, 2.14157" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0359457, 0.133345, 0.232677, 0.371327, 0.600765, 0.98483, 1.62509, 2.69234", \
            "0.0363512, 0.133341, 0.232675, 0.371297, 0.600673, 0.984843, 1.6252, 2.69233", \
            "0.0374584, 0.133611, 0.232718, 0.371318, 0.600654, 0.984718, 1.62511, 2.69224", \
            "0.0406218, 0.133967, 0.232926, 0.371449, 0.600673, 0.984791, 1.62506, 2.69217", \
            "0.0465634, 0.135715, 0.233403, 0.371622, 0.60086, 0.984871, 1.625, 2.69225", \
            "0.0558955, 0.139563, 0.235448, 0.372778, 0.601271, 0.985151, 1.62519, 2.69232", \
            "0.0680307, 0.148241, 0.240518, 0.376576, 0.604969, 0.987719, 1.62625, 2.69262" \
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
            "0.107799, 0.156825, 0.198473, 0.254998, 0.348258, 0.50299, 0.762935, 1.1949", \
            "0.128894, 0.177964, 0.219728, 0.276488, 0.369695, 0.525375, 0.784831, 1.21683", \
            "0.149684, 0.199389, 0.241306, 0.298155, 0.391367, 0.54695, 0.805945, 1.23763", \
            "0.18355, 0.235218, 0.277631, 0.334678, 0.427983, 0.583788, 0.843284, 1.27527", \
            "0.235143, 0.290003, 0.33306, 0.390394, 0.483996, 0.639942, 0.899432, 1.33119", \
            "0.310818, 0.37127, 0.415754, 0.473736, 0.567734, 0.724085, 0.984107, 1.41623", \
            "0.421393, 0.49129, 0.539069, 0.599077, 0.694788, 0.852973, 1.11478, 1.54862" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0316798, 0.0839313, 0.138477, 0.216126, 0.345877, 0.5639, 0.927959, 1.53406", \
            "0.0318409, 0.0839444, 0.13846, 0.216052, 0.345837, 0.563938, 0.927854, 1.53414", \
            "0.0332029, 0.084325, 0.13859, 0.216134, 0.345881, 0.563875, 0.927885, 1.53396", \
            "0.0365641, 0.0865228, 0.139979, 0.216872, 0.346175, 0.563956, 0.927596, 1.53385", \
            "0.0422142, 0.0902523, 0.142429, 0.218481, 0.347221, 0.564732, 0.928132, 1.53383", \
            "0.050294, 0.0964222, 0.146611, 0.221109, 0.348721, 0.565596, 0.929078, 1.53444", \
            "0.0602326, 0.106035, 0.153829, 0.226159, 0.351954, 0.567909, 0.93066, 1.53578" \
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
            "0.0814149, 0.15353, 0.22281, 0.319111, 0.478641, 0.746019, 1.19186, 1.93433", \
            "0.107202, 0.179757, 0.249579, 0.346265, 0.505853, 0.772961, 1.218, 1.95987", \
            "0.127526, 0.200368, 0.270375, 0.367304, 0.52722, 0.794821, 1.24047, 1.98335", \
            "0.156235, 0.229108, 0.299177, 0.396204, 0.556241, 0.823916, 1.27012, 2.01257", \
            "0.192709, 0.267014, 0.33688, 0.433848, 0.593983, 0.861804, 1.30788, 2.05064", \
            "0.234153, 0.313399, 0.383442, 0.480668, 0.641121, 0.909245, 1.35575, 2.09877", \
            "0.274371, 0.365359, 0.437096, 0.53574, 0.697928, 0.967671, 1.41526, 2.15908" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0358991, 0.133353, 0.232709, 0.371318, 0.600749, 0.984862, 1.62493, 2.69228", \
            "0.0363319, 0.13334, 0.232676, 0.371299, 0.600671, 0.984728, 1.62505, 2.69223", \
            "0.0376943, 0.133668, 0.232697, 0.371301, 0.600631, 0.984746, 1.62496, 2.69221", \
            "0.0414045, 0.133981, 0.232997, 0.37149, 0.600688, 0.984762, 1.62496, 2.6922", \
            "0.0483588, 0.135607, 0.233271, 0.371637, 0.600946, 0.984901, 1.62497, 2.69221", \
            "0.0585387, 0.13966, 0.235196, 0.37255, 0.601089, 0.985174, 1.62518, 2.69224", \
            "0.0711226, 0.149007, 0.24017, 0.375983, 0.604446, 0.987235, 1.62593, 2.69269" \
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
            "0.114575, 0.163677, 0.205196, 0.261641, 0.354516, 0.509164, 0.769513, 1.20139", \
            "0.138779, 0.187642, 0.229288, 0.285946, 0.379049, 0.534684, 0.793883, 1.22595", \
            "0.165225, 0.214727, 0.256603, 0.313395, 0.406554, 0.56203, 0.820531, 1.2529", \
            "0.20704, 0.258467, 0.300917, 0.35792, 0.451346, 0.607338, 0.867052, 1.29904", \
            "0.267096, 0.321933, 0.364701, 0.421913, 0.515593, 0.67167, 0.931368, 1.36364", \
            "0.353896, 0.415243, 0.459174, 0.516696, 0.610381, 0.766625, 1.02673, 1.45911", \
            "0.483283, 0.555452, 0.602829, 0.662005, 0.756851, 0.914299, 1.17557, 1.60923" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0316498, 0.0840089, 0.138512, 0.216163, 0.345952, 0.564105, 0.928081, 1.53402", \
            "0.0316936, 0.0840104, 0.138479, 0.216089, 0.345878, 0.563968, 0.927681, 1.53405", \
            "0.0328938, 0.0842365, 0.138581, 0.216133, 0.345866, 0.563988, 0.927665, 1.53391", \
            "0.0374184, 0.0865724, 0.139955, 0.21685, 0.346063, 0.563939, 0.92783, 1.53395", \
            "0.0450924, 0.0907086, 0.142391, 0.218408, 0.34735, 0.564739, 0.92812, 1.53393", \
            "0.0548481, 0.0981494, 0.146988, 0.220998, 0.348568, 0.56565, 0.929192, 1.53467", \
            "0.065852, 0.109485, 0.155156, 0.226109, 0.351335, 0.567377, 0.93029, 1.53583" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00443479, 0.0046725, 0.00466346, 0.00461624, 0.0046769, 0.00481551, 0.00497776, 0.00463362", \
            "0.00410549, 0.00438447, 0.00444363, 0.0044518, 0.00445666, 0.00441522, 0.00443735, 0.00441054", \
            "0.00403073, 0.00430618, 0.00439883, 0.00444891, 0.00449368, 0.00454425, 0.00425571, 0.00408053", \
            "0.00418567, 0.00441942, 0.00452438, 0.00459796, 0.00466442, 0.00474556, 0.00493021, 0.00455307", \
            "0.00483566, 0.00501088, 0.00511637, 0.00520542, 0.0052955, 0.00539809, 0.00538927, 0.00576216", \
            "0.00636349, 0.00649476, 0.0066087, 0.0067235, 0.00685667, 0.00701153, 0.00716223, 0.00732629", \
            "0.00910584, 0.00935044, 0.00959915, 0.00989123, 0.0101687, 0.0104469, 0.010719, 0.0109799" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00947586, 0.00971511, 0.00972116, 0.00974216, 0.00976462, 0.00975805, 0.00976966, 0.009694", \
            "0.00926105, 0.00951797, 0.00956311, 0.00959345, 0.00961916, 0.00962246, 0.00960453, 0.00966099", \
            "0.00921478, 0.00950151, 0.00957789, 0.00963189, 0.00969295, 0.00975338, 0.00982498, 0.00980845", \
            "0.00940003, 0.00967032, 0.00977149, 0.00985005, 0.00993467, 0.0100017, 0.0101204, 0.0100127", \
            "0.0100967, 0.0103157, 0.0104312, 0.010533, 0.0106485, 0.0107538, 0.0108348, 0.0108356", \
            "0.0116622, 0.0118148, 0.0119398, 0.0120674, 0.0122261, 0.0123953, 0.0125204, 0.0125723", \
            "0.0146999, 0.0148064, 0.0149546, 0.015131, 0.0153726, 0.015667, 0.015958, 0.0161635" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00508487, 0.00524853, 0.00520197, 0.00516033, 0.00520236, 0.00530287, 0.00540744, 0.00509787", \
            "0.00474437, 0.0049766, 0.00501777, 0.00500762, 0.00500436, 0.00493965, 0.005008, 0.00493815", \
            "0.00470933, 0.00494201, 0.00501772, 0.00504961, 0.00506303, 0.00510828, 0.00476564, 0.00459098", \
            "0.00493601, 0.00513154, 0.00522318, 0.00528381, 0.00532406, 0.00533995, 0.0056091, 0.00519024", \
            "0.00568248, 0.00581831, 0.00591056, 0.00598815, 0.00606166, 0.00614956, 0.00611278, 0.00635577", \
            "0.00735576, 0.00743748, 0.00753185, 0.00763031, 0.00774387, 0.00786728, 0.00802064, 0.00814958", \
            "0.0104234, 0.0105957, 0.0108003, 0.0110393, 0.0112722, 0.0115112, 0.0117543, 0.0119484" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00941718, 0.00964734, 0.00962297, 0.00960098, 0.00960098, 0.00953896, 0.00961123, 0.00948363", \
            "0.0090885, 0.00930127, 0.00931349, 0.0093104, 0.00930589, 0.00926701, 0.00922567, 0.00925148", \
            "0.00900533, 0.00926582, 0.00932294, 0.00934807, 0.00937306, 0.00938439, 0.00939103, 0.00938227", \
            "0.0091295, 0.00937364, 0.00946908, 0.00953681, 0.0096053, 0.00967447, 0.00977837, 0.00975776", \
            "0.00982379, 0.00999724, 0.0101023, 0.010189, 0.0102797, 0.0103635, 0.0104271, 0.0104352", \
            "0.0114932, 0.0115729, 0.0116764, 0.0117822, 0.0119067, 0.0120293, 0.0121363, 0.0121821", \
            "0.0148112, 0.0148138, 0.0149217, 0.0150567, 0.0152399, 0.0154598, 0.0156757, 0.0158399" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00319878;
      rise_capacitance : 0.00317447;
      rise_capacitance_range (0.00305473, 0.00334621);
      fall_capacitance : 0.00322308;
      fall_capacitance_range (0.00313914, 0.0032663);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00215257, -0.00220045, -0.00220598, -0.00220882, -0.00221018, -0.00221054, -0.00220989" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00222436, 0.00221305, 0.00221091, 0.00220926, 0.00220841, 0.00220755, 0.00220701" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00201566, -0.0020806, -0.00209538, -0.0021086, -0.0021198, -0.00212971, -0.00213838" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00249003, 0.00247877, 0.00248538, 0.00248309, 0.0024835, 0.00248431, 0.00248559" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00310843;
      rise_capacitance : 0.00309665;
      rise_capacitance_range (0.00294954, 0.00323499);
      fall_capacitance : 0.0031202;
      fall_capacitance_range (0.00295411, 0.00337665);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0014319, -0.00143481, -0.00143539, -0.00143466, -0.00143412, -0.00143315, -0.00143134" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00176634, 0.00173744, 0.00173428, 0.00173195, 0.00173077, 0.00173055, 0.00173158" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00140645, -0.00142887, -0.00143419, -0.00143878, -0.00144255, -0.00144561, -0.00144799" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00181257, 0.0018288, 0.00183811, 0.00183952, 0.00183994, 0.00184033, 0.00184047" \
          );
        }
      }
    }
  }
}
