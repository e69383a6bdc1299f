/* A hand-written library in which the disable of asseg_w4 has no rise transition, so that
   char_disable_fast must refuse it. */
library (disable_fast) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (pad_delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.16, 0.64");
    index_2 ("1, 4");
  }
  cell (asseg_w4) {
    pin (PAD) {
      direction : "output";
      timing () {
        related_pin : "EN";
        timing_type : three_state_disable;
        cell_rise (pad_delay_template) {
          values ("0.1, 0.1", "0.15, 0.15");
        }
      }
    }
  }
}
