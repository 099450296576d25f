/* Written for tests/test_check_drivers.py. It stands in for five kit cells with little
   more than their pin names and directions, so the tests do not need the PDK.
   sg13g2_inv_1, sg13g2_nand4_1 and sg13g2_nor4_1 were written by hand. sg13g2_buf_8 and
   sg13g2_inv_4 were appended from the kit's typical Liberty by this command:

   awk '/^  cell \(/ { keep = $2 == "(sg13g2_buf_8)" || $2 == "(sg13g2_inv_4)"; if (keep) print "" }
   keep && /^    pin \(/ { pin = 1 }
   keep && (/^  (cell \(|  area :|  pin \(|    (direction|capacitance|function) :|\}$)/ || (pin && /^    \}$/)) { print }
   /^    \}$/ { pin = 0 }' "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
*/

library (check_drivers_kit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;

  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
  }

  cell (sg13g2_nand4_1) {
    area : 10.8864;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B&C&D)";
    }
  }

  cell (sg13g2_nor4_1) {
    area : 10.8864;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!(A|B|C|D)";
    }
  }

  cell (sg13g2_buf_8) {
    area : 23.5872;
    pin (X) {
      direction : "output";
      function : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00856578;
    }
  }

  cell (sg13g2_inv_4) {
    area : 10.8864;
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0112211;
    }
  }
}
