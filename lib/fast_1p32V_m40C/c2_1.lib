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
    cell_leakage_power : 240.782;
    leakage_power () {
      value : 272.184;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 263.791;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 215.634;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 292.05;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 193.038;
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
            "0.0853394, 0.115133, 0.139853, 0.172726, 0.226191, 0.314987, 0.463094, 0.708844", \
            "0.109113, 0.138689, 0.163361, 0.196278, 0.249838, 0.338925, 0.48696, 0.733274", \
            "0.130092, 0.16031, 0.185047, 0.217997, 0.271622, 0.360813, 0.508958, 0.755559", \
            "0.162447, 0.194352, 0.219494, 0.25257, 0.306249, 0.39539, 0.543603, 0.790306", \
            "0.208307, 0.243496, 0.269564, 0.302916, 0.356553, 0.445702, 0.593907, 0.840482", \
            "0.269598, 0.310191, 0.338522, 0.372954, 0.426991, 0.516258, 0.664573, 0.911479", \
            "0.348493, 0.39653, 0.429499, 0.467147, 0.523189, 0.613823, 0.763537, 1.01175" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253802, 0.0555527, 0.0873388, 0.132955, 0.209714, 0.339191, 0.555553, 0.916024", \
            "0.0255518, 0.0557181, 0.0874001, 0.13295, 0.209698, 0.339187, 0.55544, 0.916045", \
            "0.0274193, 0.0566731, 0.0879152, 0.133169, 0.209743, 0.339168, 0.555404, 0.915965", \
            "0.0314834, 0.0597398, 0.0899654, 0.13452, 0.210462, 0.33948, 0.555479, 0.916021", \
            "0.0381321, 0.0656293, 0.09423, 0.137219, 0.211934, 0.340345, 0.556071, 0.916304", \
            "0.0471547, 0.0755318, 0.102231, 0.142802, 0.215214, 0.341966, 0.556982, 0.917128", \
            "0.0578949, 0.089701, 0.115869, 0.153946, 0.222759, 0.346594, 0.560206, 0.919341" \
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
            "0.0941144, 0.118629, 0.136378, 0.158209, 0.191931, 0.246432, 0.336732, 0.485627", \
            "0.115471, 0.139828, 0.157608, 0.179486, 0.213255, 0.267984, 0.358153, 0.507897", \
            "0.135432, 0.16041, 0.178353, 0.200334, 0.234179, 0.288961, 0.379143, 0.52885", \
            "0.166341, 0.193087, 0.21191, 0.23452, 0.268842, 0.323836, 0.41402, 0.563755", \
            "0.210739, 0.240446, 0.260661, 0.284262, 0.319266, 0.374667, 0.465156, 0.615083", \
            "0.270473, 0.304769, 0.327504, 0.353036, 0.38955, 0.445849, 0.536745, 0.686938", \
            "0.347015, 0.387784, 0.414726, 0.444025, 0.483982, 0.54296, 0.635809, 0.787738" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243883, 0.0430961, 0.0607632, 0.0857717, 0.128274, 0.201251, 0.324842, 0.532039", \
            "0.0244616, 0.0431828, 0.0608127, 0.0857807, 0.128285, 0.201273, 0.324826, 0.532049", \
            "0.0261807, 0.0442478, 0.0614645, 0.0861555, 0.128446, 0.201346, 0.324816, 0.532015", \
            "0.0301703, 0.0479425, 0.064757, 0.0888871, 0.130396, 0.202439, 0.325253, 0.531995", \
            "0.0365538, 0.054316, 0.0703577, 0.0934494, 0.133788, 0.204807, 0.326802, 0.533015", \
            "0.0452179, 0.0639141, 0.0793752, 0.101132, 0.139601, 0.208586, 0.328989, 0.53449", \
            "0.0555104, 0.0767275, 0.0925749, 0.113557, 0.149911, 0.21607, 0.333855, 0.537708" \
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
            "0.0833636, 0.11315, 0.13784, 0.170675, 0.224065, 0.312857, 0.460652, 0.70673", \
            "0.110598, 0.140087, 0.164708, 0.197582, 0.251103, 0.340138, 0.488106, 0.734329", \
            "0.135936, 0.165933, 0.190539, 0.223399, 0.276944, 0.366054, 0.514146, 0.760659", \
            "0.173, 0.205004, 0.229933, 0.262852, 0.316411, 0.405431, 0.553523, 0.800116", \
            "0.223292, 0.259367, 0.28521, 0.318205, 0.371544, 0.460537, 0.608661, 0.855129", \
            "0.289988, 0.332167, 0.360761, 0.394816, 0.448275, 0.537085, 0.685141, 0.931885", \
            "0.378043, 0.428135, 0.462156, 0.500038, 0.555489, 0.64527, 0.794264, 1.04196" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254477, 0.0556216, 0.0873622, 0.132968, 0.209725, 0.339232, 0.555492, 0.916095", \
            "0.025496, 0.0556669, 0.0873963, 0.132966, 0.209697, 0.339178, 0.555444, 0.915961", \
            "0.0278676, 0.056765, 0.087849, 0.133136, 0.209734, 0.339182, 0.555438, 0.91597", \
            "0.0335135, 0.060458, 0.090303, 0.134657, 0.21052, 0.339464, 0.555445, 0.915953", \
            "0.0416515, 0.0678595, 0.0953104, 0.13758, 0.212038, 0.340466, 0.556209, 0.91633", \
            "0.0515846, 0.0796128, 0.104916, 0.14409, 0.215446, 0.341929, 0.557082, 0.917275", \
            "0.0628848, 0.0950172, 0.120431, 0.157004, 0.223902, 0.346337, 0.559672, 0.919058" \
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
            "0.0983189, 0.1229, 0.140653, 0.162466, 0.19615, 0.25068, 0.340543, 0.489442", \
            "0.123282, 0.147591, 0.165346, 0.1872, 0.22094, 0.275627, 0.365745, 0.515393", \
            "0.148999, 0.173668, 0.191588, 0.213574, 0.247425, 0.302198, 0.392368, 0.542007", \
            "0.187632, 0.214459, 0.233165, 0.25568, 0.289986, 0.344914, 0.435175, 0.58506", \
            "0.239963, 0.27056, 0.290841, 0.314233, 0.34893, 0.404114, 0.494628, 0.644626", \
            "0.309873, 0.345838, 0.369202, 0.394779, 0.430858, 0.486546, 0.577, 0.726991", \
            "0.403668, 0.446612, 0.474797, 0.504844, 0.544779, 0.60292, 0.694704, 0.845735" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244029, 0.0430982, 0.0607911, 0.0858014, 0.128317, 0.201332, 0.324817, 0.532047", \
            "0.0244322, 0.0431931, 0.0608173, 0.0857961, 0.128273, 0.201278, 0.324789, 0.532029", \
            "0.0262348, 0.0439373, 0.0613155, 0.0860921, 0.128436, 0.201341, 0.324802, 0.531925", \
            "0.0319755, 0.0487814, 0.0650882, 0.0889629, 0.130323, 0.20234, 0.325125, 0.531994", \
            "0.0403739, 0.0571485, 0.0720749, 0.094291, 0.134017, 0.204845, 0.326957, 0.533234", \
            "0.0505178, 0.0689128, 0.0833316, 0.103741, 0.140688, 0.208701, 0.328927, 0.534533", \
            "0.0616697, 0.0832433, 0.0985973, 0.118353, 0.152714, 0.216812, 0.333455, 0.536998" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0066662, 0.00697625, 0.0071605, 0.00727427, 0.00734455, 0.00734385, 0.00737179, 0.00747996", \
            "0.00643535, 0.00663421, 0.00679101, 0.00692392, 0.00703677, 0.0071443, 0.00719568, 0.00723046", \
            "0.00642524, 0.00653625, 0.0066718, 0.00680629, 0.00693874, 0.00704111, 0.00710537, 0.00700603", \
            "0.00677953, 0.00673592, 0.00681603, 0.00691976, 0.00704753, 0.00717803, 0.00729673, 0.00746271", \
            "0.00790744, 0.00763119, 0.00762827, 0.00767617, 0.00776526, 0.00788393, 0.00801367, 0.00817806", \
            "0.0103792, 0.00981496, 0.00970393, 0.00967355, 0.00970285, 0.00978841, 0.00992169, 0.0100985", \
            "0.0148085, 0.0140432, 0.0138519, 0.0137791, 0.0138003, 0.0139091, 0.0140928, 0.0143446" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0131744, 0.0134482, 0.0135741, 0.0136421, 0.0136893, 0.0137167, 0.0137533, 0.0137579", \
            "0.0129913, 0.0131813, 0.0133221, 0.0134193, 0.0134913, 0.0135493, 0.0136007, 0.013621", \
            "0.01302, 0.0131329, 0.0132711, 0.0133864, 0.013485, 0.0135729, 0.0136585, 0.0137472", \
            "0.0134328, 0.0133646, 0.013466, 0.0135751, 0.013688, 0.0138009, 0.0139137, 0.0140092", \
            "0.0145963, 0.0142719, 0.0142979, 0.0143711, 0.0144747, 0.0146018, 0.0147442, 0.014875", \
            "0.0169862, 0.0163735, 0.0162865, 0.0162952, 0.016365, 0.0164924, 0.0166703, 0.016862", \
            "0.021326, 0.0204937, 0.0202706, 0.0201944, 0.0202192, 0.0203535, 0.0205996, 0.0209238" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00750836, 0.00781233, 0.00797836, 0.0080669, 0.0081032, 0.00809555, 0.00809892, 0.00822573", \
            "0.00728187, 0.00745419, 0.00759329, 0.00771101, 0.00780783, 0.00789599, 0.00793865, 0.00795907", \
            "0.00733499, 0.00739754, 0.00750681, 0.00762136, 0.00773594, 0.00782052, 0.00784174, 0.00765545", \
            "0.00783149, 0.00769793, 0.00774384, 0.0078242, 0.00793093, 0.00804324, 0.00813712, 0.0082362", \
            "0.00913839, 0.00873325, 0.0086865, 0.00870204, 0.0087635, 0.00885738, 0.00896625, 0.00908356", \
            "0.0118635, 0.0111419, 0.0109698, 0.0108919, 0.0108772, 0.0109242, 0.0110211, 0.0111518", \
            "0.0168068, 0.0158813, 0.0155995, 0.0154434, 0.0153617, 0.0153696, 0.015476, 0.0156606" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128367, 0.0131207, 0.0132369, 0.0132806, 0.0132927, 0.0132951, 0.0133054, 0.0132552", \
            "0.0125438, 0.0127181, 0.0128424, 0.0129218, 0.0129694, 0.0129968, 0.0130134, 0.0129832", \
            "0.0125676, 0.0126393, 0.0127641, 0.0128694, 0.0129547, 0.0130197, 0.0130722, 0.013115", \
            "0.0130287, 0.0128659, 0.0129385, 0.0130324, 0.0131353, 0.0132362, 0.0133337, 0.0134158", \
            "0.0143354, 0.0138582, 0.0138323, 0.0138737, 0.0139527, 0.014055, 0.014167, 0.0142651", \
            "0.0169844, 0.0161907, 0.0160198, 0.0159727, 0.0159954, 0.0160786, 0.0162073, 0.0163475", \
            "0.0218128, 0.0208098, 0.0204696, 0.0203012, 0.0202408, 0.0202906, 0.020444, 0.0206705" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00352685;
      rise_capacitance : 0.00350647;
      rise_capacitance_range (0.00337079, 0.00372873);
      fall_capacitance : 0.00354722;
      fall_capacitance_range (0.00346683, 0.00366255);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00274884, -0.00281019, -0.00281723, -0.00282099, -0.0028228, -0.0028233, -0.00282273" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00283667, 0.00282583, 0.00282365, 0.00282172, 0.00282082, 0.00281995, 0.00281942" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00245295, -0.00254503, -0.00256641, -0.00258541, -0.00260155, -0.00261576, -0.0026282" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00298816, 0.00301382, 0.00302766, 0.00303048, 0.00303246, 0.00303454, 0.00303701" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00332739;
      rise_capacitance : 0.00330473;
      rise_capacitance_range (0.00309794, 0.00353374);
      fall_capacitance : 0.00335006;
      fall_capacitance_range (0.00319458, 0.00365655);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0018509, -0.00189164, -0.00189613, -0.00189786, -0.00189838, -0.00189797, -0.00189634" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00223145, 0.00220239, 0.00219925, 0.00219694, 0.00219572, 0.00219566, 0.00219682" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00160854, -0.00163779, -0.00164565, -0.00165232, -0.00165775, -0.00166221, -0.00166561" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00210654, 0.00212666, 0.00213363, 0.00213723, 0.0021386, 0.00213898, 0.00213926" \
          );
        }
      }
    }
  }
}
