`timescale 1ns/1ps

module dcvsl_and4_tb;

  reg clk = 0;
  reg [3:0] data = 4'b1111;
  wire out, outb;
  integer change_ps;

  judcel_dcvsl_and4_1 dut (
    .A(data[0]), .B(data[1]), .C(data[2]), .D(data[3]),
    .A_N(~data[0]), .B_N(~data[1]), .C_N(~data[2]), .D_N(~data[3]),
    .CLK(clk), .OUT(out), .OUTB(outb)
  );

  task sample;
    $display("sample %0.1f clk=%b out=%b outb=%b", $realtime, clk, out, outb);
  endtask

  // Two periods of 10 ns, high from 5 to 10 and from 15 to 20
  initial begin
    #5 clk = 1;
    #5 clk = 0;
    #5 clk = 1;
    #5 clk = 0;
  end

  // C falls at +change_ps, in ps
  initial begin
    if (!$value$plusargs("change_ps=%d", change_ps))
      $fatal(1, "dcvsl_and4_tb: no +change_ps");
    #(change_ps / 1000.0) data[2] = 1'b0;
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #7 sample;
    #2 sample;
    #0.9 sample;
    #2.1 sample;
    #2 sample;
    #3 sample;
    #2.9 sample;
    #5.1 $finish(0);
  end

endmodule
