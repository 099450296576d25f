// Written by hand for tests/test_check_drivers.py, with S and CO loaded by more than one restoring inverter
module loads_fanout (a, b, ci, s_n, s_copy, s_strong, co_buffered);
  input a, b, ci;
  output s_n, s_copy, s_strong, co_buffered;

  wire a_n, b_n, ci_n, s, co;

  // Drivers
  sg13g2_inv_1 u_drive_a (.A(a), .Y(a_n));
  sg13g2_inv_1 u_drive_b (.A(b), .Y(b_n));
  sg13g2_inv_1 u_drive_ci (.A(ci), .Y(ci_n));

  // Adder
  bagel_fa14_1 u_add (.A(a_n), .B(b_n), .CI(ci_n), .S(s), .CO(co));

  // Loads
  sg13g2_inv_1 u_load_s (.A(s), .Y(s_n));
  sg13g2_inv_1 u_load_s_copy (.A(s), .Y(s_copy));
  sg13g2_inv_4 u_load_s_strong (.A(s), .Y(s_strong));
  sg13g2_buf_8 u_load_co (.A(co), .X(co_buffered));
endmodule
