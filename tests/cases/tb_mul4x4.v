// Testbench for mul4x4
`timescale 1ns/1ps

module tb_mul4x4;

  localparam PERIOD = 10;
  localparam LATENCY = 2;
  localparam COUNT = 256;

  reg clk, rst_n;
  reg [3:0] a, b;
  wire [7:0] p;

  reg [7:0] applied, expected;
  integer index, checked, errors;

  mul4x4 dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .p(p));

  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // Stop a run that hangs
  initial begin
    #(PERIOD * (COUNT + 20));
    $display("tb_mul4x4: timeout");
    $display("FAIL");
    $finish;
  end

  initial begin
    // Hold reset over two clock edges and check that the product is cleared
    checked = 0;
    errors = 0;
    rst_n = 1'b0;
    {a, b} = 8'd0;
    repeat (2) @(negedge clk);
    if (p !== 8'd0) begin
      $display("tb_mul4x4: mismatch in reset, p %b", p);
      errors = errors + 1;
    end
    rst_n = 1'b1;

    // Apply every operand pair, one a cycle, and check each product LATENCY cycles later
    for (index = 0; index < COUNT + LATENCY; index = index + 1) begin
      if (index >= LATENCY) begin
        applied = index - LATENCY;
        expected = applied[7:4] * applied[3:0];
        checked = checked + 1;
        if (p !== expected) begin
          errors = errors + 1;
          if (errors <= 10)
            $display("tb_mul4x4: mismatch %0d * %0d gives %0d, expected %0d",
                     applied[7:4], applied[3:0], p, expected);
        end
      end
      {a, b} = index < COUNT ? index : 0;
      @(negedge clk);
    end

    $display("tb_mul4x4: %0d vectors checked, %0d mismatches", checked, errors);
    if (errors == 0 && checked == COUNT)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
