`timescale 1ns / 1ps

module vband_cal_tb;

  // MODEL CONSTANTS
  localparam real CURVATURE = 1.7;     // mV per code squared
  localparam real TRIM_STEP = 1.0;     // mV of threshold per trim step
  localparam int  TRIM_MID = 16;
  localparam real SETTLE = 0.8;        // ns, detector settling after a code step
  localparam real STALE = 2000.0;      // mV, best hold at power-up
  localparam real TOLERANCE = 0.001;   // ns, edge timing

  // The decision is valid 1.2 ns after the strobe rises, far later than the comparator's
  // 200 ps, so a sample taken before the 1.5 ns that the logic is allowed reads x.
  localparam real DECIDE = 1.2;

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
  // The trim raises the threshold by TRIM_STEP a step from the latch's own offset at mid-range.
  // cmp is unknown from each strobe until the decision is valid, and holds it until the next.
  real  offset = 0.0;
  logic decision;

  function automatic real threshold(input int setting);
    return offset + TRIM_STEP * (setting - TRIM_MID);
  endfunction

  function automatic logic better(input real now_mv, input real best_mv, input int setting);
    return now_mv - best_mv > threshold(setting);
  endfunction

  always @(posedge strobe) begin
    decision = (^trim === 1'bx) ? 1'bx : better(vnow, vbest, trim);
    cmp = 1'bx;
    #(DECIDE) cmp = decision;
  end

  // REFERENCE MODEL
  // The trim that the offset phase must leave: the lowest at which a tie loses, or 31.
  function automatic int lowest_losing_trim();
    real tie = detector(8);
    for (int setting = 0; setting < 32; setting++)
      if (!better(tie + pedestal_now, tie + pedestal_best, setting)) return setting;
    return 31;
  endfunction

  function automatic int expected_code(input int setting);
    int  best = 0;
    real held = detector(0) + pedestal_best;
    for (int k = 1; k < 16; k++)
      if (better(detector(k) + pedestal_now, held, setting)) begin
        best = k;
        held = detector(k) + pedestal_best;
      end
    return best;
  endfunction

  function automatic logic near(input real measured, input real wanted);
    return measured - wanted < TOLERANCE && wanted - measured < TOLERANCE;
  endfunction

  // UNKNOWN OUTPUTS
  logic reset_seen = 1'b0;

  always @(negedge rst_n) begin
    #0.01;
    check(code === 4'd8 && trim === 5'd16 && trk_now === 1'b0 && trk_best === 1'b0
          && strobe === 1'b0 && cal_done === 1'b0, "outputs during reset");
    reset_seen = 1'b1;
  end

  always @(clk)
    if (reset_seen && (^{code, trim, trk_now, trk_best, strobe, cal_done}) === 1'bx) begin
      reset_unknowns++;
      check(1'b0, "unknown output after reset");
    end

  // EVENT LOG
  // Every output change from the launch of a search to the end of its idle check, and the
  // changes that the bench expects. The two are compared signal by signal, so a glitch or a
  // late window shows up as an extra or a misplaced event.
  localparam int NOW = 0, STROBE = 1, BEST = 2, CODE = 3, TRIM = 4, DONE = 5;
  localparam int LOG_SIZE = 512;
  string signal_names[6] = '{"trk_now", "strobe", "trk_best", "code", "trim", "cal_done"};

  logic logging = 1'b0;
  real  seen_time[LOG_SIZE];
  int   seen_signal[LOG_SIZE];
  int   seen_value[LOG_SIZE];
  int   seen_count;
  real  want_time[LOG_SIZE];
  int   want_signal[LOG_SIZE];
  int   want_value[LOG_SIZE];
  int   want_count;

  function automatic int value_of(input logic [4:0] bits);
    return (^bits === 1'bx) ? -1 : int'(bits);
  endfunction

  function automatic void note(input int signal, input logic [4:0] bits);
    if (logging && seen_count < LOG_SIZE) begin
      seen_time[seen_count] = $realtime;
      seen_signal[seen_count] = signal;
      seen_value[seen_count] = value_of(bits);
      seen_count++;
    end
  endfunction

  function automatic void expect_event(input real moment, input int signal, input int value);
    if (want_count < LOG_SIZE) begin
      want_time[want_count] = moment;
      want_signal[want_count] = signal;
      want_value[want_count] = value;
      want_count++;
    end
  endfunction

  always @(trk_now) note(NOW, trk_now);
  always @(strobe) note(STROBE, strobe);
  always @(trk_best) note(BEST, trk_best);
  always @(code) note(CODE, code);
  always @(trim) note(TRIM, trim);
  always @(cal_done) note(DONE, cal_done);

  // Times are printed from p, the first rising edge of the offset phase.
  // Changes before the time given are left out of both lists.
  task automatic compare_log(input real p, input real from, input string what);
    for (int signal = 0; signal < 6; signal++) begin
      int seen = 0;
      int want = 0;
      int seen_index = 0;
      int want_index = 0;
      for (int i = 0; i < seen_count; i++) seen += seen_signal[i] == signal && seen_time[i] >= from;
      for (int i = 0; i < want_count; i++) want += want_signal[i] == signal && want_time[i] >= from;
      check(seen == want, $sformatf("%s: %0d changes of %s, %0d expected", what, seen,
                                    signal_names[signal], want));
      while (seen_index < seen_count && want_index < want_count) begin
        if (seen_signal[seen_index] != signal || seen_time[seen_index] < from) seen_index++;
        else if (want_signal[want_index] != signal || want_time[want_index] < from) want_index++;
        else begin
          check(near(seen_time[seen_index], want_time[want_index])
                && seen_value[seen_index] == want_value[want_index],
                $sformatf("%s: %s is %0d at p%+0.3f ns, expected %0d at p%+0.3f ns", what,
                          signal_names[signal], seen_value[seen_index], seen_time[seen_index] - p,
                          want_value[want_index], want_time[want_index] - p));
          seen_index++;
          want_index++;
        end
      end
    end
  endtask

  // EXPECTED SEQUENCE
  // p is the start of the first of five offset slots at code 8. The best hold tracks through the
  // three cycles before p and the now hold through the two half a cycle later, then each offset
  // slot runs as a code slot whose code is always taken. The
  // trim starts at 15, each slot clears its bit at its start, and the bit is set again where the
  // slot decides if its strobe found that a tie still wins. The search follows at p + 20 ns.
  int expected_trim;
  int expected_final;

  function automatic void expect_pulse(input int signal, input real rise);
    expect_event(rise, signal, 1);
    expect_event(rise + 1.0, signal, 0);
  endfunction

  function automatic void build_expected(input real p, input int code_before,
                                         input int trim_before, input logic done_before);
    int  setting;
    int  previous;
    int  best;
    real held;
    real tie;
    real t0;

    want_count = 0;
    tie = detector(8);
    if (code_before != 8) expect_event(p - 2.0, CODE, 8);
    if (done_before) expect_event(p - 2.0, DONE, 0);
    expect_event(p - 3.0, BEST, 1);
    expect_event(p, BEST, 0);
    expect_event(p - 2.5, NOW, 1);
    expect_event(p - 0.5, NOW, 0);

    setting = trim_before;
    if (setting != 15) expect_event(p - 1.0, TRIM, 15);
    setting = 15;
    for (int i = 0; i < 5; i++) begin
      t0 = p + 4 * i;
      expect_pulse(NOW, t0 + 0.5);
      expect_pulse(STROBE, t0 + 1.5);
      expect_pulse(BEST, t0 + 3.0);
      previous = setting;
      if (better(tie + pedestal_now, tie + pedestal_best, setting)) setting |= 1 << (4 - i);
      if (setting != previous) expect_event(t0 + 3.0, TRIM, setting);
      if (i < 4) begin
        setting &= ~(1 << (3 - i));
        expect_event(t0 + 4.0, TRIM, setting);
      end
    end
    expected_trim = setting;

    best = 0;
    held = 0.0;
    for (int k = 0; k < 16; k++) begin
      t0 = p + 20.0 + 4 * k;
      expect_event(t0, CODE, k);
      expect_pulse(NOW, t0 + 0.5);
      expect_pulse(STROBE, t0 + 1.5);
      if (k == 0 || better(detector(k) + pedestal_now, held, setting)) begin
        best = k;
        held = detector(k) + pedestal_best;
        expect_pulse(BEST, t0 + 3.0);
      end
    end
    expected_final = best;
    if (best != 15) expect_event(p + 84.0, CODE, best);
    expect_event(p + 84.0, DONE, 1);
  endfunction

  // SEARCH TASKS
  int searches = 0;

  task automatic launch(input real delay);
    #(delay);
    seen_count = 0;
    logging = 1'b1;
    cal_start = 1'b1;
    #2.2 cal_start = 1'b0;
  endtask

  task automatic search(input real new_level, input real new_peak, input real new_offset,
                        input real new_pedestal_now, input real new_pedestal_best,
                        input logic in_range, input real cut_short);
    int   code_before;
    int   trim_before;
    logic done_before;
    real  started;
    real  p;
    real  from;
    real  residual;
    int   best_integer;
    string what;

    level = new_level;
    peak = new_peak;
    offset = new_offset;
    pedestal_now = new_pedestal_now;
    pedestal_best = new_pedestal_best;
    what = $sformatf("search %0d (peak %0.1f, offset %0.2f mV, pedestals %0.0f/%0.0f mV)",
                     searches, peak, offset, pedestal_now, pedestal_best);

    started = $realtime + 3.37;
    launch(3.37);

    // A second cal_start in the offset phase: the log starts again, and is compared from just
    // before the new phase, because the phase that was cut short may move the trim as it stops.
    if (cut_short > 0.0) begin
      #(cut_short);
      started = $realtime;
      launch(0.0);
    end
    code_before = value_of(code);
    trim_before = value_of(trim);
    done_before = cal_done;

    // p is 1.5 ns before the first rise of strobe that comes later than the synchronisers
    // allow. Both holds already track before p, and a strobe of the phase that cal_start cuts
    // short can still rise after it.
    p = -1.0;
    for (int i = 0; i < seen_count && p < 0.0; i++)
      if (seen_signal[i] == STROBE && seen_value[i] == 1 && seen_time[i] > started + 5.0)
        p = seen_time[i] - 1.5;
    while (p < 0.0) begin
      @(posedge strobe);
      if ($realtime > started + 5.0) p = $realtime - 1.5;
    end
    check(p - started > 6.0 && p - started < 7.0 + TOLERANCE,
          $sformatf("%s: offset phase starts %0.3f ns after cal_start", what, p - started));
    check(code === 4'd8, {what, ": code 8 at the start of the offset phase"});
    from = cut_short > 0.0 ? p - 0.25 : 0.0;
    for (int i = 0; i < seen_count; i++)
      if (seen_time[i] < from)
        case (seen_signal[i])
          CODE: code_before = seen_value[i];
          TRIM: trim_before = seen_value[i];
          DONE: done_before = seen_value[i];
          default: ;
        endcase

    for (int cycle = 0; cycle < 100 && cal_done !== 1'b1; cycle++) @(posedge clk);
    check(cal_done === 1'b1, {what, ": search finishes"});
    if (cal_done === 1'b1) searches++;

    build_expected(p, code_before, trim_before, done_before);

    // Idle after the search
    repeat (8) begin
      @(negedge clk);
      check(cal_done === 1'b1 && trk_now === 1'b0 && trk_best === 1'b0 && strobe === 1'b0
            && code === expected_final[3:0] && trim === expected_trim[4:0],
            {what, ": idle after the search"});
    end
    logging = 1'b0;
    compare_log(p, from, what);

    // The bench's own reading of the offset phase against the direct one, then the tie.
    check(expected_trim == lowest_losing_trim(),
          $sformatf("%s: binary search gives trim %0d, the lowest at which a tie loses is %0d",
                    what, expected_trim, lowest_losing_trim()));
    check(trim === expected_trim[4:0],
          $sformatf("%s: trim %0d, expected %0d", what, trim, expected_trim));
    residual = threshold(trim) - (pedestal_now - pedestal_best);
    if (in_range)
      check(residual >= 0.0 && residual < TRIM_STEP,
            $sformatf("%s: a tie loses by %0.2f mV at trim %0d", what, residual, trim));

    // The search must leave the reference code, within the residual of the best code.
    check(code === expected_code(trim),
          $sformatf("%s: final code %0d, reference %0d", what, code, expected_code(trim)));
    best_integer = 0;
    for (int k = 1; k < 16; k++)
      if (detector(k) > detector(best_integer)) best_integer = k;
    if (in_range)
      check(detector(best_integer) - detector(code) <= residual,
            $sformatf("%s: loss %0.2f mV against code %0d, residual %0.2f mV", what,
                      detector(best_integer) - detector(code), best_integer, residual));
  endtask

  // CASES
  // Offsets are drawn from a fixed seed so that the latch and the pedestal mismatch together
  // stay inside the trim's range. The fixed ones are the two ends of the range, an exact tie at
  // a trim step, and one beyond each end, where the trim stops at 0 or 31.
  localparam int SEARCHES = 99;
  real peaks[4] = '{0.0, 8.0, 15.0, 5.7};
  real pedestals[5][2] = '{'{0.0, 0.0}, '{2.0, 2.0}, '{-2.0, -2.0}, '{2.0, -2.0}, '{-2.0, 2.0}};
  real edge_offsets[6] = '{-15.0, 15.0, 4.0, -7.0, -20.0, 20.0};
  int  seed = 20260;

  function automatic real drawn_offset(input real mismatch);
    return mismatch + $dist_uniform(seed, -14500, 14500) / 1000.0;
  endfunction

  initial begin
    #1.23 rst_n = 1'b0;
    #2.1 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    check(code === 4'd8 && trim === 5'd16 && cal_done === 1'b0 && trk_best === 1'b0,
          "idle at code 8 and trim 16 before cal_start");

    // Every later search starts after a finished one, against a stale best hold.
    for (int p = 0; p < 4; p++)
      for (int d = 0; d < 5; d++)
        for (int o = 0; o < 4; o++)
          search(((p + o + d) % 2) ? 450.0 : 700.0, peaks[p],
                 drawn_offset(pedestals[d][0] - pedestals[d][1]),
                 pedestals[d][0], pedestals[d][1], 1'b1, 0.0);

    for (int e = 0; e < 6; e++)
      for (int p = 0; p < 2; p++)
        search(p ? 450.0 : 700.0, peaks[p + 2], edge_offsets[e], 0.0, 0.0, e < 4, 0.0);

    // Resets in the offset phase and in the search, each followed by a search.
    for (int r = 0; r < 2; r++) begin
      launch(1.61);
      #(r ? 31.43 : 9.17) rst_n = 1'b0;
      logging = 1'b0;
      #0.02;
      check(code === 4'd8 && trim === 5'd16 && cal_done === 1'b0,
            "reset in a calibration restores code 8 and trim 16");
      #1.7 rst_n = 1'b1;
      repeat (4) @(posedge clk);
      check(code === 4'd8 && trim === 5'd16 && trk_now === 1'b0 && trk_best === 1'b0
            && strobe === 1'b0, "idle after a reset in a calibration");
      search(450.0, 5.0, drawn_offset(4.0), 2.0, -2.0, 1'b1, 0.0);
    end

    // cal_start again in the offset phase, and then at each cycle of a code slot, restarts.
    search(700.0, 11.0, drawn_offset(-4.0), -2.0, 2.0, 1'b1, 6.0);
    for (int cycle = 0; cycle < 4; cycle++)
      search(450.0, 3.0, drawn_offset(0.0), 0.0, 0.0, 1'b1, 30.0 + cycle);

    check(searches == SEARCHES, $sformatf("%0d of %0d searches finished", searches, SEARCHES));
    summary();
  end

endmodule
