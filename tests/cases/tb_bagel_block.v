// Testbench for bagel_block
`timescale 1ns/1ps

module tb_bagel_block;

  localparam PERIOD = 10;
  localparam LATENCY = 2;
  localparam COUNT = 16;

  reg clk, rst_n;
  reg [7:0] a, b;
  reg cin, xor_a, xor_b, xnor_a, xnor_b, mux_a0, mux_a1, mux_sel, fa_a, fa_b, fa_ci;
  wire [7:0] s, p;
  wire cout, xor_x, xnor_x, mux_x, fa_s, fa_co;

  reg [16:0] operands [0:COUNT - 1];
  reg [16:0] applied;
  reg [3:0] controls;
  reg [8:0] sum;
  reg [7:0] product;
  reg xor_expected, xnor_expected, mux_expected, fa_s_expected, fa_co_expected;
  integer index, checked, errors;

  bagel_block dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .cin(cin), .s(s), .cout(cout), .p(p),
                   .xor_a(xor_a), .xor_b(xor_b), .xor_x(xor_x),
                   .xnor_a(xnor_a), .xnor_b(xnor_b), .xnor_x(xnor_x),
                   .mux_a0(mux_a0), .mux_a1(mux_a1), .mux_sel(mux_sel), .mux_x(mux_x),
                   .fa_a(fa_a), .fa_b(fa_b), .fa_ci(fa_ci), .fa_s(fa_s), .fa_co(fa_co));

  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // Stop a run that hangs
  initial begin
    #(PERIOD * (COUNT + 20));
    $display("tb_bagel_block: timeout");
    $display("FAIL");
    $finish;
  end

  initial begin
    // List a, b and cin, whose low nibbles are also the multiplier operands
    operands[0] = {8'h00, 8'h00, 1'b0};
    operands[1] = {8'hff, 8'hff, 1'b1};
    operands[2] = {8'hff, 8'h01, 1'b0};
    operands[3] = {8'h0f, 8'h0f, 1'b0};
    operands[4] = {8'ha5, 8'h5a, 1'b1};
    operands[5] = {8'h80, 8'h80, 1'b0};
    operands[6] = {8'h7f, 8'h01, 1'b1};
    operands[7] = {8'h3c, 8'hc3, 1'b0};
    operands[8] = {8'h0d, 8'h0b, 1'b1};
    operands[9] = {8'h12, 8'h34, 1'b0};
    operands[10] = {8'hfe, 8'h02, 1'b1};
    operands[11] = {8'h69, 8'h96, 1'b0};
    operands[12] = {8'h0f, 8'h01, 1'b1};
    operands[13] = {8'h01, 8'h0f, 1'b0};
    operands[14] = {8'hc8, 8'h37, 1'b1};
    operands[15] = {8'h99, 8'h77, 1'b0};

    // Hold reset over two clock edges and check that every output is cleared
    checked = 0;
    errors = 0;
    rst_n = 1'b0;
    {a, b, cin, xor_a, xor_b, xnor_a, xnor_b, mux_sel, mux_a1, mux_a0, fa_a, fa_b, fa_ci} = 27'd0;
    repeat (2) @(negedge clk);
    if ({cout, s, p, xor_x, xnor_x, mux_x, fa_s, fa_co} !== 22'd0) begin
      $display("tb_bagel_block: mismatch in reset, s %b cout %b p %b xor_x %b xnor_x %b mux_x %b fa_s %b fa_co %b",
               s, cout, p, xor_x, xnor_x, mux_x, fa_s, fa_co);
      errors = errors + 1;
    end
    rst_n = 1'b1;

    // Step the mux and the mirror adder through their eight input states, and the xor and xnor through their four
    for (index = 0; index < COUNT + LATENCY; index = index + 1) begin
      if (index >= LATENCY) begin
        applied = operands[index - LATENCY];
        controls = index - LATENCY;
        sum = applied[16:9] + applied[8:1] + applied[0];
        product = applied[12:9] * applied[4:1];
        xor_expected = controls[3] ^ controls[2];
        xnor_expected = ~(controls[1] ^ controls[0]);
        mux_expected = controls[2] ? controls[1] : controls[0];
        fa_s_expected = ^controls[2:0];
        fa_co_expected = (controls[2] & controls[1]) | (controls[2] & controls[0]) | (controls[1] & controls[0]);
        checked = checked + 1;
        if ({cout, s} !== sum || p !== product || xor_x !== xor_expected || xnor_x !== xnor_expected ||
            mux_x !== mux_expected || fa_s !== fa_s_expected || fa_co !== fa_co_expected) begin
          errors = errors + 1;
          if (errors <= 10)
            $display("tb_bagel_block: mismatch in vector %0d, sum %0d (expected %0d), product %0d (%0d), xor %b (%b), xnor %b (%b), mux %b (%b), fa %b%b (%b%b)",
                     index - LATENCY, {cout, s}, sum, p, product, xor_x, xor_expected, xnor_x, xnor_expected,
                     mux_x, mux_expected, fa_co, fa_s, fa_co_expected, fa_s_expected);
        end
      end
      if (index < COUNT) begin
        {a, b, cin} = operands[index];
        controls = index;
      end else begin
        {a, b, cin} = 17'd0;
        controls = 4'd0;
      end
      {xor_a, xor_b} = controls[3:2];
      {xnor_a, xnor_b} = controls[1:0];
      {mux_sel, mux_a1, mux_a0} = controls[2:0];
      {fa_a, fa_b, fa_ci} = controls[2:0];
      @(negedge clk);
    end

    $display("tb_bagel_block: %0d vectors checked, %0d mismatches", checked, errors);
    if (errors == 0 && checked == COUNT)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
