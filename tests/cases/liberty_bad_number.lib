library (bad_number) {
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ("0.1, 0.2x");
        }
      }
    }
  }
}
