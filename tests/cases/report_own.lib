library (case_own) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.5");
    index_2 ("0.01, 0.2");
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.5");
    index_2 ("0.01, 0.05, 0.2");
  }
  cell (tribuf_1) {
    area : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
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
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ( \
            "0.051, 0.172", \
            "0.094, 0.236" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ( \
            "0.022, 0.181", \
            "0.063, 0.207" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ( \
            "0.046, 0.158", \
            "0.101, 0.244" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ( \
            "0.019, 0.149", \
            "0.058, 0.176" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.3, 1.1");
          index_2 ("0.01, 0.03, 0.14");
          values ( \
            "0.085, 0.105, 0.215", \
            "0.125, 0.150, 0.265", \
            "0.200, 0.235, 0.330" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.3, 1.1");
          index_2 ("0.01, 0.03, 0.14");
          values ( \
            "0.030, 0.052, 0.180", \
            "0.041, 0.063, 0.192", \
            "0.075, 0.097, 0.221" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.3, 1.1");
          index_2 ("0.01, 0.03, 0.14");
          values ( \
            "0.070, 0.098, 0.190", \
            "0.102, 0.131, 0.240", \
            "0.170, 0.205, 0.305" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.3, 1.1");
          index_2 ("0.01, 0.03, 0.14");
          values ( \
            "0.025, 0.044, 0.150", \
            "0.036, 0.056, 0.163", \
            "0.066, 0.088, 0.196" \
          );
        }
      }
    }
  }
}
