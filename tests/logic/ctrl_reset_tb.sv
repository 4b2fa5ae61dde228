// Reset test of the controller that counts outputs left unknown.
`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam int OUTPUT_BITS = 30;
  localparam int RUN_CYCLES = 400;

  logic        clk = 1'b0;
  logic        rstn = 1'b1;
  logic        en = 1'b1;
  logic [1:0]  tm = 2'b01;
  logic [1:0]  osr = 2'b00;
  logic        y = 1'b0;
  logic [18:0] dout;
  logic [3:0]  dmode;
  logic        drdy, bs, rsti, chop1, chop2, selz, selr;

  clista_ctrl dut (
    .clk, .rstn, .en, .tm, .osr, .y,
    .dout, .dmode, .drdy, .bs, .rsti, .chop1, .chop2, .selz, .selr
  );

  always #500 clk = ~clk;

  // DECISIONS
  // A fixed-seed LFSR drives y so that both accumulators see ones and zeros.
  logic [15:0] lfsr = 16'hACE1;

  always @(posedge clk) begin
    #460;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    y = lfsr[0];
  end

  // CHECK
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  logic checking = 1'b0;
  int   samples = 0;
  int   pulses = 0;

  assign outputs = {dout, dmode, drdy, bs, rsti, chop1, chop2, selz, selr};

  task automatic sample();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) ever_unknown[i] = 1'b1;
    samples++;
  endtask

  always @(posedge clk) begin
    #20;
    if (checking) begin
      sample();
      if (drdy === 1'b1) pulses++;
    end
    #580;
    if (checking) sample();
  end

  initial begin
    int unknown;

    repeat (3) @(posedge clk);
    #300 rstn = 1'b0;
    #1 checking = 1'b1;
    sample();
    repeat (3) @(posedge clk);
    #300 rstn = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    #700;

    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (ever_unknown[i]) unknown++;
    $display("output bits sampled %0d times, %0d conversions completed after reset", samples, pulses);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
