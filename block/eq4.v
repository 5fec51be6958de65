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
  output and2_f,
  output agree_t,
  output agree_f
);

  wire clk_trunk;
  wire and_t_ncl, and_f_ncl, and2_t_ncl, and2_f_ncl;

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

  // NCL rails: the precharged rails are high while clk is low, so their inverses are 0 (NULL)
  // until the evaluation drops one rail and raises its inverse (DATA). OUTB falls when the AND
  // is true, so the true NCL rail is the inverse of OUTB and the false one that of OUT.
  judcel_inv_1 ncl_and_t (.A(and_f), .Y(and_t_ncl));
  judcel_inv_1 ncl_and_f (.A(and_t), .Y(and_f_ncl));
  judcel_inv_1 ncl_and2_t (.A(and2_f), .Y(and2_t_ncl));
  judcel_inv_1 ncl_and2_f (.A(and2_t), .Y(and2_f_ncl));

  // Agreement of the two computations, rail by rail: a rail rises once both say so and falls
  // once both have returned to NULL, and holds while they differ
  judcel_th22_1 agree_rail_t (.A(and_t_ncl), .B(and2_t_ncl), .Y(agree_t));
  judcel_th22_1 agree_rail_f (.A(and_f_ncl), .B(and2_f_ncl), .Y(agree_f));

endmodule
