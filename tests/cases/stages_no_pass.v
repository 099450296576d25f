// Written by hand for tests/test_count_pass_stages.py: kit cells only, so no pass stage to count
module stages_no_pass (a, y);
  input a;
  output y;
  wire a_n;

  sg13g2_inv_1 u_first (.A(a), .Y(a_n));
  sg13g2_inv_1 u_second (.A(a_n), .Y(y));
endmodule
