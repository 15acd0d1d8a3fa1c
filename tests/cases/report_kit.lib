library (case_kit) {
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
            "0.049, 0.168", \
            "0.097, 0.229" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ( \
            "0.021, 0.176", \
            "0.066, 0.213" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ( \
            "0.048, 0.151", \
            "0.098, 0.239" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ( \
            "0.020, 0.144", \
            "0.061, 0.171" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.01, 0.05, 0.2");
          values ( \
            "0.080, 0.120, 0.260", \
            "0.110, 0.160, 0.310", \
            "0.190, 0.250, 0.420" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.01, 0.05, 0.2");
          values ( \
            "0.028, 0.060, 0.210", \
            "0.040, 0.072, 0.222", \
            "0.080, 0.110, 0.260" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.02, 0.05, 0.2");
          values ( \
            "0.072, 0.095, 0.230", \
            "0.100, 0.128, 0.270", \
            "0.175, 0.210, 0.360" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.02, 0.05, 0.2");
          values ( \
            "0.024, 0.046, 0.170", \
            "0.035, 0.058, 0.185", \
            "0.070, 0.095, 0.225" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ( \
            "0.061, 0.190", \
            "0.118, 0.254" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 1.5");
          index_2 ("0.01, 0.2");
          values ( \
            "0.057, 0.177", \
            "0.109, 0.248" \
          );
        }
      }
    }
  }
}
