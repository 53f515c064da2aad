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
    cell_leakage_power : 204.956;
    leakage_power () {
      value : 139.335;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 182.51;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 255.865;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 186.779;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 294.353;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 170.895;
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
            "0.208576, 0.39589, 0.576462, 0.827609, 1.24608, 1.94442, 3.10803, 5.04818", \
            "0.239234, 0.427136, 0.608714, 0.860876, 1.27818, 1.97562, 3.13925, 5.07932", \
            "0.268525, 0.456689, 0.638879, 0.891572, 1.30903, 2.00716, 3.17085, 5.11089", \
            "0.324815, 0.513505, 0.696331, 0.949459, 1.36716, 2.06587, 3.22978, 5.16984", \
            "0.417342, 0.606462, 0.789532, 1.0432, 1.46162, 2.16094, 3.32535, 5.26567", \
            "0.551392, 0.74264, 0.925363, 1.17882, 1.59726, 2.29703, 3.46215, 5.40307", \
            "0.730347, 0.929106, 1.1116, 1.36482, 1.78285, 2.48226, 3.64764, 5.58929" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0893684, 0.339899, 0.593636, 0.947409, 1.53255, 2.51277, 4.14639, 6.86908", \
            "0.0893909, 0.339839, 0.593579, 0.94734, 1.5327, 2.51259, 4.14628, 6.86902", \
            "0.0895266, 0.339834, 0.593568, 0.947329, 1.53258, 2.51269, 4.14628, 6.86901", \
            "0.0904768, 0.339862, 0.593571, 0.947275, 1.53255, 2.51266, 4.14628, 6.86896", \
            "0.0951168, 0.340531, 0.593834, 0.94731, 1.53254, 2.51264, 4.14626, 6.86896", \
            "0.107455, 0.343146, 0.594868, 0.94788, 1.53273, 2.51268, 4.14629, 6.86897", \
            "0.133469, 0.351465, 0.598858, 0.949981, 1.53403, 2.51329, 4.14645, 6.86898" \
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
            "0.283523, 0.407308, 0.514256, 0.660051, 0.90367, 1.30866, 1.98351, 3.10857", \
            "0.310305, 0.43449, 0.542136, 0.689252, 0.931361, 1.33532, 2.01009, 3.13501", \
            "0.337385, 0.461598, 0.569385, 0.716637, 0.958782, 1.36347, 2.0382, 3.16305", \
            "0.392418, 0.517188, 0.625322, 0.772852, 1.01533, 1.42026, 2.09492, 3.2197", \
            "0.495303, 0.622774, 0.731343, 0.879212, 1.12197, 1.52722, 2.20194, 3.32663", \
            "0.654407, 0.789266, 0.899365, 1.0479, 1.2909, 1.69605, 2.37078, 3.49541", \
            "0.883226, 1.03197, 1.14458, 1.29371, 1.53717, 1.94298, 2.61765, 3.74172" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0799163, 0.213403, 0.352153, 0.549184, 0.878059, 1.42981, 2.35027, 3.88468", \
            "0.0798671, 0.213263, 0.351987, 0.54908, 0.877764, 1.42974, 2.3501, 3.88449", \
            "0.0799659, 0.213263, 0.351953, 0.549064, 0.877708, 1.42963, 2.34998, 3.8844", \
            "0.0803695, 0.213312, 0.351928, 0.548979, 0.877778, 1.42957, 2.34992, 3.88438", \
            "0.0858508, 0.215259, 0.352663, 0.549206, 0.877793, 1.42951, 2.34993, 3.88436", \
            "0.100393, 0.224156, 0.358664, 0.552716, 0.879491, 1.4299, 2.34995, 3.88434", \
            "0.126816, 0.241393, 0.369962, 0.559989, 0.884214, 1.43352, 2.35201, 3.8848" \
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
            "0.201723, 0.387556, 0.567793, 0.818984, 1.23677, 1.93522, 3.09928, 5.03998", \
            "0.231779, 0.41859, 0.599694, 0.8515, 1.26809, 1.96612, 3.13007, 5.07064", \
            "0.262017, 0.449399, 0.631241, 0.883556, 1.3005, 1.99862, 3.16256, 5.10307", \
            "0.321638, 0.509559, 0.692102, 0.945019, 1.36246, 2.06109, 3.22513, 5.16559", \
            "0.415607, 0.603722, 0.786416, 1.03978, 1.45788, 2.15694, 3.32128, 5.26182", \
            "0.547007, 0.736379, 0.918572, 1.17177, 1.58989, 2.28921, 3.45397, 5.39478", \
            "0.715949, 0.913143, 1.09468, 1.34735, 1.76498, 2.46403, 3.62895, 5.57021" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0894176, 0.339945, 0.593693, 0.947417, 1.53264, 2.51275, 4.14639, 6.86913", \
            "0.0894452, 0.339854, 0.59361, 0.94735, 1.53269, 2.51288, 4.14636, 6.86904", \
            "0.0896022, 0.33985, 0.593554, 0.947327, 1.53256, 2.51261, 4.14628, 6.86902", \
            "0.0909566, 0.339858, 0.593549, 0.94728, 1.53252, 2.51262, 4.14625, 6.86896", \
            "0.0963847, 0.340707, 0.59393, 0.947295, 1.53251, 2.51257, 4.1462, 6.86892", \
            "0.111947, 0.343233, 0.594952, 0.948069, 1.5327, 2.51262, 4.14623, 6.86887", \
            "0.143084, 0.352318, 0.598992, 0.949949, 1.53408, 2.51329, 4.14638, 6.8689" \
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
            "0.303529, 0.427708, 0.534356, 0.679961, 0.923576, 1.32873, 2.00381, 3.12903", \
            "0.325184, 0.449327, 0.556645, 0.703497, 0.944961, 1.34962, 2.02461, 3.14975", \
            "0.353219, 0.477143, 0.58464, 0.731666, 0.973575, 1.37838, 2.0533, 3.17838", \
            "0.414004, 0.538334, 0.646229, 0.793576, 1.03595, 1.44101, 2.11588, 3.24084", \
            "0.531531, 0.658691, 0.767393, 0.915328, 1.15818, 1.56361, 2.23861, 3.36359", \
            "0.707758, 0.842005, 0.951852, 1.10065, 1.34363, 1.74931, 2.42479, 3.55016", \
            "0.947627, 1.09806, 1.20952, 1.35801, 1.60133, 2.0076, 2.68283, 3.80787" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0799546, 0.213495, 0.352248, 0.549442, 0.878171, 1.43013, 2.35032, 3.88469", \
            "0.0798928, 0.213343, 0.352139, 0.549127, 0.878007, 1.42981, 2.35017, 3.88462", \
            "0.0799514, 0.213301, 0.35207, 0.549104, 0.87791, 1.42964, 2.3501, 3.88454", \
            "0.0803737, 0.213371, 0.352027, 0.548996, 0.87783, 1.42952, 2.35001, 3.88441", \
            "0.0860332, 0.214831, 0.352563, 0.549152, 0.877824, 1.42953, 2.34988, 3.88431", \
            "0.105126, 0.224356, 0.358565, 0.552873, 0.879655, 1.4299, 2.3499, 3.88423", \
            "0.138751, 0.244411, 0.370443, 0.559807, 0.884358, 1.43393, 2.35256, 3.88492" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00306901, 0.00318946, 0.00316478, 0.00314934, 0.00312409, 0.003216, 0.00321823, 0.00322182", \
            "0.00295899, 0.00309654, 0.00308934, 0.00307362, 0.00308967, 0.00310033, 0.00310178, 0.003103", \
            "0.00287219, 0.00302005, 0.00304014, 0.00304812, 0.00306173, 0.00307538, 0.00308037, 0.00308246", \
            "0.00275158, 0.00291673, 0.00295657, 0.0029616, 0.00293971, 0.002938, 0.00295094, 0.00295281", \
            "0.00266259, 0.00282331, 0.00288337, 0.00292278, 0.00296317, 0.00298184, 0.00301522, 0.00302724", \
            "0.00267261, 0.00281481, 0.0028789, 0.00292967, 0.00298298, 0.00305243, 0.00311678, 0.00315126", \
            "0.00289331, 0.0030095, 0.0030711, 0.00312632, 0.00319124, 0.00327385, 0.00336676, 0.0034425" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00619935, 0.00632194, 0.00632834, 0.00631113, 0.00634227, 0.0063497, 0.00636374, 0.00638088", \
            "0.00609984, 0.00623867, 0.00624292, 0.00624772, 0.00624423, 0.00624262, 0.00625358, 0.006266", \
            "0.00605397, 0.00619629, 0.00620899, 0.0062204, 0.00622818, 0.00624413, 0.00625241, 0.00626133", \
            "0.00597733, 0.00613862, 0.00617127, 0.00619657, 0.00621711, 0.00623268, 0.00623963, 0.00624366", \
            "0.00589496, 0.0060765, 0.0061355, 0.00618584, 0.0062376, 0.00627962, 0.00629081, 0.00629031", \
            "0.00590562, 0.006079, 0.00615395, 0.00622475, 0.00630198, 0.0063618, 0.00638737, 0.00638743", \
            "0.00612783, 0.00627521, 0.00635699, 0.00644127, 0.00654095, 0.00663423, 0.00668889, 0.00669942" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00345203, 0.00350942, 0.00346902, 0.00343894, 0.00340464, 0.00349112, 0.00348901, 0.00349059", \
            "0.00334576, 0.00344081, 0.00341831, 0.00339141, 0.00340802, 0.00341217, 0.00340605, 0.00340308", \
            "0.00324264, 0.0033602, 0.00336911, 0.00336527, 0.0033587, 0.00334294, 0.00333712, 0.00333394", \
            "0.00312321, 0.00326371, 0.00329404, 0.00329105, 0.00325935, 0.00323365, 0.00323253, 0.00322697", \
            "0.00306587, 0.00320776, 0.00325931, 0.0032897, 0.0033164, 0.00331421, 0.00332597, 0.00332624", \
            "0.0031361, 0.00326395, 0.00332202, 0.00336635, 0.00340663, 0.00345391, 0.003488, 0.00350102", \
            "0.00344256, 0.00354568, 0.00360321, 0.00365415, 0.00370938, 0.00377253, 0.00383518, 0.00387974" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00622611, 0.00635393, 0.00632476, 0.00628132, 0.00628977, 0.00628744, 0.00629173, 0.00630303", \
            "0.0060296, 0.00616055, 0.00613882, 0.00611782, 0.00609615, 0.00608879, 0.00609129, 0.0060992", \
            "0.00594888, 0.00607444, 0.00606365, 0.00605079, 0.00603674, 0.00603137, 0.00603093, 0.0060359", \
            "0.0058479, 0.00598232, 0.00599658, 0.00600032, 0.00599941, 0.00599445, 0.00599239, 0.00599287", \
            "0.0057153, 0.0058877, 0.00594069, 0.00597747, 0.00601269, 0.00602905, 0.00603231, 0.00603058", \
            "0.00570808, 0.0058702, 0.00594047, 0.00600018, 0.00605983, 0.00610591, 0.00613075, 0.00613876", \
            "0.00595298, 0.00608487, 0.00616055, 0.00623323, 0.00631263, 0.00638243, 0.00642444, 0.00644299" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00305055;
      rise_capacitance : 0.00304014;
      rise_capacitance_range (0.00296271, 0.00317262);
      fall_capacitance : 0.00306097;
      fall_capacitance_range (0.00298455, 0.00310196);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00140947, -0.0014113, -0.00141139, -0.00141132, -0.00141095, -0.00141007, -0.00140856" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00142792, 0.00141566, 0.00141338, 0.00141156, 0.00141035, 0.00140958, 0.00140894" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00126149, -0.00130832, -0.00132034, -0.00133127, -0.0013408, -0.00134912, -0.00135673" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00157276, 0.00157941, 0.00157767, 0.00157778, 0.00157803, 0.00157886, 0.00157999" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00298208;
      rise_capacitance : 0.00295833;
      rise_capacitance_range (0.00283229, 0.00306839);
      fall_capacitance : 0.00300584;
      fall_capacitance_range (0.00283153, 0.00320602);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000884204, -0.000885142, -0.000884979, -0.000884538, -0.000883954, -0.000882942, -0.000881257" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00112936, 0.00109801, 0.00109353, 0.0010903, 0.00108863, 0.00108805, 0.00108884" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000905838, -0.000921382, -0.000925298, -0.000928789, -0.000931668, -0.000934133, -0.000935899" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00119521, 0.00120035, 0.0011994, 0.0011995, 0.0011994, 0.00119924, 0.00119902" \
          );
        }
      }
    }
  }
}
