/* cells of tests/cases/flop/gates_on_d.spice, whose hand value on D is 2.800 fF, with D a little inside
   or outside the band of 0.7 to 1.4 of it, and one with a garbled value */
library (pin_capacitance_cases) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (low_fail) {
    pin (D) {
      direction : input;
      capacitance : 0.00193;
      rise_capacitance : 0.00193;
      fall_capacitance : 0.00193;
    }
  }
  cell (low_pass) {
    pin (D) {
      direction : input;
      capacitance : 0.00199;
      rise_capacitance : 0.00199;
      fall_capacitance : 0.00199;
    }
  }
  cell (high_pass) {
    pin (D) {
      direction : input;
      capacitance : 0.00389;
      rise_capacitance : 0.00389;
      fall_capacitance : 0.00389;
    }
  }
  cell (high_fail) {
    pin (D) {
      direction : input;
      capacitance : 0.00395;
      rise_capacitance : 0.00395;
      fall_capacitance : 0.00395;
    }
  }
  cell (fall_fail) {
    pin (D) {
      direction : input;
      capacitance : 0.0028;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.00395;
    }
  }
  cell (garbled) {
    pin (D) {
      direction : input;
      capacitance : 0.0O28;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.0028;
    }
  }
}
