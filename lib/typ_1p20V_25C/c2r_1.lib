/* written by python -m plmuller.views c2r_1 */
library (plmuller_c2r_1_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 61.5705;
    leakage_power () {
      value : 45.3204;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 55.7917;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 40.1633;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 62.0862;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 94.5751;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 40.8182;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 68.8097;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 88.7046;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 39.7921;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 79.6441;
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
            "0.168615, 0.287376, 0.399867, 0.555388, 0.812463, 1.2449, 1.9637, 3.16185", \
            "0.19583, 0.314485, 0.427428, 0.583692, 0.841581, 1.27314, 1.99197, 3.19013", \
            "0.222055, 0.340799, 0.454063, 0.610579, 0.868584, 1.29993, 2.01877, 3.21696", \
            "0.268875, 0.388274, 0.501836, 0.658739, 0.91725, 1.34936, 2.06873, 3.26707", \
            "0.339893, 0.460297, 0.573959, 0.73093, 0.98967, 1.42215, 2.14189, 3.34056", \
            "0.435897, 0.559847, 0.673233, 0.830082, 1.08883, 1.52126, 2.24125, 3.44039", \
            "0.55493, 0.689016, 0.802657, 0.95933, 1.21798, 1.65051, 2.3707, 3.57018" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0692769, 0.223519, 0.381641, 0.602734, 0.968565, 1.58127, 2.60284, 4.3054", \
            "0.0693584, 0.223502, 0.381601, 0.602647, 0.968549, 1.5813, 2.60278, 4.30531", \
            "0.0696285, 0.223532, 0.38162, 0.602634, 0.968544, 1.58129, 2.60269, 4.30526", \
            "0.0719398, 0.223924, 0.381675, 0.602654, 0.968543, 1.58118, 2.60269, 4.30525", \
            "0.0778856, 0.225627, 0.382496, 0.603091, 0.968544, 1.58129, 2.60276, 4.30531", \
            "0.0911535, 0.229916, 0.384274, 0.60404, 0.969357, 1.5817, 2.60274, 4.30528", \
            "0.113959, 0.24028, 0.389264, 0.606495, 0.970648, 1.58269, 2.60357, 4.30564" \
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
            "0.206649, 0.285064, 0.349847, 0.436265, 0.577626, 0.816329, 1.21173, 1.87066", \
            "0.2312, 0.309689, 0.374631, 0.461707, 0.603896, 0.841108, 1.23662, 1.89542", \
            "0.256148, 0.33472, 0.399774, 0.48694, 0.629328, 0.866927, 1.26224, 1.92099", \
            "0.305726, 0.384966, 0.450287, 0.537631, 0.680129, 0.917621, 1.31287, 1.97161", \
            "0.388672, 0.471643, 0.537811, 0.625507, 0.768161, 1.00595, 1.40145, 2.06024", \
            "0.511143, 0.601329, 0.669387, 0.757858, 0.900866, 1.13873, 1.534, 2.19255", \
            "0.68469, 0.787514, 0.859191, 0.949306, 1.09296, 1.33106, 1.72669, 2.38529" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0588411, 0.136673, 0.216737, 0.331217, 0.523686, 0.848323, 1.39027, 2.29411", \
            "0.0588559, 0.136608, 0.216666, 0.331168, 0.523613, 0.848337, 1.39035, 2.29415", \
            "0.0590097, 0.136648, 0.216637, 0.331127, 0.523606, 0.848279, 1.39029, 2.29404", \
            "0.0604727, 0.137016, 0.216802, 0.331199, 0.523629, 0.848091, 1.39024, 2.29403", \
            "0.0675283, 0.141414, 0.219498, 0.332621, 0.524109, 0.848277, 1.39018, 2.29396", \
            "0.080766, 0.151128, 0.226425, 0.33716, 0.526692, 0.849526, 1.39068, 2.29403", \
            "0.101291, 0.167999, 0.238889, 0.345746, 0.531858, 0.852326, 1.39257, 2.29523" \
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
            "0.166524, 0.284852, 0.39693, 0.552444, 0.809471, 1.24145, 1.96041, 3.15884", \
            "0.1937, 0.311926, 0.424608, 0.580602, 0.838252, 1.26946, 1.98838, 3.18678", \
            "0.221749, 0.340104, 0.453185, 0.609511, 0.867289, 1.29837, 2.01725, 3.21563", \
            "0.271991, 0.391126, 0.504483, 0.661202, 0.919529, 1.3515, 2.07081, 3.26926", \
            "0.345068, 0.464872, 0.578585, 0.735392, 0.993911, 1.42617, 2.14572, 3.34436", \
            "0.440758, 0.563905, 0.676959, 0.833743, 1.09262, 1.52488, 2.24461, 3.44351", \
            "0.555229, 0.689866, 0.802684, 0.959025, 1.2175, 1.65009, 2.3704, 3.56963" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0693225, 0.223551, 0.381677, 0.602712, 0.968651, 1.58129, 2.60285, 4.30541", \
            "0.0693679, 0.223522, 0.381628, 0.602661, 0.968542, 1.5814, 2.60277, 4.30532", \
            "0.069713, 0.223551, 0.38162, 0.602645, 0.968541, 1.58128, 2.60268, 4.30526", \
            "0.07267, 0.224006, 0.381677, 0.602661, 0.968533, 1.5812, 2.60269, 4.30525", \
            "0.0796756, 0.22612, 0.382947, 0.603346, 0.968582, 1.58128, 2.60275, 4.30529", \
            "0.0956035, 0.23044, 0.384569, 0.604573, 0.969899, 1.58203, 2.60267, 4.30523", \
            "0.12089, 0.241987, 0.389649, 0.606762, 0.971061, 1.58333, 2.60417, 4.3059" \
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
            "0.221793, 0.300376, 0.364912, 0.451344, 0.592516, 0.831345, 1.22689, 1.8859", \
            "0.245033, 0.323434, 0.388188, 0.475091, 0.617173, 0.854042, 1.24935, 1.9083", \
            "0.273046, 0.35138, 0.416272, 0.503285, 0.645525, 0.882918, 1.2783, 1.93722", \
            "0.331482, 0.410573, 0.475828, 0.563089, 0.705534, 0.942987, 1.33822, 1.99714", \
            "0.429164, 0.512102, 0.578413, 0.666092, 0.80891, 1.04692, 1.44276, 2.10185", \
            "0.564968, 0.656432, 0.724178, 0.812512, 0.955738, 1.19403, 1.58962, 2.2488", \
            "0.749461, 0.856922, 0.928485, 1.01797, 1.16118, 1.39925, 1.79536, 2.45466" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.058842, 0.136716, 0.216824, 0.331269, 0.523731, 0.848555, 1.39053, 2.29421", \
            "0.0588115, 0.136633, 0.216724, 0.331198, 0.523547, 0.848187, 1.3903, 2.29408", \
            "0.0589614, 0.136686, 0.216704, 0.331187, 0.523576, 0.848163, 1.39021, 2.29401", \
            "0.0600309, 0.137014, 0.216839, 0.331199, 0.523608, 0.848206, 1.39013, 2.29392", \
            "0.0693681, 0.141787, 0.219658, 0.332698, 0.524055, 0.848207, 1.39015, 2.29395", \
            "0.0874492, 0.153241, 0.227145, 0.337529, 0.527241, 0.850155, 1.3909, 2.29398", \
            "0.112538, 0.174633, 0.242023, 0.346811, 0.532063, 0.852876, 1.39348, 2.29615" \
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
            "0.173733, 0.291925, 0.40341, 0.558055, 0.814125, 1.24616, 1.96466, 3.16262", \
            "0.199697, 0.317898, 0.43022, 0.585778, 0.842966, 1.27427, 1.99168, 3.18961", \
            "0.218385, 0.336905, 0.449757, 0.605719, 0.863113, 1.29389, 2.01245, 3.21034", \
            "0.248612, 0.368048, 0.481348, 0.637816, 0.895729, 1.32732, 2.04609, 3.24397", \
            "0.293559, 0.413766, 0.526782, 0.683787, 0.942126, 1.374, 2.09307, 3.29106", \
            "0.348629, 0.472958, 0.586534, 0.743089, 1.00099, 1.43313, 2.15256, 3.35091", \
            "0.397695, 0.53439, 0.64952, 0.806833, 1.06536, 1.49707, 2.21594, 3.41475" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0692818, 0.223515, 0.381637, 0.602692, 0.968611, 1.58158, 2.60296, 4.30543", \
            "0.069362, 0.223519, 0.381635, 0.602678, 0.968562, 1.58133, 2.6028, 4.30537", \
            "0.0697635, 0.223555, 0.381623, 0.60269, 0.968544, 1.58129, 2.60275, 4.30534", \
            "0.0707918, 0.224119, 0.381722, 0.602688, 0.968552, 1.58131, 2.6028, 4.30536", \
            "0.0749836, 0.223736, 0.381574, 0.602573, 0.96871, 1.58126, 2.60276, 4.30531", \
            "0.085959, 0.229039, 0.383169, 0.602022, 0.96807, 1.58084, 2.60282, 4.30534", \
            "0.111245, 0.24303, 0.39191, 0.607873, 0.970215, 1.58091, 2.6022, 4.30492" \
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
            "0.147914, 0.215027, 0.277391, 0.363496, 0.505418, 0.745471, 1.14298, 1.80428", \
            "0.180694, 0.24854, 0.31114, 0.39766, 0.54034, 0.778666, 1.17573, 1.83703", \
            "0.214997, 0.283501, 0.346315, 0.432974, 0.575842, 0.814564, 1.21168, 1.87294", \
            "0.282135, 0.351612, 0.414682, 0.501456, 0.644353, 0.883148, 1.28034, 1.94153", \
            "0.387292, 0.460076, 0.523361, 0.610225, 0.753175, 0.99211, 1.38944, 2.05062", \
            "0.53755, 0.617396, 0.681698, 0.768729, 0.911633, 1.15028, 1.54738, 2.20841", \
            "0.754303, 0.846654, 0.913232, 1.00092, 1.14427, 1.38341, 1.78048, 2.44085" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0452313, 0.130034, 0.215427, 0.333447, 0.528053, 0.853756, 1.39629, 2.30004", \
            "0.0452891, 0.129937, 0.215392, 0.333435, 0.528127, 0.853747, 1.39611, 2.30002", \
            "0.0455621, 0.129895, 0.215332, 0.333386, 0.528017, 0.853656, 1.39622, 2.30003", \
            "0.048079, 0.130077, 0.215243, 0.333238, 0.527954, 0.853684, 1.39616, 2.30003", \
            "0.0572248, 0.133468, 0.216766, 0.333841, 0.528221, 0.853848, 1.39614, 2.30001", \
            "0.0726139, 0.143366, 0.223427, 0.337856, 0.530033, 0.854664, 1.39658, 2.30027", \
            "0.0961785, 0.161385, 0.236734, 0.348039, 0.537744, 0.859862, 1.39958, 2.30158" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00507788, 0.00529633, 0.00530761, 0.00529166, 0.00525882, 0.00529337, 0.00546342, 0.00546294", \
            "0.00495275, 0.00516382, 0.00520168, 0.00520816, 0.00523194, 0.00526077, 0.0052551, 0.00526013", \
            "0.00484574, 0.00505966, 0.00512243, 0.0051549, 0.00517842, 0.00520307, 0.00520613, 0.00521333", \
            "0.00473226, 0.00494562, 0.00502994, 0.00508196, 0.00511938, 0.00517507, 0.00515164, 0.00516772", \
            "0.0047354, 0.0049198, 0.00500984, 0.00507983, 0.00514277, 0.00519847, 0.00530402, 0.0053489", \
            "0.00501682, 0.00515855, 0.00524267, 0.00531681, 0.00539366, 0.00548317, 0.00557973, 0.00566445", \
            "0.00584416, 0.0059381, 0.00601262, 0.00608641, 0.00617268, 0.0062816, 0.00641364, 0.00654156" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00862957, 0.00883061, 0.00884837, 0.00886927, 0.00888141, 0.00891177, 0.00893894, 0.00895656", \
            "0.00849638, 0.00870838, 0.00873853, 0.00875692, 0.00877653, 0.00877963, 0.00879062, 0.00880284", \
            "0.00842673, 0.00864404, 0.00868806, 0.00871847, 0.00874805, 0.00875436, 0.00875484, 0.00876341", \
            "0.00833342, 0.00857345, 0.00864652, 0.0086987, 0.00875219, 0.00879829, 0.00882012, 0.00882592", \
            "0.00834358, 0.00857374, 0.00866894, 0.00874621, 0.0088288, 0.00890197, 0.00893574, 0.00894322", \
            "0.00863799, 0.00883185, 0.00893529, 0.00903082, 0.00914052, 0.00924412, 0.00930904, 0.00932508", \
            "0.00946754, 0.00960484, 0.00970602, 0.00981198, 0.00994385, 0.0100855, 0.0101969, 0.0102479" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00559119, 0.00577269, 0.00574592, 0.00571726, 0.00566621, 0.00568029, 0.00582556, 0.00581918", \
            "0.00543476, 0.00561176, 0.00562884, 0.00561648, 0.00561461, 0.00564889, 0.00565539, 0.00565117", \
            "0.00530098, 0.00548552, 0.00553483, 0.00555314, 0.00555689, 0.00555639, 0.00553563, 0.00552877", \
            "0.00519622, 0.0053824, 0.00545542, 0.00549687, 0.0055156, 0.00554159, 0.00549314, 0.00549516", \
            "0.00525069, 0.00541298, 0.00549447, 0.00555583, 0.00560673, 0.00563819, 0.00570191, 0.00571953", \
            "0.00562187, 0.00574317, 0.00582019, 0.00588833, 0.00595573, 0.00602728, 0.00608323, 0.00612869", \
            "0.00658315, 0.00665532, 0.00672226, 0.00679053, 0.0068689, 0.00696132, 0.00706114, 0.0071498" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00875498, 0.00895622, 0.00894604, 0.00892739, 0.00889091, 0.00892168, 0.00893236, 0.00894197", \
            "0.00847631, 0.00867472, 0.00867556, 0.00866445, 0.00865248, 0.00863586, 0.00864616, 0.00865161", \
            "0.00836984, 0.00855973, 0.00857869, 0.00858042, 0.00857926, 0.00856853, 0.00854846, 0.0085501", \
            "0.00823726, 0.00845273, 0.00851039, 0.00854029, 0.00856182, 0.00857067, 0.00856836, 0.00856742", \
            "0.0081912, 0.00840415, 0.00849478, 0.00856251, 0.00862797, 0.00868034, 0.00871946, 0.00872728", \
            "0.00849299, 0.00866086, 0.00875754, 0.00884266, 0.0089314, 0.00900905, 0.00905629, 0.00908132", \
            "0.00940607, 0.00950436, 0.00959433, 0.00968723, 0.00979616, 0.00990596, 0.00998745, 0.0100256" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00560956, 0.00578398, 0.00571898, 0.00564207, 0.00555454, 0.00550725, 0.00566415, 0.00564136", \
            "0.00549951, 0.00567427, 0.00566069, 0.00560825, 0.00555105, 0.00554905, 0.00552183, 0.00549735", \
            "0.00536811, 0.00556458, 0.00559453, 0.00558211, 0.00554985, 0.00549726, 0.00548486, 0.00545655", \
            "0.0052585, 0.00547694, 0.00554212, 0.00556413, 0.00555621, 0.00557136, 0.00557077, 0.00554174", \
            "0.00527447, 0.00548496, 0.00557025, 0.005625, 0.00565851, 0.00569546, 0.00564539, 0.00562932", \
            "0.00560738, 0.00578552, 0.00587593, 0.00594779, 0.0060132, 0.00607016, 0.00611911, 0.00613567", \
            "0.00676269, 0.00688427, 0.00696532, 0.00703935, 0.0071206, 0.0072083, 0.00730582, 0.00737519" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00990958, 0.00986983, 0.00983209, 0.00985184, 0.00983188, 0.00992182, 0.00988586, 0.00995091", \
            "0.00968924, 0.0097547, 0.00972948, 0.00971774, 0.00970993, 0.0096206, 0.00961793, 0.00967523", \
            "0.00958401, 0.00972878, 0.0097306, 0.00972707, 0.00971822, 0.00969473, 0.00972139, 0.00977158", \
            "0.00953753, 0.00975754, 0.00980636, 0.00983401, 0.00987047, 0.00994684, 0.0100013, 0.0100412", \
            "0.00970114, 0.00994132, 0.0100287, 0.0100862, 0.0101372, 0.0101931, 0.0101967, 0.0102264", \
            "0.010293, 0.0105095, 0.0106177, 0.010706, 0.0107906, 0.010865, 0.0109115, 0.0109355", \
            "0.011721, 0.0118863, 0.0119964, 0.012102, 0.0122187, 0.0123327, 0.0124186, 0.0124646" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0030047;
      rise_capacitance : 0.00299524;
      rise_capacitance_range (0.00279703, 0.00316696);
      fall_capacitance : 0.00301417;
      fall_capacitance_range (0.00286566, 0.00317666);
      internal_power () {
        when : "!B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00172278, -0.00172695, -0.00172734, -0.00172768, -0.00172771, -0.00172785, -0.00172808" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00171202, 0.00171229, 0.00171212, 0.00171181, 0.00171193, 0.00171216, 0.00171209" \
          );
        }
      }
      internal_power () {
        when : "!B&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00164813, -0.00165079, -0.00165107, -0.00165101, -0.0016508, -0.00165006, -0.00164898" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00166767, 0.00165156, 0.00164933, 0.00164762, 0.0016467, 0.001646, 0.00164535" \
          );
        }
      }
      internal_power () {
        when : "B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00125975, -0.00126997, -0.00127072, -0.00126833, -0.00126093, -0.00124269, -0.00121338" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0018948, 0.00189773, 0.00189929, 0.00190318, 0.0019114, 0.00192718, 0.00195454" \
          );
        }
      }
      internal_power () {
        when : "B&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00159371, -0.00165012, -0.00166326, -0.00167505, -0.00168532, -0.00169423, -0.00170245" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0019851, 0.00198928, 0.00198596, 0.00198778, 0.00198811, 0.00198887, 0.00198994" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00294888;
      rise_capacitance : 0.00293101;
      rise_capacitance_range (0.00271213, 0.00316818);
      fall_capacitance : 0.00296676;
      fall_capacitance_range (0.00276925, 0.00331214);
      internal_power () {
        when : "!A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00134291, -0.00134583, -0.00134561, -0.00134525, -0.0013446, -0.00134344, -0.00134152" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00143786, 0.00144153, 0.00144211, 0.00144287, 0.00144397, 0.00144551, 0.00144773" \
          );
        }
      }
      internal_power () {
        when : "!A&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00113387, -0.00113548, -0.00113543, -0.00113491, -0.00113426, -0.00113326, -0.00113163" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00142087, 0.0013894, 0.00138627, 0.00138421, 0.0013831, 0.00138286, 0.00138374" \
          );
        }
      }
      internal_power () {
        when : "A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00088334, -0.000894291, -0.00089489, -0.000891126, -0.000880661, -0.000859849, -0.000826095" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00139532, 0.00140021, 0.00140324, 0.00140892, 0.00142063, 0.001443, 0.00148024" \
          );
        }
      }
      internal_power () {
        when : "A&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00112373, -0.00114359, -0.00114791, -0.00115165, -0.00115486, -0.0011575, -0.00115959" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00148886, 0.00149309, 0.00148937, 0.00149116, 0.0014911, 0.00149108, 0.00149107" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00263528;
      rise_capacitance : 0.00267683;
      rise_capacitance_range (0.00260162, 0.00274674);
      fall_capacitance : 0.00259373;
      fall_capacitance_range (0.00254011, 0.00263226);
      internal_power () {
        when : "!A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00106925, -0.00107146, -0.00107165, -0.00107176, -0.00107189, -0.00107189, -0.00107191" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00107876, 0.0010715, 0.0010699, 0.00106926, 0.00106996, 0.00107231, 0.0010765" \
          );
        }
      }
      internal_power () {
        when : "!A&B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00093209, -0.000932058, -0.000931231, -0.000929267, -0.000926031, -0.000921362, -0.000915341" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00107715, 0.00107139, 0.0010704, 0.00107054, 0.00107214, 0.0010754, 0.00108029" \
          );
        }
      }
      internal_power () {
        when : "A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000950248, -0.000951327, -0.000951595, -0.000951644, -0.000951668, -0.000951718, -0.000951749" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00106418, 0.00105762, 0.00105565, 0.00105395, 0.00105243, 0.00105115, 0.0010501" \
          );
        }
      }
    }
  }
}
