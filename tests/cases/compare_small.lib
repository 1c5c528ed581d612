/* compare_small.lib: own test input, two cells whose slower arc sits on either input */
library (compare_small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (slow_a) {
    area : 2.5;
    cell_leakage_power : 10;
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (B) { direction : "input"; capacitance : 0.003; }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        cell_rise (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.30, 0.40", "0.50, 0.60"); }
        cell_fall (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.20, 0.30", "0.40, 0.50"); }
        rise_transition (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        fall_transition (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
      }
      timing () {
        related_pin : "B";
        cell_rise (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        cell_fall (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        rise_transition (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.50, 0.50", "0.50, 0.50"); }
        fall_transition (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (p) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (p) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.003, 0.003", "0.003, 0.003"); }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (p) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("9, 9", "9, 9"); }
        fall_power (p) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("9, 9", "9, 9"); }
      }
    }
  }
  cell (slow_b) {
    area : 2.5;
    cell_leakage_power : 10;
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (B) { direction : "input"; capacitance : 0.003; }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        cell_rise (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        cell_fall (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        rise_transition (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
        fall_transition (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
      }
      timing () {
        related_pin : "B";
        cell_rise (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.30, 0.40", "0.50, 0.60"); }
        cell_fall (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.20, 0.30", "0.40, 0.50"); }
        rise_transition (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.50, 0.50", "0.50, 0.50"); }
        fall_transition (t) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.10, 0.20", "0.30, 0.40"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (p) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (p) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.003, 0.003", "0.003, 0.003"); }
      }
    }
  }
}
