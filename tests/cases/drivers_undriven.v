// Written by hand for tests/test_check_drivers.py, with adder inputs that have no driver or two
module drivers_undriven (a, b, s, co);
  input a, b;
  output [1:0] s, co;
  wire a_n, b_n;

  sg13g2_inv_1 u_drive_a (.A(a), .Y(a_n));
  sg13g2_inv_1 u_drive_a_twin (.A(b), .Y(a_n));
  sg13g2_inv_1 u_drive_b (.A(b), .Y(b_n));

  bagel_fa14_1 u_add0 (.A(a), .B(b_n), .CI(1'b0), .S(s[0]), .CO(co[0]));
  bagel_fa14_1 u_add1 (.A(a_n), .B(), .CI(b_n), .S(s[1]), .CO(co[1]));
endmodule
