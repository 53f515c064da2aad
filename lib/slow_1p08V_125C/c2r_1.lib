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
            "0.279577, 0.351562, 0.407938, 0.480344, 0.595696, 0.786277, 1.10375, 1.63111", \
            "0.308525, 0.380426, 0.436758, 0.509251, 0.624963, 0.815998, 1.13278, 1.65908", \
            "0.337742, 0.409582, 0.465848, 0.538306, 0.654049, 0.845197, 1.16219, 1.68928", \
            "0.397061, 0.468683, 0.52485, 0.597286, 0.713079, 0.904394, 1.22163, 1.74928", \
            "0.509091, 0.582415, 0.63884, 0.71138, 0.827245, 1.01867, 1.33611, 1.86385", \
            "0.685422, 0.766439, 0.825345, 0.899036, 1.01534, 1.20666, 1.52384, 2.05168", \
            "0.93833, 1.03473, 1.09944, 1.17611, 1.2934, 1.48457, 1.8015, 2.32894" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0774795, 0.140377, 0.204478, 0.29721, 0.455065, 0.724153, 1.17563, 1.92946", \
            "0.0774349, 0.140321, 0.204406, 0.297119, 0.454995, 0.723942, 1.17543, 1.92952", \
            "0.0774123, 0.140331, 0.204413, 0.297127, 0.454979, 0.72395, 1.17546, 1.92936", \
            "0.0775344, 0.140467, 0.204547, 0.297202, 0.455002, 0.723953, 1.17543, 1.92931", \
            "0.0833401, 0.14355, 0.206289, 0.298081, 0.455317, 0.724032, 1.17539, 1.92917", \
            "0.101676, 0.158621, 0.217767, 0.306163, 0.460066, 0.726184, 1.17609, 1.92931", \
            "0.134228, 0.189752, 0.243035, 0.324467, 0.471554, 0.732683, 1.17997, 1.93166" \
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
            "0.265897, 0.324783, 0.366784, 0.417276, 0.493512, 0.615271, 0.815284, 1.14647", \
            "0.294696, 0.353525, 0.395558, 0.446167, 0.522705, 0.64481, 0.844459, 1.17489", \
            "0.321601, 0.380321, 0.422355, 0.472995, 0.549574, 0.671735, 0.871463, 1.20234", \
            "0.375765, 0.434364, 0.476431, 0.527146, 0.603818, 0.726077, 0.925997, 1.25712", \
            "0.476646, 0.5375, 0.580249, 0.631316, 0.708231, 0.830659, 1.03069, 1.36191", \
            "0.628852, 0.697457, 0.743783, 0.79757, 0.876474, 0.999898, 1.20002, 1.53096", \
            "0.837047, 0.919354, 0.972417, 1.03133, 1.11436, 1.24017, 1.44105, 1.77207" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0694611, 0.109591, 0.146994, 0.199383, 0.288232, 0.441608, 0.702965, 1.14314", \
            "0.0694107, 0.10953, 0.146899, 0.19928, 0.288168, 0.44142, 0.702741, 1.14299", \
            "0.069422, 0.109564, 0.146915, 0.19928, 0.288164, 0.441456, 0.702784, 1.14299", \
            "0.0696085, 0.109776, 0.147058, 0.199355, 0.288134, 0.441451, 0.702647, 1.143", \
            "0.0762957, 0.11425, 0.150144, 0.20132, 0.289151, 0.441867, 0.702909, 1.143", \
            "0.0940085, 0.131109, 0.165295, 0.214069, 0.298711, 0.447714, 0.705592, 1.14367", \
            "0.124729, 0.162343, 0.194117, 0.239109, 0.318437, 0.461496, 0.713886, 1.14825" \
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
            "0.276617, 0.348638, 0.405016, 0.477402, 0.592716, 0.783194, 1.10062, 1.62783", \
            "0.30338, 0.375276, 0.431587, 0.504035, 0.619656, 0.810561, 1.12709, 1.65361", \
            "0.33252, 0.404336, 0.460555, 0.532963, 0.648637, 0.83968, 1.1565, 1.68349", \
            "0.393638, 0.465181, 0.521282, 0.593633, 0.709343, 0.900573, 1.21771, 1.7452", \
            "0.512852, 0.586228, 0.642495, 0.714874, 0.830545, 1.02183, 1.3391, 1.86671", \
            "0.692126, 0.775495, 0.83435, 0.907779, 1.02391, 1.2151, 1.5319, 2.05943", \
            "0.937035, 1.03987, 1.1061, 1.1826, 1.29909, 1.48961, 1.80639, 2.3339" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0774955, 0.140395, 0.204505, 0.297267, 0.455144, 0.724137, 1.17575, 1.9295", \
            "0.0774522, 0.140328, 0.204446, 0.297168, 0.455029, 0.724037, 1.17552, 1.9294", \
            "0.0774409, 0.140348, 0.204459, 0.297168, 0.454999, 0.723997, 1.17551, 1.92935", \
            "0.0775602, 0.14052, 0.204589, 0.297236, 0.455, 0.72395, 1.17537, 1.92932", \
            "0.0856589, 0.14446, 0.206708, 0.298251, 0.455361, 0.72398, 1.17535, 1.92918", \
            "0.110876, 0.164008, 0.220879, 0.308062, 0.461174, 0.726802, 1.17631, 1.92917", \
            "0.149143, 0.203501, 0.252708, 0.330163, 0.474227, 0.734085, 1.18129, 1.93263" \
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
            "0.281329, 0.340382, 0.382412, 0.432862, 0.508984, 0.630497, 0.830761, 1.16179", \
            "0.307447, 0.366337, 0.408387, 0.458965, 0.535418, 0.657384, 0.856747, 1.18713", \
            "0.335764, 0.394488, 0.436506, 0.487117, 0.563626, 0.685683, 0.88529, 1.21601", \
            "0.395726, 0.45424, 0.496265, 0.546941, 0.623569, 0.745763, 0.945568, 1.27669", \
            "0.511926, 0.572533, 0.615122, 0.666204, 0.743202, 0.865722, 1.06579, 1.39706", \
            "0.680978, 0.751925, 0.798522, 0.852121, 0.930801, 1.05432, 1.25449, 1.58563", \
            "0.898379, 0.986947, 1.04231, 1.10203, 1.18477, 1.30971, 1.5101, 1.84138" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0694746, 0.109585, 0.14699, 0.199411, 0.288343, 0.441637, 0.703012, 1.14317", \
            "0.0694197, 0.109526, 0.146922, 0.199306, 0.288215, 0.441531, 0.702894, 1.1431", \
            "0.0694142, 0.109573, 0.146942, 0.199306, 0.28814, 0.44152, 0.702813, 1.14302", \
            "0.0695678, 0.109804, 0.147098, 0.199393, 0.288167, 0.441512, 0.702774, 1.14284", \
            "0.0771994, 0.114109, 0.149874, 0.201087, 0.289099, 0.441831, 0.7029, 1.14298", \
            "0.102651, 0.136809, 0.168763, 0.215911, 0.299654, 0.448222, 0.705967, 1.14374", \
            "0.140808, 0.177627, 0.206392, 0.247553, 0.322842, 0.463249, 0.714951, 1.14954" \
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
            "0.284614, 0.356647, 0.413001, 0.485304, 0.600399, 0.790606, 1.10761, 1.63466", \
            "0.315776, 0.387701, 0.444043, 0.516502, 0.632079, 0.822857, 1.13902, 1.66437", \
            "0.341518, 0.413372, 0.46962, 0.542046, 0.657697, 0.848686, 1.16553, 1.69256", \
            "0.386466, 0.458037, 0.514197, 0.586611, 0.702356, 0.893549, 1.21068, 1.73813", \
            "0.461421, 0.535039, 0.59193, 0.664538, 0.780338, 0.97163, 1.28885, 1.8164", \
            "0.575939, 0.654374, 0.71307, 0.786966, 0.903599, 1.09551, 1.41272, 1.94024", \
            "0.736064, 0.825507, 0.88872, 0.96533, 1.0833, 1.27528, 1.59274, 2.1207" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0774305, 0.140314, 0.204412, 0.297142, 0.455037, 0.724024, 1.17553, 1.92947", \
            "0.0774459, 0.140319, 0.204421, 0.297155, 0.45499, 0.724001, 1.17551, 1.9294", \
            "0.0774243, 0.140346, 0.204438, 0.297172, 0.454999, 0.723943, 1.17547, 1.9294", \
            "0.0776321, 0.140563, 0.204599, 0.297252, 0.455046, 0.72397, 1.17548, 1.92938", \
            "0.0823075, 0.144037, 0.206997, 0.298667, 0.455525, 0.724069, 1.17548, 1.92931", \
            "0.0928651, 0.15369, 0.215175, 0.304969, 0.460086, 0.726731, 1.1767, 1.92939", \
            "0.117194, 0.17675, 0.234676, 0.320078, 0.470044, 0.732504, 1.18031, 1.9322" \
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
            "0.173231, 0.218309, 0.253399, 0.298707, 0.371198, 0.491215, 0.691439, 1.02384", \
            "0.207458, 0.252669, 0.287925, 0.33342, 0.406249, 0.526609, 0.725943, 1.05736", \
            "0.242838, 0.287972, 0.323341, 0.368953, 0.441891, 0.562396, 0.762139, 1.09422", \
            "0.314833, 0.360033, 0.395516, 0.441262, 0.514316, 0.634952, 0.834761, 1.16678", \
            "0.439256, 0.488636, 0.525089, 0.57116, 0.64418, 0.764739, 0.964709, 1.29716", \
            "0.615636, 0.675141, 0.715284, 0.763363, 0.837302, 0.957916, 1.15747, 1.48932", \
            "0.855529, 0.931075, 0.978634, 1.03155, 1.10817, 1.22942, 1.42897, 1.76069" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0475793, 0.086067, 0.126279, 0.183784, 0.279801, 0.439928, 0.705878, 1.14825", \
            "0.0476004, 0.086032, 0.126205, 0.183743, 0.27977, 0.439967, 0.705749, 1.14836", \
            "0.0477017, 0.0861111, 0.126228, 0.183708, 0.279756, 0.439968, 0.705719, 1.14828", \
            "0.0488745, 0.0863306, 0.126241, 0.183633, 0.279628, 0.439774, 0.705651, 1.14832", \
            "0.0617974, 0.0944148, 0.131015, 0.186221, 0.280609, 0.439897, 0.705617, 1.14812", \
            "0.0852703, 0.11598, 0.148208, 0.19936, 0.289329, 0.444313, 0.707385, 1.14863", \
            "0.12008, 0.152226, 0.181626, 0.227021, 0.310457, 0.459653, 0.717165, 1.15409" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00577066, 0.00593789, 0.00605904, 0.00615905, 0.00623073, 0.00627328, 0.00631411, 0.00634052", \
            "0.00566884, 0.00583392, 0.00595248, 0.00605455, 0.00613675, 0.0061878, 0.00620302, 0.00619356", \
            "0.00562194, 0.00578061, 0.0058902, 0.00598806, 0.00607345, 0.00613356, 0.00616234, 0.00620213", \
            "0.00556849, 0.0056945, 0.00578724, 0.00587745, 0.00596806, 0.00605224, 0.00613131, 0.00624519", \
            "0.00551728, 0.00559658, 0.00567279, 0.00575479, 0.0058472, 0.00593614, 0.00599148, 0.00600622", \
            "0.00563971, 0.00563045, 0.00567405, 0.0057337, 0.00581233, 0.00590398, 0.00600084, 0.00610392", \
            "0.00614788, 0.00599434, 0.00598729, 0.0060087, 0.00605688, 0.00612846, 0.00621871, 0.00633065" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00948487, 0.00968784, 0.00978796, 0.00984612, 0.00989766, 0.00993533, 0.00996137, 0.00998973", \
            "0.00942192, 0.009622, 0.00972872, 0.00979662, 0.00984221, 0.00987453, 0.00988715, 0.00990671", \
            "0.00938386, 0.00956956, 0.00967543, 0.0097489, 0.00980192, 0.00984143, 0.00987813, 0.00989478", \
            "0.00932742, 0.00947912, 0.00958236, 0.00966569, 0.00973517, 0.00979219, 0.00984213, 0.00987542", \
            "0.00929599, 0.00939108, 0.00948309, 0.00957105, 0.00965849, 0.00974174, 0.00982282, 0.00989041", \
            "0.00944627, 0.00943488, 0.00949327, 0.00956544, 0.00965279, 0.00975013, 0.0098564, 0.00995176", \
            "0.0099841, 0.009805, 0.00980363, 0.00983745, 0.00990061, 0.00999293, 0.0101106, 0.0102333" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00626128, 0.00642842, 0.00654696, 0.00663606, 0.00669592, 0.00671575, 0.00673176, 0.00673354", \
            "0.00616783, 0.00633168, 0.00644634, 0.00654084, 0.00661048, 0.00664099, 0.0066401, 0.00662655", \
            "0.0061092, 0.00626411, 0.00636721, 0.00645675, 0.00653108, 0.00657603, 0.00659186, 0.00659948", \
            "0.00604363, 0.0061577, 0.00624136, 0.00632248, 0.00640377, 0.00647959, 0.00654463, 0.00663605", \
            "0.00602314, 0.00607468, 0.00613847, 0.00621052, 0.00629284, 0.00637437, 0.00641776, 0.0064176", \
            "0.00623852, 0.00618513, 0.00621241, 0.00626005, 0.00632806, 0.00641133, 0.00649711, 0.00658118", \
            "0.00689446, 0.00667461, 0.00664542, 0.00665104, 0.00668493, 0.00674481, 0.00682319, 0.00691915" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00942091, 0.00963322, 0.00973414, 0.00978382, 0.00980551, 0.00980996, 0.0098183, 0.00982667", \
            "0.00928081, 0.00948607, 0.00959339, 0.00965297, 0.00968036, 0.00968858, 0.00968594, 0.00968581", \
            "0.00920252, 0.00938928, 0.00949236, 0.00955817, 0.00959567, 0.00961238, 0.00962075, 0.00961678", \
            "0.00911351, 0.00925342, 0.00934768, 0.00942262, 0.00948103, 0.00951996, 0.00954615, 0.00955807", \
            "0.00904192, 0.00911432, 0.0091977, 0.00928079, 0.0093642, 0.00943899, 0.00950055, 0.00954317", \
            "0.00923187, 0.00916657, 0.00920641, 0.00926683, 0.00934507, 0.0094344, 0.00952568, 0.00960518", \
            "0.00988514, 0.00962268, 0.00958977, 0.00960204, 0.00964806, 0.00972359, 0.00982051, 0.0099185" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00631733, 0.00648699, 0.00660589, 0.00669318, 0.00673455, 0.00672564, 0.00670778, 0.00668523", \
            "0.00624987, 0.00641585, 0.006534, 0.00662876, 0.00668788, 0.00669416, 0.00666797, 0.00662144", \
            "0.00621806, 0.00637669, 0.0064836, 0.0065736, 0.00664072, 0.00666484, 0.00665537, 0.00660841", \
            "0.0061765, 0.0062936, 0.00638431, 0.00647109, 0.00655159, 0.00661476, 0.0066589, 0.00671626", \
            "0.00610974, 0.00620907, 0.00629525, 0.00638289, 0.00647522, 0.00655481, 0.00658949, 0.00658422", \
            "0.00621386, 0.00626315, 0.00633053, 0.00640672, 0.00649695, 0.0065907, 0.00667554, 0.00674781", \
            "0.00672217, 0.00666096, 0.00668913, 0.00673811, 0.00680901, 0.00689727, 0.00699472, 0.0070955" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101239, 0.0103538, 0.0103859, 0.0103801, 0.0103965, 0.010399, 0.010434, 0.0104805", \
            "0.00998558, 0.0102407, 0.010303, 0.0103202, 0.0103228, 0.0103219, 0.0103242, 0.0102995", \
            "0.00991198, 0.0101461, 0.0102299, 0.0102711, 0.0102907, 0.0103009, 0.0103114, 0.0102882", \
            "0.00981952, 0.0100286, 0.0101338, 0.0102082, 0.0102619, 0.010295, 0.0103248, 0.0103607", \
            "0.00985674, 0.0100042, 0.0101073, 0.0101984, 0.0102838, 0.0103571, 0.0104275, 0.0105072", \
            "0.010177, 0.0102126, 0.0102864, 0.0103689, 0.010463, 0.0105602, 0.0106549, 0.0107397", \
            "0.0110344, 0.0108941, 0.0109107, 0.010958, 0.0110334, 0.0111328, 0.0112481, 0.0113632" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00324887;
      rise_capacitance : 0.00323498;
      rise_capacitance_range (0.00305919, 0.00343653);
      fall_capacitance : 0.00326276;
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
      capacitance : 0.00310668;
      rise_capacitance : 0.00309376;
      rise_capacitance_range (0.00289655, 0.00335961);
      fall_capacitance : 0.0031196;
      fall_capacitance_range (0.00294166, 0.00347547);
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
      capacitance : 0.00267667;
      rise_capacitance : 0.00270653;
      rise_capacitance_range (0.00263084, 0.00275612);
      fall_capacitance : 0.00264681;
      fall_capacitance_range (0.00262785, 0.00269417);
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
