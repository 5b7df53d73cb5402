library (tie) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (TIEHL) {
    area : 1.44;
    cell_leakage_power : 55;
    pin (HI) {
      direction : output;
      function : "1";
      max_capacitance : 0.3;
    }
    pin (LO) {
      direction : output;
      function : "0";
      max_capacitance : 0.3;
    }
  }
  cell (UNTIMED_X1) {
    area : 1.44;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
