/* c2_1 at typ_1p20V_25C, cut from the characterised Liberty to two slews and two loads */
library (handcheck_c2_1) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966");
  }
  cell (c2_1) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0113133, 0.0115032", "0.0111963, 0.0113867");
        }
        fall_power (power_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0214444, 0.0214849", "0.0216564, 0.021716");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0124482, 0.0126502", "0.0122552, 0.0124665");
        }
        fall_power (power_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0210552, 0.021116", "0.021172, 0.0212146");
        }
      }
    }
    pin (A) {
      direction : input;
      internal_power () {
        when : "!B&!Q";
        rise_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("-0.00169416, -0.00172123");
        }
        fall_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00172263, 0.00170393");
        }
      }
      internal_power () {
        when : "B&Q";
        rise_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("-0.00146344, -0.00154325");
        }
        fall_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00181236, 0.00179916");
        }
      }
    }
    pin (B) {
      direction : input;
      internal_power () {
        when : "!A&!Q";
        rise_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("-0.00200092, -0.00203156");
        }
        fall_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00220383, 0.00220611");
        }
      }
      internal_power () {
        when : "A&Q";
        rise_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("-0.000341829, -0.000340477");
        }
        fall_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.000419582, 0.000420567");
        }
      }
    }
  }
}
