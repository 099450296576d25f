// Written by hand for tests/test_check_drivers.py, with S going straight to a port of the module
module loads_port (a, b, ci, s, co_n);
  input a, b, ci;
  output s, co_n;

  wire a_n, b_n, ci_n, co;

  // Drivers
  sg13g2_inv_1 u_drive_a (.A(a), .Y(a_n));
  sg13g2_inv_1 u_drive_b (.A(b), .Y(b_n));
  sg13g2_inv_1 u_drive_ci (.A(ci), .Y(ci_n));

  // Adder
  bagel_fa14_1 u_add (.A(a_n), .B(b_n), .CI(ci_n), .S(s), .CO(co));

  // Loads
  sg13g2_inv_1 u_load_co (.A(co), .Y(co_n));
endmodule
