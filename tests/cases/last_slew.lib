/* Hand-written arcs of bagel_xor2tf_1 for the last-slew check. The values are invented; only the entries at
   2.5074 ns and 1 fF are read, and the other entries differ from them so that a wrong entry shows. */

library (last_slew_case) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 2.5074") ;
    index_2 ("0.001, 0.03") ;
  }

  cell (bagel_xor2tf_1) {
    pin (A) {
      direction : input ;
      capacitance : 0.0058 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.0036 ;
    }
    pin (X) {
      direction : output ;
      function : "(A^B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        when : "!B" ;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 2.5074") ;
          index_2 ("0.001, 0.03") ;
          values ("0.0200, 0.0900", \
                  "0.1000, 0.3000") ;
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 2.5074") ;
          index_2 ("0.001, 0.03") ;
          values ("0.0210, 0.0910", \
                  "0.0400, 0.3100") ;
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 2.5074") ;
          index_2 ("0.001, 0.03") ;
          values ("0.0300, 0.1500", \
                  "0.2000, 0.5000") ;
        }
        fall_transition (delay_2x2) {
          index_1 ("0.0186, 2.5074") ;
          index_2 ("0.001, 0.03") ;
          values ("0.0310, 0.1510", \
                  "0.2100, 0.5100") ;
        }
      }
    }
  }
}
