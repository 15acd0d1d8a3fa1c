library (min_load) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.006, 0.06");
  }
  cell (below) {
    pin (Y) {
      direction : output;
      min_capacitance : 0.002;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
      }
    }
    pin (A) { direction : input; }
  }
  cell (above) {
    pin (Y) {
      direction : output;
      min_capacitance : 0.006;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
      }
    }
    pin (A) { direction : input; }
  }
  cell (garbled) {
    pin (Y) {
      direction : output;
      min_capacitance : "small";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
      }
    }
    pin (A) { direction : input; }
  }
}
