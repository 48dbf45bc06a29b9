library (energy_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  power_lut_template (clock_power_4) {
    variable_1 : input_transition_time;
    index_1 ("1.0242, 4.0967, 40.967, 204.83");
  }
  cell (pcd_buf) {
    pin (CLK) {
      direction : input;
      capacitance : 0.0038;
      internal_power () {
        rise_power (clock_power_4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          values ("0.0033, 0.004, 0.0032, 0.0031");
        }
        fall_power (clock_power_4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          values ("-0.003, -0.003, -0.0032, -0.0031");
        }
      }
    }
    pin (CLKB) {
      direction : input;
      capacitance : 0.0074;
      internal_power () {
        rise_power (clock_power_4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          values ("0.0061, 0.006, 0.0062, 0.0062");
        }
        fall_power (clock_power_4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          values ("-0.0058, -0.0055, -0.0061, -0.0061");
        }
      }
    }
  }
}
