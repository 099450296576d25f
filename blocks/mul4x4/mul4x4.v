// Registered 4x4 array multiplier

module mul4x4 (clk, rst_n, a, b, p);

  // Partial product ppXY is a[X] & b[Y] of weight X + Y. The adder rows 2 and 4 take
  // inverted inputs and row 3 true inputs, so the restoring inverter of a row 2 output
  // drives row 3 directly, and that of a row 3 output drives row 4. A partial product or
  // half-adder output passes one inverter into rows 2 and 4 and two into row 3. Row 3
  // restores to inverted outputs, so p3 takes a second inverter and the weight 4 half
  // adder works on inverted inputs (xor2 for the sum, nor2 for the carry). The weight 5
  // carry leaves row 4 true and takes a second inverter into weight 6.

  input clk, rst_n;
  input [3:0] a, b;
  output [7:0] p;

  wire [3:0] a_q, b_q;
  wire pp00, pp01, pp02, pp03, pp10, pp11, pp12, pp13;
  wire pp20, pp21, pp22, pp23, pp30, pp31, pp32, pp33;
  wire c11, s12, c12, s13, c13;
  wire s12_n, c11_n, pp20_n, s13_n, c12_n, pp21_n, pp13_n, pp22_n, c13_n;
  wire pp30_n, pp31_n, pp23_n, pp32_n, pp30_p, pp31_p, pp23_p, pp32_p;
  wire fa22_s, fa22_co, fa23_s, fa23_co, fa24_s, fa24_co;
  wire c22, s23, c23, s24, c24;
  wire fa33_s, fa33_co, fa34_s, fa34_co, fa35_s, fa35_co;
  wire p3_n, c33_n, s34_n, c34_n, s35_n, c35_n;
  wire c44, c44_n;
  wire fa45_s, fa45_co, c45, c45_n, pp33_n;
  wire fa46_s, fa46_co;
  wire [7:1] p_d;

  // Register the operands
  sg13g2_dfrbpq_1 u_a_reg0 (.CLK(clk), .RESET_B(rst_n), .D(a[0]), .Q(a_q[0]));
  sg13g2_dfrbpq_1 u_a_reg1 (.CLK(clk), .RESET_B(rst_n), .D(a[1]), .Q(a_q[1]));
  sg13g2_dfrbpq_1 u_a_reg2 (.CLK(clk), .RESET_B(rst_n), .D(a[2]), .Q(a_q[2]));
  sg13g2_dfrbpq_1 u_a_reg3 (.CLK(clk), .RESET_B(rst_n), .D(a[3]), .Q(a_q[3]));
  sg13g2_dfrbpq_1 u_b_reg0 (.CLK(clk), .RESET_B(rst_n), .D(b[0]), .Q(b_q[0]));
  sg13g2_dfrbpq_1 u_b_reg1 (.CLK(clk), .RESET_B(rst_n), .D(b[1]), .Q(b_q[1]));
  sg13g2_dfrbpq_1 u_b_reg2 (.CLK(clk), .RESET_B(rst_n), .D(b[2]), .Q(b_q[2]));
  sg13g2_dfrbpq_1 u_b_reg3 (.CLK(clk), .RESET_B(rst_n), .D(b[3]), .Q(b_q[3]));

  // Form the partial products
  sg13g2_and2_1 u_pp00 (.A(a_q[0]), .B(b_q[0]), .X(pp00));
  sg13g2_and2_1 u_pp01 (.A(a_q[0]), .B(b_q[1]), .X(pp01));
  sg13g2_and2_1 u_pp02 (.A(a_q[0]), .B(b_q[2]), .X(pp02));
  sg13g2_and2_1 u_pp03 (.A(a_q[0]), .B(b_q[3]), .X(pp03));
  sg13g2_and2_1 u_pp10 (.A(a_q[1]), .B(b_q[0]), .X(pp10));
  sg13g2_and2_1 u_pp11 (.A(a_q[1]), .B(b_q[1]), .X(pp11));
  sg13g2_and2_1 u_pp12 (.A(a_q[1]), .B(b_q[2]), .X(pp12));
  sg13g2_and2_1 u_pp13 (.A(a_q[1]), .B(b_q[3]), .X(pp13));
  sg13g2_and2_1 u_pp20 (.A(a_q[2]), .B(b_q[0]), .X(pp20));
  sg13g2_and2_1 u_pp21 (.A(a_q[2]), .B(b_q[1]), .X(pp21));
  sg13g2_and2_1 u_pp22 (.A(a_q[2]), .B(b_q[2]), .X(pp22));
  sg13g2_and2_1 u_pp23 (.A(a_q[2]), .B(b_q[3]), .X(pp23));
  sg13g2_and2_1 u_pp30 (.A(a_q[3]), .B(b_q[0]), .X(pp30));
  sg13g2_and2_1 u_pp31 (.A(a_q[3]), .B(b_q[1]), .X(pp31));
  sg13g2_and2_1 u_pp32 (.A(a_q[3]), .B(b_q[2]), .X(pp32));
  sg13g2_and2_1 u_pp33 (.A(a_q[3]), .B(b_q[3]), .X(pp33));

  // Row 1 half adders
  sg13g2_xor2_1 u_ha11_s (.A(pp01), .B(pp10), .X(p_d[1]));
  sg13g2_and2_1 u_ha11_c (.A(pp01), .B(pp10), .X(c11));
  sg13g2_xor2_1 u_ha12_s (.A(pp02), .B(pp11), .X(s12));
  sg13g2_and2_1 u_ha12_c (.A(pp02), .B(pp11), .X(c12));
  sg13g2_xor2_1 u_ha13_s (.A(pp03), .B(pp12), .X(s13));
  sg13g2_and2_1 u_ha13_c (.A(pp03), .B(pp12), .X(c13));

  // Row 2, inverted inputs
  sg13g2_inv_1 u_s12_inv (.A(s12), .Y(s12_n));
  sg13g2_inv_1 u_pp20_inv (.A(pp20), .Y(pp20_n));
  sg13g2_inv_1 u_c11_inv (.A(c11), .Y(c11_n));
  bagel_fa14_1 u_fa22 (.A(s12_n), .B(pp20_n), .CI(c11_n), .S(fa22_s), .CO(fa22_co));
  sg13g2_inv_1 u_fa22_s_inv (.A(fa22_s), .Y(p_d[2]));
  sg13g2_inv_1 u_fa22_co_inv (.A(fa22_co), .Y(c22));

  sg13g2_inv_1 u_s13_inv (.A(s13), .Y(s13_n));
  sg13g2_inv_1 u_pp21_inv (.A(pp21), .Y(pp21_n));
  sg13g2_inv_1 u_c12_inv (.A(c12), .Y(c12_n));
  bagel_fa14_1 u_fa23 (.A(s13_n), .B(pp21_n), .CI(c12_n), .S(fa23_s), .CO(fa23_co));
  sg13g2_inv_1 u_fa23_s_inv (.A(fa23_s), .Y(s23));
  sg13g2_inv_1 u_fa23_co_inv (.A(fa23_co), .Y(c23));

  sg13g2_inv_1 u_pp13_inv (.A(pp13), .Y(pp13_n));
  sg13g2_inv_1 u_pp22_inv (.A(pp22), .Y(pp22_n));
  sg13g2_inv_1 u_c13_inv (.A(c13), .Y(c13_n));
  bagel_fa14_1 u_fa24 (.A(pp13_n), .B(pp22_n), .CI(c13_n), .S(fa24_s), .CO(fa24_co));
  sg13g2_inv_1 u_fa24_s_inv (.A(fa24_s), .Y(s24));
  sg13g2_inv_1 u_fa24_co_inv (.A(fa24_co), .Y(c24));

  // Row 3, true inputs
  sg13g2_inv_1 u_pp30_inv (.A(pp30), .Y(pp30_n));
  sg13g2_inv_1 u_pp30_drv (.A(pp30_n), .Y(pp30_p));
  bagel_fa14_1 u_fa33 (.A(s23), .B(pp30_p), .CI(c22), .S(fa33_s), .CO(fa33_co));
  sg13g2_inv_1 u_fa33_s_inv (.A(fa33_s), .Y(p3_n));
  sg13g2_inv_1 u_p3_inv (.A(p3_n), .Y(p_d[3]));
  sg13g2_inv_1 u_fa33_co_inv (.A(fa33_co), .Y(c33_n));

  sg13g2_inv_1 u_pp31_inv (.A(pp31), .Y(pp31_n));
  sg13g2_inv_1 u_pp31_drv (.A(pp31_n), .Y(pp31_p));
  bagel_fa14_1 u_fa34 (.A(s24), .B(pp31_p), .CI(c23), .S(fa34_s), .CO(fa34_co));
  sg13g2_inv_1 u_fa34_s_inv (.A(fa34_s), .Y(s34_n));
  sg13g2_inv_1 u_fa34_co_inv (.A(fa34_co), .Y(c34_n));

  sg13g2_inv_1 u_pp23_inv (.A(pp23), .Y(pp23_n));
  sg13g2_inv_1 u_pp23_drv (.A(pp23_n), .Y(pp23_p));
  sg13g2_inv_1 u_pp32_inv (.A(pp32), .Y(pp32_n));
  sg13g2_inv_1 u_pp32_drv (.A(pp32_n), .Y(pp32_p));
  bagel_fa14_1 u_fa35 (.A(pp23_p), .B(pp32_p), .CI(c24), .S(fa35_s), .CO(fa35_co));
  sg13g2_inv_1 u_fa35_s_inv (.A(fa35_s), .Y(s35_n));
  sg13g2_inv_1 u_fa35_co_inv (.A(fa35_co), .Y(c35_n));

  // Weight 4 half adder on inverted inputs
  sg13g2_xor2_1 u_ha44_s (.A(s34_n), .B(c33_n), .X(p_d[4]));
  sg13g2_nor2_1 u_ha44_c (.A(s34_n), .B(c33_n), .Y(c44));
  sg13g2_inv_1 u_c44_inv (.A(c44), .Y(c44_n));

  // Row 4, inverted inputs
  bagel_fa14_1 u_fa45 (.A(s35_n), .B(c34_n), .CI(c44_n), .S(fa45_s), .CO(fa45_co));
  sg13g2_inv_1 u_fa45_s_inv (.A(fa45_s), .Y(p_d[5]));
  sg13g2_inv_1 u_fa45_co_inv (.A(fa45_co), .Y(c45));
  sg13g2_inv_1 u_c45_inv (.A(c45), .Y(c45_n));

  sg13g2_inv_1 u_pp33_inv (.A(pp33), .Y(pp33_n));
  bagel_fa14_1 u_fa46 (.A(pp33_n), .B(c35_n), .CI(c45_n), .S(fa46_s), .CO(fa46_co));
  sg13g2_inv_1 u_fa46_s_inv (.A(fa46_s), .Y(p_d[6]));
  sg13g2_inv_1 u_fa46_co_inv (.A(fa46_co), .Y(p_d[7]));

  // Register the product
  sg13g2_dfrbpq_1 u_p_reg0 (.CLK(clk), .RESET_B(rst_n), .D(pp00), .Q(p[0]));
  sg13g2_dfrbpq_1 u_p_reg1 (.CLK(clk), .RESET_B(rst_n), .D(p_d[1]), .Q(p[1]));
  sg13g2_dfrbpq_1 u_p_reg2 (.CLK(clk), .RESET_B(rst_n), .D(p_d[2]), .Q(p[2]));
  sg13g2_dfrbpq_1 u_p_reg3 (.CLK(clk), .RESET_B(rst_n), .D(p_d[3]), .Q(p[3]));
  sg13g2_dfrbpq_1 u_p_reg4 (.CLK(clk), .RESET_B(rst_n), .D(p_d[4]), .Q(p[4]));
  sg13g2_dfrbpq_1 u_p_reg5 (.CLK(clk), .RESET_B(rst_n), .D(p_d[5]), .Q(p[5]));
  sg13g2_dfrbpq_1 u_p_reg6 (.CLK(clk), .RESET_B(rst_n), .D(p_d[6]), .Q(p[6]));
  sg13g2_dfrbpq_1 u_p_reg7 (.CLK(clk), .RESET_B(rst_n), .D(p_d[7]), .Q(p[7]));

endmodule
