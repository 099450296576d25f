// BAGEL library block

module bagel_block (clk, rst_n, a, b, cin, s, cout, p,
                    xor_a, xor_b, xor_x, mux_a0, mux_a1, mux_sel, mux_x);

  // The adder takes a and b whole, and the multiplier takes their low nibbles. The xor
  // cell takes both operands inverted, which leaves X true, so X passes its restoring
  // inverter and a second one before the register. The mux cell takes the inverted
  // select and the inverted data with A0 and A1 crossed (A0 from mux_a1, A1 from mux_a0),
  // so X is the inverted mux output and its restoring inverter gives the true value.

  input clk, rst_n;
  input [7:0] a, b;
  input cin;
  output [7:0] s;
  output cout;
  output [7:0] p;
  input xor_a, xor_b;
  output xor_x;
  input mux_a0, mux_a1, mux_sel;
  output mux_x;

  wire xor_a_q, xor_b_q, xor_a_n, xor_b_n;
  wire xor_out, xor_x_n, xor_x_d;
  wire mux_a0_q, mux_a1_q, mux_sel_q, mux_a0_n, mux_a1_n, mux_sel_n;
  wire mux_out, mux_x_d;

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

endmodule
