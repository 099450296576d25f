// Written by hand for tests/test_count_pass_stages.py, with a comma missing between two connections
module stages_bad_instance (a, b, ci, s, co);
  input a, b, ci;
  output s, co;

  bagel_fa14_1 u_add (.A(a) .B(b), .CI(ci), .S(s), .CO(co));
endmodule
