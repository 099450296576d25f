/* Written by hand for tests/test_datasheet.py: a stand-in for the kit's typ_1p20V_25C Liberty, every figure made up. */
library (sg13g2_stdcell_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.00285;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0028;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
