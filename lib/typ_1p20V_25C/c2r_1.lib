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
    cell_leakage_power : 132.009;
    leakage_power () {
      value : 125.467;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 133.389;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 115.212;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 134.577;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 162.137;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 115.867;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 141.307;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 152.232;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 109.743;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 130.155;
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
            "0.166467, 0.211586, 0.247331, 0.293475, 0.367162, 0.488794, 0.690564, 1.02743", \
            "0.193467, 0.238509, 0.274187, 0.320319, 0.39411, 0.516049, 0.718306, 1.05465", \
            "0.220742, 0.26566, 0.301276, 0.347375, 0.421201, 0.543242, 0.745657, 1.08239", \
            "0.272513, 0.318116, 0.353826, 0.399969, 0.473854, 0.59599, 0.798485, 1.13521", \
            "0.354684, 0.403851, 0.440665, 0.4873, 0.561411, 0.683439, 0.885953, 1.22289", \
            "0.471645, 0.527963, 0.567324, 0.615153, 0.689513, 0.811516, 1.01395, 1.3506", \
            "0.63075, 0.698305, 0.74344, 0.794681, 0.870518, 0.992513, 1.19443, 1.5309" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0473169, 0.0882591, 0.129985, 0.190187, 0.292544, 0.466752, 0.759011, 1.24669", \
            "0.0473734, 0.0882967, 0.129992, 0.190158, 0.292514, 0.46669, 0.758884, 1.24669", \
            "0.0473949, 0.0883428, 0.130047, 0.190196, 0.292515, 0.466655, 0.758912, 1.24659", \
            "0.0500302, 0.0896937, 0.130779, 0.190571, 0.292668, 0.466722, 0.758847, 1.24665", \
            "0.0588448, 0.0968333, 0.136103, 0.194256, 0.294711, 0.467574, 0.759064, 1.2466", \
            "0.0745776, 0.111598, 0.147704, 0.202392, 0.299744, 0.470469, 0.760807, 1.24757", \
            "0.0965674, 0.136732, 0.170089, 0.219658, 0.310679, 0.476119, 0.763591, 1.24962" \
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
            "0.168586, 0.205404, 0.231477, 0.26262, 0.309195, 0.382833, 0.502546, 0.701714", \
            "0.193641, 0.230348, 0.256435, 0.287603, 0.334302, 0.408169, 0.528352, 0.727017", \
            "0.218254, 0.254867, 0.280964, 0.312167, 0.358914, 0.432832, 0.55307, 0.752007", \
            "0.265578, 0.302903, 0.329207, 0.360559, 0.407435, 0.481453, 0.601754, 0.800647", \
            "0.33955, 0.380507, 0.408548, 0.441187, 0.489048, 0.563621, 0.683966, 0.88282", \
            "0.443147, 0.490356, 0.52155, 0.556638, 0.606513, 0.682361, 0.803323, 1.00238", \
            "0.579012, 0.635708, 0.672483, 0.71217, 0.766019, 0.844557, 0.966705, 1.1659" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0431391, 0.0681347, 0.0910643, 0.122807, 0.176431, 0.268848, 0.426559, 0.692708", \
            "0.043122, 0.0681395, 0.0910512, 0.122777, 0.176385, 0.268796, 0.426483, 0.692742", \
            "0.0431711, 0.0682363, 0.0911164, 0.122809, 0.176396, 0.268792, 0.426429, 0.692582", \
            "0.0457879, 0.0697985, 0.0920832, 0.123416, 0.176702, 0.268956, 0.426441, 0.692618", \
            "0.0540476, 0.0778016, 0.0992401, 0.129378, 0.181139, 0.271558, 0.42768, 0.692961", \
            "0.0684067, 0.0923478, 0.112713, 0.141158, 0.190541, 0.27828, 0.431911, 0.695338", \
            "0.0890994, 0.115469, 0.135388, 0.161829, 0.207534, 0.290607, 0.439635, 0.699786" \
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
            "0.164671, 0.209809, 0.245553, 0.29168, 0.365306, 0.486858, 0.688564, 1.02564", \
            "0.191623, 0.236653, 0.272309, 0.3184, 0.392147, 0.51401, 0.716169, 1.05245", \
            "0.220475, 0.265346, 0.300924, 0.346979, 0.420754, 0.542735, 0.745071, 1.08169", \
            "0.277551, 0.32294, 0.358537, 0.404581, 0.478366, 0.600408, 0.802827, 1.13943", \
            "0.364613, 0.414488, 0.451168, 0.497674, 0.571719, 0.693569, 0.895895, 1.23266", \
            "0.482537, 0.541444, 0.581134, 0.628657, 0.702571, 0.824314, 1.02683, 1.36335", \
            "0.638716, 0.710003, 0.756916, 0.80867, 0.88394, 1.00515, 1.20665, 1.54302" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0473993, 0.0883245, 0.130028, 0.19021, 0.292589, 0.46678, 0.758981, 1.24682", \
            "0.0473158, 0.0882571, 0.12999, 0.190176, 0.292512, 0.46671, 0.758921, 1.24668", \
            "0.0473758, 0.0883486, 0.130059, 0.190209, 0.292514, 0.466667, 0.758908, 1.24661", \
            "0.0507669, 0.0898947, 0.130857, 0.190598, 0.292651, 0.466709, 0.758882, 1.24666", \
            "0.0630219, 0.0990249, 0.137368, 0.195003, 0.295158, 0.467799, 0.75904, 1.24666", \
            "0.0818813, 0.117674, 0.151613, 0.204488, 0.300705, 0.471204, 0.761405, 1.24807", \
            "0.105652, 0.146595, 0.178434, 0.225296, 0.313451, 0.477083, 0.764183, 1.25057" \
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
            "0.177816, 0.214731, 0.240833, 0.271957, 0.318513, 0.392011, 0.511745, 0.711003", \
            "0.203239, 0.239947, 0.266033, 0.297182, 0.343841, 0.417643, 0.5377, 0.736201", \
            "0.231344, 0.267904, 0.293974, 0.325154, 0.371866, 0.445731, 0.56591, 0.764697", \
            "0.288032, 0.325024, 0.351312, 0.382683, 0.429585, 0.503616, 0.623925, 0.82276", \
            "0.375064, 0.416786, 0.444841, 0.477387, 0.525202, 0.599759, 0.720168, 0.91925", \
            "0.489164, 0.539227, 0.571345, 0.606647, 0.656287, 0.731703, 0.85253, 1.05191", \
            "0.63358, 0.694653, 0.73384, 0.775091, 0.829472, 0.907461, 1.02869, 1.22741" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0431657, 0.0681881, 0.0910553, 0.12283, 0.176476, 0.268915, 0.426578, 0.69289", \
            "0.0431597, 0.0681901, 0.0910321, 0.122783, 0.176411, 0.268824, 0.426465, 0.692718", \
            "0.0431737, 0.068279, 0.0911089, 0.12282, 0.17642, 0.268747, 0.426477, 0.692726", \
            "0.045478, 0.069462, 0.091912, 0.123325, 0.176704, 0.268922, 0.426534, 0.69267", \
            "0.057887, 0.0800377, 0.100528, 0.130061, 0.181395, 0.271679, 0.427696, 0.692831", \
            "0.076899, 0.099878, 0.118471, 0.144893, 0.192395, 0.279036, 0.432527, 0.695859", \
            "0.100803, 0.12805, 0.147059, 0.171368, 0.213741, 0.293476, 0.440431, 0.700088" \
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
            "0.170324, 0.21548, 0.251225, 0.297314, 0.370836, 0.492178, 0.693606, 1.03044", \
            "0.196129, 0.241182, 0.276855, 0.322948, 0.396671, 0.518496, 0.720652, 1.05711", \
            "0.216107, 0.260982, 0.296589, 0.342666, 0.416446, 0.538388, 0.740709, 1.0774", \
            "0.248669, 0.294593, 0.330429, 0.376574, 0.450403, 0.572445, 0.774841, 1.11148", \
            "0.297672, 0.345694, 0.382452, 0.429211, 0.503457, 0.625819, 0.828229, 1.16496", \
            "0.364853, 0.417809, 0.456535, 0.50441, 0.579139, 0.701505, 0.904157, 1.24109", \
            "0.444137, 0.507434, 0.551308, 0.602564, 0.67936, 0.802595, 1.00534, 1.34207" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0473091, 0.0882483, 0.12997, 0.19017, 0.292538, 0.466708, 0.758932, 1.24679", \
            "0.0473531, 0.0882703, 0.129997, 0.19018, 0.292519, 0.466683, 0.758878, 1.24673", \
            "0.0473775, 0.088372, 0.13007, 0.190218, 0.292546, 0.466719, 0.758929, 1.24669", \
            "0.0495769, 0.0900014, 0.131129, 0.190738, 0.292724, 0.466721, 0.758942, 1.24671", \
            "0.0543994, 0.0944145, 0.134796, 0.193563, 0.29474, 0.467897, 0.759373, 1.24665", \
            "0.0654814, 0.104866, 0.143531, 0.200216, 0.298864, 0.470136, 0.760946, 1.24781", \
            "0.0880647, 0.128891, 0.164941, 0.217411, 0.311029, 0.47769, 0.764905, 1.24994" \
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
            "0.11204, 0.140303, 0.161904, 0.189547, 0.233432, 0.305629, 0.425279, 0.625234", \
            "0.145171, 0.173407, 0.19514, 0.222865, 0.266899, 0.339418, 0.459471, 0.658845", \
            "0.179292, 0.207531, 0.229339, 0.257143, 0.301241, 0.373834, 0.493993, 0.693478", \
            "0.241329, 0.271209, 0.293405, 0.321318, 0.365445, 0.438031, 0.558254, 0.757958", \
            "0.33115, 0.366037, 0.390042, 0.419001, 0.463606, 0.536242, 0.656249, 0.855835", \
            "0.454727, 0.497444, 0.52497, 0.556184, 0.602047, 0.675022, 0.795096, 0.994603", \
            "0.625637, 0.678559, 0.711961, 0.747762, 0.796879, 0.871206, 0.991484, 1.19112" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0298139, 0.0535216, 0.0778442, 0.112497, 0.170373, 0.267098, 0.427956, 0.695912", \
            "0.0298572, 0.0535567, 0.077822, 0.112472, 0.170346, 0.267074, 0.427967, 0.695812", \
            "0.0301998, 0.053633, 0.0778304, 0.11244, 0.170297, 0.267027, 0.427942, 0.695764", \
            "0.0358765, 0.0566822, 0.0795672, 0.113329, 0.170568, 0.267034, 0.42787, 0.695838", \
            "0.0473802, 0.06719, 0.087928, 0.119556, 0.174525, 0.268926, 0.428507, 0.695972", \
            "0.0646675, 0.0849819, 0.103849, 0.132636, 0.184507, 0.27591, 0.432775, 0.698113", \
            "0.0904311, 0.112538, 0.130436, 0.156246, 0.203483, 0.289858, 0.442788, 0.705571" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.007094, 0.00728693, 0.00744135, 0.00756937, 0.00767819, 0.00775425, 0.00781928, 0.00792528", \
            "0.00693451, 0.00711699, 0.0072575, 0.00738215, 0.00749403, 0.00757045, 0.00761359, 0.00767087", \
            "0.00687375, 0.00701942, 0.00713941, 0.00725543, 0.00737492, 0.00747544, 0.00757325, 0.00776446", \
            "0.00682173, 0.00690515, 0.00700366, 0.0071102, 0.00723144, 0.00734442, 0.00741435, 0.00739723", \
            "0.00698287, 0.00695154, 0.00700613, 0.00708351, 0.00718861, 0.00730928, 0.00743109, 0.00754717", \
            "0.00764446, 0.00742555, 0.00741258, 0.00743956, 0.00750446, 0.00760058, 0.00771562, 0.00785067", \
            "0.00922372, 0.00873177, 0.00862244, 0.00857706, 0.00857704, 0.00862396, 0.00870829, 0.00884045" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0119185, 0.0121517, 0.0122807, 0.012361, 0.0123992, 0.0124377, 0.0124521, 0.0124307", \
            "0.0118158, 0.0120295, 0.0121625, 0.0122535, 0.0123173, 0.0123637, 0.0124014, 0.0123878", \
            "0.0117582, 0.0119348, 0.0120651, 0.0121669, 0.0122474, 0.0123099, 0.0123622, 0.0123861", \
            "0.0117244, 0.0118348, 0.0119557, 0.0120672, 0.0121713, 0.0122633, 0.012345, 0.0124164", \
            "0.0119162, 0.0118938, 0.0119768, 0.0120742, 0.0121849, 0.0122998, 0.0124156, 0.0125156", \
            "0.0126055, 0.0123714, 0.0123837, 0.0124396, 0.0125289, 0.0126455, 0.0127829, 0.0129191", \
            "0.0141586, 0.0136499, 0.013552, 0.013535, 0.0135718, 0.0136616, 0.0138006, 0.0139644" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0077401, 0.00793204, 0.00808286, 0.0082003, 0.00828041, 0.00832762, 0.00834791, 0.00840573", \
            "0.00756533, 0.00774434, 0.00787765, 0.00799269, 0.0080893, 0.00814742, 0.00817198, 0.00822212", \
            "0.00748941, 0.00762385, 0.00773339, 0.00783861, 0.00794583, 0.00803201, 0.00811365, 0.0082845", \
            "0.00746787, 0.00751714, 0.00759908, 0.00769218, 0.00780066, 0.00790219, 0.00796314, 0.00792087", \
            "0.00773299, 0.00764369, 0.00767595, 0.0077364, 0.00782659, 0.00793425, 0.00804108, 0.00813802", \
            "0.00856107, 0.00825246, 0.00820996, 0.00821557, 0.00826052, 0.00833955, 0.00844082, 0.00855431", \
            "0.0103796, 0.00977072, 0.0096201, 0.00954484, 0.00951718, 0.00954053, 0.00960508, 0.00971449" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011807, 0.0120526, 0.0121817, 0.0122481, 0.0122718, 0.0122731, 0.0122556, 0.0122357", \
            "0.0115789, 0.0117954, 0.0119248, 0.012005, 0.0120484, 0.0120657, 0.012072, 0.0120564", \
            "0.0114855, 0.0116528, 0.0117727, 0.011863, 0.0119272, 0.0119654, 0.0119875, 0.011993", \
            "0.0114158, 0.0115032, 0.0116124, 0.0117158, 0.0118119, 0.011889, 0.0119445, 0.0119831", \
            "0.0116491, 0.0115555, 0.0116144, 0.011697, 0.0117982, 0.011904, 0.0120053, 0.012094", \
            "0.0124842, 0.0121283, 0.0120972, 0.0121245, 0.0121924, 0.0122894, 0.0124031, 0.0125122", \
            "0.0142691, 0.0136154, 0.0134492, 0.0133849, 0.0133831, 0.0134394, 0.0135428, 0.0136682" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00780952, 0.00800429, 0.00815715, 0.00826944, 0.00833116, 0.00833923, 0.00831842, 0.00834528", \
            "0.00768935, 0.00787204, 0.00800918, 0.00812338, 0.00820725, 0.00823702, 0.00822672, 0.00821326", \
            "0.00763948, 0.00777374, 0.00789025, 0.00799978, 0.00810254, 0.00816842, 0.00822239, 0.00835845", \
            "0.00754133, 0.00765144, 0.00776314, 0.00787664, 0.00799505, 0.0080889, 0.00811892, 0.00810762", \
            "0.00764817, 0.00769842, 0.00778745, 0.00788834, 0.0080073, 0.00812576, 0.00822711, 0.00830917", \
            "0.00827968, 0.0081956, 0.00823422, 0.00830128, 0.00839828, 0.00851436, 0.00863596, 0.00875907", \
            "0.0102295, 0.00987119, 0.00982245, 0.00982351, 0.00986627, 0.00994695, 0.0100534, 0.0101857" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126918, 0.0130042, 0.0130486, 0.0130592, 0.0130568, 0.0130766, 0.0130878, 0.0131481", \
            "0.0124902, 0.0127899, 0.012889, 0.0129347, 0.0129547, 0.0129646, 0.0129769, 0.0129139", \
            "0.0123919, 0.0126606, 0.0127883, 0.0128717, 0.0129254, 0.0129593, 0.0129788, 0.0129816", \
            "0.0124356, 0.0126308, 0.0127644, 0.0128755, 0.0129709, 0.0130466, 0.0131234, 0.0132241", \
            "0.0128446, 0.0129014, 0.013004, 0.0131122, 0.0132269, 0.0133352, 0.0134331, 0.013514", \
            "0.0139642, 0.0137955, 0.0138324, 0.0139044, 0.0140065, 0.0141278, 0.0142574, 0.0143786", \
            "0.0163681, 0.0158852, 0.0158196, 0.0158247, 0.0158799, 0.0159823, 0.0161227, 0.016282" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00328901;
      rise_capacitance : 0.00326365;
      rise_capacitance_range (0.00300735, 0.00349349);
      fall_capacitance : 0.00331437;
      fall_capacitance_range (0.00316918, 0.00342934);
      internal_power () {
        when : "!B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00215532, -0.00220428, -0.00220927, -0.00221256, -0.00221404, -0.00221493, -0.00221549" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00219872, 0.00219962, 0.00219922, 0.00219866, 0.00219882, 0.00219908, 0.00219908" \
          );
        }
      }
      internal_power () {
        when : "!B&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0021313, -0.00213562, -0.00213604, -0.00213631, -0.00213608, -0.00213526, -0.00213409" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00215222, 0.00213681, 0.00213446, 0.00213265, 0.00213176, 0.0021311, 0.00213045" \
          );
        }
      }
      internal_power () {
        when : "B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00168996, -0.00174948, -0.00175628, -0.00175769, -0.00175195, -0.00173348, -0.00170256" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0023571, 0.0023605, 0.00236231, 0.00236676, 0.00237648, 0.00239486, 0.0024261" \
          );
        }
      }
      internal_power () {
        when : "B&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00193315, -0.00201532, -0.00203447, -0.00205154, -0.00206633, -0.00207912, -0.0020908" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00238152, 0.00242107, 0.00242098, 0.00242404, 0.00242577, 0.00242768, 0.00242969" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00312113;
      rise_capacitance : 0.00309584;
      rise_capacitance_range (0.00284418, 0.003415);
      fall_capacitance : 0.00314643;
      fall_capacitance_range (0.00293123, 0.00353959);
      internal_power () {
        when : "!A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00167149, -0.00170585, -0.00170887, -0.00171031, -0.00171057, -0.00170972, -0.00170791" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0018009, 0.00180586, 0.00180657, 0.0018072, 0.00180829, 0.00181006, 0.00181253" \
          );
        }
      }
      internal_power () {
        when : "!A&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00145921, -0.00149177, -0.00149479, -0.0014962, -0.00149645, -0.00149581, -0.00149423" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00178295, 0.0017521, 0.00174902, 0.00174699, 0.00174598, 0.00174595, 0.00174704" \
          );
        }
      }
      internal_power () {
        when : "A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00120814, -0.00125486, -0.00126013, -0.0012593, -0.00124989, -0.00122846, -0.00119303" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00170075, 0.00173328, 0.00173963, 0.00174795, 0.00176269, 0.00178899, 0.00183108" \
          );
        }
      }
      internal_power () {
        when : "A&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00128114, -0.00130991, -0.0013166, -0.00132226, -0.001327, -0.00133083, -0.00133389" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00170261, 0.00173046, 0.00173129, 0.00173389, 0.00173447, 0.00173494, 0.0017352" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00270141;
      rise_capacitance : 0.00273612;
      rise_capacitance_range (0.00269982, 0.00275148);
      fall_capacitance : 0.00266671;
      fall_capacitance_range (0.00262013, 0.00274733);
      internal_power () {
        when : "!A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00126898, -0.00127294, -0.00127313, -0.00127327, -0.00127343, -0.00127339, -0.00127341" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00124968, 0.00126685, 0.00126768, 0.00126855, 0.00127018, 0.00127309, 0.00127762" \
          );
        }
      }
      internal_power () {
        when : "!A&B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00109569, -0.00112337, -0.00112516, -0.00112467, -0.00112204, -0.00111756, -0.00111154" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00124863, 0.0012672, 0.00126863, 0.00127037, 0.00127295, 0.00127683, 0.00128214" \
          );
        }
      }
      internal_power () {
        when : "A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00111432, -0.00114314, -0.00114616, -0.00114787, -0.0011488, -0.0011493, -0.00114956" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00123545, 0.00125294, 0.00125325, 0.00125297, 0.00125218, 0.00125126, 0.0012504" \
          );
        }
      }
    }
  }
}
