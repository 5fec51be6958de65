// eq4: dual-rail 4-bit equality checker
module eq4 (
  input clk,
  input [3:0] a,
  input [3:0] b,
  output [3:0] a_n,
  output [3:0] b_n,
  output [1:0] clk_leaf,
  output tie_hi,
  output tie_lo,
  output and_t,
  output and_f,
  output and2_t,
  output and2_f
);

  wire clk_trunk;

  // Clock tree
  judcel_buf_4 clk_root (.A(clk), .X(clk_trunk));
  judcel_buf_4 clk_leaf0 (.A(clk_trunk), .X(clk_leaf[0]));
  judcel_buf_4 clk_leaf1 (.A(clk_trunk), .X(clk_leaf[1]));

  // Complement stage
  judcel_inv_1 comp_a0 (.A(a[0]), .Y(a_n[0]));
  judcel_inv_1 comp_a1 (.A(a[1]), .Y(a_n[1]));
  judcel_inv_1 comp_a2 (.A(a[2]), .Y(a_n[2]));
  judcel_inv_1 comp_a3 (.A(a[3]), .Y(a_n[3]));
  judcel_inv_1 comp_b0 (.A(b[0]), .Y(b_n[0]));
  judcel_inv_1 comp_b1 (.A(b[1]), .Y(b_n[1]));
  judcel_inv_1 comp_b2 (.A(b[2]), .Y(b_n[2]));
  judcel_inv_1 comp_b3 (.A(b[3]), .Y(b_n[3]));

  // Tie
  judcel_conb_1 tie (.HI(tie_hi), .LO(tie_lo));

  // Reducers, first form: the AND of a, until the match rails exist
  judcel_dcvsl_and4_1 reduce_and (
    .A(a[0]), .B(a[1]), .C(a[2]), .D(a[3]),
    .A_N(a_n[0]), .B_N(a_n[1]), .C_N(a_n[2]), .D_N(a_n[3]),
    .CLK(clk_leaf[0]), .OUT(and_t), .OUTB(and_f)
  );

  // The same AND by the EDCVSL Type II, from the true rails alone, on the other clock leaf
  judcel_edcvsl2_and4_1 reduce_and2 (
    .A(a[0]), .B(a[1]), .C(a[2]), .D(a[3]),
    .CLK(clk_leaf[1]), .OUT(and2_t), .OUTB(and2_f)
  );

endmodule
