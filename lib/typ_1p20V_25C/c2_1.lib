/* written by python -m plmuller.views c2_1 */
library (plmuller_c2_1_typ_1p20V_25C) {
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
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (c2_1) {
    area : 19.9584;
    cell_footprint : "c2";
    cell_leakage_power : 109.481;
    leakage_power () {
      value : 111.128;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 112.307;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 118.771;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 119.03;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 108.862;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 86.7853;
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
            "0.130626, 0.214362, 0.265903, 0.350049, 0.489599, 0.721991, 1.11154", \
            "0.158598, 0.242083, 0.293658, 0.377881, 0.518152, 0.751462, 1.13994", \
            "0.186176, 0.269527, 0.321139, 0.405453, 0.545843, 0.779158, 1.16746", \
            "0.235185, 0.319975, 0.371591, 0.455962, 0.596501, 0.830079, 1.21883", \
            "0.309472, 0.398725, 0.450519, 0.534844, 0.675223, 0.908733, 1.29757", \
            "0.413171, 0.511829, 0.564136, 0.648356, 0.788562, 1.02192, 1.41042", \
            "0.551732, 0.667436, 0.721891, 0.806568, 0.946569, 1.17967, 1.56824" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0384674, 0.135483, 0.207046, 0.32725, 0.529568, 0.867152, 1.43007", \
            "0.0385077, 0.135455, 0.207026, 0.327232, 0.529549, 0.867112, 1.43004", \
            "0.0387718, 0.13554, 0.207045, 0.32721, 0.529542, 0.867109, 1.42999", \
            "0.0425422, 0.136559, 0.207434, 0.327316, 0.529548, 0.867129, 1.42996", \
            "0.0511043, 0.140555, 0.209917, 0.328631, 0.530091, 0.867262, 1.43", \
            "0.0656777, 0.14936, 0.215561, 0.331661, 0.531801, 0.868492, 1.43064", \
            "0.0853294, 0.167025, 0.227772, 0.338647, 0.535274, 0.870513, 1.43217" \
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
            "0.151706, 0.189186, 0.216011, 0.248877, 0.299485, 0.380755, 0.514673, 0.739454", \
            "0.176518, 0.213855, 0.240712, 0.273616, 0.32425, 0.406129, 0.54087, 0.764519", \
            "0.201124, 0.238388, 0.26528, 0.298238, 0.348925, 0.430868, 0.565711, 0.789562", \
            "0.246597, 0.285242, 0.312519, 0.345681, 0.396504, 0.478536, 0.613453, 0.837338", \
            "0.315571, 0.35798, 0.386972, 0.421386, 0.473144, 0.555754, 0.690622, 0.914451", \
            "0.411536, 0.460557, 0.492498, 0.528989, 0.58221, 0.66546, 0.800766, 1.02499", \
            "0.537193, 0.5963, 0.63359, 0.67417, 0.730527, 0.815509, 0.951337, 1.17546" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0386281, 0.0658138, 0.0915566, 0.127811, 0.189451, 0.295412, 0.474934, 0.776373", \
            "0.0385857, 0.0657426, 0.0915421, 0.127811, 0.189417, 0.295368, 0.474857, 0.776283", \
            "0.0387148, 0.0659782, 0.091574, 0.127807, 0.189419, 0.295366, 0.474903, 0.776282", \
            "0.0422186, 0.0682301, 0.0931304, 0.128698, 0.189842, 0.295479, 0.475007, 0.776323", \
            "0.0502405, 0.075753, 0.0997826, 0.134312, 0.194056, 0.298076, 0.476137, 0.776561", \
            "0.0639548, 0.0892975, 0.111794, 0.144284, 0.201453, 0.303159, 0.479456, 0.77888", \
            "0.082978, 0.110596, 0.13205, 0.161957, 0.215083, 0.312154, 0.484727, 0.782067" \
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
            "0.1269, 0.172233, 0.210566, 0.26204, 0.346035, 0.485796, 0.718352, 1.10733", \
            "0.156233, 0.201316, 0.23958, 0.291118, 0.375272, 0.515452, 0.748636, 1.13697", \
            "0.186474, 0.231365, 0.26961, 0.321163, 0.405421, 0.54574, 0.77896, 1.16714", \
            "0.240923, 0.287159, 0.325402, 0.376882, 0.461122, 0.601544, 0.835028, 1.22371", \
            "0.318959, 0.369809, 0.408673, 0.460175, 0.544369, 0.684541, 0.917875, 1.3066", \
            "0.423138, 0.483376, 0.524416, 0.576159, 0.659845, 0.799752, 1.033, 1.42138", \
            "0.558895, 0.632622, 0.679945, 0.734208, 0.818012, 0.957296, 1.19, 1.57833" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0385045, 0.0855419, 0.135517, 0.207055, 0.327298, 0.529626, 0.867235, 1.43006", \
            "0.0384773, 0.0855567, 0.135499, 0.207011, 0.327227, 0.529558, 0.867135, 1.43", \
            "0.0387855, 0.0857235, 0.135548, 0.207048, 0.327208, 0.529539, 0.867104, 1.42998", \
            "0.0439957, 0.0879781, 0.136676, 0.207424, 0.327281, 0.529534, 0.867108, 1.42997", \
            "0.0557134, 0.0955246, 0.141294, 0.210263, 0.32878, 0.530183, 0.86725, 1.42997", \
            "0.0728285, 0.111305, 0.152073, 0.216638, 0.33195, 0.531994, 0.868646, 1.43078", \
            "0.0939167, 0.136685, 0.173499, 0.231459, 0.339848, 0.535487, 0.87061, 1.43253" \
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
            "0.158228, 0.195838, 0.222671, 0.255506, 0.306038, 0.387458, 0.521442, 0.746071", \
            "0.183582, 0.220907, 0.247737, 0.280609, 0.331198, 0.413012, 0.547661, 0.771043", \
            "0.211977, 0.249167, 0.276031, 0.308962, 0.359619, 0.441506, 0.576315, 0.800116", \
            "0.26693, 0.305231, 0.33242, 0.365592, 0.416456, 0.498526, 0.633467, 0.857325", \
            "0.347272, 0.390434, 0.419306, 0.453527, 0.50516, 0.587717, 0.722617, 0.946616", \
            "0.452178, 0.503962, 0.536439, 0.572786, 0.625495, 0.708244, 0.84342, 1.06785", \
            "0.585679, 0.649027, 0.688236, 0.729677, 0.785798, 0.869798, 1.00477, 1.22846" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0386411, 0.0657967, 0.0915959, 0.127877, 0.18951, 0.295427, 0.4751, 0.776385", \
            "0.0386073, 0.0658283, 0.091524, 0.127827, 0.189437, 0.295393, 0.474988, 0.776377", \
            "0.038694, 0.0659413, 0.0916096, 0.12786, 0.189442, 0.295371, 0.474975, 0.77631", \
            "0.0424441, 0.0678647, 0.0927978, 0.128536, 0.189787, 0.295512, 0.475004, 0.776257", \
            "0.0543166, 0.0779154, 0.100844, 0.134707, 0.194084, 0.298068, 0.4761, 0.77651", \
            "0.0719481, 0.0959159, 0.116344, 0.146809, 0.202376, 0.303346, 0.479699, 0.779271", \
            "0.0935052, 0.121493, 0.141593, 0.168961, 0.218889, 0.31345, 0.484844, 0.781958" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00566053, 0.0061185, 0.00621256, 0.00626259, 0.00628289, 0.00627347, 0.00626483", \
            "0.00547719, 0.00588329, 0.00598958, 0.00606854, 0.00611588, 0.00618874, 0.00643282", \
            "0.00537681, 0.0057262, 0.00583909, 0.00593779, 0.00601968, 0.00606801, 0.00620241", \
            "0.0052952, 0.00556357, 0.00567528, 0.00579179, 0.00588977, 0.00595375, 0.00579439", \
            "0.00543017, 0.00556581, 0.00565664, 0.00576637, 0.00588094, 0.00599234, 0.00612075", \
            "0.00603049, 0.00596268, 0.00601871, 0.00610223, 0.00620706, 0.00632394, 0.00646026", \
            "0.00747829, 0.00712687, 0.00713106, 0.00717317, 0.00725079, 0.00736128, 0.00750648" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010806, 0.0110933, 0.0111988, 0.0112534, 0.0112944, 0.0113261, 0.0113457, 0.0113776", \
            "0.0106815, 0.0109417, 0.0110573, 0.0111241, 0.0111686, 0.011206, 0.0112288, 0.0112268", \
            "0.0106164, 0.010837, 0.0109591, 0.0110426, 0.0111059, 0.0111596, 0.0112034, 0.0111909", \
            "0.0105776, 0.010738, 0.0108604, 0.0109613, 0.0110513, 0.0111359, 0.0112155, 0.0112729", \
            "0.0107566, 0.0107998, 0.0108972, 0.0109959, 0.0111005, 0.0112111, 0.0113206, 0.0114032", \
            "0.0114103, 0.0112694, 0.0113143, 0.011387, 0.0114855, 0.0116092, 0.0117476, 0.0118692", \
            "0.012873, 0.0124946, 0.012458, 0.0124812, 0.01255, 0.0126671, 0.0128233, 0.0129853" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00630733, 0.00660342, 0.00674536, 0.00681744, 0.00684516, 0.00684502, 0.00681476, 0.0068218", \
            "0.00613259, 0.00638033, 0.00650919, 0.00660167, 0.00666509, 0.00669721, 0.00675403, 0.00699219", \
            "0.0060285, 0.00621891, 0.00633782, 0.00643918, 0.00652702, 0.00659501, 0.0066297, 0.00674138", \
            "0.00599761, 0.00610753, 0.0062076, 0.00630585, 0.00641006, 0.0064951, 0.00653583, 0.00634896", \
            "0.00623234, 0.00623097, 0.00629395, 0.00637085, 0.0064684, 0.00657027, 0.00666443, 0.00673291", \
            "0.00698569, 0.00681168, 0.00681694, 0.00685556, 0.00692414, 0.00701639, 0.00711842, 0.00722363", \
            "0.00866045, 0.00824971, 0.00817469, 0.00815522, 0.00817544, 0.00823532, 0.00832737, 0.00844625" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105571, 0.0108518, 0.010949, 0.0109829, 0.0109894, 0.0109894, 0.010971, 0.0109933", \
            "0.0103068, 0.010561, 0.0106669, 0.0107179, 0.0107387, 0.0107464, 0.0107458, 0.0107365", \
            "0.0102176, 0.0104162, 0.0105252, 0.0105956, 0.0106402, 0.0106679, 0.0106857, 0.0106627", \
            "0.0101471, 0.010276, 0.0103885, 0.0104839, 0.0105662, 0.0106341, 0.0106862, 0.0107104", \
            "0.0103731, 0.0103497, 0.0104276, 0.0105147, 0.0106103, 0.0107076, 0.010798, 0.0108633", \
            "0.0111565, 0.010907, 0.0109189, 0.010971, 0.0110526, 0.0111569, 0.0112684, 0.0113615", \
            "0.0128275, 0.0123195, 0.0122314, 0.0122206, 0.0122606, 0.0123484, 0.0124709, 0.0125954" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00345911;
      rise_capacitance : 0.00345436;
      rise_capacitance_range (0.00333223, 0.00364615);
      fall_capacitance : 0.00346386;
      fall_capacitance_range (0.00338613, 0.00357722);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00228131, -0.0022867, -0.00228708, -0.00228714, -0.00228717, -0.00228647, -0.00228558" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00229738, 0.00228763, 0.00228528, 0.00228354, 0.00228247, 0.00228168, 0.00228084" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00195075, -0.00203167, -0.00205119, -0.00206842, -0.00208329, -0.00209615, -0.00210785" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00242071, 0.00246333, 0.00246449, 0.00246674, 0.00246884, 0.00247084, 0.00247301" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0032446;
      rise_capacitance : 0.00320891;
      rise_capacitance_range (0.00301114, 0.00342499);
      fall_capacitance : 0.0032803;
      fall_capacitance_range (0.00310637, 0.00354025);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00147472, -0.00150859, -0.0015116, -0.00151282, -0.00151316, -0.00151253, -0.00151083" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00178438, 0.00176721, 0.00176452, 0.00176238, 0.00176134, 0.001761, 0.00176189" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00129561, -0.00132205, -0.00132881, -0.00133469, -0.00133935, -0.0013432, -0.0013462" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00177573, 0.00177721, 0.00177451, 0.00177505, 0.00177496, 0.00177486, 0.00177474" \
          );
        }
      }
    }
  }
}
