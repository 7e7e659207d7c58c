// Pass and fail counting for the testbenches, included inside the testbench module

integer passed = 0;
integer failed = 0;

task automatic check(input logic condition, input string what);
  if (condition === 1'b1) begin
    passed = passed + 1;
  end else begin
    failed = failed + 1;
    $display("FAIL at %0t: %s", $time, what);
  end
endtask

task automatic report;
  $display("%0d passed, %0d failed", passed, failed);
  if (failed != 0)
    $fatal(1, "%0d checks failed", failed);
  $finish;
endtask
