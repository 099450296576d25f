// Written by hand for tests/test_check_drivers.py, with every adder input driven by an allowed cell
module drivers_case (a, b, c, d, sum, carry);
  input [3:0] a;
  input b, c, d;
  output [1:0] sum;
  output carry;

  wire [3:0] x;
  wire \ci_n[0] ;
  wire ci, carry_0;

  // Drivers
  sg13g2_inv_1 u_drive_a (.A(b), .Y(x[0]));
  sg13g2_nand4_1 u_drive_b (.A(a[0]), .B(a[1]), .C(a[2]), .D(a[3]), .Y(x[1]));
  sg13g2_nand4_1 u_drive_ci (.A(a[0]), .B(b), .C(c), .D(d), .Y(\ci_n[0] ));
  sg13g2_inv_1 u_drive_carry (.A(carry_0), .Y(x[2]));
  sg13g2_nand4_1 u_drive_d (.A(d), .B(c), .C(b), .D(a[3]), .Y(x[3]));

  assign ci = \ci_n[0] ;

  // Adders
  bagel_fa14_1 \u_add[0]  (.A(x[0]), .B(x[1]), .CI(ci), .S(sum[0]), .CO(carry_0));
  bagel_fa14_1 \u_add[1]  (.A(x[3]), .B(x[1]), .CI(x[2]), .S(sum[1]), .CO(carry));
endmodule
