library (small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.1");
    index_2 ("0.001, 0.005, 0.021");
  }
  cell (NAND2_T) {
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.06, 0.1");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.06, 0.1");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.020, 0.035, 0.095", \
            "0.030, 0.048, 0.120", \
            "0.045, 0.068, 0.150" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.06, 0.1");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.030, 0.050, 0.130", \
            "0.040, 0.064, 0.160", \
            "0.060, 0.090, 0.200" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.06, 0.1");
          index_2 ("0.001, 0.005, 0.021");
          values ( \
            "0.06, 0.06, 0.06", \
            "0.06, 0.06, 0.06", \
            "0.06, 0.06, 0.06" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0031;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0031;
    }
  }
  cell (NAND3_T) {
    pin (Y) {
      direction : "output";
      function : "!(A*B*C)";
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.030, 0.040, 0.080", \
            "0.040, 0.050, 0.090", \
            "0.050, 0.060, 0.100" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0032;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0032;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.0032;
      rise_capacitance : 0.0034;
      fall_capacitance : 0.003;
    }
  }
}
