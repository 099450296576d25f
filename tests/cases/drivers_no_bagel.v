// Written by hand for tests/test_check_drivers.py, with no BAGEL cell to check
module drivers_no_bagel (a, y);
  input a;
  output y;

  sg13g2_inv_1 u_drive (.A(a), .Y(y));
endmodule
