/* Written by hand for tests/test_datasheet.py: a stand-in for the kit's slow_1p08V_125C Liberty, every figure made up. */
library (sg13g2_stdcell_slow_1p08V_125C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0027;
      rise_capacitance : 0.00275;
      fall_capacitance : 0.00265;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
