/* compare_latch.lib: own test input, two bit latches with opposite worse edges and a kit-like latch */
library (compare_latch) {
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
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.1746, 2.5074");
    index_2 ("0.0186, 0.1746, 2.5074");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1746, 2.5074");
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

  /* Rise is the worse edge of every arc and constraint */
  cell (lat_rise) {
    area : 10.8864;
    cell_leakage_power : 50;
    leakage_power () { value : 40; when : "!D&!WL&WLB&QN"; }
    leakage_power () { value : 60; when : "D&!WL&WLB&!QN"; }
    pin (QN) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.10, 0.20", "0.30, 0.40"); }
        cell_fall (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.05, 0.15", "0.25, 0.35"); }
      }
      timing () {
        related_pin : "WL";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.12, 0.22", "0.32, 0.42"); }
        cell_fall (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.08, 0.18", "0.28, 0.38"); }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.002, 0.002", "0.002, 0.002"); }
        fall_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.004, 0.004", "0.004, 0.004"); }
      }
      internal_power () {
        related_pin : "D";
        when : "WL&!WLB";
        rise_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("9, 9", "9, 9"); }
        fall_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("9, 9", "9, 9"); }
      }
      internal_power () {
        related_pin : "WL";
        rise_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.006, 0.006", "0.006, 0.006"); }
        fall_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.010, 0.010", "0.010, 0.010"); }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.004;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1746, 2.5074"); index_2 ("0.0186, 0.1746, 2.5074");
          values ("0.040, 0.060, 0.200", "0.080, 0.100, 0.300", "0.400, 0.500, 0.600");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1746, 2.5074"); index_2 ("0.0186, 0.1746, 2.5074");
          values ("0.020, 0.040, 0.200", "0.060, 0.080, 0.300", "0.400, 0.500, 0.600");
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1746, 2.5074"); index_2 ("0.0186, 0.1746, 2.5074");
          values ("-0.010, 0.030, 0.100", "-0.050, -0.010, 0.100", "0.200, 0.200, 0.200");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1746, 2.5074"); index_2 ("0.0186, 0.1746, 2.5074");
          values ("-0.030, 0.010, 0.100", "-0.070, -0.030, 0.100", "0.200, 0.200, 0.200");
        }
      }
    }
    pin (WL) {
      direction : "input";
      clock : true;
      capacitance : 0.0015;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (width_3) { index_1 ("0.0186, 0.1746, 2.5074"); values ("0.100, 0.300, 3.000"); }
      }
    }
    pin (WLB) {
      direction : "input";
      capacitance : 0.0016;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "WL";
    }
  }

  /* The same latch with rise and fall swapped, so that fall is the worse edge */
  cell (lat_fall) {
    area : 10.8864;
    cell_leakage_power : 50;
    leakage_power () { value : 40; when : "!D&!WL&WLB&QN"; }
    leakage_power () { value : 60; when : "D&!WL&WLB&!QN"; }
    pin (QN) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.05, 0.15", "0.25, 0.35"); }
        cell_fall (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.10, 0.20", "0.30, 0.40"); }
      }
      timing () {
        related_pin : "WL";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.08, 0.18", "0.28, 0.38"); }
        cell_fall (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.12, 0.22", "0.32, 0.42"); }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.004, 0.004", "0.004, 0.004"); }
        fall_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.002, 0.002", "0.002, 0.002"); }
      }
      internal_power () {
        related_pin : "D";
        when : "WL&!WLB";
        rise_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("9, 9", "9, 9"); }
        fall_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("9, 9", "9, 9"); }
      }
      internal_power () {
        related_pin : "WL";
        rise_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.010, 0.010", "0.010, 0.010"); }
        fall_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.006, 0.006", "0.006, 0.006"); }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.004;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1746, 2.5074"); index_2 ("0.0186, 0.1746, 2.5074");
          values ("0.020, 0.040, 0.200", "0.060, 0.080, 0.300", "0.400, 0.500, 0.600");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1746, 2.5074"); index_2 ("0.0186, 0.1746, 2.5074");
          values ("0.040, 0.060, 0.200", "0.080, 0.100, 0.300", "0.400, 0.500, 0.600");
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1746, 2.5074"); index_2 ("0.0186, 0.1746, 2.5074");
          values ("-0.030, 0.010, 0.100", "-0.070, -0.030, 0.100", "0.200, 0.200, 0.200");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.1746, 2.5074"); index_2 ("0.0186, 0.1746, 2.5074");
          values ("-0.010, 0.030, 0.100", "-0.050, -0.010, 0.100", "0.200, 0.200, 0.200");
        }
      }
    }
    pin (WL) {
      direction : "input";
      clock : true;
      capacitance : 0.0015;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (width_3) { index_1 ("0.0186, 0.1746, 2.5074"); values ("0.100, 0.300, 3.000"); }
      }
    }
    pin (WLB) {
      direction : "input";
      capacitance : 0.0016;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "WL";
    }
  }

  /* Structure of sg13g2_dlhq_1: true output, 4 x 4 constraints, input pins with internal power */
  cell (lat_kit) {
    area : 30.8448;
    cell_leakage_power : 370;
    leakage_power () { value : 360; when : "!D&!GATE&!Q"; }
    leakage_power () { value : 380; when : "D&!GATE&Q"; }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.20, 0.30", "0.40, 0.50"); }
        cell_fall (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.24, 0.34", "0.44, 0.54"); }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.16, 0.26", "0.36, 0.46"); }
        cell_fall (delay_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.14, 0.24", "0.34, 0.44"); }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.014, 0.014", "0.014, 0.014"); }
        fall_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.016, 0.016", "0.016, 0.016"); }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.012, 0.012", "0.012, 0.012"); }
        fall_power (power_2x2) { index_1 ("0.0186, 0.1746"); index_2 ("0.001, 0.0458"); values ("0.014, 0.014", "0.014, 0.014"); }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0023;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0022;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.1746, 1.263, 2.5074"); index_2 ("0.0186, 0.1746, 1.263, 2.5074");
          values ("-0.100, -0.060, -0.040, -0.020", "-0.200, -0.160, -0.150, -0.130",
                  "-0.280, -0.240, -0.220, -0.200", "-0.360, -0.320, -0.300, -0.280");
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.1746, 1.263, 2.5074"); index_2 ("0.0186, 0.1746, 1.263, 2.5074");
          values ("-0.040, 0.080, 0.150, 0.230", "-0.150, -0.030, 0.050, 0.130",
                  "-0.210, -0.080, -0.010, 0.070", "-0.270, -0.140, -0.060, 0.020");
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.1746, 1.263, 2.5074"); index_2 ("0.0186, 0.1746, 1.263, 2.5074");
          values ("0.100, 0.080, 0.100, 0.140", "0.200, 0.180, 0.190, 0.210",
                  "0.290, 0.260, 0.250, 0.260", "0.370, 0.330, 0.320, 0.320");
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.1746, 1.263, 2.5074"); index_2 ("0.0186, 0.1746, 1.263, 2.5074");
          values ("0.040, -0.080, -0.140, -0.210", "0.150, 0.030, -0.040, -0.110",
                  "0.220, 0.090, 0.020, -0.060", "0.280, 0.150, 0.070, -0.010");
        }
      }
      internal_power () {
        when : "(!GATE * Q)";
        rise_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
        fall_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
      }
      internal_power () {
        rise_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
        fall_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0025;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_4) { index_1 ("0.0186, 0.1746, 1.263, 2.5074"); values ("0.060, 0.300, 2.000, 4.000"); }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
        fall_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
      }
      internal_power () {
        rise_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
        fall_power (passive_2) { index_1 ("0.0186, 0.1746"); values ("9, 9"); }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
