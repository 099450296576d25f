/* Hand-written case for tests/test_verilog.py.
   The buffer tables have one load point, so the view writer finds no second load
   and must refuse the cell. */

library (verilog_one_load) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;

  lu_table_template (delay_3x1) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1, 0.5") ;
    index_2 ("0.01") ;
  }

  cell (case_buf_1) {
    area : 2.7216 ;
    pin (A) {
      direction : input ;
      capacitance : 0.00187 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x1) {
          index_1 ("0.01, 0.1, 0.5") ;
          index_2 ("0.01") ;
          values ("0.0412345", "0.0456789", "0.0598765") ;
        }
        cell_fall (delay_3x1) {
          index_1 ("0.01, 0.1, 0.5") ;
          index_2 ("0.01") ;
          values ("0.0392345", "0.0436789", "0.0578765") ;
        }
      }
    }
  }
}
