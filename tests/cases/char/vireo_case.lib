library (vireo_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (vireo_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : vireo_typ_1p20V_25C;
  lu_table_template (pcd_delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.0242, 4.0967, 40.967, 204.83");
    index_2 ("0.001, 0.005, 0.015, 0.04");
  }
  cell (pcd_buf) {
    area : 21.7728;
    pin (Y) {
      direction : "output";
      function : "(A&CLK)";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.171, 0.183, 0.211, 0.276", \
            "0.62, 0.64, 0.69, 0.81", \
            "5.83, 5.86, 5.95, 6.14", \
            "28.9, 29, 29.3, 29.9" \
          );
        }
        rise_transition (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "1.041, 1.052, 1.081, 1.154", \
            "4.1, 4.11, 4.14, 4.22", \
            "40.98, 40.99, 41.02, 41.11", \
            "204.9, 204.9, 205, 205.2" \
          );
        }
        cell_fall (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.102, 0.118, 0.152, 0.231", \
            "0.361, 0.377, 0.412, 0.495", \
            "3.52, 3.54, 3.58, 3.67", \
            "17.4, 17.4, 17.5, 17.7" \
          );
        }
        fall_transition (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.961, 0.975, 1.013, 1.101", \
            "3.87, 3.88, 3.92, 4.01", \
            "38.7, 38.7, 38.8, 38.9", \
            "193.5, 193.5, 193.6, 193.8" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.1727, 0.1848, 0.2131, 0.2788", \
            "0.6262, 0.6464, 0.6969, 0.8181", \
            "5.888, 5.919, 6.01, 6.201", \
            "29.19, 29.29, 29.59, 30.2" \
          );
        }
        rise_transition (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "1.051, 1.063, 1.092, 1.166", \
            "4.141, 4.151, 4.181, 4.262", \
            "41.39, 41.4, 41.43, 41.52", \
            "206.9, 206.9, 207.1, 207.3" \
          );
        }
        cell_fall (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.103, 0.1192, 0.1535, 0.2333", \
            "0.3646, 0.3808, 0.4161, 0.5", \
            "3.555, 3.575, 3.616, 3.707", \
            "17.57, 17.57, 17.68, 17.88" \
          );
        }
        fall_transition (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.9706, 0.9848, 1.023, 1.112", \
            "3.909, 3.919, 3.959, 4.05", \
            "39.09, 39.09, 39.19, 39.29", \
            "195.4, 195.4, 195.5, 195.7" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      function : "(A_N&CLK)";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.1693, 0.1812, 0.2089, 0.2732", \
            "0.6138, 0.6336, 0.6831, 0.8019", \
            "5.772, 5.801, 5.891, 6.079", \
            "28.61, 28.71, 29.01, 29.6" \
          );
        }
        rise_transition (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "1.031, 1.041, 1.07, 1.142", \
            "4.059, 4.069, 4.099, 4.178", \
            "40.57, 40.58, 40.61, 40.7", \
            "202.9, 202.9, 202.9, 203.1" \
          );
        }
        cell_fall (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.101, 0.1168, 0.1505, 0.2287", \
            "0.3574, 0.3732, 0.4079, 0.49", \
            "3.485, 3.505, 3.544, 3.633", \
            "17.23, 17.23, 17.32, 17.52" \
          );
        }
        fall_transition (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0967, 40.967, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.9514, 0.9652, 1.003, 1.09", \
            "3.831, 3.841, 3.881, 3.97", \
            "38.31, 38.31, 38.41, 38.51", \
            "191.6, 191.6, 191.7, 191.9" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pcd_delay_4x4) { index_1 ("1.0242, 4.0967, 40.967, 204.83"); index_2 ("0.001, 0.005, 0.015, 0.04"); values ("0.1744, 0.1867, 0.2152, 0.2815", "0.6324, 0.6528, 0.7038, 0.8262", "5.947, 5.977, 6.069, 6.263", "29.48, 29.58, 29.89, 30.5"); }
        rise_transition (pcd_delay_4x4) { index_1 ("1.0242, 4.0967, 40.967, 204.83"); index_2 ("0.001, 0.005, 0.015, 0.04"); values ("1.062, 1.073, 1.103, 1.177", "4.182, 4.192, 4.223, 4.304", "41.8, 41.81, 41.84, 41.93", "209, 209, 209.1, 209.3"); }
        cell_fall (pcd_delay_4x4) { index_1 ("1.0242, 4.0967, 40.967, 204.83"); index_2 ("0.001, 0.005, 0.015, 0.04"); values ("0.104, 0.1204, 0.155, 0.2356", "0.3682, 0.3845, 0.4202, 0.5049", "3.59, 3.611, 3.652, 3.743", "17.75, 17.75, 17.85, 18.05"); }
        fall_transition (pcd_delay_4x4) { index_1 ("1.0242, 4.0967, 40.967, 204.83"); index_2 ("0.001, 0.005, 0.015, 0.04"); values ("0.9802, 0.9945, 1.033, 1.123", "3.947, 3.958, 3.998, 4.09", "39.47, 39.47, 39.58, 39.68", "197.4, 197.4, 197.5, 197.7"); }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00121;
      rise_capacitance : 0.0012;
      fall_capacitance : 0.00122;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.00121;
      rise_capacitance : 0.00119;
      fall_capacitance : 0.00123;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.00342;
    }
    pin (CLKB) {
      direction : "input";
      capacitance : 0.00268;
    }
  }
}
