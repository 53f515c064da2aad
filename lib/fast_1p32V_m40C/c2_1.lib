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
  lu_table_template (TIMING_DELAY_7x8ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x8ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (c2_1) {
    area : 19.9584;
    cell_footprint : "c2";
    cell_leakage_power : 240.782;
    leakage_power () {
      value : 272.184;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 263.791;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 215.634;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 292.05;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 193.038;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 207.998;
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
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0853039, 0.115095, 0.139813, 0.172685, 0.226142, 0.314987, 0.463094, 0.708844", \
            "0.109157, 0.138737, 0.1634, 0.196304, 0.249852, 0.338925, 0.48696, 0.733274", \
            "0.130098, 0.160335, 0.185073, 0.218025, 0.271642, 0.360813, 0.508958, 0.755559", \
            "0.162431, 0.194376, 0.219523, 0.2526, 0.306258, 0.39539, 0.543603, 0.790306", \
            "0.208268, 0.243505, 0.269581, 0.302927, 0.356555, 0.445702, 0.593907, 0.840482", \
            "0.26955, 0.31017, 0.338525, 0.372964, 0.426995, 0.516258, 0.664573, 0.911479", \
            "0.348425, 0.396497, 0.429485, 0.46715, 0.523194, 0.613823, 0.763537, 1.01175" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255752, 0.0556371, 0.0874051, 0.133003, 0.209706, 0.339191, 0.555553, 0.916024", \
            "0.0258085, 0.0557702, 0.0874594, 0.133022, 0.209673, 0.339187, 0.55544, 0.916045", \
            "0.0274643, 0.0567137, 0.0879622, 0.133223, 0.209736, 0.339168, 0.555404, 0.915965", \
            "0.0316762, 0.0598464, 0.089964, 0.134602, 0.210433, 0.33948, 0.555479, 0.916021", \
            "0.0382513, 0.0658332, 0.0942917, 0.137312, 0.211931, 0.340345, 0.556071, 0.916304", \
            "0.0473198, 0.0757098, 0.102319, 0.142867, 0.215208, 0.341966, 0.556982, 0.917128", \
            "0.0579212, 0.0898182, 0.115925, 0.154015, 0.222745, 0.346594, 0.560206, 0.919341" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0940161, 0.118571, 0.136329, 0.158163, 0.191885, 0.246432, 0.336732, 0.485627", \
            "0.115457, 0.139839, 0.157629, 0.179504, 0.213273, 0.267984, 0.358153, 0.507897", \
            "0.135416, 0.160426, 0.178367, 0.200351, 0.234195, 0.288961, 0.379143, 0.52885", \
            "0.166349, 0.193077, 0.211913, 0.234536, 0.268854, 0.323836, 0.41402, 0.563755", \
            "0.210674, 0.240407, 0.260662, 0.284266, 0.319274, 0.374667, 0.465156, 0.615083", \
            "0.270467, 0.304729, 0.327483, 0.353034, 0.389555, 0.445849, 0.536745, 0.686938", \
            "0.346934, 0.387728, 0.414712, 0.444007, 0.48398, 0.54296, 0.635809, 0.787738" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0247737, 0.0431517, 0.0608727, 0.0858485, 0.128313, 0.201251, 0.324842, 0.532039", \
            "0.0247275, 0.0432796, 0.0609402, 0.0858603, 0.128294, 0.201273, 0.324826, 0.532049", \
            "0.026288, 0.0444721, 0.0615409, 0.0862231, 0.128485, 0.201346, 0.324816, 0.532015", \
            "0.0303337, 0.0481341, 0.0648435, 0.0889462, 0.1304, 0.202439, 0.325253, 0.531995", \
            "0.0366287, 0.0544855, 0.0705022, 0.0935117, 0.133815, 0.204807, 0.326802, 0.533015", \
            "0.0452969, 0.0640458, 0.0794821, 0.101205, 0.139654, 0.208586, 0.328989, 0.53449", \
            "0.0555468, 0.0768123, 0.092654, 0.113636, 0.14998, 0.21607, 0.333855, 0.537708" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0832994, 0.113108, 0.137785, 0.170618, 0.224015, 0.312857, 0.460652, 0.70673", \
            "0.110617, 0.140126, 0.164739, 0.197595, 0.251106, 0.340138, 0.488106, 0.734329", \
            "0.135938, 0.165954, 0.190563, 0.223428, 0.276961, 0.366054, 0.514146, 0.760659", \
            "0.173003, 0.205026, 0.229963, 0.262875, 0.316427, 0.405431, 0.553523, 0.800116", \
            "0.223245, 0.259361, 0.285223, 0.318227, 0.371557, 0.460537, 0.608661, 0.855129", \
            "0.28993, 0.332147, 0.360766, 0.394829, 0.44829, 0.537085, 0.685141, 0.931885", \
            "0.377991, 0.428113, 0.462145, 0.500044, 0.555501, 0.64527, 0.794264, 1.04196" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256105, 0.0557316, 0.0873767, 0.13302, 0.209698, 0.339232, 0.555492, 0.916095", \
            "0.0258284, 0.0558101, 0.0874451, 0.133033, 0.209659, 0.339178, 0.555444, 0.915961", \
            "0.0278862, 0.0567885, 0.0879386, 0.133185, 0.209718, 0.339182, 0.555438, 0.91597", \
            "0.0336631, 0.0607036, 0.0903503, 0.134703, 0.2105, 0.339464, 0.555445, 0.915953", \
            "0.0417609, 0.0680236, 0.0954358, 0.13766, 0.212029, 0.340466, 0.556209, 0.91633", \
            "0.0516127, 0.0796787, 0.104994, 0.144172, 0.21548, 0.341929, 0.557082, 0.917275", \
            "0.0629204, 0.0950959, 0.120528, 0.157034, 0.223938, 0.346337, 0.559672, 0.919058" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.098222, 0.122831, 0.140593, 0.162403, 0.196108, 0.25068, 0.340543, 0.489442", \
            "0.123246, 0.147591, 0.165355, 0.187214, 0.220947, 0.275627, 0.365745, 0.515393", \
            "0.149015, 0.173666, 0.191596, 0.213584, 0.24744, 0.302198, 0.392368, 0.542007", \
            "0.187542, 0.214473, 0.233177, 0.255698, 0.289998, 0.344914, 0.435175, 0.58506", \
            "0.239856, 0.270521, 0.290843, 0.314237, 0.348941, 0.404114, 0.494628, 0.644626", \
            "0.309773, 0.345777, 0.369161, 0.39477, 0.430862, 0.486546, 0.577, 0.726991", \
            "0.403641, 0.44658, 0.47478, 0.504827, 0.544779, 0.60292, 0.694704, 0.845735" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246454, 0.0432007, 0.0609188, 0.0858797, 0.128334, 0.201332, 0.324817, 0.532047", \
            "0.0248109, 0.0432504, 0.0609272, 0.0858713, 0.128316, 0.201278, 0.324789, 0.532029", \
            "0.0263403, 0.044123, 0.0614411, 0.0861614, 0.128451, 0.201341, 0.324802, 0.531925", \
            "0.0320819, 0.0489588, 0.0652685, 0.0890403, 0.130393, 0.20234, 0.325125, 0.531994", \
            "0.0405507, 0.0572716, 0.0722828, 0.0943805, 0.134045, 0.204845, 0.326957, 0.533234", \
            "0.0505298, 0.0690402, 0.0835032, 0.103829, 0.140738, 0.208701, 0.328927, 0.534533", \
            "0.0616845, 0.0833249, 0.0986911, 0.118463, 0.152768, 0.216812, 0.333455, 0.536998" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00664435, 0.00696806, 0.00714717, 0.00726133, 0.00732725, 0.00734385, 0.00737179, 0.00747996", \
            "0.00645306, 0.00664556, 0.00680223, 0.00693567, 0.00704601, 0.0071443, 0.00719568, 0.00723046", \
            "0.00641256, 0.00653427, 0.0066685, 0.00680325, 0.0069357, 0.00704111, 0.00710537, 0.00700603", \
            "0.00678027, 0.00673922, 0.00681906, 0.00692214, 0.00704806, 0.00717803, 0.00729673, 0.00746271", \
            "0.00791312, 0.00763317, 0.00762999, 0.00767815, 0.00776671, 0.00788393, 0.00801367, 0.00817806", \
            "0.0103779, 0.00981641, 0.00970512, 0.00967474, 0.00970311, 0.00978841, 0.00992169, 0.0100985", \
            "0.0148099, 0.0140442, 0.0138529, 0.0137799, 0.0138008, 0.0139091, 0.0140928, 0.0143446" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0131795, 0.0134395, 0.0135623, 0.0136296, 0.0136736, 0.0137167, 0.0137533, 0.0137579", \
            "0.0129904, 0.0131846, 0.0133242, 0.0134204, 0.0134914, 0.0135493, 0.0136007, 0.013621", \
            "0.0130043, 0.0131372, 0.0132739, 0.0133887, 0.0134864, 0.0135729, 0.0136585, 0.0137472", \
            "0.0134439, 0.0133674, 0.0134684, 0.0135767, 0.0136891, 0.0138009, 0.0139137, 0.0140092", \
            "0.0146021, 0.0142736, 0.0142993, 0.0143723, 0.0144755, 0.0146018, 0.0147442, 0.014875", \
            "0.016986, 0.0163749, 0.0162877, 0.0162962, 0.0163656, 0.0164924, 0.0166703, 0.016862", \
            "0.0213264, 0.0204945, 0.0202714, 0.0201951, 0.0202196, 0.0203535, 0.0205996, 0.0209238" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00750194, 0.00781351, 0.0079744, 0.00806281, 0.00809872, 0.00809555, 0.00809892, 0.00822573", \
            "0.00730178, 0.00746514, 0.00760412, 0.0077221, 0.00781641, 0.00789599, 0.00793865, 0.00795907", \
            "0.00731245, 0.00739292, 0.00750153, 0.00761634, 0.00773119, 0.00782052, 0.00784174, 0.00765545", \
            "0.00783028, 0.00770096, 0.00774648, 0.00782618, 0.00793172, 0.00804324, 0.00813712, 0.0082362", \
            "0.00914095, 0.00873523, 0.00868835, 0.00870442, 0.00876442, 0.00885738, 0.00896625, 0.00908356", \
            "0.0118668, 0.0111434, 0.010971, 0.0108932, 0.0108777, 0.0109242, 0.0110211, 0.0111518", \
            "0.016804, 0.0158821, 0.0156003, 0.0154441, 0.0153622, 0.0153696, 0.015476, 0.0156606" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128321, 0.0131211, 0.0132342, 0.0132772, 0.013288, 0.0132951, 0.0133054, 0.0132552", \
            "0.0125536, 0.0127209, 0.0128434, 0.0129221, 0.0129692, 0.0129968, 0.0130134, 0.0129832", \
            "0.0125886, 0.0126421, 0.0127662, 0.0128708, 0.0129555, 0.0130197, 0.0130722, 0.013115", \
            "0.0130298, 0.0128683, 0.0129405, 0.0130339, 0.0131358, 0.0132362, 0.0133337, 0.0134158", \
            "0.014339, 0.01386, 0.0138339, 0.013875, 0.0139535, 0.014055, 0.014167, 0.0142651", \
            "0.0169885, 0.016192, 0.016021, 0.0159735, 0.0159961, 0.0160786, 0.0162073, 0.0163475", \
            "0.0218148, 0.0208102, 0.02047, 0.0203016, 0.0202414, 0.0202906, 0.020444, 0.0206705" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00352862;
      rise_capacitance : 0.00350863;
      rise_capacitance_range (0.00337079, 0.00373521);
      fall_capacitance : 0.0035486;
      fall_capacitance_range (0.00346683, 0.00366669);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00274884, -0.00281019, -0.00281723, -0.00282099, -0.0028228, -0.0028233, -0.00282273" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00283667, 0.00282583, 0.00282365, 0.00282172, 0.00282082, 0.00281995, 0.00281942" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00245295, -0.00254503, -0.00256641, -0.00258541, -0.00260155, -0.00261576, -0.0026282" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00298816, 0.00301382, 0.00302766, 0.00303048, 0.00303246, 0.00303454, 0.00303701" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0033285;
      rise_capacitance : 0.00330641;
      rise_capacitance_range (0.00309794, 0.00353878);
      fall_capacitance : 0.00335058;
      fall_capacitance_range (0.00319458, 0.00365812);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0018509, -0.00189164, -0.00189613, -0.00189786, -0.00189838, -0.00189797, -0.00189634" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00223145, 0.00220239, 0.00219925, 0.00219694, 0.00219572, 0.00219566, 0.00219682" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00160854, -0.00163779, -0.00164565, -0.00165232, -0.00165775, -0.00166221, -0.00166561" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00210654, 0.00212666, 0.00213363, 0.00213723, 0.0021386, 0.00213898, 0.00213926" \
          );
        }
      }
    }
  }
}
