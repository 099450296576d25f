// Testbench for rca8
`timescale 1ns/1ps

module tb_rca8;

  localparam PERIOD = 10;
  localparam LATENCY = 2;
  localparam CORNERS = 3;
  localparam RANDOM = 2000;
  localparam COUNT = CORNERS + RANDOM;

  reg clk, rst_n;
  reg [7:0] a, b;
  reg cin;
  wire [7:0] s;
  wire cout;

  reg [16:0] vectors [0:COUNT - 1];
  reg [16:0] vector, applied;
  reg [8:0] expected;
  integer seed, index, checked, errors;

  rca8 dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .cin(cin), .s(s), .cout(cout));

  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // Stop a run that hangs
  initial begin
    #(PERIOD * (COUNT + 20));
    $display("tb_rca8: timeout");
    $display("FAIL");
    $finish;
  end

  initial begin
    // List the corner cases, then random operands from a fixed seed
    vectors[0] = {8'd0, 8'd0, 1'b0};
    vectors[1] = {8'd255, 8'd255, 1'b1};
    vectors[2] = {8'd255, 8'd1, 1'b0};
    seed = 20240611;
    for (index = CORNERS; index < COUNT; index = index + 1)
      vectors[index] = $random(seed);

    // Hold reset over two clock edges and check that the outputs are cleared
    checked = 0;
    errors = 0;
    rst_n = 1'b0;
    {a, b, cin} = 17'd0;
    repeat (2) @(negedge clk);
    if ({cout, s} !== 9'd0) begin
      $display("tb_rca8: mismatch in reset, s %b cout %b", s, cout);
      errors = errors + 1;
    end
    rst_n = 1'b1;

    // Apply one vector a cycle and check each result LATENCY cycles later
    for (index = 0; index < COUNT + LATENCY; index = index + 1) begin
      if (index >= LATENCY) begin
        applied = vectors[index - LATENCY];
        expected = applied[16:9] + applied[8:1] + applied[0];
        checked = checked + 1;
        if ({cout, s} !== expected) begin
          errors = errors + 1;
          if (errors <= 10)
            $display("tb_rca8: mismatch %0d + %0d + %0d gives %0d, expected %0d",
                     applied[16:9], applied[8:1], applied[0], {cout, s}, expected);
        end
      end
      vector = index < COUNT ? vectors[index] : 17'd0;
      {a, b, cin} = vector;
      @(negedge clk);
    end

    $display("tb_rca8: %0d vectors checked, %0d mismatches", checked, errors);
    if (errors == 0 && checked == COUNT)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
