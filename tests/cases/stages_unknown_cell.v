// Written by hand for tests/test_count_pass_stages.py, with a kit cell that no Liberty file given holds
module stages_unknown_cell (a, b, ci, s, co);
  input a, b, ci;
  output s, co;
  wire a_n;

  sg13g2_xor2_1 u_drive_a (.A(a), .B(b), .X(a_n));
  bagel_fa14_1 u_add (.A(a_n), .B(b), .CI(ci), .S(s), .CO(co));
endmodule
