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
    cell_leakage_power : 478.543;
    leakage_power () {
      value : 440.837;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 482.567;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 518.05;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 486.837;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 574.214;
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
            "0.210177, 0.341344, 0.42192, 0.55317, 0.772286, 1.13754, 1.74537", \
            "0.240655, 0.371657, 0.45236, 0.584072, 0.803389, 1.16804, 1.77515", \
            "0.270798, 0.401519, 0.482234, 0.614068, 0.833599, 1.19872, 1.80647", \
            "0.330875, 0.461513, 0.542285, 0.674274, 0.893984, 1.25913, 1.86683", \
            "0.436142, 0.570192, 0.650893, 0.782861, 1.00281, 1.36843, 1.97676", \
            "0.594481, 0.738129, 0.819286, 0.951164, 1.17079, 1.536, 2.14428", \
            "0.817695, 0.981793, 1.0644, 1.19622, 1.41538, 1.78027, 2.38797" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0603681, 0.210334, 0.321029, 0.506707, 0.819254, 1.3407, 2.21025", \
            "0.0603777, 0.21029, 0.320938, 0.506616, 0.819138, 1.34065, 2.21014", \
            "0.0604576, 0.210315, 0.320935, 0.506604, 0.819099, 1.34062, 2.21014", \
            "0.0610815, 0.210412, 0.320996, 0.506602, 0.819041, 1.34051, 2.21008", \
            "0.0694711, 0.212824, 0.322082, 0.506875, 0.819096, 1.34056, 2.21001", \
            "0.087335, 0.221595, 0.327554, 0.509948, 0.820564, 1.34109, 2.21", \
            "0.11754, 0.241239, 0.340491, 0.517268, 0.824706, 1.34383, 2.21179" \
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
            "0.232, 0.291259, 0.334269, 0.387645, 0.470556, 0.606161, 0.831008, 1.20433", \
            "0.260026, 0.319216, 0.362275, 0.415743, 0.499085, 0.63496, 0.859346, 1.23202", \
            "0.286871, 0.34589, 0.388978, 0.442497, 0.525891, 0.661867, 0.886444, 1.25956", \
            "0.340738, 0.399762, 0.442955, 0.496594, 0.580111, 0.716219, 0.940912, 1.31419", \
            "0.435709, 0.498215, 0.542596, 0.596822, 0.680567, 0.816768, 1.04161, 1.41507", \
            "0.574722, 0.645273, 0.692823, 0.749309, 0.834691, 0.971691, 1.1967, 1.56972", \
            "0.761843, 0.846819, 0.900624, 0.961365, 1.04953, 1.18761, 1.41271, 1.78613" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0603924, 0.104317, 0.14681, 0.207187, 0.310003, 0.486359, 0.78416, 1.28308", \
            "0.0603145, 0.104289, 0.146746, 0.207108, 0.309875, 0.486255, 0.784245, 1.2831", \
            "0.0603447, 0.104325, 0.146765, 0.207081, 0.309905, 0.486237, 0.784172, 1.28306", \
            "0.0608315, 0.104638, 0.146931, 0.207179, 0.309868, 0.486242, 0.784059, 1.28299", \
            "0.0692878, 0.110777, 0.151352, 0.210021, 0.311356, 0.486632, 0.78425, 1.28297", \
            "0.086761, 0.126459, 0.164903, 0.221122, 0.31962, 0.491852, 0.78673, 1.28387", \
            "0.116326, 0.1557, 0.190752, 0.242332, 0.335009, 0.501895, 0.79292, 1.28816" \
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
            "0.203635, 0.274759, 0.334717, 0.415165, 0.546285, 0.765164, 1.13037, 1.73825", \
            "0.233781, 0.304697, 0.364636, 0.445232, 0.576813, 0.795964, 1.16043, 1.76769", \
            "0.264869, 0.335514, 0.395366, 0.475996, 0.607729, 0.827148, 1.19212, 1.79986", \
            "0.328793, 0.399271, 0.45908, 0.539759, 0.671651, 0.891253, 1.25623, 1.8638", \
            "0.440559, 0.514319, 0.574415, 0.654873, 0.786623, 1.0063, 1.37174, 1.97989", \
            "0.599442, 0.683562, 0.744995, 0.825567, 0.957066, 1.17643, 1.5413, 2.14924", \
            "0.813757, 0.917929, 0.984979, 1.06671, 1.19744, 1.41589, 1.78038, 2.38785" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0604363, 0.133222, 0.210371, 0.321072, 0.506728, 0.819279, 1.34093, 2.21026", \
            "0.0603116, 0.133169, 0.210319, 0.320968, 0.50662, 0.819158, 1.34063, 2.21008", \
            "0.0604693, 0.13319, 0.210346, 0.32095, 0.506588, 0.819137, 1.34056, 2.21007", \
            "0.061343, 0.133505, 0.210466, 0.320982, 0.506579, 0.819055, 1.34049, 2.21007", \
            "0.0731718, 0.139041, 0.213308, 0.322264, 0.506827, 0.819043, 1.34055, 2.20995", \
            "0.0972648, 0.155476, 0.223673, 0.328399, 0.510408, 0.820865, 1.34113, 2.20997", \
            "0.132079, 0.189545, 0.248411, 0.343809, 0.518337, 0.82517, 1.34433, 2.21216" \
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
            "0.243627, 0.30312, 0.34614, 0.399458, 0.482284, 0.617762, 0.842703, 1.21609", \
            "0.26897, 0.32819, 0.371247, 0.424672, 0.507901, 0.643645, 0.867732, 1.24051", \
            "0.297484, 0.356461, 0.399519, 0.452997, 0.536299, 0.672159, 0.896574, 1.26966", \
            "0.357715, 0.416644, 0.459806, 0.513419, 0.596902, 0.732957, 0.957645, 1.33091", \
            "0.416213, 0.476045, 0.519515, 0.573367, 0.657052, 0.793276, 1.01804, 1.39134", \
            "0.467245, 0.529612, 0.573792, 0.627882, 0.711699, 0.848071, 1.07306, 1.44669", \
            "0.619451, 0.692249, 0.739693, 0.795739, 0.880684, 1.0177, 1.24272, 1.61602", \
            "0.813114, 0.903916, 0.959185, 1.01986, 1.10705, 1.24405, 1.46868, 1.84223" \
          );
        }
        fall_transition (TIMING_DELAY_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0604146, 0.104342, 0.146858, 0.207236, 0.310108, 0.486429, 0.784444, 1.28338", \
            "0.0603867, 0.104287, 0.146772, 0.207131, 0.309942, 0.486242, 0.784248, 1.2831", \
            "0.0603903, 0.10435, 0.146793, 0.20715, 0.309955, 0.486211, 0.784219, 1.283", \
            "0.0606997, 0.104689, 0.146987, 0.207231, 0.309967, 0.486252, 0.784179, 1.283", \
            "0.0645885, 0.106231, 0.14789, 0.207749, 0.310152, 0.486328, 0.784096, 1.28304", \
            "0.0712399, 0.111, 0.151146, 0.209761, 0.31111, 0.486653, 0.784252, 1.28303", \
            "0.0957107, 0.131627, 0.167592, 0.222239, 0.319915, 0.492077, 0.787035, 1.28382", \
            "0.131153, 0.168886, 0.200373, 0.248051, 0.337278, 0.502385, 0.793255, 1.28881" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00446123, 0.00482679, 0.00490367, 0.0049336, 0.00494393, 0.00499127, 0.00494127", \
            "0.00434041, 0.00469569, 0.00477651, 0.00482636, 0.00483462, 0.00481755, 0.0048451", \
            "0.00428081, 0.00460103, 0.0046839, 0.00474558, 0.00478156, 0.00483845, 0.00498004", \
            "0.00418506, 0.00446052, 0.00454805, 0.00462808, 0.00470127, 0.00477721, 0.00475853", \
            "0.00411912, 0.00433254, 0.00441759, 0.00450712, 0.00458847, 0.00465711, 0.00472483", \
            "0.0042259, 0.00433598, 0.00440495, 0.0044866, 0.00457572, 0.00467007, 0.00477516", \
            "0.00469004, 0.00464323, 0.00468509, 0.0047474, 0.00482739, 0.00492515, 0.0050432" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00840934, 0.00865049, 0.0087301, 0.00876508, 0.00879863, 0.0088266, 0.00884276, 0.00885785", \
            "0.00832474, 0.00856139, 0.00864962, 0.00869377, 0.00871982, 0.00874386, 0.00874764, 0.00875909", \
            "0.00828279, 0.00849859, 0.00859053, 0.0086437, 0.00868168, 0.00871556, 0.00873093, 0.00875085", \
            "0.00821408, 0.00839795, 0.00849671, 0.00856669, 0.00862376, 0.00867587, 0.00871269, 0.00873447", \
            "0.0081792, 0.00830874, 0.00840449, 0.00848636, 0.00856652, 0.00864774, 0.00872305, 0.00877793", \
            "0.00831708, 0.0083506, 0.00842194, 0.00849809, 0.00858656, 0.00868675, 0.00879136, 0.00886851", \
            "0.00882143, 0.00870538, 0.00873117, 0.00878186, 0.00885927, 0.00896636, 0.00909065, 0.00920276" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00495147, 0.00519308, 0.00529883, 0.00535225, 0.00536661, 0.00535738, 0.00537544, 0.00533751", \
            "0.00485041, 0.00507897, 0.00518577, 0.00525166, 0.00528394, 0.00528263, 0.00525918, 0.00531262", \
            "0.00478649, 0.00498237, 0.00507858, 0.0051503, 0.00520008, 0.00522525, 0.0052831, 0.00538168", \
            "0.00468752, 0.00483916, 0.00492889, 0.00500742, 0.00507869, 0.00514064, 0.00520026, 0.00515261", \
            "0.00466812, 0.00476237, 0.00483838, 0.00491379, 0.00499391, 0.00506564, 0.00511796, 0.00514915", \
            "0.00486515, 0.00487263, 0.00492099, 0.00498031, 0.0050533, 0.00513389, 0.00521407, 0.00529559", \
            "0.00546577, 0.00533841, 0.00534433, 0.00537406, 0.005426, 0.0054968, 0.00558147, 0.00567811" \
          );
        }
        fall_power (POWER_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00825202, 0.00850395, 0.00857826, 0.00859716, 0.00859936, 0.00859706, 0.00859559, 0.00859642", \
            "0.00808376, 0.00832447, 0.00840793, 0.00843915, 0.00844449, 0.00844417, 0.00843261, 0.00843174", \
            "0.00800734, 0.00821933, 0.00830401, 0.0083458, 0.00836476, 0.008373, 0.00837282, 0.00837102", \
            "0.00791141, 0.00807633, 0.0081655, 0.00822719, 0.00827144, 0.0083031, 0.0083181, 0.00831992", \
            "0.00784864, 0.00798841, 0.00808142, 0.00815619, 0.00822072, 0.00827381, 0.00831055, 0.00832941", \
            "0.00784092, 0.00794443, 0.00803196, 0.00811042, 0.00818651, 0.00825738, 0.00831652, 0.00835864", \
            "0.00801973, 0.00800345, 0.00806029, 0.00812752, 0.00820754, 0.00829623, 0.00838194, 0.00844826", \
            "0.00862384, 0.00843464, 0.0084368, 0.00847208, 0.00853531, 0.00862487, 0.00872593, 0.00881429" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00338122;
      rise_capacitance : 0.0033684;
      rise_capacitance_range (0.00325855, 0.00353681);
      fall_capacitance : 0.00339405;
      fall_capacitance_range (0.00330861, 0.00347169);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00179828, -0.00179134, -0.00179019, -0.00178946, -0.00178872, -0.00178753, -0.00178591" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00181536, 0.00179469, 0.00179162, 0.00178899, 0.00178765, 0.00178682, 0.00178604" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00152771, -0.00158694, -0.00160286, -0.0016177, -0.00163106, -0.00164276, -0.00165364" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00190895, 0.0019171, 0.00191767, 0.00191783, 0.00191838, 0.00191985, 0.00192177" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00321242;
      rise_capacitance : 0.00319305;
      rise_capacitance_range (0.00306894, 0.0033495);
      fall_capacitance : 0.00323179;
      fall_capacitance_range (0.00306588, 0.00346489);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00117067, -0.00116614, -0.00116495, -0.00116399, -0.00116307, -0.00116166, -0.00115961" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00141381, 0.0013775, 0.00137254, 0.00136875, 0.00136731, 0.00136691, 0.00136795" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00103106, -0.00104788, -0.0010526, -0.00105721, -0.0010612, -0.0010645, -0.00106702" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00139816, 0.00139608, 0.00139418, 0.00139379, 0.00139343, 0.00139312, 0.00139277" \
          );
        }
      }
    }
  }
}
