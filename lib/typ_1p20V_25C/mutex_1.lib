/* written by python -m plmuller.views mutex_1 */
library (plmuller_mutex_1_typ_1p20V_25C) {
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
    cell_leakage_power : 260.471;
    leakage_power () {
      value : 249.299;
      when : "!R1&!R2&!G1&!G2";
    }
    leakage_power () {
      value : 257.312;
      when : "!R1&R2&!G1&G2";
    }
    leakage_power () {
      value : 257.312;
      when : "R1&!R2&G1&!G2";
    }
    leakage_power () {
      value : 269.216;
      when : "R1&R2&!G1&G2";
    }
    leakage_power () {
      value : 269.216;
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
            "0.270845, 0.311737, 0.348636, 0.399551, 0.483237, 0.622882, 0.855437, 1.24535", \
            "0.29803, 0.338925, 0.375871, 0.42678, 0.510595, 0.650747, 0.884273, 1.27364", \
            "0.322781, 0.363635, 0.400594, 0.451515, 0.535329, 0.675456, 0.908845, 1.29778", \
            "0.366626, 0.407522, 0.444467, 0.495386, 0.579213, 0.719391, 0.95298, 1.34247", \
            "0.432804, 0.47371, 0.510658, 0.561554, 0.645384, 0.785563, 1.01908, 1.40858", \
            "0.525328, 0.566254, 0.603161, 0.654019, 0.737809, 0.877933, 1.11141, 1.50079", \
            "0.647237, 0.688289, 0.725156, 0.775991, 0.859753, 0.999815, 1.23318, 1.62235" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251949, 0.0723032, 0.123674, 0.196435, 0.317304, 0.519891, 0.857473, 1.42052", \
            "0.0252862, 0.0722801, 0.123684, 0.196438, 0.317294, 0.519908, 0.857462, 1.42029", \
            "0.0252575, 0.0722967, 0.123667, 0.196441, 0.317295, 0.51979, 0.857494, 1.42042", \
            "0.0252131, 0.0723047, 0.123687, 0.196428, 0.317293, 0.519899, 0.857443, 1.42035", \
            "0.025506, 0.0723489, 0.123692, 0.196452, 0.317308, 0.519918, 0.857633, 1.42039", \
            "0.0258048, 0.0724184, 0.12371, 0.19637, 0.317233, 0.519844, 0.857607, 1.42038", \
            "0.0264019, 0.0726647, 0.12383, 0.196439, 0.317256, 0.519798, 0.857431, 1.42037" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.202196, 0.253648, 0.283419, 0.331787, 0.412143, 0.545923, 0.770909", \
            "0.235933, 0.287367, 0.317143, 0.365576, 0.446326, 0.580777, 0.805266", \
            "0.269655, 0.321087, 0.350861, 0.399286, 0.480054, 0.614474, 0.838985", \
            "0.329477, 0.380938, 0.410712, 0.459131, 0.539836, 0.674035, 0.897327", \
            "0.416556, 0.468064, 0.497846, 0.546277, 0.627054, 0.761616, 0.986194", \
            "0.535084, 0.586716, 0.616513, 0.664945, 0.745706, 0.88017, 1.10433", \
            "0.693685, 0.745621, 0.775438, 0.823884, 0.904613, 1.039, 1.263" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206198, 0.0733626, 0.111441, 0.175626, 0.284087, 0.465212, 0.767286", \
            "0.0205457, 0.0733638, 0.111421, 0.17561, 0.284079, 0.465264, 0.767255", \
            "0.0205013, 0.0733467, 0.111438, 0.175643, 0.284043, 0.465223, 0.767267", \
            "0.0206402, 0.0733663, 0.111451, 0.175632, 0.284086, 0.46516, 0.767353", \
            "0.0207962, 0.0733492, 0.111477, 0.175638, 0.284054, 0.465284, 0.767257", \
            "0.0211012, 0.0734809, 0.11153, 0.175663, 0.284088, 0.465163, 0.767329", \
            "0.0218949, 0.0737365, 0.11161, 0.17574, 0.284104, 0.46525, 0.767275" \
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
            "0.20796, 0.25916, 0.288949, 0.337953, 0.418766, 0.552513, 0.777333", \
            "0.241752, 0.29294, 0.322735, 0.371802, 0.453027, 0.587415, 0.811651", \
            "0.275649, 0.326837, 0.356639, 0.405706, 0.486946, 0.621284, 0.845531", \
            "0.3372, 0.388401, 0.41822, 0.467301, 0.548473, 0.682675, 0.906458", \
            "0.430175, 0.481459, 0.511239, 0.560277, 0.641575, 0.776026, 1.0004", \
            "0.558419, 0.609913, 0.639629, 0.688519, 0.769947, 0.904267, 1.12825", \
            "0.728615, 0.780529, 0.810217, 0.8589, 0.940464, 1.07471, 1.29831" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0205809, 0.0732602, 0.112095, 0.176798, 0.285221, 0.465719, 0.767253", \
            "0.0204583, 0.0732543, 0.112064, 0.176775, 0.285252, 0.465647, 0.767147", \
            "0.0204607, 0.07325, 0.112095, 0.176814, 0.285272, 0.465689, 0.767154", \
            "0.0206024, 0.0732369, 0.112159, 0.176803, 0.28525, 0.465695, 0.767219", \
            "0.0208026, 0.0732598, 0.112059, 0.17677, 0.285271, 0.465762, 0.767267", \
            "0.0214037, 0.0732751, 0.111909, 0.176748, 0.285283, 0.4659, 0.767286", \
            "0.0224008, 0.0735275, 0.111758, 0.176689, 0.285317, 0.46615, 0.767247" \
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
            "0.355951, 0.396784, 0.433748, 0.484555, 0.568147, 0.707696, 0.940268, 1.3302", \
            "0.389703, 0.430548, 0.467491, 0.518316, 0.601973, 0.741921, 0.975185, 1.36391", \
            "0.422452, 0.463328, 0.500273, 0.55108, 0.634743, 0.774714, 1.00801, 1.39692", \
            "0.480237, 0.521114, 0.558058, 0.608866, 0.692531, 0.832564, 1.0661, 1.45575", \
            "0.571993, 0.612873, 0.649818, 0.700638, 0.784302, 0.924341, 1.15783, 1.54711", \
            "0.702553, 0.743474, 0.780415, 0.831251, 0.9149, 1.05487, 1.28821, 1.67754", \
            "0.875652, 0.916658, 0.953593, 1.00443, 1.08808, 1.22803, 1.46127, 1.85018" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253471, 0.072272, 0.123652, 0.196441, 0.317347, 0.519889, 0.85768, 1.42062", \
            "0.0251849, 0.0723012, 0.123675, 0.196432, 0.317354, 0.520009, 0.857654, 1.42057", \
            "0.0252893, 0.0722725, 0.123683, 0.196446, 0.317346, 0.520016, 0.857637, 1.42059", \
            "0.0252464, 0.0722825, 0.123684, 0.196441, 0.31734, 0.519869, 0.857657, 1.42066", \
            "0.0252213, 0.0722954, 0.123686, 0.196435, 0.317353, 0.519997, 0.85775, 1.42056", \
            "0.0255094, 0.072409, 0.123725, 0.196344, 0.317275, 0.520006, 0.857742, 1.42066", \
            "0.0258645, 0.072474, 0.123779, 0.196383, 0.317272, 0.519885, 0.857664, 1.4206" \
          );
        }
      }
      internal_power () {
        related_pin : "R1";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0133394, 0.0136033, 0.0137283, 0.0138174, 0.013897, 0.0139415, 0.0139202, 0.0145484", \
            "0.0132281, 0.0134926, 0.0136167, 0.013706, 0.0137765, 0.013813, 0.013923, 0.0133292", \
            "0.0131725, 0.0134375, 0.0135611, 0.0136497, 0.0137205, 0.0137612, 0.013838, 0.0142184", \
            "0.0131595, 0.0134214, 0.0135447, 0.0136317, 0.0137, 0.0137551, 0.0137185, 0.0141667", \
            "0.0132942, 0.0135492, 0.0136677, 0.0137535, 0.0138211, 0.0138628, 0.0138081, 0.014391", \
            "0.0138445, 0.0140869, 0.0142047, 0.0142875, 0.0143545, 0.0144036, 0.01435, 0.0141519", \
            "0.0153616, 0.0155883, 0.015701, 0.0157845, 0.0158513, 0.0158995, 0.0158704, 0.0159826" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0144092, 0.014771, 0.0148179, 0.0148358, 0.01487, 0.01486, 0.0149932", \
            "0.0142579, 0.0146246, 0.0146713, 0.0146981, 0.0147212, 0.0147151, 0.0145846", \
            "0.0141759, 0.0145418, 0.0145884, 0.0146163, 0.0146358, 0.0146636, 0.0149169", \
            "0.0141338, 0.0144951, 0.0145427, 0.014571, 0.0145833, 0.014576, 0.0144481", \
            "0.0142494, 0.0146098, 0.0146599, 0.0146913, 0.0147236, 0.0147848, 0.0149069", \
            "0.0147361, 0.0150829, 0.0151367, 0.0151713, 0.0151949, 0.0152379, 0.0152522", \
            "0.015975, 0.0163118, 0.01637, 0.0164093, 0.0164369, 0.0164586, 0.016468" \
          );
        }
      }
      internal_power () {
        related_pin : "R2";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143358, 0.0145531, 0.0146117, 0.014648, 0.0146673, 0.0146833, 0.014759, 0.0149068", \
            "0.014241, 0.0144564, 0.0145146, 0.0145508, 0.0145727, 0.0145848, 0.0145096, 0.0143608", \
            "0.0141713, 0.0143798, 0.0144385, 0.0144745, 0.0144977, 0.0145056, 0.0145775, 0.014731", \
            "0.014097, 0.0143061, 0.0143668, 0.0144037, 0.0144259, 0.014437, 0.0143715, 0.0142396", \
            "0.0141149, 0.0143326, 0.0143978, 0.0144374, 0.0144626, 0.0144938, 0.0145454, 0.0145269", \
            "0.0143799, 0.0145889, 0.0146598, 0.0147037, 0.0147307, 0.0147438, 0.0147511, 0.0148376", \
            "0.015119, 0.0153235, 0.0154018, 0.0154515, 0.015484, 0.0154983, 0.0155402, 0.0154247" \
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
            "0.35025, 0.391479, 0.42818, 0.478745, 0.562138, 0.70149, 0.933922, 1.32373", \
            "0.383837, 0.425048, 0.461746, 0.512329, 0.595787, 0.735529, 0.968569, 1.35715", \
            "0.416926, 0.458177, 0.494869, 0.545444, 0.628908, 0.768684, 1.00181, 1.39067", \
            "0.477031, 0.518252, 0.554957, 0.605535, 0.688999, 0.828834, 1.06219, 1.45173", \
            "0.575285, 0.616547, 0.653245, 0.70381, 0.787273, 0.927121, 1.16049, 1.54972", \
            "0.715233, 0.756602, 0.793313, 0.84387, 0.927313, 1.06708, 1.3002, 1.68927", \
            "0.900409, 0.941985, 0.978687, 1.02923, 1.11266, 1.2524, 1.48544, 1.8742" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0249822, 0.0716696, 0.122842, 0.195472, 0.316324, 0.519009, 0.856646, 1.41955", \
            "0.024733, 0.0717202, 0.122864, 0.19549, 0.316396, 0.51891, 0.856693, 1.41964", \
            "0.0248974, 0.0717088, 0.122866, 0.195504, 0.31638, 0.518897, 0.856675, 1.41965", \
            "0.0249507, 0.0716819, 0.122847, 0.195515, 0.316397, 0.518922, 0.856624, 1.41967", \
            "0.0250586, 0.0716382, 0.122828, 0.19553, 0.31638, 0.518912, 0.856661, 1.41959", \
            "0.0250556, 0.071819, 0.122907, 0.19544, 0.316341, 0.519012, 0.856681, 1.41963", \
            "0.0254044, 0.0719299, 0.122963, 0.195468, 0.316323, 0.518922, 0.856681, 1.41956" \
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
            "0.24755, 0.289033, 0.325818, 0.376512, 0.459945, 0.599312, 0.831619, 1.22134", \
            "0.274931, 0.316399, 0.353224, 0.403937, 0.487482, 0.627381, 0.860699, 1.25007", \
            "0.299637, 0.341099, 0.377935, 0.428635, 0.512183, 0.652043, 0.885186, 1.27417", \
            "0.341992, 0.383491, 0.420322, 0.471034, 0.554594, 0.69449, 0.927705, 1.31703", \
            "0.404615, 0.446108, 0.482931, 0.53364, 0.617218, 0.757128, 0.990422, 1.37971", \
            "0.490383, 0.531931, 0.568752, 0.619441, 0.702994, 0.842858, 1.07607, 1.46518", \
            "0.601046, 0.642754, 0.679548, 0.730255, 0.813796, 0.953622, 1.18673, 1.57562" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248689, 0.0716913, 0.122846, 0.195503, 0.316368, 0.518884, 0.856617, 1.41951", \
            "0.024813, 0.0717212, 0.122863, 0.195481, 0.316385, 0.518944, 0.856618, 1.41946", \
            "0.0249744, 0.0716622, 0.122832, 0.195512, 0.316384, 0.518944, 0.85661, 1.41955", \
            "0.025002, 0.0717125, 0.122866, 0.195508, 0.316375, 0.519006, 0.856612, 1.4194", \
            "0.0248802, 0.0717021, 0.122873, 0.195476, 0.316389, 0.51901, 0.856552, 1.41951", \
            "0.0253215, 0.0718273, 0.1229, 0.195455, 0.316298, 0.518903, 0.856598, 1.41949", \
            "0.0255844, 0.0719506, 0.122977, 0.195468, 0.316321, 0.518886, 0.856601, 1.41946" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.186439, 0.238354, 0.268031, 0.316247, 0.39653, 0.530381, 0.756118", \
            "0.220476, 0.272425, 0.3021, 0.350384, 0.431069, 0.565597, 0.788966", \
            "0.2541, 0.30606, 0.335734, 0.384018, 0.464681, 0.598989, 0.822806", \
            "0.310821, 0.362792, 0.392467, 0.440763, 0.521518, 0.656197, 0.881136", \
            "0.390917, 0.442937, 0.472619, 0.520896, 0.601598, 0.736096, 0.960822", \
            "0.498858, 0.55095, 0.580648, 0.628932, 0.709605, 0.844039, 1.06807", \
            "0.642768, 0.695163, 0.724885, 0.773171, 0.853827, 0.988198, 1.21226" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201006, 0.0724507, 0.110308, 0.17423, 0.282513, 0.463727, 0.765801", \
            "0.0200634, 0.0725084, 0.110302, 0.174237, 0.282561, 0.46372, 0.765816", \
            "0.0199948, 0.072542, 0.110294, 0.174218, 0.282567, 0.463639, 0.765816", \
            "0.0200353, 0.072558, 0.110276, 0.174211, 0.282531, 0.463637, 0.765765", \
            "0.0201413, 0.07257, 0.110287, 0.174226, 0.282585, 0.463749, 0.765729", \
            "0.0203957, 0.0725475, 0.110347, 0.174226, 0.282561, 0.46362, 0.765875", \
            "0.0207695, 0.0726696, 0.110402, 0.174263, 0.282601, 0.46373, 0.765653" \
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
            "0.191805, 0.243177, 0.272433, 0.320599, 0.401494, 0.535178, 0.761092", \
            "0.22597, 0.277355, 0.30661, 0.354841, 0.436153, 0.570448, 0.794055", \
            "0.259912, 0.311288, 0.340544, 0.388813, 0.470062, 0.604215, 0.828192", \
            "0.318844, 0.370205, 0.399473, 0.447758, 0.529054, 0.663404, 0.887257", \
            "0.404597, 0.456103, 0.485371, 0.533526, 0.614861, 0.749179, 0.973388", \
            "0.522024, 0.573899, 0.603201, 0.651141, 0.732508, 0.866719, 1.09087", \
            "0.678403, 0.730995, 0.760378, 0.808148, 0.889402, 1.02358, 1.24735" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200187, 0.0716088, 0.109618, 0.174346, 0.283061, 0.46416, 0.765506", \
            "0.0199376, 0.0716349, 0.109616, 0.174382, 0.283079, 0.464081, 0.765544", \
            "0.0199202, 0.0716438, 0.109641, 0.174396, 0.283047, 0.464154, 0.765545", \
            "0.0200441, 0.071619, 0.109696, 0.174398, 0.283123, 0.464145, 0.765478", \
            "0.0202521, 0.071654, 0.109583, 0.174336, 0.283041, 0.464176, 0.765549", \
            "0.0206889, 0.0718177, 0.109437, 0.17424, 0.282935, 0.464229, 0.765592", \
            "0.0216009, 0.0721997, 0.109416, 0.174083, 0.282753, 0.464302, 0.765507" \
          );
        }
      }
      internal_power () {
        related_pin : "R1";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145275, 0.0147596, 0.0148406, 0.0148847, 0.0149019, 0.0149077, 0.0149307, 0.0151324", \
            "0.0144065, 0.0146414, 0.0147223, 0.0147662, 0.0147851, 0.0147888, 0.0147514, 0.0144982", \
            "0.0143201, 0.0145497, 0.0146309, 0.0146747, 0.0146945, 0.0146928, 0.0147073, 0.0149746", \
            "0.014235, 0.0144612, 0.0145436, 0.0145886, 0.0146077, 0.0146044, 0.0145743, 0.0143962", \
            "0.014254, 0.0144768, 0.0145599, 0.0146073, 0.0146306, 0.0146528, 0.0147068, 0.0147255", \
            "0.014522, 0.0147368, 0.0148204, 0.0148711, 0.0148969, 0.0149034, 0.0149449, 0.0147572", \
            "0.0152934, 0.0154972, 0.0155807, 0.0156349, 0.0156652, 0.0156753, 0.0156488, 0.0154841" \
          );
        }
      }
      internal_power () {
        related_pin : "R2";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124731, 0.012656, 0.0127334, 0.012768, 0.0127829, 0.0127655, 0.0128308, 0.0127364", \
            "0.0123926, 0.012574, 0.0126532, 0.0126852, 0.0126923, 0.012667, 0.0125658, 0.0124676", \
            "0.0123668, 0.0125445, 0.01262, 0.0126546, 0.0126627, 0.0126392, 0.0126275, 0.0127388", \
            "0.0123777, 0.012555, 0.0126296, 0.0126645, 0.0126692, 0.0126523, 0.0126591, 0.0131059", \
            "0.0125393, 0.012714, 0.0127863, 0.0128209, 0.0128262, 0.0128092, 0.0128579, 0.0126078", \
            "0.0131238, 0.0132841, 0.0133548, 0.0133903, 0.0133994, 0.0133824, 0.0134272, 0.0132639", \
            "0.0146764, 0.014821, 0.0148908, 0.0149297, 0.0149436, 0.0149323, 0.014926, 0.0148594" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0139118, 0.0141314, 0.0141389, 0.0141356, 0.0141412, 0.0142011, 0.0142356", \
            "0.0137936, 0.0140175, 0.0140247, 0.0140246, 0.0140188, 0.0139463, 0.0139178", \
            "0.0137412, 0.0139611, 0.0139681, 0.0139692, 0.0139589, 0.0140198, 0.0141011", \
            "0.0137231, 0.0139441, 0.013952, 0.0139516, 0.0139483, 0.0138639, 0.0138135", \
            "0.013858, 0.0140832, 0.0140938, 0.0140956, 0.0141025, 0.0141112, 0.0141029", \
            "0.0143468, 0.0145761, 0.0145914, 0.0145942, 0.0145907, 0.0146, 0.0145982", \
            "0.0155773, 0.0158117, 0.0158338, 0.0158413, 0.0158372, 0.0158491, 0.0157679" \
          );
        }
      }
    }
    pin (R1) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00187186;
      rise_capacitance : 0.00185793;
      rise_capacitance_range (0.00159495, 0.0021209);
      fall_capacitance : 0.0018858;
      fall_capacitance_range (0.00159345, 0.00212592);
      internal_power () {
        when : "R2&!G1&G2";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00101743, -0.00101933, -0.00101961, -0.00101961, -0.0010195, -0.001019, -0.00101811" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00102669, 0.00101919, 0.00101754, 0.00101608, 0.00101509, 0.00101429, 0.00101349" \
          );
        }
      }
    }
    pin (R2) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00171186;
      rise_capacitance : 0.00173132;
      rise_capacitance_range (0.00157683, 0.00188582);
      fall_capacitance : 0.00169239;
      fall_capacitance_range (0.00146722, 0.00188927);
      internal_power () {
        when : "R1&G1&!G2";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000825883, -0.000830532, -0.000828266, -0.000828421, -0.000828701, -0.000828692, -0.000828774" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000883361, 0.000876004, 0.000874357, 0.000872919, 0.000871885, 0.000871038, 0.000870227" \
          );
        }
      }
    }
  }
}
