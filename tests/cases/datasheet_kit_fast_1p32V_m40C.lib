/* Written by hand for tests/test_datasheet.py: a stand-in for the kit's fast_1p32V_m40C Liberty, every figure made up. */
library (sg13g2_stdcell_fast_1p32V_m40C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.00305;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0031;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
