/* tests/cases/check_drivers_bagel.lib without dont_touch and dont_use, made by
   grep -v 'dont_touch\|dont_use' and this header, for tests/test_count_pass_stages.py and tests/test_check_drivers.py. */

library (check_drivers_bagel) {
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

  cell (bagel_fa14_1) {
    area : 21.7728;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (CO) {
      direction : "output";
      function : "(A&B)|(A&CI)|(B&CI)";
    }
    pin (S) {
      direction : "output";
      function : "(A^B^CI)";
    }
  }
}
