library (case_items) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (xor_1) {
    area : 9;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "! B";
        cell_rise (scalar) {
          values ("0.121");
        }
        rise_transition (scalar) {
          values ("0.064");
        }
        cell_fall (scalar) {
          values ("0.108");
        }
        fall_transition (scalar) {
          values ("0.052");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (scalar) {
          values ("0.133");
        }
        rise_transition (scalar) {
          values ("0.071");
        }
        cell_fall (scalar) {
          values ("0.117");
        }
        fall_transition (scalar) {
          values ("0.058");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.133");
        }
        rise_transition (scalar) {
          values ("0.071");
        }
        cell_fall (scalar) {
          values ("0.117");
        }
        fall_transition (scalar) {
          values ("0.058");
        }
      }
    }
  }
  cell (tribuf_1) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.094");
        }
        rise_transition (scalar) {
          values ("0.063");
        }
        cell_fall (scalar) {
          values ("0.101");
        }
        fall_transition (scalar) {
          values ("0.048");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (scalar) {
          values ("0.142");
        }
        rise_transition (scalar) {
          values ("0.066");
        }
        cell_fall (scalar) {
          values ("0.126");
        }
        fall_transition (scalar) {
          values ("0.051");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (scalar) {
          values ("0.061");
        }
        cell_fall (scalar) {
          values ("0.057");
        }
      }
    }
  }
}
