/* Written by hand for the chain timing cases of the driver bench. Only the pin
   capacitances and the output load limits are read, so the cell has no timing.
   A fits the S limit exactly, B misses it on its rise and CI on its fall, and
   every input fits the CO limit, which is also the least CO load. */

library (chain_loads) {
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
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.0039;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0041;
      rise_capacitance : 0.0041;
      fall_capacitance : 0.003;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0041;
    }
    pin (CO) {
      direction : "output";
      function : "(A&B)|(A&CI)|(B&CI)";
      max_capacitance : 0.005;
      min_capacitance : 0.005;
    }
    pin (S) {
      direction : "output";
      function : "(A^B^CI)";
      max_capacitance : 0.004;
      min_capacitance : 0.001;
    }
  }
}
