// BAGEL library block

module bagel_block (clk, rst_n, a, b, cin, s, cout, p,
                    xor_a, xor_b, xor_x, xnor_a, xnor_b, xnor_x, mux_a0, mux_a1, mux_sel, mux_x,
                    fa_a, fa_b, fa_ci, fa_s, fa_co);

  // The adder takes a and b whole, and the multiplier takes their low nibbles. The xor
  // cell takes both operands inverted, which leaves X true, so X passes its restoring
  // inverter and a second one before the register. The xnor cell is wired the same way.
  // The mux cell takes the inverted select and the inverted data with A0 and A1 crossed
  // (A0 from mux_a1, A1 from mux_a0), so X is the inverted mux output and its restoring
  // inverter gives the true value.
  // The mirror adder restores its own outputs, but it takes the same drivers and output
  // inverters as the pass cells, so it adds the inverted operands and its inverters give
  // the true sum and carry.

  input clk, rst_n;
  input [7:0] a, b;
  input cin;
  output [7:0] s;
  output cout;
  output [7:0] p;
  input xor_a, xor_b;
  output xor_x;
  input xnor_a, xnor_b;
  output xnor_x;
  input mux_a0, mux_a1, mux_sel;
  output mux_x;
  input fa_a, fa_b, fa_ci;
  output fa_s, fa_co;

  wire xor_a_q, xor_b_q, xor_a_n, xor_b_n;
  wire xor_out, xor_x_n, xor_x_d;
  wire xnor_a_q, xnor_b_q, xnor_a_n, xnor_b_n;
  wire xnor_out, xnor_x_n, xnor_x_d;
  wire mux_a0_q, mux_a1_q, mux_sel_q, mux_a0_n, mux_a1_n, mux_sel_n;
  wire mux_out, mux_x_d;
  wire fa_a_q, fa_b_q, fa_ci_q, fa_a_n, fa_b_n, fa_ci_n;
  wire fa_s_n, fa_co_n, fa_s_d, fa_co_d;

  // Adder and multiplier
  rca8 u_rca8 (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .cin(cin), .s(s), .cout(cout));
  mul4x4 u_mul4x4 (.clk(clk), .rst_n(rst_n), .a(a[3:0]), .b(b[3:0]), .p(p));

  // Xor
  sg13g2_dfrbpq_1 u_xor_a_reg (.CLK(clk), .RESET_B(rst_n), .D(xor_a), .Q(xor_a_q));
  sg13g2_dfrbpq_1 u_xor_b_reg (.CLK(clk), .RESET_B(rst_n), .D(xor_b), .Q(xor_b_q));
  sg13g2_inv_1 u_xor_a_inv (.A(xor_a_q), .Y(xor_a_n));
  sg13g2_inv_1 u_xor_b_inv (.A(xor_b_q), .Y(xor_b_n));
  bagel_xor2tf_1 u_xor (.A(xor_a_n), .B(xor_b_n), .X(xor_out));
  sg13g2_inv_1 u_xor_x_inv (.A(xor_out), .Y(xor_x_n));
  sg13g2_inv_1 u_xor_x_out (.A(xor_x_n), .Y(xor_x_d));
  sg13g2_dfrbpq_1 u_xor_x_reg (.CLK(clk), .RESET_B(rst_n), .D(xor_x_d), .Q(xor_x));

  // Xnor
  sg13g2_dfrbpq_1 u_xnor_a_reg (.CLK(clk), .RESET_B(rst_n), .D(xnor_a), .Q(xnor_a_q));
  sg13g2_dfrbpq_1 u_xnor_b_reg (.CLK(clk), .RESET_B(rst_n), .D(xnor_b), .Q(xnor_b_q));
  sg13g2_inv_1 u_xnor_a_inv (.A(xnor_a_q), .Y(xnor_a_n));
  sg13g2_inv_1 u_xnor_b_inv (.A(xnor_b_q), .Y(xnor_b_n));
  bagel_xnor2tf_1 u_xnor (.A(xnor_a_n), .B(xnor_b_n), .X(xnor_out));
  sg13g2_inv_1 u_xnor_x_inv (.A(xnor_out), .Y(xnor_x_n));
  sg13g2_inv_1 u_xnor_x_out (.A(xnor_x_n), .Y(xnor_x_d));
  sg13g2_dfrbpq_1 u_xnor_x_reg (.CLK(clk), .RESET_B(rst_n), .D(xnor_x_d), .Q(xnor_x));

  // Mux
  sg13g2_dfrbpq_1 u_mux_a0_reg (.CLK(clk), .RESET_B(rst_n), .D(mux_a0), .Q(mux_a0_q));
  sg13g2_dfrbpq_1 u_mux_a1_reg (.CLK(clk), .RESET_B(rst_n), .D(mux_a1), .Q(mux_a1_q));
  sg13g2_dfrbpq_1 u_mux_sel_reg (.CLK(clk), .RESET_B(rst_n), .D(mux_sel), .Q(mux_sel_q));
  sg13g2_inv_1 u_mux_a0_inv (.A(mux_a0_q), .Y(mux_a0_n));
  sg13g2_inv_1 u_mux_a1_inv (.A(mux_a1_q), .Y(mux_a1_n));
  sg13g2_inv_1 u_mux_sel_inv (.A(mux_sel_q), .Y(mux_sel_n));
  bagel_mux2pg_1 u_mux (.A0(mux_a1_n), .A1(mux_a0_n), .S(mux_sel_n), .X(mux_out));
  sg13g2_inv_1 u_mux_x_inv (.A(mux_out), .Y(mux_x_d));
  sg13g2_dfrbpq_1 u_mux_x_reg (.CLK(clk), .RESET_B(rst_n), .D(mux_x_d), .Q(mux_x));

  // Mirror adder
  sg13g2_dfrbpq_1 u_fa_a_reg (.CLK(clk), .RESET_B(rst_n), .D(fa_a), .Q(fa_a_q));
  sg13g2_dfrbpq_1 u_fa_b_reg (.CLK(clk), .RESET_B(rst_n), .D(fa_b), .Q(fa_b_q));
  sg13g2_dfrbpq_1 u_fa_ci_reg (.CLK(clk), .RESET_B(rst_n), .D(fa_ci), .Q(fa_ci_q));
  sg13g2_inv_1 u_fa_a_inv (.A(fa_a_q), .Y(fa_a_n));
  sg13g2_inv_1 u_fa_b_inv (.A(fa_b_q), .Y(fa_b_n));
  sg13g2_inv_1 u_fa_ci_inv (.A(fa_ci_q), .Y(fa_ci_n));
  bagel_fa28_1 u_fa28 (.A(fa_a_n), .B(fa_b_n), .CI(fa_ci_n), .S(fa_s_n), .CO(fa_co_n));
  sg13g2_inv_1 u_fa_s_inv (.A(fa_s_n), .Y(fa_s_d));
  sg13g2_inv_1 u_fa_co_inv (.A(fa_co_n), .Y(fa_co_d));
  sg13g2_dfrbpq_1 u_fa_s_reg (.CLK(clk), .RESET_B(rst_n), .D(fa_s_d), .Q(fa_s));
  sg13g2_dfrbpq_1 u_fa_co_reg (.CLK(clk), .RESET_B(rst_n), .D(fa_co_d), .Q(fa_co));

endmodule
