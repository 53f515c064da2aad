/* written by python -m plmuller.views c2_1 */
library (plmuller_c2_1_fast_1p32V_m40C) {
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
  cell (c2_1) {
    area : 19.9584;
    cell_footprint : "c2";
    cell_leakage_power : 240.788;
    leakage_power () {
      value : 272.184;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 263.798;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 215.658;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 292.053;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 193.04;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 207.998;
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
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0876839, 0.117682, 0.142472, 0.17538, 0.228857, 0.317716, 0.465837, 0.7116", \
            "0.111551, 0.141333, 0.166068, 0.199017, 0.25258, 0.341675, 0.489731, 0.736102", \
            "0.132793, 0.16318, 0.187984, 0.220964, 0.274596, 0.363775, 0.511946, 0.758537", \
            "0.165733, 0.197818, 0.223064, 0.256181, 0.309877, 0.399017, 0.547228, 0.793926", \
            "0.212508, 0.247878, 0.274085, 0.307525, 0.361198, 0.450353, 0.598581, 0.845155", \
            "0.27508, 0.315868, 0.344373, 0.378929, 0.433023, 0.522289, 0.670617, 0.917484", \
            "0.355653, 0.403836, 0.436933, 0.474722, 0.53084, 0.621432, 0.77111, 1.01932" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262914, 0.0562787, 0.0878657, 0.133423, 0.210005, 0.339516, 0.555834, 0.91632", \
            "0.0263392, 0.0563808, 0.0879017, 0.133421, 0.209997, 0.33947, 0.555751, 0.916242", \
            "0.0279663, 0.0573531, 0.0883957, 0.133635, 0.210045, 0.339502, 0.555721, 0.916242", \
            "0.032044, 0.0604042, 0.0905512, 0.134959, 0.210784, 0.339759, 0.555748, 0.916307", \
            "0.0386782, 0.0663005, 0.0948812, 0.137789, 0.21233, 0.340651, 0.556394, 0.916562", \
            "0.0477308, 0.0763019, 0.102931, 0.14343, 0.215659, 0.342311, 0.557314, 0.917366", \
            "0.0583927, 0.0903759, 0.116519, 0.154505, 0.223169, 0.346791, 0.560326, 0.919524" \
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
            "0.0967142, 0.121467, 0.139374, 0.16133, 0.195158, 0.249757, 0.340083, 0.489002", \
            "0.118101, 0.142725, 0.160661, 0.182667, 0.21653, 0.271311, 0.36151, 0.511255", \
            "0.13829, 0.163457, 0.181547, 0.203654, 0.23759, 0.292415, 0.382614, 0.532319", \
            "0.169704, 0.196707, 0.215666, 0.238409, 0.272841, 0.327881, 0.418078, 0.567844", \
            "0.214938, 0.244868, 0.265267, 0.289033, 0.324187, 0.379678, 0.470213, 0.620146", \
            "0.275948, 0.310432, 0.333364, 0.359093, 0.39579, 0.452208, 0.543163, 0.69335", \
            "0.354075, 0.395036, 0.422183, 0.451662, 0.491804, 0.550904, 0.643775, 0.795606" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0250624, 0.0438423, 0.0614209, 0.0863599, 0.128728, 0.201623, 0.325025, 0.53218", \
            "0.0252821, 0.0439008, 0.0614067, 0.0863349, 0.128749, 0.201595, 0.325083, 0.532262", \
            "0.0268264, 0.0448012, 0.0620629, 0.086719, 0.128911, 0.201641, 0.32506, 0.532237", \
            "0.0306826, 0.0486323, 0.0654543, 0.0894441, 0.130832, 0.202716, 0.325443, 0.532214", \
            "0.036907, 0.0549616, 0.0710398, 0.0940864, 0.134298, 0.205178, 0.327124, 0.533306", \
            "0.0456542, 0.0645744, 0.0800736, 0.101839, 0.140233, 0.209035, 0.329371, 0.534814", \
            "0.0559885, 0.077307, 0.0932819, 0.11432, 0.150565, 0.216538, 0.334192, 0.537691" \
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
            "0.0856511, 0.115626, 0.140392, 0.173255, 0.226682, 0.315537, 0.463337, 0.709433", \
            "0.112948, 0.142635, 0.167322, 0.200248, 0.253774, 0.342811, 0.490799, 0.737073", \
            "0.138622, 0.168792, 0.193477, 0.226362, 0.279916, 0.36903, 0.517122, 0.763633", \
            "0.176439, 0.208661, 0.233705, 0.26669, 0.320249, 0.409266, 0.557374, 0.803989", \
            "0.227761, 0.264088, 0.290112, 0.323217, 0.376597, 0.465602, 0.613736, 0.8602", \
            "0.295822, 0.338272, 0.367093, 0.401315, 0.454862, 0.543686, 0.691726, 0.938462", \
            "0.385538, 0.4358, 0.470045, 0.508121, 0.563715, 0.653501, 0.802448, 1.05013" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262012, 0.0562626, 0.0879214, 0.133445, 0.21005, 0.339509, 0.555799, 0.916402", \
            "0.0262361, 0.0563432, 0.0879058, 0.133391, 0.210012, 0.339471, 0.555744, 0.916255", \
            "0.028507, 0.0573849, 0.088373, 0.133614, 0.210032, 0.339472, 0.555738, 0.916287", \
            "0.0341689, 0.06109, 0.0908536, 0.135132, 0.210814, 0.339775, 0.555748, 0.916252", \
            "0.0422771, 0.0685685, 0.0959572, 0.138114, 0.212413, 0.340765, 0.556499, 0.916626", \
            "0.0520904, 0.0803701, 0.105687, 0.14481, 0.215964, 0.342272, 0.55733, 0.917517", \
            "0.0635117, 0.0957508, 0.121197, 0.157722, 0.224439, 0.346616, 0.559757, 0.919178" \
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
            "0.100676, 0.125525, 0.143434, 0.165376, 0.199173, 0.253817, 0.343719, 0.492641", \
            "0.125714, 0.150266, 0.168176, 0.190156, 0.223997, 0.278739, 0.368873, 0.51853", \
            "0.15166, 0.176512, 0.194575, 0.21668, 0.25062, 0.305446, 0.395622, 0.545266", \
            "0.191096, 0.218135, 0.237015, 0.259673, 0.294069, 0.349022, 0.439295, 0.589169", \
            "0.244457, 0.275335, 0.295833, 0.319415, 0.354282, 0.409564, 0.500132, 0.650074", \
            "0.315717, 0.351996, 0.375602, 0.401442, 0.437752, 0.493582, 0.584098, 0.734115", \
            "0.411174, 0.454426, 0.48286, 0.51315, 0.553383, 0.611708, 0.703539, 0.854512" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0252657, 0.0438223, 0.0614008, 0.0863623, 0.128793, 0.20162, 0.325118, 0.532193", \
            "0.0250992, 0.0439338, 0.0614599, 0.086384, 0.128738, 0.201603, 0.325039, 0.532153", \
            "0.0268313, 0.0446186, 0.0619124, 0.0866315, 0.128895, 0.201652, 0.325062, 0.532182", \
            "0.0323543, 0.0494094, 0.065651, 0.0895413, 0.130761, 0.202661, 0.325368, 0.532211", \
            "0.0408073, 0.0577467, 0.0728419, 0.0949894, 0.134568, 0.205214, 0.327159, 0.533395", \
            "0.0509782, 0.069662, 0.084201, 0.104537, 0.141408, 0.209236, 0.329249, 0.534899", \
            "0.0622595, 0.0839215, 0.0994416, 0.119219, 0.153539, 0.217415, 0.333789, 0.537154" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0069343, 0.00724024, 0.00742054, 0.00753734, 0.00760643, 0.00763686, 0.00770554, 0.00782648", \
            "0.00670911, 0.00689306, 0.00704841, 0.00718224, 0.00729403, 0.00739638, 0.00746739, 0.00755586", \
            "0.00664319, 0.00677385, 0.00690702, 0.00704151, 0.00717475, 0.00728395, 0.00734672, 0.00723376", \
            "0.00701682, 0.00696995, 0.00704795, 0.00715063, 0.00727655, 0.00740899, 0.00752752, 0.00769835", \
            "0.00812748, 0.00785242, 0.00784779, 0.0078945, 0.00798187, 0.00809905, 0.00822993, 0.00840051", \
            "0.0105848, 0.0100251, 0.00991104, 0.00987749, 0.0099023, 0.00998374, 0.0101168, 0.0102906", \
            "0.0150694, 0.0143079, 0.014106, 0.0140148, 0.0139999, 0.0140741, 0.0142484, 0.0145023" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0134532, 0.0137123, 0.0138368, 0.0139061, 0.0139527, 0.0139886, 0.0139973, 0.0139574", \
            "0.013296, 0.0134889, 0.0136266, 0.0137229, 0.0137944, 0.0138512, 0.0138992, 0.0139102", \
            "0.0133213, 0.0134424, 0.0135776, 0.0136919, 0.0137895, 0.013875, 0.0139566, 0.0140375", \
            "0.0137411, 0.0136714, 0.0137701, 0.0138774, 0.0139894, 0.0141008, 0.0142123, 0.0143059", \
            "0.0148901, 0.0145745, 0.0145975, 0.0146684, 0.0147701, 0.0148952, 0.0150367, 0.0151655", \
            "0.0172912, 0.0166807, 0.0165899, 0.0165943, 0.0166592, 0.0167816, 0.0169542, 0.0171415", \
            "0.0216505, 0.0208203, 0.0205901, 0.0205052, 0.0205191, 0.0206399, 0.0208706, 0.0211804" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00777157, 0.00807184, 0.00823431, 0.00832575, 0.00836469, 0.0083714, 0.00839842, 0.00851182", \
            "0.00755079, 0.00771291, 0.00785109, 0.00796933, 0.00806484, 0.00814677, 0.00820647, 0.00827155", \
            "0.0075577, 0.00763633, 0.00774402, 0.0078583, 0.00797367, 0.00806469, 0.00808184, 0.00789929", \
            "0.00806146, 0.00793803, 0.00798144, 0.00806035, 0.00816536, 0.00827685, 0.00837721, 0.00845893", \
            "0.00936617, 0.00896438, 0.00891565, 0.00892974, 0.00898816, 0.00908044, 0.00919051, 0.00930232", \
            "0.0120765, 0.0113642, 0.0111894, 0.0111082, 0.011089, 0.0111314, 0.0112255, 0.01136", \
            "0.0170775, 0.0161485, 0.015848, 0.0156662, 0.0155598, 0.0155505, 0.0156474, 0.0158279" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0130887, 0.0133731, 0.0134871, 0.0135323, 0.0135464, 0.0135493, 0.0135403, 0.0134582", \
            "0.0128432, 0.0129978, 0.0131193, 0.013198, 0.0132458, 0.013273, 0.0132871, 0.0132538", \
            "0.0128686, 0.0129242, 0.0130451, 0.0131478, 0.0132315, 0.0132945, 0.0133429, 0.0133778", \
            "0.0133087, 0.0131564, 0.0132252, 0.0133166, 0.0134173, 0.013515, 0.0136083, 0.0136841", \
            "0.0146277, 0.0141506, 0.0141212, 0.0141596, 0.0142357, 0.0143351, 0.014445, 0.0145396", \
            "0.0172727, 0.0164902, 0.0163153, 0.0162631, 0.0162807, 0.0163585, 0.0164822, 0.0166179", \
            "0.0221227, 0.0211266, 0.0207808, 0.0206048, 0.0205349, 0.0205725, 0.0207123, 0.0209249" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00351394;
      rise_capacitance : 0.00347727;
      rise_capacitance_range (0.00333972, 0.00370623);
      fall_capacitance : 0.00355061;
      fall_capacitance_range (0.00338697, 0.00363517);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00276941, -0.00283157, -0.00283871, -0.00284251, -0.00284434, -0.00284487, -0.0028443" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00280086, 0.00283515, 0.00283764, 0.00283835, 0.00283884, 0.00283857, 0.00283831" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00239522, -0.00254433, -0.00257179, -0.00259444, -0.00261256, -0.00262778, -0.00264071" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00310194, 0.0030835, 0.0030919, 0.00309031, 0.00309056, 0.00309179, 0.00309386" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00328625;
      rise_capacitance : 0.00327768;
      rise_capacitance_range (0.00317575, 0.00347798);
      fall_capacitance : 0.00329481;
      fall_capacitance_range (0.00310128, 0.00359802);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00190954, -0.00191416, -0.00191496, -0.00191436, -0.00191357, -0.00191253, -0.00191059" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00219523, 0.00220975, 0.00221045, 0.00221012, 0.00220979, 0.00220996, 0.00221113" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00156651, -0.00163299, -0.00164468, -0.00165358, -0.00166026, -0.00166524, -0.0016689" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00215223, 0.00217198, 0.00218147, 0.00218428, 0.00218523, 0.00218567, 0.00218597" \
          );
        }
      }
    }
  }
}
