// Shared check counter for the directed RTL benches: each bench ends with finish_checks().
int checks = 0;
int failures = 0;

task automatic check(input bit ok, input string what);
  checks++;
  if (!ok) begin
    failures++;
    $display("FAIL %s", what);
  end
endtask

task automatic finish_checks(input string bench);
  if (failures == 0) $display("PASS %s: %0d checks", bench, checks);
  else               $display("FAIL %s: %0d of %0d checks failed", bench, failures, checks);
  $finish;
endtask
