// Testbench checks

// count a check and print its result
function automatic void check(input bit condition, input string name);
    checks++;
    if (condition) begin
        $display("  check %s: ok", name);
    end else begin
        failures++;
        $display("  check %s: FAILED", name);
    end
endfunction

function automatic bit enabled(input string name);
    return selected == "all" || selected == name;
endfunction
