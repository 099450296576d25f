// Written by hand for tests/test_count_pass_stages.py, with X of bagel_xor2tf_1 into A1 of bagel_mux2pg_1
module stages_xor_into_mux (a, b, c, sel, x);
  input a, b, c, sel;
  output x;
  wire diff, sel_n;

  bagel_xor2tf_1 u_xor (.A(a), .B(b), .X(diff));
  sg13g2_inv_1 u_drive_sel (.A(sel), .Y(sel_n));
  bagel_mux2pg_1 u_mux (.A0(c), .A1(diff), .S(sel_n), .X(x));
endmodule
