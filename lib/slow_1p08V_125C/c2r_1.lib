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
  cell (c2r_1) {
    area : 25.4016;
    cell_footprint : "c2r";
    cell_leakage_power : 570.341;
    leakage_power () {
      value : 493.192;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 506.089;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 496.755;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 547.793;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 721.716;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 496.956;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 552.054;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 777.89;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 538.559;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 572.408;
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
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.279468, 0.351451, 0.407825, 0.480338, 0.595696, 0.786277, 1.10375, 1.63111", \
            "0.308512, 0.380411, 0.436741, 0.509249, 0.624963, 0.815998, 1.13278, 1.65908", \
            "0.33774, 0.409578, 0.465837, 0.538303, 0.654049, 0.845197, 1.16219, 1.68928", \
            "0.397066, 0.468694, 0.524863, 0.597288, 0.713079, 0.904394, 1.22163, 1.74928", \
            "0.509068, 0.582439, 0.63886, 0.711379, 0.827245, 1.01867, 1.33611, 1.86385", \
            "0.68542, 0.766452, 0.825372, 0.899038, 1.01534, 1.20666, 1.52384, 2.05168", \
            "0.938339, 1.03474, 1.09946, 1.17612, 1.2934, 1.48457, 1.8015, 2.32894" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0775573, 0.140421, 0.204519, 0.297217, 0.455065, 0.724153, 1.17563, 1.92946", \
            "0.0775095, 0.140365, 0.204451, 0.297131, 0.454995, 0.723942, 1.17543, 1.92952", \
            "0.0774617, 0.140383, 0.204484, 0.29714, 0.454979, 0.72395, 1.17546, 1.92936", \
            "0.0776014, 0.140528, 0.204631, 0.297203, 0.455002, 0.723953, 1.17543, 1.92931", \
            "0.0833653, 0.143619, 0.206362, 0.298083, 0.455317, 0.724032, 1.17539, 1.92917", \
            "0.101699, 0.158672, 0.217861, 0.306169, 0.460066, 0.726184, 1.17609, 1.92931", \
            "0.134244, 0.189787, 0.24307, 0.324465, 0.471554, 0.732683, 1.17997, 1.93166" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b0 && RESET_B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&RESET_B";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.26579, 0.324689, 0.36669, 0.417274, 0.493512, 0.615271, 0.815284, 1.14647", \
            "0.294683, 0.353527, 0.395561, 0.446167, 0.522705, 0.64481, 0.844459, 1.17489", \
            "0.321604, 0.380319, 0.422356, 0.472996, 0.549574, 0.671735, 0.871463, 1.20234", \
            "0.375758, 0.434369, 0.476436, 0.527146, 0.603818, 0.726077, 0.925997, 1.25712", \
            "0.476644, 0.537503, 0.580253, 0.631315, 0.708231, 0.830659, 1.03069, 1.36191", \
            "0.628828, 0.697456, 0.743797, 0.79757, 0.876474, 0.999898, 1.20002, 1.53096", \
            "0.837037, 0.919361, 0.972419, 1.03133, 1.11436, 1.24017, 1.44105, 1.77207" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0694803, 0.109654, 0.147032, 0.199379, 0.288232, 0.441608, 0.702965, 1.14314", \
            "0.0694363, 0.109593, 0.146944, 0.199269, 0.288168, 0.44142, 0.702741, 1.14299", \
            "0.0694849, 0.109616, 0.14698, 0.199285, 0.288164, 0.441456, 0.702784, 1.14299", \
            "0.0696337, 0.109842, 0.147117, 0.199353, 0.288134, 0.441451, 0.702647, 1.143", \
            "0.07631, 0.114296, 0.150212, 0.201315, 0.289151, 0.441867, 0.702909, 1.143", \
            "0.0940153, 0.131136, 0.165352, 0.214077, 0.298711, 0.447714, 0.705592, 1.14367", \
            "0.124741, 0.162388, 0.194152, 0.23911, 0.318437, 0.461496, 0.713886, 1.14825" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1 && RESET_B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&RESET_B";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.276537, 0.348551, 0.40493, 0.4774, 0.592716, 0.783194, 1.10062, 1.62783", \
            "0.303359, 0.375257, 0.431565, 0.504027, 0.619656, 0.810561, 1.12709, 1.65361", \
            "0.332517, 0.404328, 0.460551, 0.532963, 0.648637, 0.83968, 1.1565, 1.68349", \
            "0.393626, 0.465164, 0.521271, 0.593631, 0.709343, 0.900573, 1.21771, 1.7452", \
            "0.512864, 0.586251, 0.642527, 0.714878, 0.830545, 1.02183, 1.3391, 1.86671", \
            "0.692116, 0.775507, 0.834368, 0.907777, 1.02391, 1.2151, 1.5319, 2.05943", \
            "0.937042, 1.03981, 1.10607, 1.1826, 1.29909, 1.48961, 1.80639, 2.3339" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0775932, 0.140424, 0.204597, 0.297261, 0.455144, 0.724137, 1.17575, 1.9295", \
            "0.0774708, 0.140392, 0.20451, 0.297175, 0.455029, 0.724037, 1.17552, 1.9294", \
            "0.0774395, 0.140401, 0.204533, 0.297172, 0.454999, 0.723997, 1.17551, 1.92935", \
            "0.0776613, 0.140577, 0.204657, 0.297222, 0.455, 0.72395, 1.17537, 1.92932", \
            "0.0857547, 0.144517, 0.206797, 0.298239, 0.455361, 0.72398, 1.17535, 1.92918", \
            "0.110916, 0.164065, 0.220953, 0.308067, 0.461174, 0.726802, 1.17631, 1.92917", \
            "0.149149, 0.203565, 0.252733, 0.330142, 0.474227, 0.734085, 1.18129, 1.93263" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0 && RESET_B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&RESET_B";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.281212, 0.340276, 0.382311, 0.432859, 0.508984, 0.630497, 0.830761, 1.16179", \
            "0.307424, 0.366324, 0.408379, 0.458965, 0.535418, 0.657384, 0.856747, 1.18713", \
            "0.33575, 0.394484, 0.436507, 0.487116, 0.563626, 0.685683, 0.88529, 1.21601", \
            "0.395716, 0.454232, 0.49626, 0.546941, 0.623569, 0.745763, 0.945568, 1.27669", \
            "0.5119, 0.572521, 0.61512, 0.666204, 0.743202, 0.865722, 1.06579, 1.39706", \
            "0.680954, 0.751913, 0.79851, 0.852122, 0.930801, 1.05432, 1.25449, 1.58563", \
            "0.898368, 0.986936, 1.04229, 1.10203, 1.18477, 1.30971, 1.5101, 1.84138" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0695412, 0.109613, 0.147043, 0.199423, 0.288343, 0.441637, 0.703012, 1.14317", \
            "0.0694541, 0.10959, 0.146961, 0.19931, 0.288215, 0.441531, 0.702894, 1.1431", \
            "0.0694427, 0.109635, 0.146978, 0.199298, 0.28814, 0.44152, 0.702813, 1.14302", \
            "0.069614, 0.109847, 0.147165, 0.199409, 0.288167, 0.441512, 0.702774, 1.14284", \
            "0.0772576, 0.114173, 0.149902, 0.201085, 0.289099, 0.441831, 0.7029, 1.14298", \
            "0.102679, 0.13686, 0.168802, 0.215923, 0.299654, 0.448222, 0.705967, 1.14374", \
            "0.140803, 0.17764, 0.206429, 0.247534, 0.322842, 0.463249, 0.714951, 1.14954" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_cond : "A == 1'b1 && B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&B";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.284506, 0.356537, 0.412894, 0.48529, 0.600399, 0.790606, 1.10761, 1.63466", \
            "0.31577, 0.387692, 0.444032, 0.516505, 0.632079, 0.822857, 1.13902, 1.66437", \
            "0.341527, 0.413372, 0.469625, 0.542045, 0.657697, 0.848686, 1.16553, 1.69256", \
            "0.386478, 0.458051, 0.514214, 0.586616, 0.702356, 0.893549, 1.21068, 1.73813", \
            "0.461431, 0.535056, 0.591947, 0.664537, 0.780338, 0.97163, 1.28885, 1.8164", \
            "0.575957, 0.654394, 0.713091, 0.786969, 0.903599, 1.09551, 1.41272, 1.94024", \
            "0.736081, 0.825528, 0.888748, 0.965328, 1.0833, 1.27528, 1.59274, 2.1207" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0775489, 0.140357, 0.204467, 0.297151, 0.455037, 0.724024, 1.17553, 1.92947", \
            "0.077445, 0.140375, 0.204495, 0.297154, 0.45499, 0.724001, 1.17551, 1.9294", \
            "0.0775522, 0.140383, 0.204523, 0.297164, 0.454999, 0.723943, 1.17547, 1.9294", \
            "0.0777449, 0.140598, 0.204683, 0.297243, 0.455046, 0.72397, 1.17548, 1.92938", \
            "0.0823472, 0.14409, 0.207067, 0.298681, 0.455525, 0.724069, 1.17548, 1.92931", \
            "0.0929234, 0.153733, 0.215238, 0.304971, 0.460086, 0.726731, 1.1767, 1.92939", \
            "0.117246, 0.176778, 0.234765, 0.320098, 0.470044, 0.732504, 1.18031, 1.9322" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.173094, 0.218177, 0.25327, 0.298706, 0.371198, 0.491215, 0.691439, 1.02384", \
            "0.207435, 0.252658, 0.287914, 0.333424, 0.406249, 0.526609, 0.725943, 1.05736", \
            "0.242827, 0.287971, 0.323343, 0.368953, 0.441891, 0.562396, 0.762139, 1.09422", \
            "0.314832, 0.36004, 0.395529, 0.441262, 0.514316, 0.634952, 0.834761, 1.16678", \
            "0.439248, 0.48864, 0.525092, 0.571159, 0.64418, 0.764739, 0.964709, 1.29716", \
            "0.615631, 0.675151, 0.715296, 0.763364, 0.837302, 0.957916, 1.15747, 1.48932", \
            "0.855531, 0.931067, 0.978634, 1.03155, 1.10817, 1.22942, 1.42897, 1.76069" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0476951, 0.0861599, 0.126324, 0.183804, 0.279801, 0.439928, 0.705878, 1.14825", \
            "0.047739, 0.0861175, 0.126246, 0.18375, 0.27977, 0.439967, 0.705749, 1.14836", \
            "0.0477737, 0.0862011, 0.12628, 0.183727, 0.279756, 0.439968, 0.705719, 1.14828", \
            "0.0489837, 0.0863847, 0.12629, 0.183623, 0.279628, 0.439774, 0.705651, 1.14832", \
            "0.061866, 0.0944859, 0.131083, 0.186227, 0.280609, 0.439897, 0.705617, 1.14812", \
            "0.0853223, 0.116033, 0.148298, 0.199361, 0.289329, 0.444313, 0.707385, 1.14863", \
            "0.120137, 0.152328, 0.181699, 0.227025, 0.310457, 0.459653, 0.717165, 1.15409" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00577068, 0.00593811, 0.00605969, 0.00615894, 0.00623073, 0.00627328, 0.00631411, 0.00634052", \
            "0.00566886, 0.0058336, 0.00595302, 0.00605445, 0.00613675, 0.0061878, 0.00620302, 0.00619356", \
            "0.00562238, 0.00578082, 0.00589117, 0.00598817, 0.00607345, 0.00613356, 0.00616234, 0.00620213", \
            "0.00556863, 0.0056946, 0.0057881, 0.00587723, 0.00596806, 0.00605224, 0.00613131, 0.00624519", \
            "0.00551679, 0.00559647, 0.00567355, 0.0057549, 0.0058472, 0.00593614, 0.00599148, 0.00600622", \
            "0.00563995, 0.00563067, 0.0056747, 0.0057337, 0.00581233, 0.00590398, 0.00600084, 0.00610392", \
            "0.00614805, 0.00599456, 0.00598762, 0.0060087, 0.00605688, 0.00612846, 0.00621871, 0.00633065" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00948239, 0.00968472, 0.00978519, 0.00984645, 0.00989766, 0.00993533, 0.00996137, 0.00998973", \
            "0.0094224, 0.0096222, 0.00972913, 0.00979668, 0.00984221, 0.00987453, 0.00988715, 0.00990671", \
            "0.0093842, 0.00956964, 0.00967568, 0.00974886, 0.00980192, 0.00984143, 0.00987813, 0.00989478", \
            "0.00932803, 0.00947929, 0.00958272, 0.00966569, 0.00973517, 0.00979219, 0.00984213, 0.00987542", \
            "0.00929641, 0.00939115, 0.00948329, 0.00957105, 0.00965849, 0.00974174, 0.00982282, 0.00989041", \
            "0.00944627, 0.00943481, 0.00949336, 0.0095655, 0.00965279, 0.00975013, 0.0098564, 0.00995176", \
            "0.00998419, 0.00980507, 0.00980366, 0.00983745, 0.00990061, 0.00999293, 0.0101106, 0.0102333" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00625942, 0.00642669, 0.00654567, 0.00663585, 0.00669592, 0.00671575, 0.00673176, 0.00673354", \
            "0.00616793, 0.00633158, 0.00644699, 0.00654084, 0.00661048, 0.00664099, 0.0066401, 0.00662655", \
            "0.00610963, 0.00626444, 0.00636819, 0.00645664, 0.00653108, 0.00657603, 0.00659186, 0.00659948", \
            "0.00604367, 0.00615737, 0.00624168, 0.00632226, 0.00640377, 0.00647959, 0.00654463, 0.00663605", \
            "0.00602306, 0.006075, 0.00613955, 0.00621062, 0.00629284, 0.00637437, 0.00641776, 0.0064176", \
            "0.00623854, 0.00618534, 0.00621349, 0.00626016, 0.00632806, 0.00641133, 0.00649711, 0.00658118", \
            "0.00689459, 0.00667429, 0.00664531, 0.00665104, 0.00668493, 0.00674481, 0.00682319, 0.00691915" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00942209, 0.009633, 0.0097341, 0.00978413, 0.00980551, 0.00980996, 0.0098183, 0.00982667", \
            "0.00928097, 0.00948591, 0.00959337, 0.00965299, 0.00968036, 0.00968858, 0.00968594, 0.00968581", \
            "0.00920273, 0.00938929, 0.00949245, 0.00955815, 0.00959567, 0.00961238, 0.00962075, 0.00961678", \
            "0.00911369, 0.00925339, 0.00934777, 0.00942271, 0.00948103, 0.00951996, 0.00954615, 0.00955807", \
            "0.00904176, 0.00911426, 0.00919784, 0.00928079, 0.0093642, 0.00943899, 0.00950055, 0.00954317", \
            "0.00923192, 0.00916661, 0.00920645, 0.00926691, 0.00934507, 0.0094344, 0.00952568, 0.00960518", \
            "0.00988506, 0.00962266, 0.00958975, 0.00960205, 0.00964806, 0.00972359, 0.00982051, 0.0099185" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00631836, 0.00648785, 0.0066074, 0.00669318, 0.00673455, 0.00672564, 0.00670778, 0.00668523", \
            "0.00624985, 0.00641564, 0.00653432, 0.00662865, 0.00668788, 0.00669416, 0.00666797, 0.00662144", \
            "0.00621843, 0.00637679, 0.00648457, 0.00657371, 0.00664072, 0.00666484, 0.00665537, 0.00660841", \
            "0.00617706, 0.00629382, 0.00638528, 0.00647087, 0.00655159, 0.00661476, 0.0066589, 0.00671626", \
            "0.00611048, 0.00620907, 0.00629589, 0.006383, 0.00647522, 0.00655481, 0.00658949, 0.00658422", \
            "0.00621432, 0.00626347, 0.00633129, 0.00640672, 0.00649695, 0.0065907, 0.00667554, 0.00674781", \
            "0.00672203, 0.00666139, 0.00668989, 0.00673811, 0.00680901, 0.00689727, 0.00699472, 0.0070955" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101198, 0.0103488, 0.0103792, 0.0103799, 0.0103965, 0.010399, 0.010434, 0.0104805", \
            "0.0099851, 0.0102401, 0.0103021, 0.0103201, 0.0103228, 0.0103219, 0.0103242, 0.0102995", \
            "0.009912, 0.0101458, 0.0102296, 0.0102709, 0.0102907, 0.0103009, 0.0103114, 0.0102882", \
            "0.00981916, 0.0100286, 0.0101339, 0.0102083, 0.0102619, 0.010295, 0.0103248, 0.0103607", \
            "0.00985716, 0.0100044, 0.0101074, 0.0101985, 0.0102838, 0.0103571, 0.0104275, 0.0105072", \
            "0.0101773, 0.0102129, 0.0102867, 0.0103689, 0.010463, 0.0105602, 0.0106549, 0.0107397", \
            "0.0110344, 0.0108942, 0.0109107, 0.010958, 0.0110334, 0.0111328, 0.0112481, 0.0113632" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00324917;
      rise_capacitance : 0.00323529;
      rise_capacitance_range (0.00305919, 0.0034381);
      fall_capacitance : 0.00326305;
      fall_capacitance_range (0.00311994, 0.0034127);
      internal_power () {
        when : "!B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00173639, -0.00174016, -0.00174052, -0.00174091, -0.00174104, -0.00174114, -0.00174142" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00172762, 0.00172757, 0.00172733, 0.00172697, 0.00172691, 0.00172694, 0.00172706" \
          );
        }
      }
      internal_power () {
        when : "!B&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00167821, -0.00168062, -0.0016808, -0.00168081, -0.00168046, -0.00167934, -0.00167769" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00170438, 0.00168523, 0.00168237, 0.00168018, 0.00167874, 0.00167798, 0.00167722" \
          );
        }
      }
      internal_power () {
        when : "B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00142048, -0.00143065, -0.00143279, -0.00143302, -0.00142962, -0.00141908, -0.00139671" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00186784, 0.00186916, 0.00187104, 0.0018745, 0.00188246, 0.00189796, 0.00192518" \
          );
        }
      }
      internal_power () {
        when : "B&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00150723, -0.00157819, -0.00159571, -0.00161149, -0.00162504, -0.00163706, -0.00164794" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00191512, 0.00192205, 0.00192069, 0.00192097, 0.00192147, 0.00192259, 0.00192425" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00310741;
      rise_capacitance : 0.00309438;
      rise_capacitance_range (0.00289655, 0.00336271);
      fall_capacitance : 0.00312044;
      fall_capacitance_range (0.00294166, 0.00347969);
      internal_power () {
        when : "!A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00132926, -0.00133228, -0.00133203, -0.00133168, -0.00133089, -0.00132964, -0.00132751" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00140348, 0.00140637, 0.00140717, 0.00140782, 0.00140888, 0.00141042, 0.00141286" \
          );
        }
      }
      internal_power () {
        when : "!A&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00115868, -0.00116024, -0.00116011, -0.00115978, -0.00115914, -0.001158, -0.0011561" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00141047, 0.00137452, 0.00136981, 0.00136688, 0.00136511, 0.00136464, 0.00136552" \
          );
        }
      }
      internal_power () {
        when : "A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00101344, -0.00102507, -0.00102743, -0.00102656, -0.00102076, -0.00100668, -0.000979758" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00135857, 0.0013618, 0.00136473, 0.00137001, 0.00138122, 0.00140267, 0.00143887" \
          );
        }
      }
      internal_power () {
        when : "A&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00101258, -0.00103792, -0.00104385, -0.00104892, -0.00105313, -0.00105654, -0.00105918" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00138682, 0.00139205, 0.00139149, 0.00139138, 0.00139132, 0.00139119, 0.00139101" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00267685;
      rise_capacitance : 0.00270677;
      rise_capacitance_range (0.00263084, 0.00275612);
      fall_capacitance : 0.00264694;
      fall_capacitance_range (0.00262785, 0.00269415);
      internal_power () {
        when : "!A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0010066, -0.0010088, -0.00100888, -0.00100896, -0.00100898, -0.00100909, -0.00100909" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00101693, 0.00101046, 0.00100904, 0.00100866, 0.00100968, 0.00101263, 0.00101793" \
          );
        }
      }
      internal_power () {
        when : "!A&B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00088982, -0.000889995, -0.000889129, -0.000887522, -0.000884463, -0.000879918, -0.000873966" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00101547, 0.00100974, 0.00100859, 0.00100869, 0.00101009, 0.00101332, 0.0010182" \
          );
        }
      }
      internal_power () {
        when : "A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0009079, -0.000908976, -0.000909097, -0.000909268, -0.000909243, -0.000909228, -0.000909371" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00100229, 0.000995983, 0.000994097, 0.0009924, 0.000990951, 0.000989814, 0.000988767" \
          );
        }
      }
    }
  }
}
