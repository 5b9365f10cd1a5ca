`timescale 1ns / 1ps

module tb_trim_logic;

    localparam realtime PERIOD = 500_000;  // 2 kHz tclk
    localparam realtime SETTLE = 450_000;  // vref settling after a code change
    localparam realtime STROBE = 1_000;    // tester strobe ahead of a rising edge

    // DUT
    logic       tclk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test_en = 1'b1;
    logic       cmp;
    logic       shift_en = 1'b0;
    logic [5:0] trim = 6'd0;
    logic [5:0] code;
    logic       sdo;
    logic       done;

    trim_logic dut (.*);

    always #(PERIOD / 2) tclk = ~tclk;

    // COMPARATOR
    // vref follows the code with a transport delay, so a decision made on a code
    // that was not held for a whole period reads the previous code.
    real  target;
    real  vref;
    logic cmp_model;
    int   override;  // 0 model, 1 high, 2 low, 3 toggling
    logic toggle = 1'b0;

    function automatic real vref_of(input int value);
        return 0.662 + 0.030 * $ln((5.0 + value) / 5.0);
    endfunction

    always @(code) vref <= #(SETTLE) vref_of(code);
    always #37_000 toggle = ~toggle;

    assign cmp_model = vref > target;
    assign cmp = override == 1 ? 1'b1 :
                 override == 2 ? 1'b0 :
                 override == 3 ? toggle : cmp_model;

    // CHECKS
    `include "checks.svh"
    logic reset_seen = 1'b0;

    // Icarus 13 returns 1 from $isunknown on a concatenation, so the reduction is used.
    always @(negedge rst_n) #1 reset_seen = 1'b1;

    always @(code or sdo or done or posedge tclk or negedge tclk)
        if (reset_seen && (^{code, sdo, done}) === 1'bx) begin
            failures++;
            $display("FAIL unknown output code=%b sdo=%b done=%b at %0t", code, sdo, done, $time);
        end

    // TESTER ACTIONS
    // Release rst_n at a given phase after a falling edge, so that edge 1 follows.
    task automatic release_reset(input realtime phase);
        @(negedge tclk);
        rst_n = 1'b0;
        #(phase);
        rst_n = 1'b1;
    endtask

    // Counts rising edges until done.
    task automatic wait_done(output int edges);
        edges = 0;
        while (!done && edges < 40) begin
            @(posedge tclk);
            #1;
            edges++;
        end
    endtask

    task automatic read_code(output logic [5:0] value);
        @(negedge tclk);
        shift_en = 1'b1;
        for (int i = 0; i < 6; i++) begin
            #(PERIOD / 2 - STROBE);
            value = {value[4:0], sdo};
            @(negedge tclk);
        end
        shift_en = 1'b0;
    endtask

    // The target sits 30% of a step above the vref of its code.
    function automatic real target_of(input int value);
        return vref_of(value) + 0.3 * (vref_of(value + 1) - vref_of(value));
    endfunction

    // One search from reset to readout.
    task automatic search(input int expect_code, input realtime phase, input string name,
                          output logic [5:0] readback);
        int edges;
        release_reset(phase);
        wait_done(edges);
        check(edges == 10, $sformatf("%s: done after %0d edges, expected 10", name, edges));
        check(code == expect_code, $sformatf("%s: found %0d, expected %0d", name, code, expect_code));
        repeat (3) @(posedge tclk);
        #1;
        check(code == expect_code && done, $sformatf("%s: code or done not held", name));
        read_code(readback);
        check(readback == expect_code, $sformatf("%s: read back %0d, expected %0d", name, readback, expect_code));
    endtask

    // Targets for the immediate start, and edges after which a reset cuts the search.
    function automatic int corner_of(input int k);
        return k == 0 ? 0 : k == 1 ? 13 : k == 2 ? 40 : 63;
    endfunction

    function automatic int stop_of(input int k);
        return 5 + 2 * k;
    endfunction

    initial begin
        logic [5:0] readback;
        int         edges;
        override = 0;
        target = 0.0;

        // EVERY TARGET
        for (int value = 0; value < 64; value++) begin
            target = target_of(value);
            search(value, 0.37 * PERIOD, $sformatf("target %0d", value), readback);
        end

        // READBACK ORDER
        target = target_of(13);
        search(13, 0.2 * PERIOD, "readback of 13", readback);
        check(readback !== 6'd26, "readback of 13 is not shifted by one");

        // IMMEDIATE START
        // cmp is forced through the wait and handed to the model just after edge 4.
        for (int mode = 1; mode <= 3; mode++)
            for (int k = 0; k < 4; k++) begin
                target = target_of(corner_of(k));
                override = mode;
                fork
                    search(corner_of(k), 0.05 * PERIOD,
                           $sformatf("immediate start mode %0d target %0d", mode, corner_of(k)), readback);
                    begin
                        @(posedge rst_n);
                        repeat (4) @(posedge tclk);
                        #10;
                        override = 0;
                    end
                join
            end

        // RELEASE AT THE EDGE
        target = target_of(40);
        @(posedge tclk);
        rst_n = 1'b0;
        @(negedge tclk);
        #(PERIOD / 2);
        rst_n = 1'b1;
        wait_done(edges);
        check(edges >= 10 && edges <= 11, $sformatf("release at an edge: done after %0d edges", edges));
        check(code == 40, $sformatf("release at an edge: found %0d, expected 40", code));

        // RESET MID-SEARCH
        for (int k = 0; k < 3; k++) begin
            target = target_of(22);
            release_reset(0.3 * PERIOD);
            repeat (stop_of(k)) @(posedge tclk);
            #(PERIOD / 4);
            rst_n = 1'b0;
            #1;
            check(code == 6'b100000 && !done, $sformatf("reset after edge %0d: not cleared at once", stop_of(k)));
            #(PERIOD / 10);
            rst_n = 1'b1;
            wait_done(edges);
            check(edges == 10, $sformatf("reset after edge %0d: done after %0d edges", stop_of(k), edges));
            check(code == 22, $sformatf("reset after edge %0d: found %0d, expected 22", stop_of(k), code));
        end

        // TEST MODE OFF
        target = target_of(50);
        search(50, 0.5 * PERIOD, "before test mode off", readback);
        @(negedge tclk);
        trim = 6'd9;
        test_en = 1'b0;
        #1;
        check(code == 6'd9 && !done, "test_en low selects the trim pins and clears done");
        trim = 6'd54;
        #1;
        check(code == 6'd54, "trim pins pass through");
        repeat (12) @(posedge tclk);
        #1;
        check(code == 6'd54 && !done, "search held while test_en is low");

        // TEST MODE ON MID-SEARCH
        test_en = 1'b1;
        target = target_of(31);
        repeat (6) @(posedge tclk);
        #(PERIOD / 4);
        test_en = 1'b0;
        #(PERIOD / 4);
        test_en = 1'b1;
        wait_done(edges);
        check(edges == 10, $sformatf("test_en pulse mid-search: done after %0d edges", edges));
        check(code == 31, $sformatf("test_en pulse mid-search: found %0d, expected 31", code));

        // SUMMARY
        $display("%s tb_trim_logic: %0d checks, %0d failures", failures == 0 ? "PASS" : "FAIL", checks, failures);
        if (failures != 0)
            $fatal(1, "tb_trim_logic failed");
        $finish;
    end

endmodule
