library (open_comment) {
  delay_model : table_lookup;
  /* the rest of the file is lost
  cell (sg13g2_inv_1) {
    area : 5.4432;
  }
}
