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
    cell_leakage_power : 634.41;
    leakage_power () {
      value : 327.646;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 263.735;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 977.481;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 355.095;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 904.739;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 977.765;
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
            "0.0533199, 0.0977235, 0.136101, 0.185831, 0.264478, 0.394878, 0.612668, 0.976218", \
            "0.0785739, 0.123015, 0.161332, 0.211057, 0.289768, 0.420447, 0.638367, 1.00052", \
            "0.0973102, 0.143599, 0.181913, 0.231595, 0.310299, 0.441108, 0.658985, 1.02194", \
            "0.123588, 0.173998, 0.212962, 0.262797, 0.341485, 0.472257, 0.690116, 1.05309", \
            "0.155859, 0.214476, 0.25461, 0.304762, 0.383439, 0.514137, 0.731884, 1.09458", \
            "0.189241, 0.261672, 0.304156, 0.3547, 0.433177, 0.563587, 0.781008, 1.14344", \
            "0.214329, 0.304658, 0.351304, 0.402444, 0.480428, 0.610182, 0.827069, 1.189" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175201, 0.0692107, 0.118191, 0.184319, 0.294584, 0.482652, 0.7991, 1.32776", \
            "0.018436, 0.0691413, 0.117983, 0.184113, 0.29448, 0.482392, 0.799116, 1.32768", \
            "0.0210604, 0.0702089, 0.118248, 0.184087, 0.294426, 0.482564, 0.799351, 1.32769", \
            "0.025891, 0.0735029, 0.120128, 0.185, 0.294683, 0.482564, 0.799497, 1.32803", \
            "0.0347864, 0.0806768, 0.124132, 0.187046, 0.295518, 0.482865, 0.799566, 1.32844", \
            "0.049165, 0.0949559, 0.132504, 0.19086, 0.296905, 0.483123, 0.799656, 1.32854", \
            "0.0705496, 0.117648, 0.147106, 0.19786, 0.299233, 0.483815, 0.799986, 1.3284" \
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
            "0.064906, 0.116307, 0.151879, 0.19439, 0.262231, 0.375413, 0.564666, 0.881572", \
            "0.0917747, 0.142243, 0.177676, 0.22019, 0.28821, 0.401907, 0.591162, 0.908231", \
            "0.116703, 0.168018, 0.203283, 0.245722, 0.313704, 0.427262, 0.616274, 0.930709", \
            "0.158962, 0.213281, 0.248909, 0.291397, 0.359333, 0.472852, 0.662011, 0.977044", \
            "0.231134, 0.28934, 0.325572, 0.368162, 0.43609, 0.549594, 0.73845, 1.05325", \
            "0.355698, 0.418164, 0.455026, 0.497635, 0.565318, 0.678531, 0.867242, 1.18165", \
            "0.574965, 0.641256, 0.678659, 0.721209, 0.7885, 0.901291, 1.08956, 1.40327" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238037, 0.0681469, 0.103752, 0.155335, 0.245769, 0.403331, 0.668192, 1.1101", \
            "0.0239465, 0.0677291, 0.103392, 0.155143, 0.245685, 0.403371, 0.668148, 1.11003", \
            "0.026898, 0.0680587, 0.103283, 0.155041, 0.245637, 0.40337, 0.668388, 1.10995", \
            "0.03186, 0.0708719, 0.104766, 0.155618, 0.245799, 0.40332, 0.668318, 1.11028", \
            "0.0388346, 0.0751349, 0.107267, 0.157042, 0.246499, 0.403724, 0.668531, 1.11011", \
            "0.0476643, 0.0805893, 0.110491, 0.158739, 0.247131, 0.40391, 0.668731, 1.11053", \
            "0.0569696, 0.0866956, 0.114229, 0.160742, 0.247817, 0.40415, 0.668923, 1.11055" \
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
            "0.0576211, 0.102169, 0.140541, 0.190224, 0.268693, 0.3992, 0.617181, 0.980192", \
            "0.0876456, 0.131886, 0.170186, 0.219886, 0.298524, 0.429032, 0.646508, 1.00927", \
            "0.110199, 0.15654, 0.194768, 0.24442, 0.32309, 0.453889, 0.671733, 1.03435", \
            "0.140768, 0.191756, 0.230687, 0.280639, 0.359282, 0.490008, 0.70783, 1.07069", \
            "0.178334, 0.239098, 0.279047, 0.329069, 0.407806, 0.538752, 0.756457, 1.11915", \
            "0.220349, 0.2966, 0.339044, 0.389257, 0.467526, 0.597915, 0.815515, 1.178", \
            "0.262346, 0.357193, 0.403856, 0.454262, 0.531813, 0.661309, 0.878056, 1.23994" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176067, 0.0692821, 0.118257, 0.184398, 0.294653, 0.482434, 0.799348, 1.32776", \
            "0.0183207, 0.069077, 0.117957, 0.184112, 0.294474, 0.48253, 0.799109, 1.3276", \
            "0.0215817, 0.0702664, 0.118226, 0.184048, 0.294422, 0.48251, 0.799226, 1.32793", \
            "0.0278359, 0.0739825, 0.120461, 0.185279, 0.294882, 0.482571, 0.79938, 1.32839", \
            "0.0383492, 0.08242, 0.124711, 0.187324, 0.296035, 0.48334, 0.799835, 1.3283", \
            "0.0549049, 0.0990845, 0.134159, 0.19122, 0.297127, 0.483586, 0.80038, 1.32912", \
            "0.0794078, 0.123921, 0.150007, 0.1986, 0.299242, 0.483818, 0.800208, 1.32889" \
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
            "0.0663315, 0.117896, 0.153466, 0.19592, 0.263688, 0.376996, 0.56636, 0.882697", \
            "0.0997855, 0.149955, 0.185349, 0.227829, 0.295817, 0.409454, 0.598546, 0.914955", \
            "0.133481, 0.183823, 0.219, 0.261416, 0.329385, 0.4429, 0.631801, 0.946153", \
            "0.191488, 0.244764, 0.280186, 0.322498, 0.390385, 0.503855, 0.692838, 1.00747", \
            "0.292361, 0.3494, 0.385011, 0.42736, 0.495401, 0.608968, 0.797722, 1.11203", \
            "0.470315, 0.531446, 0.567286, 0.609383, 0.67682, 0.790066, 0.97898, 1.29327", \
            "0.791569, 0.856127, 0.892158, 0.933894, 1.00069, 1.11318, 1.30131, 1.61507" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238476, 0.0682823, 0.103812, 0.155414, 0.245782, 0.403412, 0.668281, 1.11006", \
            "0.0234477, 0.0676011, 0.103312, 0.155115, 0.245647, 0.403338, 0.668239, 1.10987", \
            "0.0268583, 0.067589, 0.103116, 0.154948, 0.245576, 0.403359, 0.668372, 1.10992", \
            "0.0329569, 0.0704826, 0.104446, 0.155505, 0.245651, 0.403325, 0.668395, 1.11023", \
            "0.0413075, 0.0745577, 0.106713, 0.157032, 0.246808, 0.404068, 0.668705, 1.11027", \
            "0.0510204, 0.0799911, 0.109445, 0.158124, 0.247109, 0.404566, 0.669462, 1.1108", \
            "0.0605008, 0.085813, 0.112678, 0.159635, 0.247426, 0.404233, 0.669481, 1.1113" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140552, 0.0142174, 0.0142817, 0.0142899, 0.014429, 0.0145945, 0.0143241, 0.014583", \
            "0.0139925, 0.0141168, 0.0141777, 0.0142159, 0.0142332, 0.0140991, 0.0136281, 0.0138609", \
            "0.0142548, 0.0143045, 0.0143627, 0.0144019, 0.0144248, 0.0144949, 0.0142097, 0.0138239", \
            "0.0149675, 0.0148807, 0.0149124, 0.0149438, 0.0149829, 0.0149958, 0.0150345, 0.0147847", \
            "0.0166065, 0.0162585, 0.0162249, 0.0162217, 0.0162324, 0.016257, 0.0162669, 0.016317", \
            "0.019965, 0.01916, 0.0189968, 0.0189079, 0.0188517, 0.0188249, 0.0188261, 0.0188601", \
            "0.0263433, 0.024846, 0.0244634, 0.0242064, 0.0240065, 0.0238688, 0.0237282, 0.0238182" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0265611, 0.0265569, 0.0265805, 0.0265647, 0.0266084, 0.0265529, 0.0265285, 0.0264694", \
            "0.0275204, 0.0274496, 0.0274886, 0.0275176, 0.0275574, 0.0275338, 0.0277514, 0.0276571", \
            "0.0293131, 0.0291233, 0.0291503, 0.0291789, 0.0291864, 0.029207, 0.0289817, 0.0290223", \
            "0.0330606, 0.032653, 0.0326356, 0.032649, 0.0326599, 0.032668, 0.0327833, 0.0328228", \
            "0.0403253, 0.0396113, 0.0395104, 0.039473, 0.0394607, 0.0394259, 0.0392677, 0.0394234", \
            "0.0537363, 0.0526419, 0.0524113, 0.0522787, 0.0521848, 0.0520884, 0.0519708, 0.0521397", \
            "0.0781802, 0.076679, 0.0762799, 0.0760076, 0.0757968, 0.0755971, 0.0753609, 0.0747888" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155624, 0.0157525, 0.0158129, 0.0158318, 0.0159019, 0.0160928, 0.0158804, 0.0158582", \
            "0.0154021, 0.0155265, 0.0155985, 0.0156318, 0.0156296, 0.0155671, 0.0150785, 0.015639", \
            "0.0156502, 0.0156834, 0.0157479, 0.0157981, 0.0158248, 0.0158003, 0.0154383, 0.0145459", \
            "0.0164174, 0.0162836, 0.0163115, 0.016349, 0.0163842, 0.0164571, 0.016415, 0.0163806", \
            "0.0182594, 0.0178121, 0.0177634, 0.017754, 0.0177577, 0.0177961, 0.0177727, 0.0176911", \
            "0.0221057, 0.0211221, 0.0209198, 0.0208043, 0.0207287, 0.0206689, 0.0206595, 0.0205959", \
            "0.0294697, 0.0277019, 0.0272433, 0.0269197, 0.0266676, 0.0264652, 0.0263563, 0.0261506" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259953, 0.0259936, 0.0260109, 0.026023, 0.0260349, 0.0259389, 0.0258654, 0.0257799", \
            "0.0271244, 0.0270376, 0.0270761, 0.0271092, 0.0271164, 0.0271243, 0.027186, 0.0270581", \
            "0.0295669, 0.0293328, 0.0293482, 0.0293771, 0.029396, 0.0293776, 0.0290657, 0.0286082", \
            "0.034623, 0.0341137, 0.0340683, 0.0340641, 0.0340759, 0.034122, 0.0340764, 0.0341651", \
            "0.0441564, 0.0432738, 0.0431197, 0.0430388, 0.042996, 0.0429328, 0.0428681, 0.0425221", \
            "0.0615402, 0.0602397, 0.059929, 0.059733, 0.0595726, 0.0594738, 0.059427, 0.0591651", \
            "0.0932754, 0.0915579, 0.0910613, 0.0907026, 0.0903915, 0.0901739, 0.0899673, 0.0898804" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00252072;
      rise_capacitance : 0.00249763;
      rise_capacitance_range (0.00240132, 0.00260788);
      fall_capacitance : 0.00254381;
      fall_capacitance_range (0.00242213, 0.00271427);
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00217888, -0.00220893, -0.00221873, -0.00222688, -0.00223412, -0.00223915, -0.00224218" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00221521, 0.00219492, 0.00219292, 0.00219169, 0.00219081, 0.00219036, 0.00219004" \
          );
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00189992, -0.00199179, -0.00201342, -0.00203253, -0.00204915, -0.00206387, -0.00207712" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00229547, 0.00227833, 0.0022836, 0.00228646, 0.00228618, 0.00228602, 0.00228588" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00242754;
      rise_capacitance : 0.0024301;
      rise_capacitance_range (0.00201741, 0.00317315);
      fall_capacitance : 0.00242497;
      fall_capacitance_range (0.00191977, 0.0031855);
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00253235, -0.00256419, -0.00257014, -0.00257266, -0.00257351, -0.00257126, -0.00256601" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00280379, 0.00281192, 0.00281271, 0.00281368, 0.00281532, 0.00281819, 0.00282279" \
          );
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000409226, -0.000404439, -0.000403966, -0.000403583, -0.00040286, -0.000401818, -0.000400144" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000494662, 0.000493636, 0.000495027, 0.000496162, 0.00049721, 0.000498327, 0.000500221" \
          );
        }
      }
    }
  }
}
