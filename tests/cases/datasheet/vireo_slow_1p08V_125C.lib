/* hand-made case for tests/test_datasheet.py, corner slow_1p08V_125C */
library (vireo_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (clock_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.0242, 4.0967");
    index_2 ("0.001, 0.005");
  }
  cell (pcd_buf) {
    area : 21.7728;
    leakage_power () {
      value : 53.5413;
      when : "!CLK&CLKB&!A&!A_N";
    }
    leakage_power () {
      value : 503.874;
      when : "CLK&!CLKB&A&!A_N";
    }
    leakage_power () {
      value : 503.874;
      when : "CLK&!CLKB&!A&A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00226;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00382;
    }
    pin (CLKB) {
      direction : input;
      capacitance : 0.00734;
    }
    pin (Y) {
      direction : output;
      function : "(A&CLK)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (clock_delay_2x2) {
          values ( \
            "0.281353, 0.562705", \
            "0.844058, 1.12541" \
          );
        }
        cell_fall (clock_delay_2x2) {
          values ( \
            "0.331493, 0.662985", \
            "0.994478, 1.32597" \
          );
        }
        rise_transition (clock_delay_2x2) {
          values ( \
            "1.0325, 2.065", \
            "3.0975, 4.13" \
          );
        }
        fall_transition (clock_delay_2x2) {
          values ( \
            "1.0175, 2.035", \
            "3.0525, 4.07" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clock_delay_2x2) {
          values ( \
            "0.140676, 0.281353", \
            "0.422029, 0.562705" \
          );
        }
        cell_fall (clock_delay_2x2) {
          values ( \
            "0.165746, 0.331493", \
            "0.497239, 0.662985" \
          );
        }
        rise_transition (clock_delay_2x2) {
          values ( \
            "0.51625, 1.0325", \
            "1.54875, 2.065" \
          );
        }
        fall_transition (clock_delay_2x2) {
          values ( \
            "0.50875, 1.0175", \
            "1.52625, 2.035" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "(A_N&CLK)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (clock_delay_2x2) {
          values ( \
            "0.2825, 0.565", \
            "0.8475, 1.13" \
          );
        }
        cell_fall (clock_delay_2x2) {
          values ( \
            "0.3275, 0.655", \
            "0.9825, 1.31" \
          );
        }
        rise_transition (clock_delay_2x2) {
          values ( \
            "1.035, 2.07", \
            "3.105, 4.14" \
          );
        }
        fall_transition (clock_delay_2x2) {
          values ( \
            "1.015, 2.03", \
            "3.045, 4.06" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clock_delay_2x2) {
          values ( \
            "0.14125, 0.2825", \
            "0.42375, 0.565" \
          );
        }
        cell_fall (clock_delay_2x2) {
          values ( \
            "0.16375, 0.3275", \
            "0.49125, 0.655" \
          );
        }
        rise_transition (clock_delay_2x2) {
          values ( \
            "0.5175, 1.035", \
            "1.5525, 2.07" \
          );
        }
        fall_transition (clock_delay_2x2) {
          values ( \
            "0.5075, 1.015", \
            "1.5225, 2.03" \
          );
        }
      }
    }
  }
}
