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
    cell_leakage_power : 54.8335;
    leakage_power () {
      value : 43.654;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 49.9129;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 66.5248;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 56.668;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 60.6515;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 51.5899;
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
            "0.126557, 0.242654, 0.354545, 0.509603, 0.766395, 1.19958, 1.91888, 3.1169", \
            "0.153926, 0.270305, 0.38281, 0.538843, 0.796614, 1.22777, 1.94612, 3.14414", \
            "0.179292, 0.296006, 0.408894, 0.565173, 0.823105, 1.25429, 1.97264, 3.17067", \
            "0.221157, 0.338072, 0.451203, 0.607855, 0.866207, 1.2982, 2.01743, 3.21559", \
            "0.281611, 0.399285, 0.512169, 0.668862, 0.927344, 1.35964, 2.07918, 3.27765", \
            "0.360596, 0.481349, 0.594182, 0.750658, 1.00888, 1.44115, 2.16097, 3.35991", \
            "0.453779, 0.583986, 0.69693, 0.853508, 1.11209, 1.54449, 2.2644, 3.46381" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0554803, 0.212023, 0.37069, 0.591926, 0.957856, 1.57069, 2.59212, 4.29467", \
            "0.0556223, 0.212014, 0.370658, 0.591876, 0.95775, 1.57073, 2.59223, 4.2947", \
            "0.0561263, 0.21202, 0.370671, 0.591864, 0.95776, 1.57052, 2.59208, 4.29464", \
            "0.0582308, 0.212339, 0.370751, 0.591889, 0.957799, 1.5706, 2.59209, 4.29464", \
            "0.0642683, 0.213086, 0.371104, 0.592047, 0.957906, 1.57062, 2.5921, 4.29464", \
            "0.0765419, 0.216763, 0.372546, 0.59253, 0.958241, 1.57069, 2.59214, 4.29464", \
            "0.0966877, 0.224759, 0.376345, 0.595037, 0.959575, 1.57142, 2.5925, 4.29474" \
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
            "0.173262, 0.247826, 0.311189, 0.396911, 0.53768, 0.776395, 1.17175, 1.83064", \
            "0.19745, 0.272043, 0.335618, 0.42205, 0.563921, 0.801058, 1.19658, 1.85533", \
            "0.2224, 0.297223, 0.360945, 0.447507, 0.589603, 0.82703, 1.22221, 1.88092", \
            "0.269937, 0.346101, 0.410095, 0.496835, 0.639061, 0.876547, 1.27179, 1.93048", \
            "0.345352, 0.425316, 0.490218, 0.57744, 0.719721, 0.957276, 1.35262, 2.01137", \
            "0.455993, 0.542604, 0.608812, 0.69636, 0.839112, 1.07709, 1.47223, 2.13072", \
            "0.612966, 0.711526, 0.780462, 0.869056, 1.01217, 1.25025, 1.64614, 2.30517" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0485986, 0.12694, 0.208244, 0.323964, 0.51736, 0.842389, 1.38449, 2.28844", \
            "0.048671, 0.126893, 0.208159, 0.32389, 0.51731, 0.842461, 1.38464, 2.28852", \
            "0.0488671, 0.12694, 0.208194, 0.323882, 0.517307, 0.84238, 1.38462, 2.28836", \
            "0.0514948, 0.127684, 0.208437, 0.323927, 0.517314, 0.842394, 1.3845, 2.28834", \
            "0.058452, 0.132216, 0.211484, 0.325719, 0.518092, 0.842539, 1.38433, 2.2883", \
            "0.0708482, 0.140418, 0.216912, 0.32934, 0.520454, 0.844309, 1.38526, 2.28833", \
            "0.0891948, 0.15465, 0.226739, 0.335565, 0.524141, 0.846519, 1.38756, 2.29024" \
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
            "0.122562, 0.237835, 0.349296, 0.504555, 0.761534, 1.1942, 1.91377, 3.11211", \
            "0.151252, 0.267122, 0.379397, 0.535204, 0.792718, 1.22355, 1.94194, 3.14025", \
            "0.179093, 0.295322, 0.408036, 0.564161, 0.821935, 1.25283, 1.97145, 3.16972", \
            "0.22322, 0.339571, 0.452486, 0.608957, 0.867121, 1.29902, 2.01807, 3.21638", \
            "0.284775, 0.401319, 0.513948, 0.670503, 0.928805, 1.3609, 2.08025, 3.27872", \
            "0.362746, 0.48213, 0.594493, 0.750712, 1.00875, 1.44089, 2.16049, 3.35922", \
            "0.451164, 0.580905, 0.693007, 0.849191, 1.10746, 1.53967, 2.25942, 3.45861" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0555027, 0.212058, 0.370728, 0.591942, 0.95798, 1.57084, 2.59213, 4.29466", \
            "0.0556402, 0.212013, 0.370675, 0.591885, 0.957789, 1.5706, 2.59219, 4.29468", \
            "0.0563017, 0.212023, 0.370668, 0.59187, 0.957739, 1.57049, 2.59208, 4.29463", \
            "0.0586831, 0.212429, 0.370746, 0.591873, 0.957779, 1.57059, 2.59207, 4.29463", \
            "0.0660695, 0.21298, 0.37114, 0.592096, 0.957916, 1.57059, 2.59207, 4.29461", \
            "0.080662, 0.216831, 0.372438, 0.592435, 0.958292, 1.57074, 2.59212, 4.29461", \
            "0.10245, 0.225568, 0.376319, 0.594982, 0.959477, 1.57138, 2.59253, 4.29474" \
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
            "0.184704, 0.259488, 0.322656, 0.4084, 0.549154, 0.787973, 1.18343, 1.84241", \
            "0.208058, 0.282487, 0.345873, 0.432164, 0.573952, 0.81075, 1.2061, 1.86499", \
            "0.236638, 0.311155, 0.374716, 0.461139, 0.603163, 0.840565, 1.23586, 1.89472", \
            "0.293502, 0.369332, 0.43334, 0.520056, 0.662266, 0.899698, 1.29489, 1.9538", \
            "0.381032, 0.460636, 0.52548, 0.612697, 0.755135, 0.993043, 1.38883, 2.04796", \
            "0.502034, 0.589247, 0.654855, 0.742147, 0.884911, 1.12322, 1.51867, 2.17778", \
            "0.668449, 0.770191, 0.838382, 0.926127, 1.0687, 1.30668, 1.70278, 2.36227" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0486474, 0.127015, 0.208314, 0.324046, 0.517499, 0.842673, 1.38479, 2.28859", \
            "0.0486525, 0.126942, 0.208227, 0.323932, 0.517317, 0.842483, 1.38468, 2.28855", \
            "0.0488467, 0.126981, 0.208216, 0.323877, 0.517221, 0.842463, 1.38452, 2.28836", \
            "0.0512444, 0.127524, 0.20844, 0.323933, 0.517336, 0.84247, 1.38433, 2.28828", \
            "0.0605608, 0.132222, 0.211442, 0.325701, 0.517982, 0.842545, 1.38442, 2.2883", \
            "0.07705, 0.141794, 0.217083, 0.329223, 0.52065, 0.844623, 1.38552, 2.28831", \
            "0.0987113, 0.159305, 0.228378, 0.335804, 0.524006, 0.846704, 1.38788, 2.29076" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00374051, 0.00391536, 0.00391193, 0.00389987, 0.00392198, 0.00415082, 0.00408521, 0.00408665", \
            "0.00352382, 0.00372096, 0.00374972, 0.00376393, 0.00378734, 0.00373912, 0.00370865, 0.00371105", \
            "0.00338105, 0.00360143, 0.00365391, 0.00366195, 0.00365186, 0.00369812, 0.00364672, 0.00365104", \
            "0.0032744, 0.00348968, 0.00356754, 0.0036153, 0.00365331, 0.00370733, 0.00385863, 0.00387423", \
            "0.00330035, 0.00348942, 0.0035742, 0.00363765, 0.00369746, 0.00379673, 0.00379741, 0.00383581", \
            "0.00361456, 0.00376562, 0.00384785, 0.00391856, 0.0039936, 0.00408623, 0.00418714, 0.00426658", \
            "0.00446434, 0.00457711, 0.00465621, 0.00473246, 0.00482387, 0.00494349, 0.0050777, 0.0052097" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00770358, 0.00788168, 0.00787093, 0.00786467, 0.0078333, 0.00782759, 0.0078412, 0.00785631", \
            "0.00756598, 0.00775303, 0.00776733, 0.00777518, 0.00778453, 0.00776126, 0.00774057, 0.00774948", \
            "0.00748768, 0.0076926, 0.00772679, 0.00775038, 0.00777002, 0.0077544, 0.00775259, 0.00775662", \
            "0.0073978, 0.00763263, 0.00769789, 0.00774875, 0.00780068, 0.00785572, 0.00788033, 0.00788145", \
            "0.00743527, 0.00766293, 0.00775115, 0.00782648, 0.00790571, 0.00796419, 0.008003, 0.00800347", \
            "0.00776816, 0.0079631, 0.00806354, 0.00815853, 0.0082679, 0.00836756, 0.00841447, 0.00841929", \
            "0.0086262, 0.00877156, 0.00887447, 0.00898435, 0.00912011, 0.00926051, 0.00936448, 0.00940628" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00424344, 0.0043507, 0.00430567, 0.00427878, 0.00429036, 0.00446999, 0.00436439, 0.00436068", \
            "0.00400664, 0.00416482, 0.0041747, 0.0041678, 0.00416424, 0.00412539, 0.00411047, 0.00410868", \
            "0.00386209, 0.00404961, 0.00408958, 0.0040849, 0.0040548, 0.00407129, 0.00399791, 0.00399468", \
            "0.00378806, 0.00397626, 0.0040428, 0.00407857, 0.00410304, 0.0041405, 0.00425518, 0.00425387", \
            "0.00387921, 0.00404668, 0.00412314, 0.00417808, 0.00422171, 0.0042875, 0.0042818, 0.00429585", \
            "0.00428729, 0.0044184, 0.00449411, 0.00455882, 0.00462321, 0.0046898, 0.00476512, 0.00480821", \
            "0.00527039, 0.00536153, 0.00543411, 0.00550544, 0.00558776, 0.00568986, 0.00578889, 0.00588094" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00770359, 0.00788147, 0.00784595, 0.0078061, 0.00774378, 0.00774098, 0.00776425, 0.00777233", \
            "0.00742938, 0.00759472, 0.00757908, 0.0075592, 0.0075398, 0.0075147, 0.00749642, 0.00750021", \
            "0.00732993, 0.00749915, 0.00750789, 0.00750451, 0.00749961, 0.00746277, 0.00743387, 0.00743279", \
            "0.00719145, 0.00741126, 0.00746557, 0.00749646, 0.00752345, 0.00754534, 0.00754897, 0.00754643", \
            "0.00719351, 0.00740451, 0.00748829, 0.00755168, 0.00761323, 0.00766821, 0.00767893, 0.00768562", \
            "0.00754315, 0.00771342, 0.00780702, 0.00788972, 0.00797578, 0.00804875, 0.00809403, 0.00811334", \
            "0.00849204, 0.00860035, 0.00869253, 0.00878779, 0.00889922, 0.00900709, 0.00908298, 0.00911495" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00310112;
      rise_capacitance : 0.0031052;
      rise_capacitance_range (0.00303506, 0.00322149);
      fall_capacitance : 0.00309703;
      fall_capacitance_range (0.00305677, 0.00314317);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00177976, -0.00178329, -0.00178357, -0.00178365, -0.00178355, -0.00178292, -0.00178203" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00179384, 0.00178508, 0.00178316, 0.00178175, 0.00178085, 0.0017802, 0.00177947" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00160591, -0.00166208, -0.0016754, -0.00168725, -0.00169753, -0.00170647, -0.00171469" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00194986, 0.00198457, 0.00198652, 0.00198725, 0.00198935, 0.00199073, 0.00199211" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00301062;
      rise_capacitance : 0.00298686;
      rise_capacitance_range (0.00280911, 0.00311458);
      fall_capacitance : 0.00303438;
      fall_capacitance_range (0.00288572, 0.00325614);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00110949, -0.00113449, -0.00113674, -0.0011375, -0.00113771, -0.00113705, -0.0011355" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00141707, 0.00139146, 0.00138834, 0.00138612, 0.00138504, 0.00138481, 0.00138577" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00113705, -0.00115691, -0.00116147, -0.00116552, -0.00116878, -0.00117152, -0.00117359" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00146847, 0.00149353, 0.00149338, 0.00149483, 0.00149568, 0.00149597, 0.00149604" \
          );
        }
      }
    }
  }
}
