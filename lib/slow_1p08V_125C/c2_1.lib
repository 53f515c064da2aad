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
  lu_table_template (TIMING_DELAY_7x8ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_8x8ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x8ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_8x8ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (c2_1) {
    area : 19.9584;
    cell_footprint : "c2";
    cell_leakage_power : 478.539;
    leakage_power () {
      value : 440.837;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 482.54;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 518.074;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 486.804;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 574.223;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 368.756;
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
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.216552, 0.348269, 0.428872, 0.560176, 0.778665, 1.14459, 1.75244", \
            "0.246963, 0.378537, 0.4593, 0.591051, 0.810397, 1.17505, 1.78217", \
            "0.277092, 0.408398, 0.489172, 0.621038, 0.840583, 1.20567, 1.81347", \
            "0.337333, 0.468508, 0.549334, 0.681353, 0.901113, 1.2663, 1.87409", \
            "0.443982, 0.578452, 0.659226, 0.791238, 1.01119, 1.37679, 1.98514", \
            "0.605111, 0.749277, 0.830567, 0.962508, 1.18218, 1.5474, 2.15567", \
            "0.832813, 0.997526, 1.08039, 1.21236, 1.43157, 1.79655, 2.40429" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0618319, 0.211418, 0.321925, 0.507478, 0.819926, 1.34136, 2.21091", \
            "0.0618161, 0.211368, 0.321842, 0.507387, 0.819791, 1.34136, 2.21086", \
            "0.0618671, 0.211381, 0.321828, 0.507358, 0.819809, 1.34135, 2.21094", \
            "0.0623954, 0.21149, 0.321888, 0.507356, 0.819832, 1.3413, 2.21075", \
            "0.0704332, 0.21381, 0.322926, 0.507623, 0.819853, 1.34132, 2.21067", \
            "0.0881478, 0.222668, 0.328498, 0.510738, 0.821311, 1.34177, 2.2108", \
            "0.118233, 0.242395, 0.341552, 0.518154, 0.825392, 1.34461, 2.21252" \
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
            "0.238922, 0.298784, 0.342149, 0.395798, 0.478896, 0.614028, 0.839487, 1.21282", \
            "0.266949, 0.326741, 0.370161, 0.423906, 0.507441, 0.643412, 0.867822, 1.24054", \
            "0.293773, 0.353414, 0.396857, 0.450653, 0.53424, 0.670298, 0.894906, 1.26805", \
            "0.347734, 0.407347, 0.450885, 0.504788, 0.588494, 0.724697, 0.949472, 1.32276", \
            "0.443985, 0.50692, 0.551587, 0.606018, 0.689951, 0.826259, 1.05115, 1.42459", \
            "0.585598, 0.656564, 0.704466, 0.761256, 0.846895, 0.984065, 1.2091, 1.58213", \
            "0.776957, 0.862353, 0.91656, 0.977699, 1.06626, 1.20461, 1.42983, 1.8033" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0617352, 0.105776, 0.148201, 0.208431, 0.31093, 0.486982, 0.784841, 1.28365", \
            "0.0616816, 0.105709, 0.148112, 0.208316, 0.310865, 0.486901, 0.784726, 1.28354", \
            "0.0616859, 0.105769, 0.148134, 0.208326, 0.310898, 0.486868, 0.784761, 1.28346", \
            "0.0620968, 0.106053, 0.148301, 0.208379, 0.310892, 0.486879, 0.784617, 1.28334", \
            "0.0701602, 0.111845, 0.152424, 0.211055, 0.31217, 0.487374, 0.784607, 1.28338", \
            "0.0874768, 0.127454, 0.166052, 0.222261, 0.320573, 0.49251, 0.787313, 1.28416", \
            "0.116889, 0.156645, 0.191888, 0.243575, 0.336133, 0.502755, 0.793715, 1.28864" \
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
            "0.209763, 0.281296, 0.341399, 0.421922, 0.553072, 0.771628, 1.13724, 1.74512", \
            "0.239949, 0.311291, 0.371377, 0.45204, 0.583656, 0.802844, 1.16729, 1.77455", \
            "0.271013, 0.342105, 0.402104, 0.482791, 0.614548, 0.833981, 1.19894, 1.80668", \
            "0.335022, 0.405923, 0.465871, 0.546599, 0.678516, 0.898162, 1.2632, 1.87085", \
            "0.448547, 0.52262, 0.582853, 0.663382, 0.795168, 1.0149, 1.3803, 1.98848", \
            "0.610597, 0.695067, 0.756783, 0.837523, 0.969104, 1.18849, 1.55339, 2.16138", \
            "0.829488, 0.934095, 1.00159, 1.08366, 1.2146, 1.43311, 1.79768, 2.4052" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0618424, 0.134489, 0.211449, 0.321974, 0.507521, 0.820062, 1.34155, 2.211", \
            "0.0618132, 0.134426, 0.211398, 0.321872, 0.507392, 0.819901, 1.34139, 2.2108", \
            "0.0618755, 0.134489, 0.211415, 0.321853, 0.507392, 0.819835, 1.34134, 2.21084", \
            "0.0625795, 0.134771, 0.211524, 0.321884, 0.507351, 0.819809, 1.34126, 2.21076", \
            "0.0739751, 0.140064, 0.214227, 0.32308, 0.507601, 0.81982, 1.34129, 2.21067", \
            "0.0979103, 0.156603, 0.224753, 0.329351, 0.511165, 0.821525, 1.34189, 2.21073", \
            "0.132861, 0.190714, 0.249708, 0.344997, 0.519298, 0.825852, 1.34507, 2.21287" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (TIMING_DELAY_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.249883, 0.309953, 0.35332, 0.406924, 0.489952, 0.625052, 0.850474, 1.22392", \
            "0.275365, 0.335204, 0.37861, 0.432301, 0.515726, 0.651585, 0.875706, 1.24849", \
            "0.303871, 0.363472, 0.40688, 0.460621, 0.544123, 0.680094, 0.90453, 1.27761", \
            "0.364109, 0.423624, 0.467127, 0.521006, 0.604678, 0.74082, 0.965527, 1.33885", \
            "0.423237, 0.483495, 0.527272, 0.581358, 0.665207, 0.801498, 1.02629, 1.39961", \
            "0.475254, 0.538053, 0.582448, 0.636763, 0.720748, 0.85717, 1.0822, 1.45579", \
            "0.630788, 0.704009, 0.751842, 0.808223, 0.893459, 1.0306, 1.25557, 1.62884", \
            "0.829103, 0.920466, 0.976231, 1.03742, 1.12507, 1.26237, 1.48715, 1.86073" \
          );
        }
        fall_transition (TIMING_DELAY_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.061744, 0.105783, 0.148236, 0.20848, 0.311027, 0.487168, 0.785003, 1.28388", \
            "0.061713, 0.105746, 0.148163, 0.208375, 0.310938, 0.487056, 0.784643, 1.28346", \
            "0.0617157, 0.10581, 0.148188, 0.208367, 0.310911, 0.486994, 0.784656, 1.28348", \
            "0.0620192, 0.106084, 0.148336, 0.208449, 0.31092, 0.486934, 0.784709, 1.28352", \
            "0.0654369, 0.107463, 0.149167, 0.208894, 0.311146, 0.486977, 0.784727, 1.28348", \
            "0.071904, 0.111962, 0.152175, 0.210715, 0.311944, 0.487271, 0.78461, 1.28342", \
            "0.0962847, 0.132593, 0.168771, 0.223402, 0.320875, 0.492824, 0.787479, 1.28422", \
            "0.13187, 0.169991, 0.20171, 0.249458, 0.338585, 0.503307, 0.794054, 1.28915" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00462784, 0.00498727, 0.0050593, 0.00509192, 0.00509829, 0.00515185, 0.00510252", \
            "0.0045003, 0.00485067, 0.00493235, 0.00498457, 0.00499655, 0.00498029, 0.00498907", \
            "0.00444004, 0.00475773, 0.00484093, 0.00490368, 0.00494025, 0.00498715, 0.00512077", \
            "0.00434553, 0.00461755, 0.00470497, 0.00478661, 0.00485996, 0.00494751, 0.00495002", \
            "0.00427594, 0.00448794, 0.00457257, 0.00466209, 0.004745, 0.0048123, 0.00486988", \
            "0.00437859, 0.00448869, 0.00455722, 0.00463887, 0.00472793, 0.00482309, 0.00492884", \
            "0.00483654, 0.00479184, 0.00483315, 0.00489492, 0.0049742, 0.00507277, 0.00519041" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00860909, 0.00884456, 0.00892531, 0.0089651, 0.00899908, 0.0090173, 0.0090439, 0.00905959", \
            "0.00852819, 0.00875938, 0.00884814, 0.00889421, 0.0089205, 0.00894567, 0.00895038, 0.00896055", \
            "0.00848665, 0.00869819, 0.00879016, 0.00884451, 0.00888288, 0.00891673, 0.00893289, 0.00895359", \
            "0.0084204, 0.00859965, 0.00869743, 0.00876766, 0.00882394, 0.00887678, 0.00891469, 0.00893606", \
            "0.0083847, 0.00851181, 0.00860632, 0.00868796, 0.00876758, 0.00884842, 0.00892337, 0.00897901", \
            "0.00852009, 0.00855335, 0.0086236, 0.00869909, 0.00878689, 0.00888681, 0.00899094, 0.00906808", \
            "0.00902002, 0.00890668, 0.00893135, 0.00898103, 0.00905738, 0.00916349, 0.00928705, 0.00939901" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00511228, 0.00534816, 0.00545413, 0.00550679, 0.00552417, 0.00551501, 0.00553614, 0.0054926", \
            "0.00501017, 0.00523449, 0.00534172, 0.00540912, 0.00544415, 0.00544458, 0.00541987, 0.00545366", \
            "0.00494651, 0.00514102, 0.00523755, 0.00530959, 0.00536023, 0.00538612, 0.00543192, 0.00552921", \
            "0.00484949, 0.00499943, 0.00508851, 0.00516683, 0.00523949, 0.00530259, 0.00537284, 0.00534442", \
            "0.00482709, 0.00492123, 0.00499659, 0.00507147, 0.00515169, 0.00522327, 0.0052765, 0.00529344", \
            "0.00502055, 0.0050289, 0.00507694, 0.00513561, 0.0052086, 0.00528828, 0.00536829, 0.00545068", \
            "0.00561587, 0.00549209, 0.00549726, 0.00552612, 0.0055774, 0.00564794, 0.00573245, 0.00582887" \
          );
        }
        fall_power (POWER_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00842876, 0.0086727, 0.00874737, 0.00876995, 0.00877351, 0.00876165, 0.00877113, 0.00877342", \
            "0.00826666, 0.00850082, 0.0085845, 0.00861742, 0.0086239, 0.00862398, 0.00861419, 0.00861256", \
            "0.00819108, 0.00839845, 0.00848315, 0.00852603, 0.00854534, 0.00855415, 0.00855448, 0.00855306", \
            "0.00809799, 0.00825895, 0.00834694, 0.00840842, 0.00845196, 0.00848423, 0.00850044, 0.00850284", \
            "0.00803837, 0.00817444, 0.00826541, 0.00833914, 0.00840253, 0.00845463, 0.00849009, 0.00850801", \
            "0.00803162, 0.00813271, 0.00821847, 0.00829573, 0.00837041, 0.00843953, 0.00849796, 0.0085367", \
            "0.00821156, 0.00819532, 0.00825063, 0.00831668, 0.00839544, 0.00848302, 0.00856729, 0.00863081", \
            "0.00881475, 0.00862862, 0.00862927, 0.0086631, 0.00872474, 0.0088129, 0.00891294, 0.00899987" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00338548;
      rise_capacitance : 0.00336594;
      rise_capacitance_range (0.00324639, 0.00355298);
      fall_capacitance : 0.00340501;
      fall_capacitance_range (0.00329756, 0.00348089);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00180062, -0.00180339, -0.00180357, -0.00180362, -0.00180324, -0.00180229, -0.0018008" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00181905, 0.00180638, 0.00180406, 0.00180195, 0.00180066, 0.00179984, 0.00179901" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00152172, -0.001591, -0.00160873, -0.00162468, -0.00163843, -0.0016504, -0.00166139" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00194822, 0.00195327, 0.00195371, 0.00195362, 0.00195407, 0.00195544, 0.00195731" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00318138;
      rise_capacitance : 0.00316173;
      rise_capacitance_range (0.00303329, 0.00333195);
      fall_capacitance : 0.00320103;
      fall_capacitance_range (0.00303436, 0.00344344);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0011724, -0.00117407, -0.00117389, -0.00117348, -0.0011728, -0.00117157, -0.00116959" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00140661, 0.00138426, 0.00138096, 0.0013783, 0.0013771, 0.00137673, 0.00137764" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00102495, -0.0010478, -0.00105373, -0.00105893, -0.00106303, -0.00106641, -0.00106895" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00141858, 0.00142309, 0.00142232, 0.00142234, 0.00142221, 0.00142205, 0.00142177" \
          );
        }
      }
    }
  }
}
