// Comparator offset cancellation and start-up peak search over the 16 trim codes.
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
    output logic       cal_done,
    output logic [4:0] trim
);

  localparam logic [3:0] RESET_CODE = 4'd8;
  localparam logic [4:0] RESET_TRIM = 5'd16;

  // RESET RELEASE
  // Assertion is asynchronous; release is taken on a rising edge to keep recovery timed.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // START SYNCHRONISER
  // Three stages, so that stopping can be registered from the second one without the first
  // stage's metastability reaching logic. start is registered because it restarts most of
  // the flops below.
  logic [2:0] start_sync;
  logic       start_seen;
  logic       start_next;
  logic       start;

  assign start_next = start_sync[2] && !start_seen;

  // start_n is the complement of start for the hold windows, which keeps the load off start.
  // A plain copy would be merged with start by synthesis.
  logic start_n;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) start_n <= 1'b1;
    else          start_n <= !start_next;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync <= '0;
      start_seen <= 1'b0;
      start      <= 1'b0;
    end else begin
      start_sync <= {start_sync[1:0], cal_start};
      start_seen <= start_sync[2];
      start      <= start_next;
    end

  // OFFSET PHASE SEQUENCE
  // step[0] and step[1] are the two cycles after the start, with code 8 while both holds track.
  // Five code slots at code 8 follow, one a trim bit from bit 4 down. trim_slot marks the bit
  // one-hot and moves on where the slot decides, trim_deciding is high in that cycle, and
  // searching is high from the last cycle of the offset phase.
  logic [1:0] step;
  logic [4:0] trim_slot;
  logic [4:0] trim_deciding;
  logic       searching;
  logic [2:0] slot;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step      <= '0;
      trim_slot <= '0;
      searching <= 1'b0;
    end else begin
      step      <= start ? 2'b01 : {step[0], 1'b0};
      trim_slot <= start ? 5'd0 : step[1] ? 5'b10000 : slot[2] ? trim_slot >> 1 : trim_slot;
      searching <= !start && (searching || trim_deciding[0]);
    end

  always_ff @(posedge clk) trim_deciding <= {5{start_n && slot[1]}} & trim_slot;

  // SLOT RING
  // One-hot over the cycles of a slot, four a trim bit or a code. The offset slots run the ring
  // exactly as the search does, so the tie that they cancel has the search's timing. Both start
  // and start_next clear the flops that step the code, so a restart never steps it.
  logic [3:0] index;         // code of the slot, for everything but the code port
  logic       first;         // the next code is taken without a comparison
  logic       last;          // code 15 is applied
  logic       judging_last;  // cycle that ends with the decision on code 15
  logic       advance;       // last cycle of a slot before code 15
  logic       finish;        // last cycle of code 15
  logic       stepping;      // advance or finish
  logic       judging_code;  // slot[2] of a code slot, never of an offset slot
  logic       clear_index;   // index returns to 0, at the start and after the offset phase
  logic       stopping;

  // stopping is start_next or start, taken from a flop of its own to keep it off the slot paths.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) stopping <= 1'b0;
    else          stopping <= (start_sync[1] && !start_sync[2]) || start_next;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      slot         <= '0;
      first        <= 1'b0;
      last         <= 1'b0;
      judging_last <= 1'b0;
      advance      <= 1'b0;
      finish       <= 1'b0;
      stepping     <= 1'b0;
      judging_code <= 1'b0;
      clear_index  <= 1'b0;
    end else begin
      slot         <= start ? 3'd0 : {slot[1], slot[0], step[1] || advance};
      first        <= start || (first && !judging_code);
      last         <= index == 4'd15;
      judging_last <= !stopping && slot[1] && last;
      advance      <= !stopping && slot[2] && !last;
      finish       <= !stopping && slot[2] && last;
      stepping     <= !stopping && judging_code;
      judging_code <= start_n && slot[1] && searching;
      clear_index  <= start_next || trim_deciding[0];
    end

  // TRIM CONTROL
  // The binary search works down from 31. Each slot clears its own bit, which is set again if
  // cmp is high where a code slot decides (a tie still lets now win). The search ends at the
  // lowest trim at which a tie loses, the result plus one of a search that sets bits from 0,
  // without an adder after the last decision. first stays high through the offset slots, so
  // each of them takes a fresh best reading in its last cycle, as a taken code does.
  logic [4:0] trim_keep;   // the edge ending this cycle leaves the bit alone
  logic [4:0] trim_force;

  assign trim_force    = {1'b0, {4{step[0]}}};

  // Both holds track from the start cycle on, the best hold for three cycles and the now hold for
  // two, so the charge left on them from before the start is gone from vdet before the first
  // offset slot. best_force is registered from the terms one cycle ahead, so that the cmp path
  // into trk_best keeps a single gate after its decision gate.
  logic best_force;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) best_force <= 1'b0;
    else          best_force <= (start_sync[1] && !start_sync[2]) || start_next || !start_n;

  // Bit 4 is cleared at the start of the phase through its keep term, the others are forced
  // to 1 there, so start (a net of high fanout) stays out of these flops. Each later bit is
  // cleared at the end of the slot before its own.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) trim_keep <= '1;
    else          trim_keep <= ~(({5{slot[1]}} & trim_slot) | ({5{slot[2]}} & {1'b0, trim_slot[4:1]}));

  // DECISION REGISTERS
  // trk_best is high for the settle cycles and the last cycle of an offset slot or of a slot
  // whose code is taken, taken is high after a slot whose code is taken, and last_taken is high
  // at the end of code 15 if it is taken.
  logic       taken;
  logic       last_taken;
  logic [4:0] trim_next;
  logic       best_next;
  logic       taken_next;
  logic       last_taken_next;

  logic [7:0] deciding;
  logic [7:0] held;
  logic [7:0] keep;
  logic [7:0] force_on;
  logic [7:0] decision_n;  // low where cmp is high and the flop decides

  assign deciding = {trim_deciding, slot[2], slot[2], judging_last};
  assign held     = {trim, slot[2], slot[2], 1'b0};
  assign keep     = {trim_keep[4] && !step[0], trim_keep[3:0], first, first, 1'b0};
  assign force_on = {trim_force, best_force, 1'b0, 1'b0};

  vband_cal_decide decide (
      .cmp       (cmp),
      .deciding  (deciding),
      .decision_n(decision_n)
  );

  assign {trim_next, best_next, taken_next, last_taken_next} =
      ~(decision_n & ~((held & keep) | force_on));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trim       <= RESET_TRIM;
      trk_best   <= 1'b0;
      taken      <= 1'b0;
      last_taken <= 1'b0;
    end else begin
      trim       <= trim_next;
      trk_best   <= best_next;
      taken      <= taken_next;
      last_taken <= last_taken_next;
    end

  // CODE
  // next_code is what the end of a slot applies, the next code or, during code 15, the best
  // code, which last_taken overrides when code 15 is taken. hold_code is high in cycles whose
  // ending edge leaves the code alone. The hold term reads code_inverse, the code's complement,
  // so that the code flops drive only their ports. Synthesis would merge a plain copy with them.
  logic [3:0] code_inverse;
  logic [3:0] code_up;
  logic [3:0] next_code;
  logic [3:0] best_code;
  logic       hold_code;
  logic [3:0] code_step;

  assign code_step = ({4{stepping}} & next_code) | {4{last_taken}} | {start, 3'b000};

  // These flops and trim_deciding have no reset, which keeps the reset tree within its recovery
  // time. Their inputs come from reset flops, so they are defined by the second edge after
  // rst_n is asserted, before the synchroniser can release.
  always_ff @(posedge clk) begin
    code_up   <= index + 4'd1;
    next_code <= last ? best_code : code_up;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code         <= RESET_CODE;
      code_inverse <= ~RESET_CODE;
      index        <= '0;
      best_code    <= '0;
      hold_code    <= 1'b1;
      cal_done     <= 1'b0;
    end else begin
      hold_code <= !start_next && (start || !(judging_code || trim_deciding[0]));

      if (clear_index)  index <= '0;
      else if (advance) index <= code_up;

      if (step[0])    best_code <= '0;
      else if (taken) best_code <= index;

      code         <= code_step | ({4{hold_code}} & ~code_inverse);
      code_inverse <= ~(code_step | ({4{hold_code}} & ~code_inverse));

      cal_done <= !start && (cal_done || finish);
    end

  // HALF-CYCLE WINDOWS
  // Latches open while clk is low copy the first two cycles of a slot half a cycle late. Their
  // inputs come straight from flops and settle in the high phase, so the windows cannot glitch.
  // now_cycle (the first cycle of every slot and the start and first settle cycles) and
  // strobe_cycle (the second cycle of a slot) have flops of their own, so each latch takes its
  // window straight from a lightly loaded register and cannot borrow time. strobe_cycle leaves
  // out a slot that a restart cuts short, which keeps synthesis from merging it with slot[1].
  logic now_cycle;
  logic strobe_cycle;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      now_cycle    <= 1'b0;
      strobe_cycle <= 1'b0;
    end else begin
      now_cycle    <= start_next || !start_n || step[1] || advance;
      strobe_cycle <= slot[0] && !stopping;
    end

  always_latch
    if (!reset_n) begin
      trk_now = 1'b0;
      strobe  = 1'b0;
    end else if (!clk) begin
      trk_now = now_cycle;
      strobe  = strobe_cycle;
    end

endmodule

// cmp has half a cycle to reach its flops, so its first gate is kept apart, where synthesis
// cannot move it behind the logic that the other inputs pass through. One more gate follows.
(* keep_hierarchy *)
module vband_cal_decide (
    input  logic       cmp,
    input  logic [7:0] deciding,
    output logic [7:0] decision_n
);

  assign decision_n = ~({8{cmp}} & deciding);

endmodule
