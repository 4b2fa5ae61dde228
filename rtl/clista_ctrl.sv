// Conversion controller of the Clista incremental converter.
module clista_ctrl #(
  parameter int CHOP_SHIFT = 3
) (
  input  logic        clk,
  input  logic        rstn,
  input  logic        en,
  input  logic [1:0]  tm,
  input  logic [1:0]  osr,
  input  logic        y,
  output logic [18:0] dout,
  output logic [3:0]  dmode,
  output logic        drdy,
  output logic        bs,
  output logic        rsti,
  output logic        chop1,
  output logic        chop2,
  output logic        selz,
  output logic        selr
);

  localparam logic [9:0] STARTUP_LAST = 10'd31;
  localparam logic [9:0] RESET_LAST = 10'd1;

  typedef enum logic [1:0] {
    IDLE,
    STARTUP,
    RESET,
    CONVERT
  } state_t;

  // RESET RELEASE
  // RSTN asserts asynchronously and is released through two flops, so the
  // start-up count begins on the third rising edge after RSTN rises.
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) release_sync <= 2'b00;
    else       release_sync <= {release_sync[0], 1'b1};
  end

  assign reset_n = release_sync[1];

  // SEQUENCE
  state_t      state, state_next;
  logic [9:0]  count, count_next;
  logic [3:0]  mode, mode_next;    // {tm, osr} of the conversion in progress
  logic [1:0]  mode_osr;
  logic [9:0]  last_cycle;
  logic        mode_changed;
  logic        complete;
  logic        test_mode;

  assign mode_next    = {tm, osr};
  assign mode_changed = mode_next != mode;
  assign mode_osr     = mode[1:0];
  assign test_mode    = mode[3:2] == 2'b01 || mode[3:2] == 2'b10;

  always_comb begin
    case (mode_osr)
      2'd0:    last_cycle = 10'd127;
      2'd1:    last_cycle = 10'd255;
      2'd2:    last_cycle = 10'd511;
      default: last_cycle = 10'd1023;
    endcase
  end

  // A mode change seen on the edge that ends the last cycle still aborts the
  // conversion, so a result never carries a mode that was already left.
  assign complete = en && state == CONVERT && count == last_cycle && !mode_changed;

  always_comb begin
    state_next = state;
    count_next = count + 10'd1;

    if (!en) begin
      state_next = IDLE;
      count_next = '0;
    end else begin
      case (state)
        IDLE: begin
          state_next = STARTUP;
          count_next = '0;
        end

        STARTUP: begin
          if (count == STARTUP_LAST) begin
            state_next = RESET;
            count_next = '0;
          end
        end

        RESET: begin
          if (mode_changed) begin
            count_next = '0;
          end else if (count == RESET_LAST) begin
            state_next = CONVERT;
            count_next = '0;
          end
        end

        default: begin
          if (mode_changed || count == last_cycle) begin
            state_next = RESET;
            count_next = '0;
          end
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      count <= '0;
      mode  <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
      mode  <= mode_next;
    end
  end

  // ACCUMULATION
  // The decision of conversion cycle k arrives on y at the edge that ends the
  // cycle, so d[k] is added while the state still reads CONVERT with count k.
  logic [10:0] first_sum;
  logic [18:0] second_sum;
  logic [18:0] second_sum_next;

  assign second_sum_next = second_sum + {8'd0, first_sum};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      first_sum  <= '0;
      second_sum <= '0;
    end else if (state == CONVERT) begin
      first_sum  <= first_sum + {10'd0, y};
      second_sum <= second_sum_next;
    end else begin
      first_sum  <= '0;
      second_sum <= '0;
    end
  end

  // RESULT
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      dout  <= '0;
      dmode <= '0;
      drdy  <= 1'b0;
      bs    <= 1'b0;
    end else begin
      drdy <= complete;
      if (complete) begin
        dout  <= second_sum_next;
        dmode <= mode;
      end
      bs <= state == CONVERT && test_mode && y;
    end
  end

  // ANALOG CONTROLS
  // Every control leaves a flop, so nothing glitches through the phase-1
  // latches on the analog side. The reset control is held inverted so that
  // every flop resets to zero, the value that the two-state cosimulation
  // starts from before its first clock edge.
  logic rsti_n;
  logic chop_next;

  assign rsti = ~rsti_n;

  assign chop_next = state_next == CONVERT && ^(count_next >> CHOP_SHIFT);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      rsti_n <= 1'b0;
      chop1  <= 1'b0;
      chop2  <= 1'b0;
      selz   <= 1'b0;
      selr   <= 1'b0;
    end else begin
      rsti_n <= state_next == CONVERT;
      chop1  <= chop_next;
      chop2  <= chop_next;
      selz   <= mode_next[3:2] == 2'b01;
      selr   <= mode_next[3:2] == 2'b10;
    end
  end

endmodule
