/* A hand-written library for the limits of char_disable_fast. The disable of asseg_w4 is 100 ps at
   160 ps and 150 ps at 640 ps, with transitions of 60 ps and 20 ps. */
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
        rise_transition (pad_delay_template) {
          values ("0.06, 0.06", "0.02, 0.02");
        }
      }
    }
  }
}
