// Written by hand for tests/test_count_pass_stages.py, with three bagel_fa14_1 chained CO into CI
module stages_three_fa (a, b, ci, s, co);
  input [2:0] a, b;
  input ci;
  output [2:0] s;
  output co;
  wire [1:0] carry;

  bagel_fa14_1 u_add0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(carry[0]));
  bagel_fa14_1 u_add1 (.A(a[1]), .B(b[1]), .CI(carry[0]), .S(s[1]), .CO(carry[1]));
  bagel_fa14_1 u_add2 (.A(a[2]), .B(b[2]), .CI(carry[1]), .S(s[2]), .CO(co));
endmodule
