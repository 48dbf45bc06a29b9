library (kitref_case_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294");
    index_2 ("0.001, 0.0648, 0.3");
  }
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0718, 0.445, 1.8009", \
            "0.1703, 0.5414, 1.8977" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0302, 0.544, 2.4379", \
            "0.0381, 0.5442, 2.4388" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0877, 0.2423, 0.7644", \
            "0.1635, 0.326, 0.8486" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0219, 0.2083, 0.9154", \
            "0.0294, 0.2103, 0.9161" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0731, 0.4506, 1.8012", \
            "0.1713, 0.5504, 1.9118" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0368, 0.5537, 2.4546", \
            "0.0685, 0.5626, 2.4554" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0893, 0.3085, 1.2678", \
            "0.1654, 0.4506, 1.4149" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0278, 0.3756, 1.6558", \
            "0.0659, 0.3968, 1.6571" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0587, 0.4306, 1.7897", \
            "0.1278, 0.5504, 1.9118" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0361, 0.5531, 2.4539", \
            "0.0679, 0.562, 2.4547" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0443, 0.3085, 1.2678", \
            "0.1188, 0.4506, 1.4149" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0271, 0.3749, 1.6551", \
            "0.0652, 0.3961, 1.6564" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0749, 0.4404, 1.7975", \
            "0.1589, 0.5281, 1.8856" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0369, 0.5538, 2.454", \
            "0.0402, 0.5539, 2.4556" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.081, 0.2345, 0.7565", \
            "0.1636, 0.3244, 0.8465" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0218, 0.2082, 0.9155", \
            "0.0326, 0.2112, 0.9161" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0762, 0.4421, 1.7988", \
            "0.1601, 0.5409, 1.8988" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0372, 0.5541, 2.4557", \
            "0.0612, 0.5532, 2.4389" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0824, 0.3012, 1.2604", \
            "0.1649, 0.4472, 1.4091" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0226, 0.3707, 1.6515", \
            "0.0612, 0.3969, 1.6571" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0504, 0.4221, 1.7778", \
            "0.1101, 0.5409, 1.8988" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0297, 0.544, 2.438", \
            "0.0612, 0.5532, 2.4389" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.039, 0.2871, 1.2473", \
            "0.1004, 0.4472, 1.4091" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.0216, 0.3705, 1.6512", \
            "0.0598, 0.3965, 1.6568" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00466;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00427;
    }
  }
}
