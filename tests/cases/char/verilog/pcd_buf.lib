library (vireo_case_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (vireo_case_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : vireo_case_typ_1p20V_25C;
  /* clocked arcs: 20 to 80 % times of a sinusoidal clock at 200, 50, 5 and 1 MHz */
  lu_table_template (pcd_delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.0242, 4.0966, 40.966, 204.83");
    index_2 ("0.001, 0.005, 0.015, 0.04");
  }
  lu_table_template (pcd_data_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 2.5074");
    index_2 ("0.001, 0.005, 0.015, 0.04");
  }
  power_lut_template (pcd_power_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.0242, 4.0966, 40.966, 204.83");
    index_2 ("0.001, 0.005, 0.015, 0.04");
  }
  cell (pcd_buf) {
    area : 21.7728;
    cell_leakage_power : 41.25;
    leakage_power () {
      value : 38.5;
      when : "!A&!A_N";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00121;
      rise_capacitance : 0.00123;
      fall_capacitance : 0.00119;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.00122;
      rise_capacitance : 0.00124;
      fall_capacitance : 0.0012;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.00263;
    }
    pin (CLKB) {
      direction : "input";
      capacitance : 0.00187;
    }
    pin (Y) {
      direction : "output";
      function : "(A&CLK)";
      min_capacitance : 0.001;
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0966, 40.966, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0211, 0.0342, 0.0561, 0.1047", \
            "0.0298, 0.0427, 0.0655, 0.1139", \
            "0.0862, 0.0981, 0.1204, 0.1688", \
            "0.3105, 0.3226, 0.3452, 0.3941" \
          );
        }
        rise_transition (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0966, 40.966, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0302, 0.0518, 0.0914, 0.1826", \
            "0.0611, 0.0795, 0.1163, 0.2047", \
            "0.4127, 0.4283, 0.4601, 0.5394", \
            "1.8832, 1.8975, 1.9268, 2.0011" \
          );
        }
        cell_fall (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0966, 40.966, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0373, 0.0495, 0.0702, 0.1158", \
            "0.0452, 0.0574, 0.0783, 0.124", \
            "0.1019, 0.114, 0.1352, 0.1811", \
            "0.3261, 0.3384, 0.3596, 0.4057" \
          );
        }
        fall_transition (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0966, 40.966, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0244, 0.0431, 0.0776, 0.1571", \
            "0.0517, 0.0688, 0.1019, 0.1804", \
            "0.3926, 0.4071, 0.4362, 0.5088", \
            "1.8517, 1.8652, 1.8921, 1.9603" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pcd_data_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.958, 0.0487, 0.0713, 0.1226", \
            "0.0395, 0.0531, 0.0758, 0.127", \
            "0.0604, 0.0742, 0.0969, 0.1482", \
            "0.1511, 0.1648, 0.1876, 0.239" \
          );
        }
        rise_transition (pcd_data_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0287, 0.0502, 0.0897, 0.1804", \
            "0.0341, 0.0546, 0.0931, 0.1829", \
            "0.0705, 0.0872, 0.1214, 0.2063", \
            "0.2562, 0.2701, 0.3005, 0.3788" \
          );
        }
        cell_fall (pcd_data_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0189, 0.0318, 0.0529, 0.0988", \
            "0.0256, 0.0384, 0.0597, 0.1057", \
            "0.0461, 0.0592, 0.0806, 0.1268", \
            "0.1342, 0.1477, 0.1694, 0.2161" \
          );
        }
        fall_transition (pcd_data_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0231, 0.0417, 0.0759, 0.1548", \
            "0.0279, 0.0455, 0.0788, 0.1571", \
            "0.0618, 0.0769, 0.1072, 0.1817", \
            "0.2386, 0.2512, 0.2784, 0.3493" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (pcd_power_4x4) {
          index_1 ("1.0242, 4.0966, 40.966, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.00112, 0.00131, 0.00158, 0.00214", \
            "0.00108, 0.00127, 0.00155, 0.00211", \
            "0.00097, 0.00118, 0.00146, 0.00203", \
            "0.00089, 0.00111, 0.0014, 0.00198" \
          );
        }
        fall_power (pcd_power_4x4) {
          index_1 ("1.0242, 4.0966, 40.966, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "-0.00071, -0.00068, -0.00062, -0.00051", \
            "-0.00069, -0.00066, -0.0006, -0.00049", \
            "-0.00064, -0.00061, -0.00056, -0.00046", \
            "-0.0006, -0.00058, -0.00053, -0.00043" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      function : "(A_N&CLK)";
      min_capacitance : 0.001;
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0966, 40.966, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0412, 0.0544, 0.0767, 0.1259", \
            "0.0498, 0.0629, 0.0853, 0.1346", \
            "0.1065, 0.1188, 0.1413, 0.1902", \
            "0.3308, 0.3431, 0.3659, 0.4152" \
          );
        }
        rise_transition (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0966, 40.966, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0309, 0.0523, 0.0921, 0.1834", \
            "0.0617, 0.0801, 0.1171, 0.2055", \
            "0.4133, 0.4289, 0.4608, 0.5402", \
            "1.8839, 1.8981, 1.9275, 2.0019" \
          );
        }
        cell_fall (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0966, 40.966, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.886, 0.0513, 0.0721, 0.1177", \
            "0.0471, 0.0593, 0.0802, 0.1259", \
            "0.1038, 0.1159, 0.1371, 0.183", \
            "0.328, 0.3403, 0.3615, 0.4076" \
          );
        }
        fall_transition (pcd_delay_4x4) {
          index_1 ("1.0242, 4.0966, 40.966, 204.83");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0251, 0.0437, 0.0783, 0.1579", \
            "0.0523, 0.0694, 0.1026, 0.1812", \
            "0.3932, 0.4077, 0.4369, 0.5096", \
            "1.8523, 1.8658, 1.8928, 1.9611" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pcd_data_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.05234567, 0.0401, 0.0612, 0.1121", \
            "0.0437, 0.0573, 0.0801, 0.1314", \
            "0.0648, 0.0785, 0.1013, 0.1527", \
            "0.1556, 0.1693, 0.1921, 0.2436" \
          );
        }
        rise_transition (pcd_data_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0293, 0.0508, 0.0904, 0.1811", \
            "0.0347, 0.0552, 0.0938, 0.1836", \
            "0.0711, 0.0878, 0.1221, 0.207", \
            "0.2568, 0.2707, 0.3012, 0.3795" \
          );
        }
        cell_fall (pcd_data_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ("0.0346, 0.0298, 0.0517, 0.0969", "0.0391, 0.0366, 0.0582, 0.1041", "0.0495, 0.0574, 0.0789, 0.1251", "0.1377, 0.1461, 0.1678, 0.2144");
        }
        fall_transition (pcd_data_4x4) {
          index_1 ("0.0186, 0.174, 0.6408, 2.5074");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0237, 0.0423, 0.0766, 0.1555", \
            "0.0285, 0.0461, 0.0795, 0.1578", \
            "0.0624, 0.0775, 0.1079, 0.1824", \
            "0.2392, 0.2518, 0.2791, 0.35" \
          );
        }
      }
    }
  }
}
