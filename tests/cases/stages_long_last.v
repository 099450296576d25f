// Written by hand for tests/test_count_pass_stages.py, with the longer of two chains last
module stages_long_last (a, b, ci, s, co);
  input [4:0] a, b;
  input ci;
  output [4:0] s;
  output [1:0] co;
  wire [1:0] long;
  wire short;

  // Two stages
  bagel_fa14_1 u_short0 (.A(a[3]), .B(b[3]), .CI(ci), .S(s[3]), .CO(short));
  bagel_fa14_1 u_short1 (.A(a[4]), .B(b[4]), .CI(short), .S(s[4]), .CO(co[1]));

  // Three stages
  bagel_fa14_1 u_long0 (.A(a[0]), .B(b[0]), .CI(ci), .S(s[0]), .CO(long[0]));
  bagel_fa14_1 u_long1 (.A(a[1]), .B(b[1]), .CI(long[0]), .S(s[1]), .CO(long[1]));
  bagel_fa14_1 u_long2 (.A(a[2]), .B(b[2]), .CI(long[1]), .S(s[2]), .CO(co[0]));
endmodule
