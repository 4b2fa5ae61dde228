// Controller with one input and one output vector for d_cosim.
module clista_ctrl_cosim (
  input  logic [7:0]  in,    // clk rstn en tm[1:0] osr[1:0] y
  output logic [29:0] out    // dout[18:0] dmode[3:0] drdy bs rsti chop1 chop2 selz selr
);

  clista_ctrl controller (
    .clk   (in[7]),
    .rstn  (in[6]),
    .en    (in[5]),
    .tm    (in[4:3]),
    .osr   (in[2:1]),
    .y     (in[0]),
    .dout  (out[29:11]),
    .dmode (out[10:7]),
    .drdy  (out[6]),
    .bs    (out[5]),
    .rsti  (out[4]),
    .chop1 (out[3]),
    .chop2 (out[2]),
    .selz  (out[1]),
    .selr  (out[0])
  );

endmodule
