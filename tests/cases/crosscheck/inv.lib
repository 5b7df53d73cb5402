/* Inverter with internal energy only, for the cross-check */
library (small) {
  cell (INV_X1) {
    area : 7.2576;
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
            "0.0010, 0.0020, 0.0030", \
            "0.0040, 0.0050, 0.0130", \
            "0.0070, 0.0080, 0.0090" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.012");
          values ( \
            "0.0001, 0.0002, 0.0003", \
            "0.0004, 0.0010, 0.0018", \
            "0.0007, 0.0008, 0.0009" \
          );
        }
      }
    }
  }
}
