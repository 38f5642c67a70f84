// Case bookkeeping shared by the unit testbenches; the includer declares passed, failed and errors.
task automatic check(input bit condition, input string message);
  if (!condition) begin
    errors++;
    if (errors <= 5)
      $display("  %s at %t", message, $realtime);
  end
endtask

task automatic begin_case();
  errors = 0;
endtask

task automatic end_case(input string name);
  if (errors == 0) begin
    passed++;
    $display("PASS %s", name);
  end else begin
    failed++;
    $display("FAIL %s: %0d errors", name, errors);
  end
endtask
