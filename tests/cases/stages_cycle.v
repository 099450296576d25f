// Written by hand for tests/test_count_pass_stages.py, with two bagel_fa14_1 carrying into each other
module stages_cycle (a, b, s);
  input [1:0] a, b;
  output [1:0] s;
  wire [1:0] carry;

  bagel_fa14_1 u_add0 (.A(a[0]), .B(b[0]), .CI(carry[1]), .S(s[0]), .CO(carry[0]));
  bagel_fa14_1 u_add1 (.A(a[1]), .B(b[1]), .CI(carry[0]), .S(s[1]), .CO(carry[1]));
endmodule
