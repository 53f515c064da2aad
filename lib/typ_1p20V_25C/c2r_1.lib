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
    cell_leakage_power : 132.007;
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
      value : 134.569;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 162.14;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 115.867;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 141.292;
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
            "0.171744, 0.216997, 0.25288, 0.299136, 0.37296, 0.494642, 0.696433, 1.03332", \
            "0.198795, 0.243977, 0.279803, 0.326034, 0.399883, 0.521854, 0.724143, 1.06047", \
            "0.226079, 0.271136, 0.306898, 0.353097, 0.42697, 0.549027, 0.751453, 1.08823", \
            "0.278312, 0.323903, 0.35975, 0.405995, 0.47992, 0.602078, 0.804596, 1.14128", \
            "0.361795, 0.410953, 0.447906, 0.494667, 0.568837, 0.69088, 0.893404, 1.23034", \
            "0.481075, 0.537271, 0.576801, 0.624803, 0.699293, 0.821376, 1.02387, 1.36051", \
            "0.643448, 0.710857, 0.756152, 0.807629, 0.883689, 1.00582, 1.2078, 1.5443" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0490219, 0.0898043, 0.131399, 0.191501, 0.293648, 0.467701, 0.75996, 1.24764", \
            "0.0488898, 0.0898574, 0.131441, 0.191456, 0.293603, 0.467666, 0.759807, 1.2476", \
            "0.0489006, 0.0899078, 0.13149, 0.191485, 0.293596, 0.467666, 0.75977, 1.24755", \
            "0.051379, 0.0910921, 0.132161, 0.191822, 0.293747, 0.467671, 0.759818, 1.24758", \
            "0.0600769, 0.0981569, 0.13745, 0.195499, 0.295773, 0.468538, 0.75993, 1.24759", \
            "0.075654, 0.112875, 0.149085, 0.203727, 0.300909, 0.471508, 0.761722, 1.24851", \
            "0.0977773, 0.138035, 0.171518, 0.221109, 0.312018, 0.477286, 0.764596, 1.25065" \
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
            "0.173125, 0.210078, 0.236348, 0.267687, 0.314556, 0.388329, 0.508095, 0.707272", \
            "0.198301, 0.235137, 0.261426, 0.292793, 0.339678, 0.41367, 0.533909, 0.732572", \
            "0.222903, 0.259659, 0.285965, 0.317359, 0.364281, 0.438327, 0.558643, 0.757567", \
            "0.27055, 0.307928, 0.334395, 0.365936, 0.412987, 0.487127, 0.607495, 0.806368", \
            "0.345574, 0.386538, 0.414731, 0.447557, 0.495597, 0.570305, 0.6907, 0.889618", \
            "0.450905, 0.498065, 0.529421, 0.564727, 0.614849, 0.690908, 0.812005, 1.01107", \
            "0.589354, 0.645958, 0.682903, 0.722855, 0.777022, 0.855865, 0.978194, 1.17748" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0444242, 0.0694893, 0.092361, 0.124043, 0.177516, 0.269736, 0.427204, 0.693359", \
            "0.0443949, 0.0694667, 0.0923261, 0.124033, 0.177453, 0.269685, 0.427204, 0.693326", \
            "0.044447, 0.069555, 0.0923961, 0.12406, 0.177489, 0.269684, 0.42717, 0.693226", \
            "0.0468012, 0.0709595, 0.0932521, 0.124583, 0.177763, 0.269796, 0.427241, 0.693266", \
            "0.0549712, 0.0788964, 0.100424, 0.130532, 0.182149, 0.272445, 0.428361, 0.693449", \
            "0.0693287, 0.0934178, 0.113906, 0.142398, 0.191674, 0.279362, 0.432857, 0.696004", \
            "0.090136, 0.116633, 0.1367, 0.163239, 0.208927, 0.291844, 0.440627, 0.700415" \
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
            "0.169754, 0.215022, 0.250908, 0.297134, 0.370903, 0.492486, 0.694224, 1.0313", \
            "0.196802, 0.241975, 0.277777, 0.323968, 0.397778, 0.519683, 0.721833, 1.05812", \
            "0.225634, 0.270646, 0.30637, 0.352527, 0.426359, 0.548358, 0.750704, 1.08736", \
            "0.283192, 0.328566, 0.364303, 0.410448, 0.484285, 0.606352, 0.808785, 1.14535", \
            "0.371925, 0.421762, 0.458599, 0.505237, 0.579326, 0.701208, 0.903564, 1.24035", \
            "0.492363, 0.551157, 0.591053, 0.638798, 0.712859, 0.834686, 1.03723, 1.37374", \
            "0.651772, 0.723027, 0.770161, 0.822201, 0.897776, 1.01914, 1.2207, 1.55706" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0489147, 0.0898847, 0.131473, 0.191498, 0.29368, 0.467733, 0.759948, 1.24771", \
            "0.0489418, 0.0898158, 0.131429, 0.191479, 0.293601, 0.46766, 0.759795, 1.24762", \
            "0.0489393, 0.0899015, 0.131494, 0.19151, 0.293602, 0.467668, 0.759776, 1.24755", \
            "0.0518695, 0.0912247, 0.132211, 0.191857, 0.293728, 0.467683, 0.759813, 1.24757", \
            "0.0640942, 0.100267, 0.138633, 0.196239, 0.296193, 0.468725, 0.75994, 1.24752", \
            "0.0829548, 0.118881, 0.152958, 0.205874, 0.301892, 0.472217, 0.762289, 1.24891", \
            "0.106931, 0.147991, 0.179989, 0.226942, 0.314915, 0.478272, 0.765176, 1.25132" \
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
            "0.181934, 0.218974, 0.245273, 0.276593, 0.323421, 0.397054, 0.516837, 0.716121", \
            "0.207515, 0.244372, 0.270654, 0.301998, 0.348848, 0.422783, 0.542917, 0.741436", \
            "0.235606, 0.27232, 0.298593, 0.329964, 0.376858, 0.450857, 0.571085, 0.76988", \
            "0.292598, 0.329662, 0.356128, 0.387672, 0.434736, 0.508881, 0.629234, 0.828091", \
            "0.381183, 0.422871, 0.451075, 0.483817, 0.531815, 0.606475, 0.726905, 0.92595", \
            "0.497384, 0.547437, 0.57974, 0.615295, 0.665207, 0.740852, 0.861799, 1.06122", \
            "0.644579, 0.70566, 0.745092, 0.78665, 0.841429, 0.919783, 1.04124, 1.24001" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0444337, 0.0694639, 0.092362, 0.124103, 0.177552, 0.26975, 0.427327, 0.693456", \
            "0.0443983, 0.0694977, 0.092357, 0.124029, 0.177492, 0.269694, 0.427174, 0.693223", \
            "0.044411, 0.0695869, 0.0924254, 0.124065, 0.177503, 0.269733, 0.427127, 0.693318", \
            "0.0464562, 0.0706527, 0.0931252, 0.124528, 0.17776, 0.269836, 0.427224, 0.693153", \
            "0.0587957, 0.0810912, 0.101696, 0.131217, 0.182385, 0.27249, 0.428287, 0.69353", \
            "0.0778479, 0.101024, 0.119713, 0.146222, 0.193629, 0.28015, 0.433361, 0.696615", \
            "0.101995, 0.129393, 0.148557, 0.173, 0.215358, 0.294882, 0.441567, 0.700835" \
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
            "0.175225, 0.22052, 0.256399, 0.30256, 0.376165, 0.497434, 0.698784, 1.03555", \
            "0.201238, 0.246427, 0.282228, 0.328395, 0.402106, 0.523876, 0.725977, 1.06233", \
            "0.221285, 0.266272, 0.302, 0.348153, 0.421925, 0.54384, 0.746091, 1.08273", \
            "0.254029, 0.30004, 0.335983, 0.382217, 0.456063, 0.578085, 0.780438, 1.11701", \
            "0.303815, 0.351842, 0.388706, 0.43553, 0.509779, 0.63213, 0.83454, 1.17123", \
            "0.372462, 0.42529, 0.464123, 0.512103, 0.586867, 0.709229, 0.911839, 1.24871", \
            "0.454172, 0.517187, 0.561087, 0.612447, 0.689324, 0.812599, 1.01532, 1.35201" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0488671, 0.089849, 0.131437, 0.19146, 0.293628, 0.467699, 0.759863, 1.24773", \
            "0.0490114, 0.089778, 0.131398, 0.191504, 0.293634, 0.467695, 0.759846, 1.24763", \
            "0.0489458, 0.0899812, 0.131545, 0.191516, 0.29364, 0.467663, 0.759853, 1.24754", \
            "0.0510543, 0.0915207, 0.132541, 0.192004, 0.293812, 0.467726, 0.759809, 1.24761", \
            "0.0558333, 0.0957712, 0.136076, 0.194744, 0.295731, 0.468767, 0.76028, 1.24762", \
            "0.066585, 0.106111, 0.144771, 0.20137, 0.299878, 0.470966, 0.761692, 1.24865", \
            "0.0889253, 0.129755, 0.165908, 0.21849, 0.311974, 0.478509, 0.765593, 1.2506" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_cond : "(A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "(!A&B) | (A&!B)";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111083, 0.140159, 0.162106, 0.189941, 0.233905, 0.305753, 0.424771, 0.623794", \
            "0.144474, 0.17363, 0.195746, 0.223658, 0.267635, 0.339794, 0.459208, 0.657611", \
            "0.178604, 0.207822, 0.230035, 0.258025, 0.302047, 0.374249, 0.493733, 0.69221", \
            "0.239994, 0.271199, 0.293947, 0.322135, 0.366219, 0.438424, 0.557933, 0.756581", \
            "0.328544, 0.365431, 0.390429, 0.420036, 0.464884, 0.53727, 0.656589, 0.855073", \
            "0.449611, 0.495137, 0.524357, 0.556929, 0.60374, 0.6769, 0.796396, 0.994788", \
            "0.614908, 0.671618, 0.707553, 0.745728, 0.797017, 0.872615, 0.992778, 1.19128" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0307953, 0.0541363, 0.0769856, 0.109439, 0.164751, 0.259541, 0.419451, 0.686939", \
            "0.0309507, 0.0541565, 0.0768989, 0.109388, 0.164717, 0.259524, 0.419399, 0.686955", \
            "0.0312962, 0.0542749, 0.0769093, 0.109362, 0.164679, 0.259495, 0.419347, 0.686968", \
            "0.0365258, 0.0575507, 0.0789661, 0.110443, 0.165104, 0.259537, 0.419369, 0.686934", \
            "0.0481384, 0.0680695, 0.0876974, 0.117096, 0.169358, 0.261653, 0.420128, 0.687084", \
            "0.06474, 0.0855704, 0.10362, 0.130285, 0.178833, 0.267504, 0.423231, 0.688775", \
            "0.0853154, 0.109678, 0.127929, 0.152434, 0.196354, 0.279124, 0.429784, 0.692285" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_cond : "A == 1'b1 && B == 1'b1";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "A&B";
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11458, 0.142801, 0.164432, 0.192083, 0.236073, 0.308218, 0.427848, 0.62773", \
            "0.147788, 0.176037, 0.197812, 0.225566, 0.269576, 0.342055, 0.462062, 0.661373", \
            "0.181886, 0.210166, 0.232029, 0.259871, 0.303946, 0.376505, 0.496617, 0.696085", \
            "0.244491, 0.274287, 0.296543, 0.3245, 0.368625, 0.441187, 0.561341, 0.760971", \
            "0.335481, 0.370304, 0.394398, 0.423434, 0.468062, 0.540672, 0.660625, 0.860189", \
            "0.46071, 0.503341, 0.531009, 0.562387, 0.608371, 0.681378, 0.801381, 1.00082", \
            "0.63367, 0.686556, 0.720158, 0.756206, 0.805577, 0.880051, 1.00035, 1.19991" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303737, 0.0545079, 0.0786745, 0.113231, 0.171067, 0.267893, 0.428821, 0.69677", \
            "0.0302844, 0.0544038, 0.0786235, 0.113172, 0.17106, 0.267885, 0.428812, 0.696723", \
            "0.0304411, 0.0545387, 0.0786484, 0.113136, 0.171007, 0.267841, 0.42876, 0.696696", \
            "0.0355091, 0.057376, 0.0802902, 0.113987, 0.171246, 0.267771, 0.428658, 0.696667", \
            "0.0471531, 0.0677751, 0.0887168, 0.120242, 0.175156, 0.269594, 0.429372, 0.696847", \
            "0.0654895, 0.0858766, 0.104806, 0.133502, 0.18528, 0.276737, 0.433521, 0.698904", \
            "0.0912588, 0.113668, 0.131615, 0.157363, 0.204525, 0.290975, 0.443686, 0.706283" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0075058, 0.00769168, 0.00784359, 0.0079722, 0.00807094, 0.00812743, 0.00815998, 0.00821431", \
            "0.00735633, 0.00753267, 0.00767126, 0.00779651, 0.00790623, 0.00798203, 0.00801885, 0.0080487", \
            "0.00729722, 0.00744014, 0.00755881, 0.00767459, 0.00779036, 0.00789062, 0.00798091, 0.00815908", \
            "0.00724156, 0.00732395, 0.00742114, 0.0075272, 0.00764712, 0.0077596, 0.00783521, 0.00781705", \
            "0.00739377, 0.00736686, 0.00742036, 0.00749607, 0.00760008, 0.00771846, 0.00784115, 0.0079574", \
            "0.00804133, 0.00783355, 0.00782034, 0.00784732, 0.00790993, 0.00800376, 0.00811848, 0.00825249", \
            "0.00960517, 0.00913245, 0.00902324, 0.0089769, 0.00897436, 0.00901994, 0.00910515, 0.00922307" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0121533, 0.0123759, 0.0125024, 0.0125827, 0.0126399, 0.0126892, 0.012733, 0.0127593", \
            "0.0120429, 0.0122471, 0.0123775, 0.012468, 0.0125326, 0.0125815, 0.0126245, 0.0126202", \
            "0.0119825, 0.0121525, 0.0122798, 0.0123801, 0.0124603, 0.0125236, 0.0125782, 0.012609", \
            "0.0119457, 0.0120522, 0.01217, 0.0122796, 0.0123821, 0.0124732, 0.0125546, 0.0126261", \
            "0.0121296, 0.0121092, 0.0121898, 0.0122852, 0.0123937, 0.0125073, 0.012622, 0.0127208", \
            "0.0128086, 0.0125833, 0.0125939, 0.0126476, 0.0127344, 0.0128489, 0.0129845, 0.0131194", \
            "0.0143572, 0.0138618, 0.0137628, 0.0137433, 0.0137765, 0.0138627, 0.0139983, 0.0141594" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00815164, 0.0083374, 0.00848594, 0.0086035, 0.00868349, 0.00871881, 0.0087221, 0.00874802", \
            "0.00799075, 0.0081641, 0.00829596, 0.00841137, 0.00850762, 0.00856501, 0.00858697, 0.00861361", \
            "0.00791598, 0.00804877, 0.00815735, 0.00826244, 0.00836655, 0.008452, 0.00852743, 0.0086856", \
            "0.00788978, 0.0079399, 0.00802088, 0.00811338, 0.0082209, 0.00832218, 0.00839013, 0.00835317", \
            "0.00814636, 0.00806417, 0.00809511, 0.00815448, 0.00824299, 0.00834824, 0.00845607, 0.00855232", \
            "0.00896127, 0.00866694, 0.00862444, 0.00862921, 0.00867224, 0.00874994, 0.0088498, 0.00896141", \
            "0.0107655, 0.0101794, 0.0100291, 0.00995224, 0.0099223, 0.00994372, 0.0100093, 0.010112" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0120111, 0.012244, 0.0123692, 0.0124352, 0.0124667, 0.0124774, 0.0124821, 0.0124989", \
            "0.0117748, 0.0119839, 0.0121105, 0.0121899, 0.0122343, 0.0122538, 0.0122638, 0.0122562", \
            "0.0116809, 0.0118437, 0.0119606, 0.0120495, 0.0121133, 0.0121518, 0.0121756, 0.0121856", \
            "0.0116119, 0.0116976, 0.0118032, 0.011904, 0.0119978, 0.0120734, 0.0121285, 0.0121665", \
            "0.0118438, 0.0117547, 0.0118108, 0.0118908, 0.011989, 0.0120922, 0.0121911, 0.0122758", \
            "0.0126743, 0.0123293, 0.0122964, 0.0123213, 0.0123857, 0.0124798, 0.0125908, 0.012698", \
            "0.0144585, 0.0138202, 0.0136528, 0.0135855, 0.0135795, 0.0136315, 0.0137315, 0.0138526" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00822551, 0.00841528, 0.00856262, 0.00866518, 0.00870409, 0.00867394, 0.00860957, 0.00858632", \
            "0.00811793, 0.00829299, 0.00842377, 0.00852921, 0.0085971, 0.00860413, 0.00856468, 0.00850351", \
            "0.00806904, 0.00819218, 0.00829932, 0.00839973, 0.00848639, 0.00853553, 0.00856155, 0.0086679", \
            "0.00794076, 0.00804359, 0.00814833, 0.00825594, 0.0083663, 0.00845001, 0.00846528, 0.00842667", \
            "0.00802555, 0.0080721, 0.00815728, 0.00825409, 0.00836787, 0.00848087, 0.00857227, 0.00864262", \
            "0.00863306, 0.00855331, 0.00859001, 0.00865418, 0.00874721, 0.00885987, 0.00897632, 0.00909011", \
            "0.0105434, 0.0102056, 0.0101568, 0.0101565, 0.0101961, 0.0102745, 0.0103782, 0.0105023" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0130742, 0.0133351, 0.0133566, 0.0133361, 0.0133256, 0.0133287, 0.0133485, 0.0134219", \
            "0.0128651, 0.0131351, 0.0132142, 0.0132371, 0.0132352, 0.0132233, 0.013222, 0.013156", \
            "0.0127564, 0.0130008, 0.0131138, 0.0131798, 0.0132141, 0.0132261, 0.0132288, 0.0132163", \
            "0.0127817, 0.0129612, 0.0130857, 0.0131858, 0.0132659, 0.0133231, 0.0133793, 0.013463", \
            "0.0131682, 0.0132197, 0.0133162, 0.0134173, 0.0135225, 0.0136179, 0.0136993, 0.0137623", \
            "0.0142659, 0.0141022, 0.0141352, 0.0142024, 0.014298, 0.0144109, 0.0145289, 0.0146358", \
            "0.016652, 0.0161841, 0.0161164, 0.0161175, 0.0161675, 0.0162635, 0.0163962, 0.0165441" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00334314;
      rise_capacitance : 0.00332719;
      rise_capacitance_range (0.00311256, 0.0035628);
      fall_capacitance : 0.00335908;
      fall_capacitance_range (0.00318603, 0.00352017);
      internal_power () {
        when : "!B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00222197, -0.00222819, -0.00222867, -0.0022293, -0.00222934, -0.00222949, -0.00222965" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00221626, 0.00221715, 0.00221682, 0.00221633, 0.00221654, 0.00221686, 0.0022169" \
          );
        }
      }
      internal_power () {
        when : "!B&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00215155, -0.00215604, -0.00215644, -0.00215654, -0.00215636, -0.00215557, -0.00215442" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00217313, 0.00215542, 0.00215265, 0.00215053, 0.00214938, 0.00214851, 0.00214771" \
          );
        }
      }
      internal_power () {
        when : "B&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00170482, -0.00172082, -0.00172254, -0.00172126, -0.00171238, -0.00169169, -0.00165901" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00237544, 0.00237833, 0.00238009, 0.00238449, 0.00239413, 0.0024124, 0.00244356" \
          );
        }
      }
      internal_power () {
        when : "B&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0019419, -0.00202455, -0.00204388, -0.00206107, -0.00207591, -0.00208872, -0.00210039" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00247174, 0.00247563, 0.00247288, 0.00247282, 0.00247333, 0.00247452, 0.00247619" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00316546;
      rise_capacitance : 0.00314799;
      rise_capacitance_range (0.00292433, 0.0034519);
      fall_capacitance : 0.00318293;
      fall_capacitance_range (0.00300685, 0.00356533);
      internal_power () {
        when : "!A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00171198, -0.00171654, -0.00171642, -0.00171603, -0.00171525, -0.00171393, -0.00171189" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00181893, 0.0018219, 0.00182207, 0.0018222, 0.00182284, 0.00182426, 0.00182636" \
          );
        }
      }
      internal_power () {
        when : "!A&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00150803, -0.00151184, -0.0015117, -0.00151128, -0.00151054, -0.00150938, -0.00150759" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00178979, 0.00176588, 0.00176294, 0.00176077, 0.00175945, 0.00175906, 0.00175982" \
          );
        }
      }
      internal_power () {
        when : "A&!RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00119746, -0.00121347, -0.0012152, -0.00121196, -0.00120077, -0.00117777, -0.00114093" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00174311, 0.00174876, 0.00175225, 0.00175882, 0.00177243, 0.00179788, 0.00183932" \
          );
        }
      }
      internal_power () {
        when : "A&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00128408, -0.00131276, -0.00131933, -0.00132485, -0.00132948, -0.00133323, -0.00133623" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00177366, 0.00177585, 0.00177329, 0.00177367, 0.00177378, 0.00177377, 0.00177378" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00281738;
      rise_capacitance : 0.00286168;
      rise_capacitance_range (0.00277555, 0.00293301);
      fall_capacitance : 0.00277307;
      fall_capacitance_range (0.00270609, 0.00282411);
      internal_power () {
        when : "!A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00126364, -0.00126736, -0.00126755, -0.00126768, -0.00126785, -0.00126778, -0.00126782" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00127294, 0.0012676, 0.00126606, 0.00126558, 0.00126648, 0.00126897, 0.00127326" \
          );
        }
      }
      internal_power () {
        when : "!A&B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00112459, -0.0011259, -0.00112489, -0.0011228, -0.00111933, -0.00111443, -0.00110819" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00127667, 0.00127086, 0.00126966, 0.00126983, 0.00127148, 0.00127483, 0.00127986" \
          );
        }
      }
      internal_power () {
        when : "A&!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00114035, -0.00114283, -0.00114308, -0.00114315, -0.00114319, -0.00114324, -0.00114325" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00126334, 0.00125658, 0.0012543, 0.00125247, 0.0012508, 0.0012494, 0.00124828" \
          );
        }
      }
    }
  }
}
