/* written by python -m plmuller.views c2asym_1 */
library (plmuller_c2asym_1_typ_1p20V_25C) {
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
  lu_table_template (TIMING_DELAY_8x8ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
    index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (c2asym_1) {
    area : 16.3296;
    cell_footprint : "c2asym";
    cell_leakage_power : 88.78;
    leakage_power () {
      value : 89.3504;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 101.83;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 85.9664;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 89.4991;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 77.2538;
      when : "A&B&Q";
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, \
               - L : - : L, \
               L H : - : N";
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
            "0.107424, 0.152868, 0.191129, 0.242578, 0.326602, 0.466384, 0.698963, 1.08788", \
            "0.138531, 0.183745, 0.221971, 0.273473, 0.357623, 0.497839, 0.731085, 1.1192", \
            "0.169127, 0.21423, 0.252445, 0.303945, 0.388163, 0.528427, 0.761602, 1.14957", \
            "0.219912, 0.266682, 0.304914, 0.356242, 0.440348, 0.580659, 0.814083, 1.20274", \
            "0.289362, 0.34155, 0.380306, 0.431539, 0.515367, 0.655326, 0.888439, 1.27698", \
            "0.376894, 0.439625, 0.481016, 0.532462, 0.615578, 0.75489, 0.987622, 1.3756", \
            "0.479605, 0.556809, 0.605769, 0.660472, 0.743593, 0.881833, 1.11362, 1.50114" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0371433, 0.0849662, 0.135167, 0.206817, 0.32708, 0.529458, 0.867061, 1.42984", \
            "0.0372607, 0.0850947, 0.135193, 0.206828, 0.327088, 0.529426, 0.867089, 1.42996", \
            "0.0380737, 0.0853514, 0.135272, 0.206878, 0.327099, 0.529425, 0.867084, 1.42993", \
            "0.0450371, 0.0884009, 0.13682, 0.207524, 0.327235, 0.529442, 0.867066, 1.42983", \
            "0.058649, 0.0975785, 0.142369, 0.210704, 0.328857, 0.53016, 0.867259, 1.42982", \
            "0.0782028, 0.116525, 0.155585, 0.218468, 0.332741, 0.53221, 0.86862, 1.43069", \
            "0.102712, 0.146886, 0.182235, 0.237405, 0.342871, 0.536565, 0.870984, 1.43257" \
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
            "0.120737, 0.166275, 0.204625, 0.256111, 0.34007, 0.479755, 0.712062, 1.10092", \
            "0.150814, 0.196158, 0.234464, 0.286002, 0.370143, 0.51032, 0.743512, 1.13183", \
            "0.178703, 0.223888, 0.26214, 0.313702, 0.397926, 0.538179, 0.771305, 1.15937", \
            "0.22639, 0.273352, 0.311845, 0.363313, 0.447492, 0.587825, 0.82115, 1.20973", \
            "0.295765, 0.347198, 0.38656, 0.438347, 0.52263, 0.662798, 0.895944, 1.28443", \
            "0.387122, 0.447632, 0.489488, 0.541885, 0.625865, 0.765795, 0.998935, 1.38703", \
            "0.499935, 0.574438, 0.623091, 0.678725, 0.763295, 0.902549, 1.13483, 1.52253" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037144, 0.0850003, 0.135146, 0.206807, 0.327076, 0.529461, 0.867101, 1.42993", \
            "0.0372583, 0.0850591, 0.135164, 0.206824, 0.327091, 0.529443, 0.867056, 1.42983", \
            "0.0376206, 0.0852056, 0.135238, 0.206837, 0.327099, 0.529411, 0.867023, 1.4299", \
            "0.0428101, 0.0879627, 0.136735, 0.207503, 0.327226, 0.529444, 0.867074, 1.42989", \
            "0.0533222, 0.0959867, 0.142219, 0.211118, 0.329281, 0.53041, 0.867304, 1.42989", \
            "0.0725419, 0.113359, 0.154897, 0.219353, 0.334033, 0.533248, 0.869255, 1.431", \
            "0.102697, 0.146555, 0.183409, 0.24013, 0.346603, 0.53987, 0.87316, 1.43385" \
          );
        }
        cell_fall (TIMING_DELAY_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.112476, 0.145154, 0.169404, 0.200309, 0.249435, 0.330227, 0.464233, 0.689177", \
            "0.146102, 0.178634, 0.202946, 0.2339, 0.283126, 0.364326, 0.498979, 0.722881", \
            "0.180734, 0.213224, 0.23759, 0.268608, 0.317902, 0.399214, 0.534029, 0.758088", \
            "0.214106, 0.246972, 0.271418, 0.302477, 0.351807, 0.43315, 0.56797, 0.7921", \
            "0.24333, 0.27779, 0.302524, 0.333644, 0.382945, 0.464286, 0.599167, 0.823545", \
            "0.333445, 0.373854, 0.400645, 0.432856, 0.48262, 0.564025, 0.698575, 0.92272", \
            "0.456116, 0.505768, 0.53663, 0.571277, 0.62214, 0.7035, 0.838007, 1.06208", \
            "0.622309, 0.683647, 0.721454, 0.761415, 0.815775, 0.898006, 1.03191, 1.25537" \
          );
        }
        fall_transition (TIMING_DELAY_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0308601, 0.0579225, 0.0848921, 0.122998, 0.186906, 0.29505, 0.476153, 0.778371", \
            "0.0308958, 0.0580077, 0.0848875, 0.122983, 0.186902, 0.295054, 0.476101, 0.778211", \
            "0.0312119, 0.0581902, 0.084985, 0.123027, 0.18693, 0.295025, 0.476188, 0.778281", \
            "0.0337562, 0.0591832, 0.0854537, 0.123271, 0.187017, 0.295064, 0.476144, 0.778281", \
            "0.0379187, 0.0618677, 0.0871985, 0.124208, 0.187385, 0.295184, 0.476149, 0.778246", \
            "0.0526536, 0.0747157, 0.0974978, 0.131923, 0.192383, 0.297682, 0.477267, 0.778586", \
            "0.0761101, 0.097677, 0.117599, 0.148188, 0.20409, 0.305479, 0.48209, 0.781477", \
            "0.110794, 0.133757, 0.152404, 0.178994, 0.22803, 0.321642, 0.492209, 0.788627" \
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
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.109906, 0.142336, 0.166436, 0.197182, 0.246082, 0.326531, 0.460021, 0.684169", \
            "0.143585, 0.175876, 0.200059, 0.230865, 0.279867, 0.360732, 0.494864, 0.718", \
            "0.178045, 0.210357, 0.23462, 0.265501, 0.314567, 0.395517, 0.529778, 0.753064", \
            "0.210875, 0.243767, 0.268136, 0.299084, 0.3482, 0.429189, 0.563492, 0.786906", \
            "0.239458, 0.27405, 0.298784, 0.329794, 0.378894, 0.459881, 0.594254, 0.81784", \
            "0.327198, 0.3681, 0.395053, 0.427304, 0.476947, 0.558015, 0.691943, 0.915291", \
            "0.445808, 0.496481, 0.527829, 0.562791, 0.613796, 0.694976, 0.8289, 1.05208", \
            "0.604406, 0.667578, 0.706258, 0.747015, 0.802056, 0.884597, 1.01821, 1.24079" \
          );
        }
        fall_transition (TIMING_DELAY_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0299505, 0.0561908, 0.0821042, 0.119209, 0.182202, 0.289757, 0.470571, 0.772343", \
            "0.0300205, 0.0562266, 0.0821524, 0.11917, 0.182178, 0.289737, 0.470514, 0.772419", \
            "0.0303466, 0.0564144, 0.0822436, 0.119212, 0.182216, 0.289736, 0.470451, 0.772402", \
            "0.0329403, 0.0573893, 0.0827682, 0.119462, 0.182291, 0.289791, 0.470551, 0.772403", \
            "0.0365958, 0.0601822, 0.08446, 0.120433, 0.182651, 0.289869, 0.47054, 0.772421", \
            "0.0499884, 0.0722322, 0.0942102, 0.127683, 0.187314, 0.292153, 0.471339, 0.772525", \
            "0.0696087, 0.0928053, 0.112574, 0.142276, 0.197391, 0.298381, 0.475147, 0.77477", \
            "0.0946951, 0.122223, 0.141773, 0.168361, 0.217219, 0.310917, 0.481901, 0.779054" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00572077, 0.00600366, 0.00613228, 0.00621154, 0.00626466, 0.00630416, 0.00631874, 0.00657347", \
            "0.00567606, 0.00590465, 0.00602655, 0.00611974, 0.00619769, 0.00627156, 0.00639241, 0.00653146", \
            "0.00563851, 0.00581464, 0.00592898, 0.00602841, 0.00611999, 0.00618616, 0.00619848, 0.00633825", \
            "0.00569838, 0.00578486, 0.00587688, 0.005969, 0.00606885, 0.00616065, 0.00622822, 0.00617023", \
            "0.00597768, 0.00593086, 0.00598184, 0.0060496, 0.00613859, 0.00623573, 0.00633306, 0.00645459", \
            "0.00670467, 0.00644257, 0.00642971, 0.00645464, 0.00651189, 0.00659425, 0.00669106, 0.0068133", \
            "0.00821466, 0.00765105, 0.00754579, 0.00750639, 0.00750988, 0.00755519, 0.00763961, 0.00776114" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00592122, 0.00622441, 0.00637637, 0.00646167, 0.0064995, 0.00651032, 0.00647417, 0.00653902", \
            "0.00579418, 0.0060552, 0.00619456, 0.00629559, 0.00636852, 0.00641172, 0.00648304, 0.00668901", \
            "0.00571536, 0.00592655, 0.00605655, 0.00616466, 0.00625727, 0.00632392, 0.00633591, 0.0064298", \
            "0.00568468, 0.00582237, 0.00593317, 0.00603745, 0.0061429, 0.00622991, 0.00628045, 0.00615258", \
            "0.00582842, 0.00585293, 0.00592797, 0.00601257, 0.00611424, 0.00621869, 0.00631329, 0.00641654", \
            "0.00639756, 0.00621692, 0.00623281, 0.00627877, 0.00635266, 0.00644752, 0.00655153, 0.00666246", \
            "0.00792935, 0.00734884, 0.00727125, 0.00725169, 0.00727182, 0.00732807, 0.00741609, 0.0075275" \
          );
        }
        fall_power (POWER_8x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00908231, 0.00940753, 0.00947095, 0.00949461, 0.00950557, 0.00952498, 0.00951412, 0.0095344", \
            "0.00890544, 0.00919253, 0.00928769, 0.00933391, 0.00935727, 0.00936263, 0.00935369, 0.00925833", \
            "0.00882105, 0.0090587, 0.00917116, 0.00924323, 0.00929103, 0.00931684, 0.009324, 0.00929284", \
            "0.0088037, 0.00899619, 0.00911265, 0.00919886, 0.00926471, 0.00931238, 0.00934914, 0.00937265", \
            "0.00883425, 0.00897732, 0.00909001, 0.00918185, 0.00925954, 0.00932079, 0.00937455, 0.00941438", \
            "0.00912562, 0.00909252, 0.00917196, 0.00925843, 0.00934987, 0.00943501, 0.00950668, 0.00955673", \
            "0.00995564, 0.00961497, 0.00962352, 0.0096738, 0.00975186, 0.00984533, 0.00993932, 0.010024", \
            "0.011728, 0.0109312, 0.010815, 0.0107912, 0.0108197, 0.0108906, 0.0109879, 0.0110968" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00140249;
      rise_capacitance : 0.00140927;
      rise_capacitance_range (0.00129973, 0.0015314);
      fall_capacitance : 0.0013957;
      fall_capacitance_range (0.00130638, 0.00148502);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000949958, -0.000972227, -0.000974541, -0.000975966, -0.000976736, -0.000977161, -0.000977404" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000956965, 0.000976405, 0.000978726, 0.000980629, 0.000982898, 0.000986458, 0.000992376" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000812562, -0.000843862, -0.000848948, -0.000852452, -0.000855045, -0.000857136, -0.000858875" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000953552, 0.00094788, 0.000950945, 0.000949938, 0.000950061, 0.000950029, 0.000949949" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00208453;
      rise_capacitance : 0.00212663;
      rise_capacitance_range (0.0020523, 0.00220095);
      fall_capacitance : 0.00204243;
      fall_capacitance_range (0.00180127, 0.00217227);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000804217, -0.000807296, -0.000806905, -0.000807472, -0.000807733, -0.000807709, -0.000807793" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00103946, 0.00104816, 0.00104756, 0.00104635, 0.00104506, 0.0010436, 0.00104223" \
          );
        }
      }
    }
  }
}
