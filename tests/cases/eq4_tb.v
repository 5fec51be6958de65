`timescale 1ns/1ps

module eq4_tb;

  reg clk = 0;
  reg [3:0] a, b;
  wire [3:0] a_n, b_n;
  wire [1:0] clk_leaf;
  wire tie_hi, tie_lo, and_t, and_f, and2_t, and2_f, agree_t, agree_f;
  integer vector, vectors = 0, errors = 0, holds = 0;
  reg started = 0;

  eq4 dut (.clk(clk), .a(a), .b(b), .a_n(a_n), .b_n(b_n), .clk_leaf(clk_leaf), .tie_hi(tie_hi), .tie_lo(tie_lo),
           .and_t(and_t), .and_f(and_f), .and2_t(and2_t), .and2_f(and2_f), .agree_t(agree_t), .agree_f(agree_f));

  task check;
    if (a_n !== ~a || b_n !== ~b || clk_leaf !== {2{clk}} || tie_hi !== 1'b1 || tie_lo !== 1'b0 ||
        and_t !== (!clk | (a == 4'b1111)) || and_f !== (!clk | !(a == 4'b1111)) ||
        and2_t !== (!clk | (a == 4'b1111)) || and2_f !== (!clk | !(a == 4'b1111)) ||
        agree_t !== (clk & (a == 4'b1111)) || agree_f !== (clk & !(a == 4'b1111))) begin
      errors = errors + 1;
      $display("eq4: mismatch at a=%b b=%b clk=%b: a_n=%b b_n=%b clk_leaf=%b tie_hi=%b tie_lo=%b and_t=%b and_f=%b and2_t=%b and2_f=%b agree_t=%b agree_f=%b",
               a, b, clk, a_n, b_n, clk_leaf, tie_hi, tie_lo, and_t, and_f, and2_t, and2_f, agree_t, agree_f);
    end
    started = 1;
  endtask

  // Each TH22 holds: its output may change only while its two inputs agree. The two reducers
  // switch at different times, so every cycle has spells in which the inputs differ, counted here.
  always @(dut.and_t_ncl or dut.and2_t_ncl or dut.and_f_ncl or dut.and2_f_ncl)
    if (started && (dut.and_t_ncl !== dut.and2_t_ncl || dut.and_f_ncl !== dut.and2_f_ncl))
      holds = holds + 1;

  always @(agree_t)
    if (started && dut.and_t_ncl !== dut.and2_t_ncl) begin
      errors = errors + 1;
      $display("eq4: mismatch at %0t: agree_t moved to %b while its inputs differ", $time, agree_t);
    end

  always @(agree_f)
    if (started && dut.and_f_ncl !== dut.and2_f_ncl) begin
      errors = errors + 1;
      $display("eq4: mismatch at %0t: agree_f moved to %b while its inputs differ", $time, agree_f);
    end

  // Inputs change 1 ns after clk falls rather than on the edge, because the AND4s see clk
  // only after the buffer tree and a data edge before their own clock falls spoils them
  initial begin
    for (vector = 0; vector < 256; vector = vector + 1) begin
      #1 {a, b} = vector;
      #4 check;
      clk = 1;
      #5 check;
      clk = 0;
      vectors = vectors + 1;
    end
    if (holds == 0) begin
      errors = errors + 1;
      $display("eq4: mismatch: the TH22 inputs never differed, so no hold was seen");
    end
    $display("eq4: %0d vectors, %0d errors, %0d holds", vectors, errors, holds);
    if (errors != 0)
      $fatal(1, "eq4: %0d errors", errors);
    $finish(0);
  end

endmodule
