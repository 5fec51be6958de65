`timescale 1ns/1ps

module th22_tb;

  reg a, b;
  wire y;

  judcel_th22_1 dut (.A(a), .B(b), .Y(y));

  // Both inputs move in one statement, so the model never sees the pair in between
  task apply(input [1:0] pair);
    begin
      {a, b} = pair;
      #2 $display("ab=%b%b y=%b", a, b, y);
    end
  endtask

  initial begin
    apply(2'b01);
    apply(2'b11);
    apply(2'b10);
    apply(2'b01);
    apply(2'b00);
    apply(2'b01);
    apply(2'b10);
    apply(2'b1x);
    $finish(0);
  end

endmodule
