/* written by python -m plmuller.views mutex_1 */
library (plmuller_mutex_1_fast_1p32V_m40C) {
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
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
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
  cell (mutex_1) {
    area : 29.0304;
    cell_footprint : "mutex";
    cell_leakage_power : 533.654;
    leakage_power () {
      value : 517.147;
      when : "!R1&!R2&!G1&!G2";
    }
    leakage_power () {
      value : 519.628;
      when : "!R1&R2&!G1&G2";
    }
    leakage_power () {
      value : 519.628;
      when : "R1&!R2&G1&!G2";
    }
    leakage_power () {
      value : 555.933;
      when : "R1&R2&!G1&G2";
    }
    leakage_power () {
      value : 555.933;
      when : "R1&R2&G1&!G2";
    }
    statetable ("R1 R2", "IW") {
      table : "H L : - : H, \
               L H : - : L, \
               L L : - : N, \
               H H : - : N";
    }
    pin (IW) {
      direction : internal;
      internal_node : "IW";
    }
    pin (G1) {
      direction : output;
      function : "R1&(!R2|IW)";
      min_capacitance : 0.001;
      max_capacitance : 0.01;
      timing () {
        related_pin : "R1";
        sdf_cond : "R2 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R2";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.173408, 0.200036, 0.22354, 0.25586, 0.309019, 0.397726, 0.545824, 0.79201", \
            "0.195724, 0.222345, 0.245854, 0.278187, 0.331349, 0.420209, 0.568347, 0.815415", \
            "0.214911, 0.241505, 0.265016, 0.297317, 0.350488, 0.439359, 0.587603, 0.834915", \
            "0.244098, 0.270733, 0.294225, 0.326535, 0.379691, 0.468573, 0.616729, 0.863838", \
            "0.285691, 0.312317, 0.335804, 0.368088, 0.421222, 0.510071, 0.658206, 0.905304", \
            "0.340568, 0.367304, 0.390772, 0.423075, 0.476204, 0.565024, 0.713104, 0.96012", \
            "0.405294, 0.432219, 0.455684, 0.487946, 0.541083, 0.629914, 0.77794, 1.02468" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173773, 0.0468983, 0.0795256, 0.126027, 0.203388, 0.333172, 0.54943, 0.910031", \
            "0.0172062, 0.04692, 0.0795355, 0.126028, 0.203395, 0.333073, 0.549401, 0.910033", \
            "0.0174223, 0.0467819, 0.0794731, 0.125998, 0.203389, 0.333073, 0.549463, 0.910002", \
            "0.0175408, 0.0468642, 0.0795458, 0.126015, 0.203403, 0.333154, 0.549516, 0.910035", \
            "0.0176626, 0.0468708, 0.0794995, 0.12602, 0.20328, 0.333151, 0.54955, 0.909947", \
            "0.0177457, 0.0471553, 0.0796385, 0.126075, 0.203325, 0.33309, 0.549432, 0.90997", \
            "0.0185446, 0.0473822, 0.0797553, 0.126111, 0.203452, 0.333162, 0.549524, 0.910119" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.129246, 0.163625, 0.183531, 0.215888, 0.269775, 0.359475, 0.509305", \
            "0.160896, 0.195282, 0.215166, 0.247546, 0.301531, 0.391507, 0.541705", \
            "0.188933, 0.223333, 0.243221, 0.275596, 0.329571, 0.4195, 0.569513", \
            "0.230192, 0.264642, 0.284535, 0.316913, 0.370899, 0.460956, 0.611332", \
            "0.287149, 0.321628, 0.341552, 0.373919, 0.4279, 0.517862, 0.668094", \
            "0.365144, 0.399825, 0.419738, 0.452123, 0.506095, 0.596015, 0.746047", \
            "0.47373, 0.508747, 0.528674, 0.561059, 0.615019, 0.704886, 0.854712" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140913, 0.0498456, 0.0759772, 0.120015, 0.194548, 0.31902, 0.526626", \
            "0.0137759, 0.0497793, 0.0759261, 0.120057, 0.194504, 0.319042, 0.526675", \
            "0.0138541, 0.0497568, 0.0759412, 0.120053, 0.194527, 0.319083, 0.526671", \
            "0.0141475, 0.0498837, 0.0759349, 0.12006, 0.19452, 0.319088, 0.526733", \
            "0.0143682, 0.0499452, 0.0760261, 0.120048, 0.194497, 0.319059, 0.526702", \
            "0.0145705, 0.0499725, 0.0760501, 0.120101, 0.194565, 0.319038, 0.526544", \
            "0.0153193, 0.0502132, 0.076173, 0.120151, 0.194562, 0.319039, 0.526753" \
          );
        }
      }
      timing () {
        related_pin : "R1";
        sdf_cond : "R2 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R2";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.132262, 0.166467, 0.186364, 0.219125, 0.273275, 0.362924, 0.513182", \
            "0.164026, 0.198237, 0.218169, 0.250906, 0.30515, 0.395061, 0.545037", \
            "0.19277, 0.227001, 0.24694, 0.279681, 0.33394, 0.42393, 0.574053", \
            "0.236545, 0.270862, 0.290763, 0.323503, 0.377772, 0.467764, 0.617854", \
            "0.29746, 0.331834, 0.351702, 0.384376, 0.438709, 0.52863, 0.678522", \
            "0.379685, 0.41431, 0.434175, 0.466717, 0.52115, 0.610995, 0.760774", \
            "0.491447, 0.526637, 0.546485, 0.578866, 0.633357, 0.723203, 0.872782" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138372, 0.0497179, 0.0762716, 0.12071, 0.19521, 0.319252, 0.52656", \
            "0.0140718, 0.0497892, 0.0763587, 0.120665, 0.195224, 0.319315, 0.526653", \
            "0.0140911, 0.0498022, 0.0763741, 0.120679, 0.195224, 0.319301, 0.526606", \
            "0.0141458, 0.0498226, 0.0763084, 0.120694, 0.195192, 0.31931, 0.526627", \
            "0.0145263, 0.0497935, 0.0762222, 0.120677, 0.195228, 0.319387, 0.52664", \
            "0.0151148, 0.0499623, 0.0761797, 0.120627, 0.195269, 0.319564, 0.526526", \
            "0.0159443, 0.0502252, 0.0761535, 0.120617, 0.195228, 0.319749, 0.526827" \
          );
        }
      }
      timing () {
        related_pin : "R2";
        sdf_cond : "R1 == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R1";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.227136, 0.253783, 0.277292, 0.309554, 0.362618, 0.451273, 0.599005, 0.846111", \
            "0.258326, 0.284936, 0.308449, 0.340691, 0.393759, 0.482532, 0.630579, 0.877389", \
            "0.28518, 0.311829, 0.335337, 0.367594, 0.420652, 0.509443, 0.65758, 0.904795", \
            "0.32841, 0.355018, 0.378548, 0.41081, 0.463868, 0.552652, 0.70074, 0.947801", \
            "0.39164, 0.418327, 0.441843, 0.474115, 0.527173, 0.615948, 0.764026, 1.01122", \
            "0.4775, 0.504193, 0.527735, 0.56002, 0.613072, 0.701837, 0.849865, 1.09687", \
            "0.594202, 0.620985, 0.644506, 0.676816, 0.729871, 0.818619, 0.966598, 1.21337" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017317, 0.0469059, 0.0795308, 0.126035, 0.203424, 0.333157, 0.549577, 0.910187", \
            "0.0174159, 0.0467769, 0.0794685, 0.126013, 0.203422, 0.333151, 0.549526, 0.910224", \
            "0.0174178, 0.0468786, 0.0795196, 0.126039, 0.203419, 0.333222, 0.54953, 0.910232", \
            "0.0169739, 0.046891, 0.0795307, 0.126027, 0.203435, 0.333214, 0.549554, 0.910233", \
            "0.0174483, 0.0469632, 0.0795565, 0.126044, 0.203418, 0.333239, 0.549659, 0.910172", \
            "0.0172104, 0.0470239, 0.0795913, 0.126049, 0.203342, 0.33315, 0.549607, 0.91022", \
            "0.0177411, 0.0470832, 0.0796146, 0.126077, 0.203329, 0.333131, 0.549534, 0.910205" \
          );
        }
      }
      internal_power () {
        related_pin : "R1";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0162981, 0.0165828, 0.0167328, 0.01682, 0.0169453, 0.0169536, 0.0171367, 0.0169388", \
            "0.0161658, 0.0164522, 0.0166036, 0.016707, 0.0167926, 0.0168452, 0.0169999, 0.017509", \
            "0.0162159, 0.0164888, 0.0166394, 0.0167426, 0.0168258, 0.0168912, 0.0169911, 0.0170192", \
            "0.0165309, 0.0167813, 0.0169319, 0.0170382, 0.0171212, 0.0171787, 0.0171687, 0.0169373", \
            "0.0175537, 0.0178115, 0.0179439, 0.0180505, 0.0181356, 0.0181921, 0.0183324, 0.0186504", \
            "0.0201635, 0.0204087, 0.0205465, 0.0206562, 0.0207355, 0.0207973, 0.0209091, 0.0210179", \
            "0.0260558, 0.0262562, 0.0263826, 0.0264914, 0.0265808, 0.0266425, 0.0267015, 0.0264685" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176359, 0.018043, 0.0181061, 0.018132, 0.0181584, 0.0182297, 0.01793", \
            "0.0174779, 0.017871, 0.0179282, 0.0179614, 0.0179909, 0.017998, 0.0183753", \
            "0.017498, 0.0178921, 0.0179531, 0.0179875, 0.0180071, 0.0180223, 0.0178513", \
            "0.0177604, 0.0181737, 0.0182336, 0.0182705, 0.0182962, 0.0183039, 0.0185692", \
            "0.0186666, 0.0190483, 0.0191109, 0.0191509, 0.0191787, 0.0191559, 0.0194584", \
            "0.020779, 0.0211434, 0.0212107, 0.0212524, 0.021287, 0.0213187, 0.02131", \
            "0.0252567, 0.0255909, 0.025662, 0.0257129, 0.025748, 0.0257898, 0.0259073" \
          );
        }
      }
      internal_power () {
        related_pin : "R2";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175829, 0.0177963, 0.0178713, 0.017916, 0.0179462, 0.0179657, 0.0179479, 0.0176633", \
            "0.0174227, 0.0176568, 0.0177319, 0.0177778, 0.0178056, 0.0178132, 0.0178162, 0.0182031", \
            "0.0173953, 0.0176197, 0.0176953, 0.0177427, 0.0177706, 0.0177847, 0.0177299, 0.017549", \
            "0.017548, 0.0177589, 0.0178373, 0.017886, 0.0179146, 0.0179357, 0.0178987, 0.0183047", \
            "0.0180353, 0.0182777, 0.0183641, 0.0184162, 0.0184478, 0.0184576, 0.0183954, 0.01876", \
            "0.0193656, 0.0195548, 0.0196451, 0.019703, 0.0197391, 0.0197621, 0.0198199, 0.019526", \
            "0.0219768, 0.0221685, 0.0222665, 0.0223313, 0.0223741, 0.022399, 0.0223592, 0.0223879" \
          );
        }
      }
    }
    pin (G2) {
      direction : output;
      function : "R2&(!R1|!IW)";
      min_capacitance : 0.001;
      max_capacitance : 0.01;
      timing () {
        related_pin : "R1";
        sdf_cond : "R2 == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R2";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.223157, 0.250014, 0.273359, 0.305445, 0.358383, 0.446935, 0.594538, 0.841503", \
            "0.254388, 0.28125, 0.304612, 0.336715, 0.389643, 0.478302, 0.626286, 0.873075", \
            "0.282359, 0.309218, 0.332577, 0.36467, 0.417605, 0.506284, 0.654358, 0.901607", \
            "0.328743, 0.355619, 0.378977, 0.411085, 0.464011, 0.552677, 0.700647, 0.947675", \
            "0.396746, 0.423733, 0.447073, 0.479185, 0.532098, 0.620751, 0.768739, 1.01566", \
            "0.488799, 0.515857, 0.53923, 0.571311, 0.624217, 0.712864, 0.860782, 1.10756", \
            "0.613857, 0.641017, 0.664398, 0.696472, 0.749369, 0.837984, 0.985849, 1.2325" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171921, 0.0464871, 0.0789873, 0.125433, 0.202696, 0.332494, 0.548886, 0.909548", \
            "0.0167425, 0.0465884, 0.0790413, 0.125427, 0.202703, 0.332493, 0.548877, 0.909494", \
            "0.0167504, 0.0465523, 0.0790252, 0.125413, 0.202703, 0.332498, 0.54886, 0.909559", \
            "0.0167314, 0.0466049, 0.0790491, 0.125434, 0.202756, 0.332475, 0.548885, 0.909561", \
            "0.0168112, 0.0466752, 0.0790844, 0.125456, 0.202772, 0.332564, 0.548859, 0.909544", \
            "0.0170589, 0.0466908, 0.0790917, 0.125448, 0.202706, 0.332482, 0.548886, 0.909481", \
            "0.0175802, 0.0466658, 0.0790776, 0.125479, 0.202685, 0.332494, 0.548866, 0.909554" \
          );
        }
      }
      timing () {
        related_pin : "R2";
        sdf_cond : "R1 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R1";
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158968, 0.185967, 0.209417, 0.241586, 0.294562, 0.383116, 0.531127, 0.77751", \
            "0.181381, 0.208381, 0.23183, 0.263992, 0.316985, 0.405684, 0.553636, 0.800388", \
            "0.199851, 0.226895, 0.250328, 0.28252, 0.335508, 0.42421, 0.572235, 0.81916", \
            "0.227531, 0.254542, 0.27796, 0.310152, 0.363139, 0.451853, 0.599891, 0.847022", \
            "0.266078, 0.293173, 0.316599, 0.348768, 0.401739, 0.490415, 0.638398, 0.885446", \
            "0.315866, 0.343049, 0.36648, 0.398676, 0.451659, 0.540323, 0.68826, 0.935129", \
            "0.372671, 0.400127, 0.423581, 0.455763, 0.50877, 0.597449, 0.745342, 0.992088" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167539, 0.0465704, 0.0790335, 0.125421, 0.202723, 0.332503, 0.54883, 0.909455", \
            "0.0169405, 0.0465217, 0.0790134, 0.125405, 0.202743, 0.332469, 0.548781, 0.90949", \
            "0.01674, 0.0466203, 0.0790565, 0.125445, 0.202746, 0.332471, 0.548828, 0.909451", \
            "0.0172136, 0.0465561, 0.079056, 0.12545, 0.202752, 0.332559, 0.548828, 0.909447", \
            "0.0173, 0.0466333, 0.079069, 0.125458, 0.202681, 0.332498, 0.54882, 0.909375", \
            "0.0171068, 0.0468109, 0.0791374, 0.125476, 0.202714, 0.332463, 0.548837, 0.909422", \
            "0.0180914, 0.0469751, 0.0792231, 0.125526, 0.202797, 0.33258, 0.54893, 0.909483" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.119627, 0.154343, 0.17417, 0.206459, 0.260282, 0.350012, 0.499866", \
            "0.151407, 0.186088, 0.205941, 0.238211, 0.29212, 0.381981, 0.531725", \
            "0.178031, 0.212698, 0.232535, 0.264822, 0.318722, 0.408586, 0.558148", \
            "0.215991, 0.250688, 0.27055, 0.30282, 0.35673, 0.446753, 0.596937", \
            "0.268026, 0.302777, 0.322645, 0.354922, 0.408817, 0.498801, 0.64896", \
            "0.339168, 0.37414, 0.394008, 0.426275, 0.480168, 0.570091, 0.720125", \
            "0.438157, 0.473463, 0.493341, 0.52564, 0.57951, 0.669389, 0.81929" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135614, 0.0493324, 0.0753171, 0.119254, 0.19364, 0.31812, 0.525757", \
            "0.0138061, 0.0494402, 0.0753401, 0.119243, 0.193683, 0.318198, 0.525788", \
            "0.0135687, 0.0493621, 0.0752903, 0.119261, 0.193684, 0.318198, 0.525744", \
            "0.0138036, 0.0493409, 0.0753457, 0.119245, 0.193659, 0.318221, 0.525844", \
            "0.0137891, 0.0494635, 0.0753414, 0.119264, 0.193654, 0.318168, 0.525796", \
            "0.0142366, 0.0495552, 0.0754024, 0.119236, 0.19367, 0.318131, 0.525767", \
            "0.0145131, 0.0496266, 0.0754501, 0.119303, 0.193664, 0.318184, 0.525846" \
          );
        }
      }
      timing () {
        related_pin : "R2";
        sdf_cond : "R1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R1";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122644, 0.156996, 0.176606, 0.208883, 0.263023, 0.352624, 0.503039", \
            "0.154595, 0.188971, 0.20856, 0.240861, 0.295082, 0.384834, 0.534671", \
            "0.182111, 0.216519, 0.236118, 0.268417, 0.322615, 0.412307, 0.562133", \
            "0.22262, 0.257052, 0.276646, 0.308915, 0.363167, 0.453073, 0.603383", \
            "0.278534, 0.313166, 0.332765, 0.364919, 0.419207, 0.509042, 0.659076", \
            "0.35451, 0.389454, 0.409104, 0.441132, 0.495402, 0.585193, 0.735059", \
            "0.458294, 0.493878, 0.513627, 0.545563, 0.599716, 0.689511, 0.839161" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138039, 0.0489176, 0.0749855, 0.119302, 0.193962, 0.318383, 0.525657", \
            "0.0135412, 0.0488185, 0.0750027, 0.11932, 0.193943, 0.31839, 0.525525", \
            "0.013755, 0.0488952, 0.0750245, 0.119308, 0.193962, 0.318377, 0.525605", \
            "0.0139229, 0.0488377, 0.0749797, 0.119298, 0.193922, 0.318328, 0.525532", \
            "0.0138507, 0.0489193, 0.0748867, 0.119248, 0.193905, 0.318505, 0.525667", \
            "0.0145021, 0.0491496, 0.0748319, 0.119187, 0.193784, 0.318512, 0.525654", \
            "0.0154111, 0.0496232, 0.074965, 0.119116, 0.193652, 0.318514, 0.525729" \
          );
        }
      }
      internal_power () {
        related_pin : "R1";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178001, 0.0180336, 0.0181287, 0.0181793, 0.0182016, 0.018206, 0.0182126, 0.0178857", \
            "0.0176369, 0.0178569, 0.017953, 0.0180037, 0.0180253, 0.018033, 0.0179858, 0.0184447", \
            "0.0175928, 0.017815, 0.0179106, 0.0179627, 0.0179857, 0.0179933, 0.0179722, 0.0177556", \
            "0.0176875, 0.0179295, 0.0180269, 0.0180811, 0.018106, 0.0181166, 0.0180703, 0.0185898", \
            "0.0182163, 0.0184537, 0.0185525, 0.0186083, 0.0186365, 0.0186444, 0.0185552, 0.0190728", \
            "0.0195568, 0.0197796, 0.0198763, 0.0199368, 0.0199695, 0.0199806, 0.0199657, 0.0198329", \
            "0.0223033, 0.0224885, 0.0225836, 0.0226454, 0.0226823, 0.0227013, 0.0227394, 0.0229932" \
          );
        }
      }
      internal_power () {
        related_pin : "R2";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0152613, 0.0154534, 0.015536, 0.0155525, 0.0155702, 0.0155293, 0.0155741, 0.0150473", \
            "0.0152139, 0.0153722, 0.0154539, 0.0154846, 0.0154942, 0.0154671, 0.0153951, 0.0154181", \
            "0.0152652, 0.0154448, 0.0155273, 0.0155592, 0.0155628, 0.0155395, 0.0154283, 0.0161401", \
            "0.0156267, 0.0157816, 0.0158599, 0.0158924, 0.0158957, 0.0158864, 0.015883, 0.0162416", \
            "0.0166959, 0.0168324, 0.0169196, 0.0169612, 0.0169654, 0.0169474, 0.0168421, 0.0171865", \
            "0.0193858, 0.0194973, 0.0195806, 0.0196191, 0.0196293, 0.0196159, 0.0195165, 0.0198247", \
            "0.0252958, 0.0253906, 0.0254645, 0.02551, 0.025534, 0.0255232, 0.0254634, 0.0256924" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0170627, 0.0172779, 0.0172874, 0.0172907, 0.0172942, 0.0172942, 0.0170471", \
            "0.0169176, 0.0171588, 0.0171696, 0.0171706, 0.0171631, 0.0171869, 0.0173721", \
            "0.0169794, 0.0172006, 0.0172124, 0.0172135, 0.0172103, 0.0171374, 0.0169636", \
            "0.0172734, 0.0175205, 0.0175351, 0.0175372, 0.0175387, 0.0175377, 0.0176592", \
            "0.018174, 0.0184166, 0.0184345, 0.0184381, 0.0184342, 0.0184108, 0.0185595", \
            "0.020264, 0.0205035, 0.0205285, 0.0205363, 0.0205373, 0.0205519, 0.020441", \
            "0.0246713, 0.0249037, 0.0249372, 0.0249512, 0.0249535, 0.0249177, 0.0249889" \
          );
        }
      }
    }
    pin (R1) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00193596;
      rise_capacitance : 0.00192456;
      rise_capacitance_range (0.00165504, 0.00219408);
      fall_capacitance : 0.00194737;
      fall_capacitance_range (0.00165108, 0.00219268);
      internal_power () {
        when : "R2&!G1&G2";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00126763, -0.00127005, -0.00127064, -0.00127085, -0.00127072, -0.00127042, -0.00126962" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00127806, 0.00126926, 0.00126763, 0.00126616, 0.00126503, 0.00126409, 0.00126334" \
          );
        }
      }
    }
    pin (R2) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00177605;
      rise_capacitance : 0.00179805;
      rise_capacitance_range (0.0016378, 0.0019583);
      fall_capacitance : 0.00175406;
      fall_capacitance_range (0.0015246, 0.001956);
      internal_power () {
        when : "R1&G1&!G2";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00103777, -0.0010349, -0.00103813, -0.00103962, -0.00104022, -0.00104042, -0.00104045" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00110503, 0.00109606, 0.00109444, 0.00109307, 0.00109175, 0.00109078, 0.00108998" \
          );
        }
      }
    }
  }
}
