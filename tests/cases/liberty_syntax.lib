library (syntax) {
  delay_model : table_lookup; time_unit : "1ns";  // trailing comment
  capacitive_load_unit (1, pf);
  nom_voltage:1.2;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, \
              0.1");
  }
  /* the cell's tables take
     their index from the template */
  cell (sg13g2_and2_1) {
    area : 7.2576 ;
    pin (A, B) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "A";
        timing_type : hold_rising;
      }
    }
    pin (X) {
      direction : "output";
      function : "(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_3x2) {
          values ("1, 2", /* row 2 */ "3, 4", \
                  "5, 6");
        }
        cell_fall (delay_3x2) {
          index_2 ("0.002, 0.2");
          values ("1.5, 2.5", "3.5, 4.5", "5.5, 6.5");
        }
      }
    }
    statetable ("A B", "S") {
      table : "L L : - : L ,\
               H H : - : H";
    }
  }
}
