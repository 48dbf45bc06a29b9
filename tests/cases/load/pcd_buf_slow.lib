library (load_case_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.08;
  cell (pcd_buf) {
    pin (A) {
      direction : input;
      capacitance : 0.00226;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (Y) {
      direction : output;
      function : "(A&CLK)";
      max_capacitance : 0.011;
    }
    pin (Y_N) {
      direction : output;
      function : "(A_N&CLK)";
      max_capacitance : 0.0109;
    }
  }
}
