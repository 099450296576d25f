// Written by hand for tests/test_count_pass_stages.py, with S of u_add0 into A of u_add1
module stages_sum_into_a (a, b, ci, s, co);
  input [1:0] a, b;
  input ci;
  output s;
  output [1:0] co;
  wire sum, carry;

  bagel_fa14_1 u_add0 (.A(a[0]), .B(b[0]), .CI(ci), .S(sum), .CO(carry));
  sg13g2_inv_1 u_restore (.A(carry), .Y(co[0]));
  bagel_fa14_1 u_add1 (.A(sum), .B(b[1]), .CI(a[1]), .S(s), .CO(co[1]));
endmodule
