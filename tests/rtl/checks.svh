// Bench check counters, included inside a bench module

int checks = 0;
int failures = 0;

task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
        failures++;
        $display("FAIL at %0t: %s", $time, what);
    end
endtask

task automatic finish_bench();
    $display("SUMMARY checks=%0d failures=%0d", checks, failures);
    if (checks == 0 || failures != 0)
        $fatal(1, "FAIL %0d of %0d checks", failures, checks);
    $finish;
endtask
