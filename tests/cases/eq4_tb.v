`timescale 1ns/1ps

module eq4_tb;

  reg clk = 0;
  reg [3:0] a, b;
  wire [3:0] a_n, b_n;
  wire [1:0] clk_leaf;
  wire tie_hi, tie_lo;
  integer vector, vectors = 0, errors = 0;

  eq4 dut (.clk(clk), .a(a), .b(b), .a_n(a_n), .b_n(b_n), .clk_leaf(clk_leaf), .tie_hi(tie_hi), .tie_lo(tie_lo));

  task check(input [1:0] leaves);
    if (a_n !== ~a || b_n !== ~b || clk_leaf !== leaves || tie_hi !== 1'b1 || tie_lo !== 1'b0) begin
      errors = errors + 1;
      $display("eq4: mismatch at a=%b b=%b clk=%b: a_n=%b b_n=%b clk_leaf=%b tie_hi=%b tie_lo=%b",
               a, b, clk, a_n, b_n, clk_leaf, tie_hi, tie_lo);
    end
  endtask

  // Each vector over one clock period
  initial begin
    for (vector = 0; vector < 256; vector = vector + 1) begin
      {a, b} = vector;
      clk = 1;
      #1 check(2'b11);
      clk = 0;
      #1 check(2'b00);
      vectors = vectors + 1;
    end
    $display("eq4: %0d vectors, %0d errors", vectors, errors);
    if (errors != 0)
      $fatal(1, "eq4: %0d errors", errors);
    $finish(0);
  end

endmodule
