// Check counters shared by the self-checking benches.
int checks = 0;
int failures = 0;

task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
        failures++;
        $display("FAIL %s at %0t", what, $time);
    end
endtask
