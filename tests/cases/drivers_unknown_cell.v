// Written by hand for tests/test_check_drivers.py, with a driver cell that no Liberty file holds
module drivers_unknown_cell (a, b, c, d, e, s, co);
  input a, b, c, d, e;
  output s, co;
  wire a_n, b_n, c_n;

  sg13g2_inv_1 u_drive_a (.A(a), .Y(a_n));
  sg13g2_inv_1 u_drive_b (.A(b), .Y(b_n));
  sg13g2_nand5_1 u_drive_ci (.A(a), .B(b), .C(c), .D(d), .E(e), .Y(c_n));
  bagel_fa14_1 u_add (.A(a_n), .B(b_n), .CI(c_n), .S(s), .CO(co));
endmodule
