// Written by hand for tests/test_check_drivers.py, with an instance that is never closed
module drivers_unclosed (a, b, c, s, co);
  input a, b, c;
  output s, co;
  wire a_n;

  sg13g2_inv_1 u_drive_a (.A(a), .Y(a_n);
  bagel_fa14_1 u_add (.A(a_n), .B(b), .CI(c), .S(s), .CO(co));
endmodule
