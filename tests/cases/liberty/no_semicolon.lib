/* Small hand-written library for the reader */
library (small) {
  time_unit : "1ns"
  capacitive_load_unit (1,pf);
  cell (SMALL_X1) {
    area : 7.2576;
    cell_rise (delay_2x3) {
      index_1 ("0.1, 0.2");
      index_2 ("0.004, 0.012, 0.03");
      values ( \
        "0.11, 0.12, 0.13", \
        "0.21, 0.22, 0.23" \
      );
    }
  }
}
