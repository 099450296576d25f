// Registered 8-bit ripple-carry adder

module rca8 (clk, rst_n, a, b, cin, s, cout);

  // The carry polarity alternates from bit to bit. Even bits add the inverted operands
  // and carry, so S and CO come out inverted and their restoring inverters give the true
  // sum and carry. Odd bits add the true operands and carry, and their restoring inverters
  // give the inverted sum and carry. The operands of odd bits pass two inverters, and the
  // sums of odd bits and cout pass a second inverter before their registers.

  input clk, rst_n;
  input [7:0] a, b;
  input cin;
  output [7:0] s;
  output cout;

  wire [7:0] a_q, b_q;
  wire cin_q;
  wire [7:0] a_n, b_n;
  wire a_t1, a_t3, a_t5, a_t7;
  wire b_t1, b_t3, b_t5, b_t7;
  wire [7:0] ci;
  wire [7:0] fa_s, fa_co;
  wire s_n1, s_n3, s_n5, s_n7;
  wire [7:0] s_d;
  wire cout_n, cout_d;

  // Register the operands
  sg13g2_dfrbpq_1 u_a_reg0 (.CLK(clk), .RESET_B(rst_n), .D(a[0]), .Q(a_q[0]));
  sg13g2_dfrbpq_1 u_a_reg1 (.CLK(clk), .RESET_B(rst_n), .D(a[1]), .Q(a_q[1]));
  sg13g2_dfrbpq_1 u_a_reg2 (.CLK(clk), .RESET_B(rst_n), .D(a[2]), .Q(a_q[2]));
  sg13g2_dfrbpq_1 u_a_reg3 (.CLK(clk), .RESET_B(rst_n), .D(a[3]), .Q(a_q[3]));
  sg13g2_dfrbpq_1 u_a_reg4 (.CLK(clk), .RESET_B(rst_n), .D(a[4]), .Q(a_q[4]));
  sg13g2_dfrbpq_1 u_a_reg5 (.CLK(clk), .RESET_B(rst_n), .D(a[5]), .Q(a_q[5]));
  sg13g2_dfrbpq_1 u_a_reg6 (.CLK(clk), .RESET_B(rst_n), .D(a[6]), .Q(a_q[6]));
  sg13g2_dfrbpq_1 u_a_reg7 (.CLK(clk), .RESET_B(rst_n), .D(a[7]), .Q(a_q[7]));
  sg13g2_dfrbpq_1 u_b_reg0 (.CLK(clk), .RESET_B(rst_n), .D(b[0]), .Q(b_q[0]));
  sg13g2_dfrbpq_1 u_b_reg1 (.CLK(clk), .RESET_B(rst_n), .D(b[1]), .Q(b_q[1]));
  sg13g2_dfrbpq_1 u_b_reg2 (.CLK(clk), .RESET_B(rst_n), .D(b[2]), .Q(b_q[2]));
  sg13g2_dfrbpq_1 u_b_reg3 (.CLK(clk), .RESET_B(rst_n), .D(b[3]), .Q(b_q[3]));
  sg13g2_dfrbpq_1 u_b_reg4 (.CLK(clk), .RESET_B(rst_n), .D(b[4]), .Q(b_q[4]));
  sg13g2_dfrbpq_1 u_b_reg5 (.CLK(clk), .RESET_B(rst_n), .D(b[5]), .Q(b_q[5]));
  sg13g2_dfrbpq_1 u_b_reg6 (.CLK(clk), .RESET_B(rst_n), .D(b[6]), .Q(b_q[6]));
  sg13g2_dfrbpq_1 u_b_reg7 (.CLK(clk), .RESET_B(rst_n), .D(b[7]), .Q(b_q[7]));
  sg13g2_dfrbpq_1 u_cin_reg (.CLK(clk), .RESET_B(rst_n), .D(cin), .Q(cin_q));

  // Drive the carry into bit 0
  sg13g2_inv_1 u_cin_inv (.A(cin_q), .Y(ci[0]));

  // Bit 0
  sg13g2_inv_1 u_a_inv0 (.A(a_q[0]), .Y(a_n[0]));
  sg13g2_inv_1 u_b_inv0 (.A(b_q[0]), .Y(b_n[0]));
  bagel_fa14_1 u_fa0 (.A(a_n[0]), .B(b_n[0]), .CI(ci[0]), .S(fa_s[0]), .CO(fa_co[0]));
  sg13g2_inv_1 u_s_inv0 (.A(fa_s[0]), .Y(s_d[0]));
  sg13g2_inv_1 u_co_inv0 (.A(fa_co[0]), .Y(ci[1]));

  // Bit 1
  sg13g2_inv_1 u_a_inv1 (.A(a_q[1]), .Y(a_n[1]));
  sg13g2_inv_1 u_a_drv1 (.A(a_n[1]), .Y(a_t1));
  sg13g2_inv_1 u_b_inv1 (.A(b_q[1]), .Y(b_n[1]));
  sg13g2_inv_1 u_b_drv1 (.A(b_n[1]), .Y(b_t1));
  bagel_fa14_1 u_fa1 (.A(a_t1), .B(b_t1), .CI(ci[1]), .S(fa_s[1]), .CO(fa_co[1]));
  sg13g2_inv_1 u_s_inv1 (.A(fa_s[1]), .Y(s_n1));
  sg13g2_inv_1 u_s_out1 (.A(s_n1), .Y(s_d[1]));
  sg13g2_inv_1 u_co_inv1 (.A(fa_co[1]), .Y(ci[2]));

  // Bit 2
  sg13g2_inv_1 u_a_inv2 (.A(a_q[2]), .Y(a_n[2]));
  sg13g2_inv_1 u_b_inv2 (.A(b_q[2]), .Y(b_n[2]));
  bagel_fa14_1 u_fa2 (.A(a_n[2]), .B(b_n[2]), .CI(ci[2]), .S(fa_s[2]), .CO(fa_co[2]));
  sg13g2_inv_1 u_s_inv2 (.A(fa_s[2]), .Y(s_d[2]));
  sg13g2_inv_1 u_co_inv2 (.A(fa_co[2]), .Y(ci[3]));

  // Bit 3
  sg13g2_inv_1 u_a_inv3 (.A(a_q[3]), .Y(a_n[3]));
  sg13g2_inv_1 u_a_drv3 (.A(a_n[3]), .Y(a_t3));
  sg13g2_inv_1 u_b_inv3 (.A(b_q[3]), .Y(b_n[3]));
  sg13g2_inv_1 u_b_drv3 (.A(b_n[3]), .Y(b_t3));
  bagel_fa14_1 u_fa3 (.A(a_t3), .B(b_t3), .CI(ci[3]), .S(fa_s[3]), .CO(fa_co[3]));
  sg13g2_inv_1 u_s_inv3 (.A(fa_s[3]), .Y(s_n3));
  sg13g2_inv_1 u_s_out3 (.A(s_n3), .Y(s_d[3]));
  sg13g2_inv_1 u_co_inv3 (.A(fa_co[3]), .Y(ci[4]));

  // Bit 4
  sg13g2_inv_1 u_a_inv4 (.A(a_q[4]), .Y(a_n[4]));
  sg13g2_inv_1 u_b_inv4 (.A(b_q[4]), .Y(b_n[4]));
  bagel_fa14_1 u_fa4 (.A(a_n[4]), .B(b_n[4]), .CI(ci[4]), .S(fa_s[4]), .CO(fa_co[4]));
  sg13g2_inv_1 u_s_inv4 (.A(fa_s[4]), .Y(s_d[4]));
  sg13g2_inv_1 u_co_inv4 (.A(fa_co[4]), .Y(ci[5]));

  // Bit 5
  sg13g2_inv_1 u_a_inv5 (.A(a_q[5]), .Y(a_n[5]));
  sg13g2_inv_1 u_a_drv5 (.A(a_n[5]), .Y(a_t5));
  sg13g2_inv_1 u_b_inv5 (.A(b_q[5]), .Y(b_n[5]));
  sg13g2_inv_1 u_b_drv5 (.A(b_n[5]), .Y(b_t5));
  bagel_fa14_1 u_fa5 (.A(a_t5), .B(b_t5), .CI(ci[5]), .S(fa_s[5]), .CO(fa_co[5]));
  sg13g2_inv_1 u_s_inv5 (.A(fa_s[5]), .Y(s_n5));
  sg13g2_inv_1 u_s_out5 (.A(s_n5), .Y(s_d[5]));
  sg13g2_inv_1 u_co_inv5 (.A(fa_co[5]), .Y(ci[6]));

  // Bit 6
  sg13g2_inv_1 u_a_inv6 (.A(a_q[6]), .Y(a_n[6]));
  sg13g2_inv_1 u_b_inv6 (.A(b_q[6]), .Y(b_n[6]));
  bagel_fa14_1 u_fa6 (.A(a_n[6]), .B(b_n[6]), .CI(ci[6]), .S(fa_s[6]), .CO(fa_co[6]));
  sg13g2_inv_1 u_s_inv6 (.A(fa_s[6]), .Y(s_d[6]));
  sg13g2_inv_1 u_co_inv6 (.A(fa_co[6]), .Y(ci[7]));

  // Bit 7
  sg13g2_inv_1 u_a_inv7 (.A(a_q[7]), .Y(a_n[7]));
  sg13g2_inv_1 u_a_drv7 (.A(a_n[7]), .Y(a_t7));
  sg13g2_inv_1 u_b_inv7 (.A(b_q[7]), .Y(b_n[7]));
  sg13g2_inv_1 u_b_drv7 (.A(b_n[7]), .Y(b_t7));
  bagel_fa14_1 u_fa7 (.A(a_t7), .B(b_t7), .CI(ci[7]), .S(fa_s[7]), .CO(fa_co[7]));
  sg13g2_inv_1 u_s_inv7 (.A(fa_s[7]), .Y(s_n7));
  sg13g2_inv_1 u_s_out7 (.A(s_n7), .Y(s_d[7]));
  sg13g2_inv_1 u_co_inv7 (.A(fa_co[7]), .Y(cout_n));
  sg13g2_inv_1 u_cout_out (.A(cout_n), .Y(cout_d));

  // Register the sum and carry out
  sg13g2_dfrbpq_1 u_s_reg0 (.CLK(clk), .RESET_B(rst_n), .D(s_d[0]), .Q(s[0]));
  sg13g2_dfrbpq_1 u_s_reg1 (.CLK(clk), .RESET_B(rst_n), .D(s_d[1]), .Q(s[1]));
  sg13g2_dfrbpq_1 u_s_reg2 (.CLK(clk), .RESET_B(rst_n), .D(s_d[2]), .Q(s[2]));
  sg13g2_dfrbpq_1 u_s_reg3 (.CLK(clk), .RESET_B(rst_n), .D(s_d[3]), .Q(s[3]));
  sg13g2_dfrbpq_1 u_s_reg4 (.CLK(clk), .RESET_B(rst_n), .D(s_d[4]), .Q(s[4]));
  sg13g2_dfrbpq_1 u_s_reg5 (.CLK(clk), .RESET_B(rst_n), .D(s_d[5]), .Q(s[5]));
  sg13g2_dfrbpq_1 u_s_reg6 (.CLK(clk), .RESET_B(rst_n), .D(s_d[6]), .Q(s[6]));
  sg13g2_dfrbpq_1 u_s_reg7 (.CLK(clk), .RESET_B(rst_n), .D(s_d[7]), .Q(s[7]));
  sg13g2_dfrbpq_1 u_cout_reg (.CLK(clk), .RESET_B(rst_n), .D(cout_d), .Q(cout));

endmodule
