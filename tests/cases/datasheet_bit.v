// Written by hand for tests/test_datasheet.py: one adder bit in the shape of rca8's bit 0

module datasheet_bit (a, b, cin, s, cout);

  input a, b, cin;
  output s, cout;

  wire a_n, b_n, ci_n, fa_s, fa_co;

  // The instance u_fa0 below is the cell; u_spare is not part of the bit
  sg13g2_inv_1 u_spare (.A(a), .Y());
  sg13g2_inv_1 u_cin_inv (.A(cin), .Y(ci_n));
  sg13g2_inv_1 u_a_inv0 (.A(a), .Y(a_n));
  sg13g2_inv_1 u_b_inv0 (.A(b), .Y(b_n));
  bagel_fa14_1 u_fa0 (.A(a_n), .B(b_n), .CI(ci_n),
                      .S(fa_s), .CO(fa_co));
  /* sg13g2_inv_1 u_co_inv0 (.A(fa_s), .Y(cout)); */
  sg13g2_inv_1 u_s_inv0 (.A(fa_s), .Y(s));
  sg13g2_inv_1 u_co_inv0 (.A(fa_co), .Y(cout));

endmodule
