// Written by hand for tests/test_check_drivers.py, with S on a net that nothing loads and CO left open
module loads_open (a, b, ci);
  input a, b, ci;

  wire a_n, b_n, ci_n, s;

  // Drivers
  sg13g2_inv_1 u_drive_a (.A(a), .Y(a_n));
  sg13g2_inv_1 u_drive_b (.A(b), .Y(b_n));
  sg13g2_inv_1 u_drive_ci (.A(ci), .Y(ci_n));

  // Adder
  bagel_fa14_1 u_add (.A(a_n), .B(b_n), .CI(ci_n), .S(s), .CO());
endmodule
