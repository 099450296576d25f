// Written by hand for tests/test_count_pass_stages.py, with CO of u_add0 into CI of u_add1
module stages_two_fa (a, b, ci, s, co);
  input [1:0] a, b;
  input ci;
  output [1:0] s;
  output co;
  wire [1:0] a_n, b_n;
  wire ci_n, carry;

  sg13g2_inv_1 u_drive_a0 (.A(a[0]), .Y(a_n[0]));
  sg13g2_inv_1 u_drive_b0 (.A(b[0]), .Y(b_n[0]));
  sg13g2_inv_1 u_drive_a1 (.A(a[1]), .Y(a_n[1]));
  sg13g2_inv_1 u_drive_b1 (.A(b[1]), .Y(b_n[1]));
  sg13g2_inv_1 u_drive_ci (.A(ci), .Y(ci_n));
  bagel_fa14_1 u_add0 (.A(a_n[0]), .B(b_n[0]), .CI(ci_n), .S(s[0]), .CO(carry));
  bagel_fa14_1 u_add1 (.A(a_n[1]), .B(b_n[1]), .CI(carry), .S(s[1]), .CO(co));
endmodule
