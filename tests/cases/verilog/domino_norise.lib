library (norise) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (DRAND2_DOM_X1) {
    area : 25.4016;
    pin (A_T) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A_F) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B_T) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B_F) {
      direction : input;
      capacitance : 0.002;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y_T) {
      direction : output;
      function : "EN&A_T&B_T";
      timing () {
        related_pin : "A_T";
        when : "EN&B_T";
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.811, 0.812, 0.813", \
            "0.821, 0.822, 0.823", \
            "0.831, 0.832, 0.833" \
          );
        }
      }
    }
    pin (Y_F) {
      direction : output;
      function : "EN&(A_F|B_F)";
    }
  }
}
