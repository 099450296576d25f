// Written by hand for tests/test_check_drivers.py, with CO of one bagel_fa14_1 driving CI of the next
module adder_bit (a, b, ci, s, co);
  input a, b, ci;
  output s, co;
  wire a_n, b_n;

  sg13g2_inv_1 u_drive_a (.A(a), .Y(a_n));
  sg13g2_inv_1 u_drive_b (.A(b), .Y(b_n));
  bagel_fa14_1 u_add (.A(a_n), .B(b_n), .CI(ci), .S(s), .CO(co));
endmodule

module drivers_chain (a, b, ci, s, co);
  input [1:0] a, b;
  input ci;
  output [1:0] s;
  output co;
  wire ci_n, carry;

  sg13g2_inv_1 u_drive_ci (.A(ci), .Y(ci_n));
  adder_bit u_bit0 (.a(a[0]), .b(b[0]), .ci(ci_n), .s(s[0]), .co(carry));
  adder_bit u_bit1 (.a(a[1]), .b(b[1]), .ci(carry), .s(s[1]), .co(co));
endmodule
