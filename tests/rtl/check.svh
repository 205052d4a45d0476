// PASS/FAIL lines and the closing tally, included inside a testbench module

int passed = 0;
int failed = 0;

task automatic check(input string name, input bit ok);
  if (ok) begin
    passed++;
    $display("PASS %s", name);
  end else begin
    failed++;
    $display("FAIL %s", name);
  end
endtask

task automatic tally();
  $display("%0d passed, %0d failed", passed, failed);
endtask
