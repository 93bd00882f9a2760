`timescale 1ns / 1ps

module vband_cal_tb;

  // MODEL CONSTANTS
  localparam real THRESHOLD = 6.0;     // mV, designed comparator threshold
  localparam real CURVATURE = 1.7;     // mV per code squared; 1.7 keeps decisions off exact ties
  localparam real SETTLE = 0.8;        // ns, detector settling after a code step
  localparam real DECIDE = 0.45;       // ns, strobe to a valid decision
  localparam real STALE = 2000.0;      // mV, best hold at power-up
  localparam real TOLERANCE = 0.001;   // ns, edge timing

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_start = 1'b0;
  logic       cmp = 1'b0;
  `include "vband_cal_bench.svh"

  always #0.5 clk = ~clk;

  // DETECTOR
  real level = 700.0;
  real peak = 8.0;
  logic [3:0] settled_code;
  real vdet;

  function automatic real detector(input real position);
    return level - CURVATURE * (position - peak) * (position - peak);
  endfunction

  assign #(SETTLE) settled_code = code;

  always @(settled_code, level, peak)
    vdet = (^settled_code === 1'bx) ? -1.0e6 : detector(settled_code);

  // HOLDS
  // The pedestal is added while tracking, which is the same as adding it
  // when the switch opens because the comparator only reads a held value.
  real pedestal_now = 0.0;
  real pedestal_best = 0.0;
  real vnow = 0.0;
  real vbest = STALE;

  always @(trk_now, vdet, pedestal_now)
    if (trk_now === 1'b1) vnow = vdet + pedestal_now;

  always @(trk_best, vdet, pedestal_best)
    if (trk_best === 1'b1) vbest = vdet + pedestal_best;

  // COMPARATOR
  // cmp is unknown until the decision is valid, so an early sample shows up.
  real offset = 0.0;
  logic decision;

  function automatic logic better(input real now_mv, input real best_mv);
    return now_mv - best_mv > THRESHOLD + offset;
  endfunction

  always @(posedge strobe) begin
    decision = better(vnow, vbest);
    cmp = 1'bx;
    #(DECIDE) cmp = decision;
  end

  // REFERENCE SEARCH
  function automatic int expected_code();
    int  best = 0;
    real held = detector(0) + pedestal_best;
    for (int k = 1; k < 16; k++)
      if (better(detector(k) + pedestal_now, held)) begin
        best = k;
        held = detector(k) + pedestal_best;
      end
    return best;
  endfunction

  // COUNTERS OF THIS BENCH
  int searches = 0;

  function automatic logic near(input real measured, input real wanted);
    return measured - wanted < TOLERANCE && wanted - measured < TOLERANCE;
  endfunction

  // UNKNOWN OUTPUTS
  logic reset_seen = 1'b0;

  always @(negedge rst_n) begin
    #0.01;
    check(code === 4'd8 && trk_now === 1'b0 && trk_best === 1'b0 && strobe === 1'b0
          && cal_done === 1'b0, "outputs during reset");
    reset_seen = 1'b1;
  end

  always @(clk)
    if (reset_seen && (^{code, trk_now, trk_best, strobe, cal_done}) === 1'bx) begin
      reset_unknowns++;
      check(1'b0, "unknown output after reset");
    end

  // SLOT MONITOR
  logic searching = 1'b0;
  logic done_seen = 1'b0;
  int   strobes;
  int   takes_expected;
  int   takes_seen;
  logic [3:0] recorded;
  real  start_time;
  real  strobe_time;
  real  now_rise;
  real  best_rise;

  always @(posedge rst_n or negedge rst_n) searching = 1'b0;

  always @(posedge trk_now) now_rise = $realtime;

  always @(posedge strobe)
    if (searching) begin
      check(strobes > 0 ? near($realtime - strobe_time, 4.0)
                        : $realtime - start_time < 5.0 + TOLERANCE, "strobe spacing");
      check(code === strobes[3:0], "codes in order");
      check(near($realtime - now_rise, 0.5), "now hold tracks from 1.5 ns");
      check(cal_done === 1'b0, "cal_done low in the search");
      strobe_time = $realtime;
      recorded = code;
      if (strobes == 0 || better(vnow, vbest)) takes_expected++;
      strobes++;
    end

  always @(negedge strobe)
    if (searching) begin
      check(near($realtime - strobe_time, 0.5), "strobe width");
      check(trk_now === 1'b0, "now hold open after strobe");
    end

  always @(posedge trk_best)
    if (searching) begin
      best_rise = $realtime;
      takes_seen++;
      check(near($realtime - strobe_time, 1.0), "best hold tracks from 3.0 ns");
    end

  always @(negedge trk_best)
    if (searching) check(near($realtime - best_rise, 0.5), "best hold opens at 3.5 ns");

  always @(code)
    if (searching && strobes > 0)
      check(near($realtime - strobe_time, 2.0), "code held for the whole slot");

  always @(code, trk_best) begin
    #0.001;
    if (trk_best === 1'b1) check(code === recorded, "best hold tracks the recorded code");
  end

  always @(posedge cal_done)
    if (searching) begin
      done_seen = 1'b1;
      searching = 1'b0;
      check(strobes == 16, "16 codes searched");
      check(takes_seen == takes_expected, "best hold pulses as decided");
      check(near($realtime - strobe_time, 2.0), "cal_done rises at the end of the last slot");
    end

  // SEARCH TASKS
  task automatic launch(input real delay);
    #(delay);
    searching = 1'b1;
    done_seen = 1'b0;
    strobes = 0;
    takes_expected = 0;
    takes_seen = 0;
    start_time = $realtime;
    cal_start = 1'b1;
    #2.2 cal_start = 1'b0;
  endtask

  task automatic search(input real new_level, input real new_peak, input real new_offset,
                        input real new_pedestal_now, input real new_pedestal_best);
    int  wanted;
    real loss;
    real allowed;

    level = new_level;
    peak = new_peak;
    offset = new_offset;
    pedestal_now = new_pedestal_now;
    pedestal_best = new_pedestal_best;

    launch(3.37);
    #1.0 check(cal_done === 1'b0, "cal_done cleared by cal_start");
    for (int cycle = 0; cycle < 80 && !done_seen; cycle++) @(posedge clk);
    check(done_seen, "search finishes within 70 ns");
    if (done_seen) searches++;

    // The final code must match the reference search, and its detector
    // output must be within threshold plus error of the peak.
    wanted = expected_code();
    loss = detector(peak) - detector(code);
    allowed = THRESHOLD + (offset < 0 ? -offset : offset)
              + (pedestal_now > pedestal_best ? pedestal_now - pedestal_best
                                              : pedestal_best - pedestal_now);
    check(code === wanted[3:0], $sformatf("final code %0d, reference %0d (peak %0.0f, offset %0.0f, pedestals %0.0f/%0.0f)",
                                          code, wanted, peak, offset, pedestal_now, pedestal_best));
    check(loss <= allowed, $sformatf("loss %0.1f mV over %0.1f mV", loss, allowed));

    // Idle after the search
    repeat (8) begin
      @(negedge clk);
      check(cal_done === 1'b1 && trk_now === 1'b0 && trk_best === 1'b0 && strobe === 1'b0
            && code === wanted[3:0], "idle after the search");
    end
  endtask

  // CASES
  localparam int SEARCHES = 47;
  real peaks[3] = '{0.0, 8.0, 15.0};
  real offsets[3] = '{0.0, 4.0, -4.0};
  real pedestals[5][2] = '{'{0.0, 0.0}, '{2.0, 2.0}, '{-2.0, -2.0}, '{2.0, -2.0}, '{-2.0, 2.0}};

  initial begin
    #1.23 rst_n = 1'b0;
    #2.1 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    check(code === 4'd8 && cal_done === 1'b0 && trk_best === 1'b0, "idle at code 8 before cal_start");

    // Every later search starts after a finished one, against a stale best hold.
    for (int p = 0; p < 3; p++)
      for (int o = 0; o < 3; o++)
        for (int d = 0; d < 5; d++)
          search(((p + o + d) % 2) ? 450.0 : 700.0, peaks[p], offsets[o],
                 pedestals[d][0], pedestals[d][1]);

    // Reset in mid-search, then a new search
    launch(1.61);
    #31.43 rst_n = 1'b0;
    #0.02;
    check(code === 4'd8 && cal_done === 1'b0, "reset in mid-search restores code 8");
    #1.7 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    check(code === 4'd8 && trk_now === 1'b0 && trk_best === 1'b0 && strobe === 1'b0,
          "idle after a reset in mid-search");
    search(450.0, 5.0, 4.0, 2.0, -2.0);
    search(700.0, 11.0, -4.0, -2.0, 2.0);

    check(searches == SEARCHES, $sformatf("%0d of %0d searches finished", searches, SEARCHES));
    summary();
  end

endmodule
