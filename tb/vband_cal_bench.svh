// The logic under test, the check counters and the closing summary shared by the
// calibration logic benches. Included inside a bench module after its clk, rst_n,
// cal_start and cmp, whose start values differ between the benches.
// tb/run_logic.sh reads the two summary lines.

logic [3:0] code;
logic       trk_now;
logic       trk_best;
logic       strobe;
logic       cal_done;
logic [4:0] trim;

vband_cal dut (.*);

int passed = 0;
int failed = 0;
int reset_unknowns = 0;

task automatic check(input logic condition, input string what);
  if (condition === 1'b1) passed++;
  else begin
    failed++;
    if (failed <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
  end
endtask

// $fatal would print after the closing line, so the exit code is set this way.
task automatic summary();
  $display("reset_unknowns = %0d", reset_unknowns);
  $display("%0d passed, %0d failed", passed, failed);
  $finish_and_return(failed > 0);
endtask
