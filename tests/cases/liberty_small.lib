/* ----------------------------------------------------------------------------------------------
   liberty_small.lib: one NAND2 with known delays
   ---------------------------------------------------------------------------------------------- */

library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;

  /* A group inside a comment is not read: cell (ghost) { area : 1; } */
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }

  cell (zu_nand2_x1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0023;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";

      /* At slew 0.0966 ns and load 0.0234 pF the delays are 0.0412 ns rising and 0.0357 ns falling. */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0105, 0.0301, 0.0452", \
            "0.0198, 0.0412, 0.0566", \
            "0.0263, 0.0497, 0.0658" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0091, 0.0262, 0.0389", \
            "0.0174, 0.0357, 0.0489", \
            "0.0229, 0.0431, 0.0571" \
          );
        }
      }
    }
  }
}
