/* hand-made case for tests/test_datasheet.py, corner typ_1p20V_25C */
library (vireo_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (clock_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.0242, 4.0967");
    index_2 ("0.001, 0.005");
  }
  cell (pcd_buf) {
    area : 21.7728;
    leakage_power () {
      value : 0.0112446;
      when : "!CLK&CLKB&!A&!A_N";
    }
    leakage_power () {
      value : 0.30303;
      when : "CLK&!CLKB&A&!A_N";
    }
    leakage_power () {
      value : 0.30303;
      when : "CLK&!CLKB&!A&A_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00233144;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00227142;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00377488;
    }
    pin (CLKB) {
      direction : input;
      capacitance : 0.00737079;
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
            "0.159841, 0.319682", \
            "0.479522, 0.639363" \
          );
        }
        cell_fall (clock_delay_2x2) {
          values ( \
            "0.101622, 0.203244", \
            "0.304867, 0.406489" \
          );
        }
        rise_transition (clock_delay_2x2) {
          values ( \
            "1.02816, 2.05633", \
            "3.08449, 4.11266" \
          );
        }
        fall_transition (clock_delay_2x2) {
          values ( \
            "1.02477, 2.04955", \
            "3.07432, 4.09909" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clock_delay_2x2) {
          values ( \
            "0.0799204, 0.159841", \
            "0.239761, 0.319682" \
          );
        }
        cell_fall (clock_delay_2x2) {
          values ( \
            "0.0508111, 0.101622", \
            "0.152433, 0.203244" \
          );
        }
        rise_transition (clock_delay_2x2) {
          values ( \
            "0.514082, 1.02816", \
            "1.54225, 2.05633" \
          );
        }
        fall_transition (clock_delay_2x2) {
          values ( \
            "0.512386, 1.02477", \
            "1.53716, 2.04955" \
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
            "0.16025, 0.3205", \
            "0.48075, 0.641" \
          );
        }
        cell_fall (clock_delay_2x2) {
          values ( \
            "0.1005, 0.201", \
            "0.3015, 0.402" \
          );
        }
        rise_transition (clock_delay_2x2) {
          values ( \
            "1.03, 2.06", \
            "3.09, 4.12" \
          );
        }
        fall_transition (clock_delay_2x2) {
          values ( \
            "1.02, 2.04", \
            "3.06, 4.08" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clock_delay_2x2) {
          values ( \
            "0.080125, 0.16025", \
            "0.240375, 0.3205" \
          );
        }
        cell_fall (clock_delay_2x2) {
          values ( \
            "0.05025, 0.1005", \
            "0.15075, 0.201" \
          );
        }
        rise_transition (clock_delay_2x2) {
          values ( \
            "0.515, 1.03", \
            "1.545, 2.06" \
          );
        }
        fall_transition (clock_delay_2x2) {
          values ( \
            "0.51, 1.02", \
            "1.53, 2.04" \
          );
        }
      }
    }
  }
}
