/* compare_clockgate.lib: own test input, a clock gate with a latch group and one with a statetable */
library (compare_clockgate) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1746");
    index_2 ("0.001, 0.0458");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1746");
    index_2 ("0.001, 0.0458");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.1746");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1746");
    index_2 ("0.0186, 0.1746");
  }
  lu_table_template (width_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.1746");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1746, 1.263, 2.5074");
    index_2 ("0.0186, 0.1746, 1.263, 2.5074");
  }
  lu_table_template (width_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1746, 1.263, 2.5074");
  }

  /* Latch group enabled while CLK is low, low pulse of CLK only */
  cell (cg_latch) {
    area : 18.144;
    cell_leakage_power : 100;
    clock_gating_integrated_cell : "latch_posedge";
    leakage_power () { value : 90; when : "!GATE&CLK&!GCLK"; }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (width_2) { index_1 ("0.0186, 0.1746"); values ("0.100, 0.200"); }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.0186, 0.1746"); values ("0.080, 0.100", "0.120, 0.140"); }
        fall_constraint (constraint_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.0186, 0.1746"); values ("0.020, 0.040", "0.060, 0.080"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.0186, 0.1746"); values ("-0.100, -0.060", "-0.080, -0.040"); }
        fall_constraint (constraint_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.0186, 0.1746"); values ("-0.030, -0.010", "-0.020, 0.000"); }
      }
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      function : "CLK * IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.20, 0.30", "0.40, 0.50"); }
        rise_transition (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.05, 0.15", "0.10, 0.20"); }
        cell_fall (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.10, 0.20", "0.30, 0.40"); }
        fall_transition (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.05, 0.15", "0.10, 0.20"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.004, 0.006", "0.006, 0.008"); }
        fall_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.002, 0.002", "0.002, 0.002"); }
      }
      internal_power () {
        related_pin : "CLK";
        when : "GATE";
        rise_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("9, 9", "9, 9"); }
        fall_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("9, 9", "9, 9"); }
      }
    }
    latch (IQ,IQN) {
      data_in : "GATE";
      enable : "!CLK";
    }
  }

  /* Statetable with an internal pin as the kit writes it, both pulses of CLK. Values past the first
     cell of the 4 x 4 tables are 9 so that a lookup in the wrong cell shows. */
  cell (cg_table) {
    area : 27.216;
    cell_leakage_power : 400;
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : "internal";
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      state_function : "CLK * int_GATE";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.15, 0.25", "0.25, 0.35"); }
        rise_transition (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.05, 0.15", "0.10, 0.20"); }
        cell_fall (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.10, 0.20", "0.20, 0.30"); }
        fall_transition (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.05, 0.15", "0.10, 0.20"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.006, 0.008", "0.008, 0.010"); }
        fall_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.004, 0.004", "0.004, 0.004"); }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : "input";
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_4) { index_1 ("0.0186, 0.1746, 1.263, 2.5074"); values ("0.250, 0.350, 9, 9"); }
        fall_constraint (width_4) { index_1 ("0.0186, 0.1746, 1.263, 2.5074"); values ("0.150, 0.250, 9, 9"); }
      }
      internal_power () {
        rise_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
        fall_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
      }
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : "input";
      capacitance : 0.0023;
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.1746, 1.263, 2.5074");
          index_2 ("0.0186, 0.1746, 1.263, 2.5074");
          values ("-0.070, -0.050, 9, 9", "-0.050, -0.030, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9");
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.1746, 1.263, 2.5074");
          index_2 ("0.0186, 0.1746, 1.263, 2.5074");
          values ("-0.040, -0.020, 9, 9", "-0.020, 0.000, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9");
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.1746, 1.263, 2.5074");
          index_2 ("0.0186, 0.1746, 1.263, 2.5074");
          values ("0.060, 0.080, 9, 9", "0.100, 0.120, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9");
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.1746, 1.263, 2.5074");
          index_2 ("0.0186, 0.1746, 1.263, 2.5074");
          values ("0.040, 0.060, 9, 9", "0.060, 0.080, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
        fall_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
      }
    }
  }

  /* An ordinary latch, which is no clock gate */
  cell (cg_none) {
    area : 10.8864;
    cell_leakage_power : 50;
    pin (D) { direction : "input"; capacitance : 0.002; }
    pin (GATE) { direction : "input"; capacitance : 0.002; }
    pin (Q) { direction : "output"; function : "IQ"; }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
