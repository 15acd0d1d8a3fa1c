library (map_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_1x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1");
    index_2 ("0.01");
  }
  cell (case_buf) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_1x1) {
          values ("0.05");
        }
        rise_transition (delay_1x1) {
          values ("0.05");
        }
        cell_fall (delay_1x1) {
          values ("0.05");
        }
        fall_transition (delay_1x1) {
          values ("0.05");
        }
      }
    }
  }
  cell (case_inv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_1x1) {
          values ("0.05");
        }
        rise_transition (delay_1x1) {
          values ("0.05");
        }
        cell_fall (delay_1x1) {
          values ("0.05");
        }
        fall_transition (delay_1x1) {
          values ("0.05");
        }
      }
    }
  }
  cell (case_nand2) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_1x1) {
          values ("0.05");
        }
        rise_transition (delay_1x1) {
          values ("0.05");
        }
        cell_fall (delay_1x1) {
          values ("0.05");
        }
        fall_transition (delay_1x1) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_1x1) {
          values ("0.05");
        }
        rise_transition (delay_1x1) {
          values ("0.05");
        }
        cell_fall (delay_1x1) {
          values ("0.05");
        }
        fall_transition (delay_1x1) {
          values ("0.05");
        }
      }
    }
  }
}
