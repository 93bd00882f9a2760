`timescale 1ns / 1ps

module vband_cal_reset_tb;

  localparam real DECIDE = 0.45;       // ns, strobe to a valid decision
  localparam int PHASES = 14;
  localparam int STEPS = 5;             // strobes of the offset phase
  localparam real WATCHDOG = 3000.0;   // ns

  // At power-up the clock, rst_n and the pins are unknown until rst_n is asserted.
  logic       clk = 1'bx;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'bx;
  logic       cal_start = 1'bx;
  logic       cmp = 1'bx;
  `include "vband_cal_bench.svh"

  always #0.5 if (clock_on) clk = (clk === 1'b0);

  // COMPARATOR
  // Decisions come from a fixed-seed LFSR. cmp is unknown from each strobe until the
  // decision is valid, and whenever rst_n is asserted.
  logic [15:0] lfsr = 16'hace1;

  always @(posedge strobe) begin
    cmp = 1'bx;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    #(DECIDE) if (rst_n === 1'b1) cmp = lfsr[0];
  end

  // SEARCH MONITOR
  int         strobes = 0;
  logic [3:0] taken;

  always @(posedge strobe) strobes++;

  always @(posedge trk_best) taken = code;

  // COUNTERS OF THIS BENCH
  int samples = 0;
  int phases = 0;

  // UNKNOWN OUTPUTS
  // Every output bit that is X or Z counts once at every sample. Sampling starts
  // when rst_n is first asserted and runs on a 50 ps grid, off the clock edges.
  logic  armed = 1'b0;
  string names[13] = '{"code[3]", "code[2]", "code[1]", "code[0]", "trk_now", "trk_best",
                       "strobe", "cal_done", "trim[4]", "trim[3]", "trim[2]", "trim[1]",
                       "trim[0]"};

  task automatic count_unknowns(input string moment);
    logic [12:0] outputs;
    outputs = {code, trk_now, trk_best, strobe, cal_done, trim};
    // Icarus 13 gives $isunknown of a bit-select with a computed index as 1 whatever
    // the bit, so the bit is compared against 0 and 1 instead.
    for (int index = 0; index < 13; index++)
      if (outputs[12 - index] !== 1'b0 && outputs[12 - index] !== 1'b1) begin
        reset_unknowns++;
        if (reset_unknowns <= 20)
          $display("UNKNOWN at %0.3f ns: %s is %b (%s)", $realtime, names[index],
                   outputs[12 - index], moment);
      end
  endtask

  initial begin
    #0.025;
    forever begin
      if (armed) begin
        samples++;
        count_unknowns("sample");
      end
      #0.05;
    end
  end

  // RESET CHECKS
  task automatic expect_idle(input string moment);
    count_unknowns(moment);
    check(code === 4'd8 && trim === 5'd16 && trk_now === 1'b0 && trk_best === 1'b0
          && strobe === 1'b0 && cal_done === 1'b0, moment);
  endtask

  always @(clk)
    if (armed && rst_n === 1'b0) begin
      #0.01;
      if (rst_n === 1'b0) expect_idle("reset held, clock edge");
    end

  // Inputs go unknown as soon as rst_n falls and are driven again 0.2 ns before release.
  task automatic pulse_reset(input real hold, input string where);
    rst_n = 1'b0;
    cal_start = 1'bx;
    cmp = 1'bx;
    #0.01 expect_idle({where, ", reset asserted"});
    #(hold - 0.21);
    cal_start = 1'b0;
    #0.2 rst_n = 1'b1;
    #0.01 expect_idle({where, ", reset released"});
    repeat (6) begin
      @(negedge clk);
      expect_idle({where, ", after release"});
    end
  endtask

  // SEARCHES
  task automatic launch();
    @(negedge clk);
    strobes = 0;
    #0.13 cal_start = 1'b1;
    #2.2 cal_start = 1'b0;
  endtask

  task automatic finish(input string where);
    for (int cycle = 0; cycle < 100 && !(strobes == STEPS + 16 && cal_done === 1'b1); cycle++)
      @(posedge clk);
    check(cal_done === 1'b1, {where, ", search finishes"});
    check(strobes == STEPS + 16, {where, ", offset phase and 16 codes searched"});
    #0.01 check(code === taken, {where, ", last code taken is applied"});
    count_unknowns({where, ", cal_done"});
  endtask

  // SUMMARY
  task automatic report();
    check(phases == PHASES, $sformatf("%0d of %0d phases ran", phases, PHASES));
    check(samples >= int'(($realtime - 0.21) / 0.05) - 1, $sformatf("%0d samples", samples));
    summary();
  endtask

  initial begin
    #(WATCHDOG);
    check(1'b0, "watchdog");
    report();
  end

  initial begin
    // Power-up with the clock stopped
    #0.2 rst_n = 1'b0;
    #0.01 armed = 1'b1;
    expect_idle("power-up, clock stopped");
    #2.0 expect_idle("power-up, clock stopped");
    phases++;

    // Clock starts under reset, pins unknown, floating or high
    clock_on = 1'b1;
    cal_start = 1'bz;
    repeat (3) @(negedge clk);
    cal_start = 1'b1;
    cmp = 1'bz;
    repeat (3) @(negedge clk);
    cal_start = 1'bx;
    cmp = 1'b1;
    repeat (3) @(negedge clk);
    cmp = 1'bx;
    phases++;

    // Release with cmp still unknown
    #0.17 cal_start = 1'b0;
    #0.2 rst_n = 1'b1;
    #0.01 expect_idle("power-up, reset released");
    repeat (20) begin
      @(negedge clk);
      expect_idle("power-up, idle after release");
    end
    phases++;

    launch();
    finish("first search");
    phases++;

    // Resets in the offset phase and in mid-search, each followed by an idle check
    launch();
    @(posedge trk_best) #0.3;
    pulse_reset(0.9, "best hold of the offset phase");
    phases++;

    launch();
    wait (strobes == 3);
    repeat (2) @(posedge clk);
    #0.01;
    pulse_reset(1.1, "trim decision of the offset phase");
    phases++;

    launch();
    wait (strobes == STEPS + 3);
    @(posedge trk_now) #0.2;
    pulse_reset(1.7, "now hold of code 3");
    phases++;

    launch();
    wait (strobes == STEPS + 6);
    @(posedge strobe) #0.1;
    pulse_reset(0.3, "strobe of code 6, reset shorter than a clock cycle");
    phases++;

    launch();
    wait (strobes == STEPS + 1);
    @(posedge trk_best) #0.2;
    pulse_reset(5.0, "best hold of code 0");
    phases++;

    launch();
    wait (strobes == STEPS + 9);
    @(posedge clk);
    pulse_reset(2.0, "rising clock edge in code 9, released on a rising edge");
    phases++;

    launch();
    wait (strobes == STEPS + 12);
    @(negedge clk);
    pulse_reset(2.5, "falling clock edge in code 12, released on a rising edge");
    phases++;

    launch();
    wait (strobes == STEPS + 15);
    @(posedge strobe) #0.2;
    pulse_reset(1.0, "strobe of code 15");
    phases++;

    launch();
    @(posedge cal_done);
    pulse_reset(1.3, "rising edge of cal_done");
    phases++;

    // cal_start held high across a release starts one search
    launch();
    finish("search before a reset in idle");
    repeat (3) @(negedge clk);
    rst_n = 1'b0;
    cal_start = 1'bx;
    cmp = 1'bx;
    #0.01 expect_idle("idle after a search, reset asserted");
    #2.0 cal_start = 1'b1;
    #0.3 rst_n = 1'b1;
    strobes = 0;
    finish("cal_start high across release");
    cal_start = 1'b0;
    phases++;

    report();
  end

endmodule
