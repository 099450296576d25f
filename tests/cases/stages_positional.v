// Written by hand for tests/test_count_pass_stages.py, with connections by position
module stages_positional (a, b, ci, s, co);
  input a, b, ci;
  output s, co;

  bagel_fa14_1 u_add (a, b, ci, s, co);
endmodule
