library (unclosed) {
  delay_model : table_lookup;
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
  }
}
