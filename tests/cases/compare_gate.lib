/* compare_gate.lib: own test input, gates whose worst arc sits on either input or on a conditional arc */
library (compare_gate) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }

  /* Rise is worst from A and fall from B */
  cell (gate_a) {
    area : 3.6288;
    cell_leakage_power : 20;
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (B) { direction : "input"; capacitance : 0.003; }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.30, 0.40", "0.50, 0.60"); }
        rise_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.20, 0.30", "0.40, 0.50"); }
        cell_fall (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        fall_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.05, 0.15", "0.25, 0.35"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        rise_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        cell_fall (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.20, 0.30", "0.40, 0.50"); }
        fall_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.20, 0.30", "0.40, 0.50"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.003, 0.003", "0.003, 0.003"); }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("9, 9", "9, 9"); }
        fall_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("9, 9", "9, 9"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.002, 0.002", "0.002, 0.002"); }
        fall_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.006, 0.006", "0.006, 0.006"); }
      }
    }
  }

  /* The same tables with A and B exchanged, so rise is worst from B and fall from A */
  cell (gate_b) {
    area : 3.6288;
    cell_leakage_power : 20;
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (B) { direction : "input"; capacitance : 0.003; }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.30, 0.40", "0.50, 0.60"); }
        rise_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.20, 0.30", "0.40, 0.50"); }
        cell_fall (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        fall_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.05, 0.15", "0.25, 0.35"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        rise_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        cell_fall (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.20, 0.30", "0.40, 0.50"); }
        fall_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.20, 0.30", "0.40, 0.50"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.003, 0.003", "0.003, 0.003"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.002, 0.002", "0.002, 0.002"); }
        fall_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.006, 0.006", "0.006, 0.006"); }
      }
    }
  }

  /* Rise is worst on the conditional arc of A and fall on its plain arc */
  cell (gate_when) {
    area : 5.4432;
    cell_leakage_power : 30;
    pin (A) { direction : "input"; capacitance : 0.004; }
    pin (B) { direction : "input"; capacitance : 0.005; }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        rise_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        cell_fall (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.30, 0.40", "0.50, 0.60"); }
        fall_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.20, 0.30", "0.40, 0.50"); }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.40, 0.50", "0.60, 0.70"); }
        rise_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.30, 0.40", "0.50, 0.60"); }
        cell_fall (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.05, 0.10", "0.20, 0.25"); }
        fall_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.05, 0.10", "0.20, 0.25"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.05, 0.10", "0.10, 0.15"); }
        rise_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.05, 0.10", "0.10, 0.15"); }
        cell_fall (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.05, 0.10", "0.10, 0.15"); }
        fall_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.05, 0.10", "0.10, 0.15"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.001, 0.001", "0.001, 0.001"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.001, 0.001", "0.001, 0.001"); }
      }
    }
  }

  /* One input only */
  cell (inv_one) {
    area : 5.4432;
    cell_leakage_power : 10;
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        rise_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        cell_fall (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        fall_transition (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.001, 0.001", "0.001, 0.001"); }
      }
    }
  }
}
