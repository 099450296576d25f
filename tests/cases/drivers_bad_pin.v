// Written by hand for tests/test_check_drivers.py, with a connection to a pin that sg13g2_inv_1 lacks
module drivers_bad_pin (a, b, c, s, co);
  input a, b, c;
  output s, co;
  wire a_n, b_n, c_n;

  sg13g2_inv_1 u_drive_a (.A(a), .Y(a_n));
  sg13g2_inv_1 u_drive_b (.A(b), .Y(b_n));
  sg13g2_inv_1 u_drive_ci (.A(c), .Z(c_n));
  bagel_fa14_1 u_add (.A(a_n), .B(b_n), .CI(c_n), .S(s), .CO(co));
endmodule
