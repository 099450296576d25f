/* Hand-written case for tests/test_verilog.py and tests/test_libparse.py.
   The delays are invented and distinct, with six significant digits, so that a
   swapped table or a rounded value shows up. They are not characterised. */

library (verilog_two_cells) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  nom_voltage : 1.2 ;

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1, 0.5") ;
    index_2 ("0.001, 0.01, 0.05") ;
  }

  cell (case_fa_1) {
    area : 10.8864 ;
    pin (A) {
      direction : input ;
      capacitance : 0.00312 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.00298 ;
    }
    pin (CI) {
      direction : input ;
      capacitance : 0.00245 ;
    }
    pin (S) {
      direction : output ;
      function : "(A^B^CI)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : non_unate ;
        timing_type : combinational ;
        when : "!B&CI" ;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5") ;
          index_2 ("0.001, 0.01, 0.05") ;
          values ("0.0101234, 0.0154321, 0.0356789", \
                  "0.0118765, 0.0123457, 0.0398765", \
                  "0.0287654, 0.0334567, 0.0612345") ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5") ;
          index_2 ("0.001, 0.01, 0.05") ;
          values ("0.0091234, 0.0134321, 0.0316789", \
                  "0.0108765, 0.0113579, 0.0368765", \
                  "0.0257654, 0.0304567, 0.0582345") ;
        }
      }
      /* Default arc for the other states of B and CI */
      timing () {
        related_pin : "A" ;
        timing_sense : non_unate ;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5") ;
          index_2 ("0.001, 0.01, 0.05") ;
          values ("0.0111234, 0.0164321, 0.0366789", \
                  "0.0128765, 0.0142468, 0.0408765", \
                  "0.0297654, 0.0344567, 0.0622345") ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5") ;
          index_2 ("0.001, 0.01, 0.05") ;
          values ("0.0081234, 0.0124321, 0.0306789", \
                  "0.0098765, 0.0109753, 0.0358765", \
                  "0.0247654, 0.0294567, 0.0572345") ;
        }
      }
    }
    pin (CO) {
      direction : output ;
      function : "((A&B)|(A&CI)|(B&CI))" ;
      timing () {
        related_pin : "CI" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5") ;
          index_2 ("0.001, 0.01, 0.05") ;
          values ("0.0201234, 0.0254321, 0.0456789", \
                  "0.0218765, 0.0246802, 0.0498765", \
                  "0.0387654, 0.0434567, 0.0712345") ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5") ;
          index_2 ("0.001, 0.01, 0.05") ;
          values ("0.0191234, 0.0234321, 0.0416789", \
                  "0.0208765, 0.0213579, 0.0468765", \
                  "0.0357654, 0.0404567, 0.0682345") ;
        }
      }
    }
  }

  cell (case_inv_1) {
    area : 1.8144 ;
    pin (A) {
      direction : input ;
      capacitance : 0.00187 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5") ;
          index_2 ("0.001, 0.01, 0.05") ;
          values ("0.0301234, 0.0354321, 0.0556789", \
                  "0.0318765, 0.0456789, 0.0598765", \
                  "0.0487654, 0.0534567, 0.0812345") ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5") ;
          index_2 ("0.001, 0.01, 0.05") ;
          values ("0.0291234, 0.0334321, 0.0516789", \
                  "0.0308765, 0.0321987, 0.0568765", \
                  "0.0457654, 0.0504567, 0.0782345") ;
        }
      }
    }
  }
}
