// Start-up peak search over the 16 trim codes of the gain block.
`timescale 1ns / 1ps

module vband_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       trk_now,
    output logic       trk_best,
    output logic       strobe,
    output logic       cal_done
);

  localparam logic [3:0] RESET_CODE = 4'd8;
  localparam logic [3:0] LAST_CODE = 4'd15;

  // RESET RELEASE
  // Assertion is asynchronous; release is taken on a rising edge to keep recovery timed.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // START SYNCHRONISER
  logic [1:0] start_sync;
  logic       start_seen;
  logic       start;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync <= '0;
      start_seen <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], cal_start};
      start_seen <= start_sync[1];
    end

  assign start = start_sync[1] && !start_seen;

  // SEARCH STATE
  logic       busy;
  logic [3:0] slot;        // one-hot cycle within the 4 ns code slot
  logic [3:0] best_code;
  logic       best_valid;  // low: the next code is taken without a comparison
  logic       take;        // high for the cycle after a code is taken

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      busy       <= 1'b0;
      slot       <= '0;
      code       <= RESET_CODE;
      best_code  <= '0;
      best_valid <= 1'b0;
      take       <= 1'b0;
      cal_done   <= 1'b0;
    end else if (start) begin
      busy       <= 1'b1;
      slot       <= 4'b0001;
      code       <= '0;
      best_code  <= '0;
      best_valid <= 1'b0;
      take       <= 1'b0;
      cal_done   <= 1'b0;
    end else if (busy) begin
      slot <= {slot[2:0], slot[3]};
      take <= slot[2] && (cmp || !best_valid);

      if (slot[2] && (cmp || !best_valid)) begin
        best_code  <= code;
        best_valid <= 1'b1;
      end

      if (slot[3]) begin
        if (code == LAST_CODE) begin
          busy     <= 1'b0;
          slot     <= '0;
          code     <= best_code;
          cal_done <= 1'b1;
        end else begin
          code <= code + 4'd1;
        end
      end
    end

  // HALF-CYCLE WINDOWS
  // Falling-edge copies of the second and third cycles of a slot. Each
  // output below is the AND of a rising-edge and a falling-edge flop whose
  // windows overlap, so only one gate input moves at any edge.
  logic now_half;
  logic best_half;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      now_half  <= 1'b0;
      best_half <= 1'b0;
    end else begin
      now_half  <= slot[1];
      best_half <= slot[2];
    end

  // HOLD AND STROBE ENABLES
  assign trk_now = slot[1] && now_half;
  assign strobe  = slot[2] && now_half;

  // The best hold should track until just before the next code, but the
  // falling edge at 3.5 ns is the last edge before 4 ns, so it opens there.
  assign trk_best = take && best_half;

endmodule
