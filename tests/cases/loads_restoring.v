// Written by hand for tests/test_check_drivers.py, with the restoring adder's S on a port and CO into two cells
module loads_restoring (a, b, ci, s, co_n, co_strong);
  input a, b, ci;
  output s, co_n, co_strong;

  wire a_n, b_n, ci_n, co;

  // Drivers
  sg13g2_inv_1 u_drive_a (.A(a), .Y(a_n));
  sg13g2_inv_1 u_drive_b (.A(b), .Y(b_n));
  sg13g2_inv_1 u_drive_ci (.A(ci), .Y(ci_n));

  // Adder
  bagel_fa28_1 u_add (.A(a_n), .B(b_n), .CI(ci_n), .S(s), .CO(co));

  // Loads
  sg13g2_inv_1 u_load_co (.A(co), .Y(co_n));
  sg13g2_inv_4 u_load_co_strong (.A(co), .Y(co_strong));
endmodule
