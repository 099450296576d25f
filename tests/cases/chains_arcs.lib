/* Hand-written arcs and pin capacitances for the chain lookups. The values are invented. */

library (chains_case) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1") ;
    index_2 ("0.001, 0.01") ;
  }

  cell (case_fa_1) {
    pin (A) {
      direction : input ;
      capacitance : 0.0031 ;
      rise_capacitance : 0.0031 ;
      fall_capacitance : 0.0027 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.0029 ;
    }
    /* No capacitance on CI */
    pin (CI) {
      direction : input ;
    }
    pin (S) {
      direction : output ;
      function : "(A^B^CI)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        when : "!B&!CI" ;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0100, 0.0300", \
                  "0.0200, 0.0400") ;
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0110, 0.0310", \
                  "0.0210, 0.0410") ;
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0120, 0.0320", \
                  "0.0220, 0.0420") ;
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0130, 0.0330", \
                  "0.0230, 0.0430") ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : non_unate ;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0200, 0.0400", \
                  "0.0300, 0.0500") ;
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0210, 0.0410", \
                  "0.0310, 0.0510") ;
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0220, 0.0420", \
                  "0.0320, 0.0520") ;
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0230, 0.0430", \
                  "0.0330, 0.0530") ;
        }
      }
    }
    /* The CI arc has no fall_transition table */
    pin (CO) {
      direction : output ;
      function : "((A&B)|(A&CI)|(B&CI))" ;
      timing () {
        related_pin : "CI" ;
        timing_sense : positive_unate ;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0300, 0.0500", \
                  "0.0400, 0.0600") ;
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0310, 0.0510", \
                  "0.0410, 0.0610") ;
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0320, 0.0520", \
                  "0.0420, 0.0620") ;
        }
      }
    }
  }
}
