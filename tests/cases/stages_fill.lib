/* Written by hand for tests/test_count_pass_stages.py. It stands in for two kit fill cells,
   which have no signal pins and carry dont_use and dont_touch. */

library (stages_fill) {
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

  cell (sg13g2_fill_1) {
    area : 1.8144;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (sg13g2_fill_2) {
    area : 3.6288;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
