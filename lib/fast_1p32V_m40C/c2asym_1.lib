/* written by python -m plmuller.views c2asym_1 */
library (plmuller_c2asym_1_fast_1p32V_m40C) {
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
  cell (c2asym_1) {
    area : 16.3296;
    cell_footprint : "c2asym";
    cell_leakage_power : 189.123;
    leakage_power () {
      value : 208.465;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 228.604;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 151.418;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 199.031;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 158.095;
      when : "A&B&Q";
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, \
               - L : - : L, \
               L H : - : N";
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
            "0.0725842, 0.102606, 0.127326, 0.160191, 0.213644, 0.302516, 0.450257, 0.696494", \
            "0.101046, 0.130861, 0.155524, 0.18843, 0.24195, 0.330985, 0.478909, 0.724968", \
            "0.125057, 0.155528, 0.180186, 0.213005, 0.2665, 0.355564, 0.503655, 0.750157", \
            "0.158339, 0.191118, 0.21609, 0.248912, 0.302324, 0.391199, 0.539191, 0.785713", \
            "0.200674, 0.237983, 0.264082, 0.296982, 0.350066, 0.438746, 0.586649, 0.832899", \
            "0.250719, 0.294657, 0.32411, 0.358365, 0.411494, 0.499786, 0.647353, 0.893648", \
            "0.304756, 0.356895, 0.392601, 0.431603, 0.487032, 0.575921, 0.723911, 0.970488" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253373, 0.0560235, 0.0878676, 0.13346, 0.21014, 0.339654, 0.555943, 0.916456", \
            "0.0256387, 0.0562107, 0.0879403, 0.133482, 0.210146, 0.33964, 0.555882, 0.916476", \
            "0.0287949, 0.0577246, 0.0886908, 0.133813, 0.210215, 0.339661, 0.555906, 0.916436", \
            "0.0356044, 0.0622879, 0.0916164, 0.135544, 0.211065, 0.339983, 0.555938, 0.916488", \
            "0.0450427, 0.0712759, 0.0978263, 0.139298, 0.213007, 0.341085, 0.556668, 0.916813", \
            "0.0570443, 0.0858864, 0.110265, 0.147851, 0.217622, 0.343109, 0.557866, 0.91777", \
            "0.0722402, 0.106025, 0.131333, 0.166149, 0.230168, 0.350045, 0.561721, 0.920417" \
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
            "0.0815004, 0.111615, 0.136381, 0.169245, 0.222666, 0.311469, 0.459097, 0.704945", \
            "0.106564, 0.136429, 0.161131, 0.194057, 0.247574, 0.33658, 0.484523, 0.730723", \
            "0.127248, 0.157976, 0.182744, 0.215639, 0.26916, 0.358221, 0.506243, 0.752715", \
            "0.157561, 0.190309, 0.215661, 0.248812, 0.302488, 0.391443, 0.539436, 0.785904", \
            "0.198064, 0.234759, 0.261288, 0.294772, 0.348333, 0.437344, 0.585431, 0.831666", \
            "0.248387, 0.29131, 0.320986, 0.356054, 0.410123, 0.498995, 0.646715, 0.892992", \
            "0.305202, 0.355673, 0.391288, 0.431, 0.487985, 0.578473, 0.727514, 0.974278" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255341, 0.0560801, 0.0878214, 0.133465, 0.210112, 0.339643, 0.555932, 0.916468", \
            "0.0254714, 0.0561591, 0.0878816, 0.133454, 0.21014, 0.339653, 0.555909, 0.916419", \
            "0.028057, 0.0576023, 0.088603, 0.133765, 0.210202, 0.339635, 0.555865, 0.916402", \
            "0.0331142, 0.0616323, 0.0916315, 0.135808, 0.211329, 0.34013, 0.555945, 0.916486", \
            "0.0422395, 0.0701567, 0.0979134, 0.139967, 0.213808, 0.341673, 0.557027, 0.91698", \
            "0.0573222, 0.0862837, 0.111788, 0.150329, 0.2204, 0.345298, 0.559133, 0.918418", \
            "0.0808514, 0.112543, 0.13843, 0.173564, 0.238133, 0.357747, 0.567746, 0.923897" \
          );
        }
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0727641, 0.0944399, 0.110648, 0.131307, 0.164244, 0.21854, 0.308487, 0.457811", \
            "0.104713, 0.12628, 0.142531, 0.163265, 0.196241, 0.250702, 0.341009, 0.490952", \
            "0.134158, 0.156487, 0.172881, 0.193663, 0.226656, 0.281144, 0.371509, 0.521599", \
            "0.177015, 0.202254, 0.219657, 0.240958, 0.274184, 0.328634, 0.418879, 0.569008", \
            "0.236283, 0.265745, 0.285049, 0.307396, 0.341048, 0.39556, 0.485876, 0.635839", \
            "0.318636, 0.353523, 0.376052, 0.400738, 0.435743, 0.490514, 0.580636, 0.730588", \
            "0.436332, 0.477683, 0.505025, 0.534199, 0.573013, 0.629826, 0.720755, 0.871292" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0205399, 0.038902, 0.0573925, 0.0834923, 0.127222, 0.201457, 0.325887, 0.533567", \
            "0.0207458, 0.0391079, 0.0574123, 0.0834412, 0.12727, 0.201474, 0.325881, 0.533531", \
            "0.0236171, 0.040792, 0.0583704, 0.0839844, 0.127457, 0.201502, 0.325943, 0.533574", \
            "0.0312401, 0.0471853, 0.0634949, 0.0876973, 0.129636, 0.202562, 0.326224, 0.533683", \
            "0.0427943, 0.0583344, 0.0729816, 0.0951457, 0.13502, 0.206072, 0.328285, 0.534813", \
            "0.0599884, 0.0756403, 0.089451, 0.109321, 0.145599, 0.213019, 0.332868, 0.538124", \
            "0.0856309, 0.102131, 0.116288, 0.134934, 0.167407, 0.229189, 0.343927, 0.545618" \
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
            "0.0708593, 0.0924084, 0.108495, 0.129055, 0.161784, 0.215774, 0.30518, 0.454003", \
            "0.102768, 0.124184, 0.140369, 0.160979, 0.193781, 0.247909, 0.337696, 0.487003", \
            "0.131446, 0.153902, 0.170259, 0.19095, 0.223782, 0.277928, 0.367773, 0.517294", \
            "0.172986, 0.198402, 0.215894, 0.237177, 0.270274, 0.324377, 0.414111, 0.563605", \
            "0.229839, 0.259761, 0.279312, 0.301808, 0.335467, 0.389735, 0.479499, 0.628812", \
            "0.307502, 0.343232, 0.366228, 0.391305, 0.426618, 0.481415, 0.571113, 0.720445", \
            "0.415445, 0.45835, 0.486346, 0.516127, 0.555614, 0.612934, 0.70375, 0.85386" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0196729, 0.0376811, 0.0554011, 0.0808905, 0.12421, 0.198105, 0.322374, 0.52993", \
            "0.019919, 0.0377215, 0.0554563, 0.0809009, 0.124218, 0.198123, 0.322368, 0.529902", \
            "0.0230256, 0.0394025, 0.056466, 0.0813992, 0.124374, 0.198172, 0.322317, 0.529794", \
            "0.0295585, 0.0453948, 0.0611487, 0.0847764, 0.126426, 0.199094, 0.322637, 0.529772", \
            "0.038751, 0.0551194, 0.0696436, 0.0914059, 0.130871, 0.201824, 0.324279, 0.530764", \
            "0.0503509, 0.068586, 0.0827183, 0.102612, 0.139057, 0.206695, 0.326998, 0.532577", \
            "0.0636142, 0.0851196, 0.100312, 0.119664, 0.153158, 0.216343, 0.332452, 0.535779" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00709335, 0.00736591, 0.00751862, 0.00761968, 0.00769044, 0.00774223, 0.00782331, 0.00816205", \
            "0.00707624, 0.00723125, 0.00736495, 0.00748411, 0.00759083, 0.00768513, 0.00771189, 0.00763007", \
            "0.00724926, 0.00725513, 0.00735186, 0.00745888, 0.00757326, 0.00767698, 0.0077549, 0.00770925", \
            "0.00780666, 0.00759142, 0.00761952, 0.00768522, 0.00778007, 0.00788782, 0.0079951, 0.00814877", \
            "0.00907629, 0.00852854, 0.00845276, 0.0084481, 0.00849068, 0.00857261, 0.00867904, 0.00881397", \
            "0.011555, 0.0106143, 0.0103947, 0.0102866, 0.0102459, 0.0102725, 0.0103616, 0.0104915", \
            "0.0158872, 0.0146307, 0.0142421, 0.0140277, 0.0139239, 0.0139458, 0.0140457, 0.0141978" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00730461, 0.00760989, 0.00778917, 0.00789578, 0.00795136, 0.00796299, 0.00796311, 0.00815405", \
            "0.00714592, 0.00733531, 0.00748938, 0.00761831, 0.00772206, 0.00780436, 0.00783478, 0.00783327", \
            "0.00715899, 0.00724395, 0.00737043, 0.00749553, 0.00761644, 0.00771163, 0.00775768, 0.00768409", \
            "0.00752015, 0.00742132, 0.0074909, 0.00758552, 0.00770089, 0.00781687, 0.00792, 0.00802329", \
            "0.00863141, 0.00820057, 0.00817379, 0.00820531, 0.00827778, 0.00838022, 0.0084957, 0.00860798", \
            "0.0113846, 0.0103498, 0.010168, 0.0100885, 0.0100708, 0.0101092, 0.0101954, 0.0103106", \
            "0.0172948, 0.0152608, 0.0148105, 0.0145467, 0.0143667, 0.0142761, 0.0142702, 0.0143376" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112253, 0.0115663, 0.0116472, 0.0116866, 0.011701, 0.0117053, 0.0117442, 0.0116676", \
            "0.011032, 0.0112605, 0.0113886, 0.0114713, 0.0115237, 0.0115517, 0.011556, 0.0115258", \
            "0.0111378, 0.0112484, 0.0113719, 0.011474, 0.0115558, 0.0116183, 0.0116772, 0.0117609", \
            "0.011732, 0.0115497, 0.0116256, 0.0117159, 0.0118099, 0.0118935, 0.011966, 0.0120325", \
            "0.01316, 0.0125284, 0.0124997, 0.0125387, 0.0126119, 0.0127012, 0.0127921, 0.0128715", \
            "0.0160608, 0.0148173, 0.0146064, 0.0145404, 0.0145454, 0.0146039, 0.0146974, 0.0148091", \
            "0.0215585, 0.0196222, 0.0190903, 0.0188391, 0.0187117, 0.018689, 0.0187546, 0.0188869" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00145859;
      rise_capacitance : 0.00147139;
      rise_capacitance_range (0.00135926, 0.00157549);
      fall_capacitance : 0.00144579;
      fall_capacitance_range (0.00136519, 0.00152639);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00121068, -0.00121382, -0.00121421, -0.00121457, -0.00121473, -0.00121482, -0.00121494" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00121716, 0.00121814, 0.0012187, 0.00121938, 0.00122094, 0.00122406, 0.00122964" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00104615, -0.0010568, -0.00105985, -0.00106231, -0.00106445, -0.00106632, -0.00106794" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00118418, 0.00118502, 0.00118136, 0.00118107, 0.0011806, 0.00118052, 0.00118044" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00214614;
      rise_capacitance : 0.00217506;
      rise_capacitance_range (0.00209526, 0.00225486);
      fall_capacitance : 0.00211721;
      fall_capacitance_range (0.00189606, 0.00225472);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00100063, -0.00100547, -0.00100332, -0.00100489, -0.00100467, -0.00100476, -0.00100484" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00130533, 0.00129744, 0.00129463, 0.00129202, 0.00128977, 0.00128783, 0.00128615" \
          );
        }
      }
    }
  }
}
