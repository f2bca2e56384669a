// Shared bench checks

// Count and print a failed check
task automatic check(input bit condition, input string label);
    if (!condition) begin
        failures++;
        $display("FAIL %s", label);
    end
endtask
