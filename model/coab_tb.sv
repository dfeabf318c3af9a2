`timescale 1ns / 1ps

module coab_tb;
    real vdd, temp, vref, ibn100, ibn200, idd;
    logic en, pd, ready;
    logic [5:0] trim;
    int errors = 0;

    coab dut (.*);

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            errors++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    // no unknown output from the first update on
    always @(ready, vref, idd) begin
        if ($time > 0) begin
            check(!$isunknown(ready), "ready is unknown");
            check(vref == vref && idd == idd, "an output is not a number");
        end
    end

    real previous;

    initial begin
        vdd = 0.0;
        temp = 27.0;
        trim = 6'd32;
        en = 1'bx;
        pd = 1'bx;
        #10;
        check(vref == 0.0 && ready === 1'b0, "output before power-up");

        // power-up
        en = 1'b1;
        pd = 1'b0;
        for (int step = 1; step <= 33; step++) begin
            vdd = 0.1 * step;
            #30;
        end
        #100_000;
        check(ready === 1'b0 && vref > 0.0 && vref < 1.0, "settled too early after power-up");
        #1_000_000;
        check(ready === 1'b1, "not ready 1 ms after power-up");
        check(vref > 0.95 && vref < 1.1, "vref out of range after power-up");
        check(ibn200 > 1.9 * ibn100 && ibn200 < 2.1 * ibn100, "sink ratio");
        check(idd > 0.1e-6 && idd < 3e-6, "supply current");

        // power-down
        pd = 1'b1;
        #2_000;
        check(vref == 0.0 && ibn100 == 0.0 && ibn200 == 0.0 && ready === 1'b0, "outputs in power-down");
        check(idd < 1e-8, "supply current in power-down");

        // enable
        pd = 1'b0;
        en = 1'b0;
        #2_000;
        check(vref == 0.0 && ready === 1'b0, "outputs with enable low");
        en = 1'b1;
        #50_000;
        check(ready === 1'b0, "ready at once after enable");
        #1_000_000;
        check(ready === 1'b1 && vref > 0.95, "not ready 1 ms after enable");

        // trim rises with the code
        trim = 6'd0;
        #2_000;
        previous = vref;
        for (int code = 1; code < 64; code++) begin
            trim = code;
            #2_000;
            check(vref > previous, $sformatf("vref does not rise from code %0d to %0d", code - 1, code));
            check(vref < previous * 1.003, $sformatf("trim step above 0.3%% at code %0d", code));
            previous = vref;
        end

        if (errors == 0) $display("PASS coab_tb");
        else $display("FAIL coab_tb: %0d errors", errors);
        $finish;
    end
endmodule
