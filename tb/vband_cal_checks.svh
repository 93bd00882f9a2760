// Check counters and the closing summary shared by the calibration logic benches.
// Included inside a bench module. tb/run_logic.sh reads the two summary lines.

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
