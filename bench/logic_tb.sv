`timescale 1ns / 1ps

module logic_tb;

    localparam realtime SLOW = 500_000;          // 2 kHz tclk
    localparam realtime FAST = 50_000;           // 20 kHz tclk
    localparam realtime STROBE = 1_000;          // sdo read ahead of a rising edge
    localparam realtime TRIM_SETTLE = 2_000_000; // vref settling after a trim pin change
    localparam real     TRIM_ERROR = 1e-4;       // V, vref error allowed at TRIM_SETTLE
    localparam int      DONE_EDGE = 10;          // 4 edges of wait, then 6 decisions
    localparam logic [5:0] RESET_CODE = 6'b100000;

    // DUT
    real        vdd = 1.8;
    real        temp = 27.0;
    real        atest = 0.7;
    real        iload = 0.0;
    logic       test_en = 1'b1;
    logic       test_sel = 1'b0;
    logic       tclk = 1'b0;
    logic       rst_n = 1'b1;
    logic       shift_en = 1'b0;
    logic [5:0] trim = '0;
    real        vref;
    logic       sdo;
    logic       done;

    wander_volt dut (
        .vdd      (vdd),
        .temp     (temp),
        .atest    (atest),
        .iload    (iload),
        .test_en  (test_en),
        .test_sel (test_sel),
        .tclk     (tclk),
        .rst_n    (rst_n),
        .shift_en (shift_en),
        .trim     (trim),
        .vref     (vref),
        .sdo      (sdo),
        .done     (done)
    );

    realtime period = SLOW;

    always #(period / 2) tclk = ~tclk;

    // CHECKS
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t", what, $realtime);
        end
    endtask

    // UNKNOWN OUTPUTS
    // Counted from 1 ns after the first reset, once the registers have cleared, and
    // judged as one check at the end.
    logic reset_seen = 1'b0;
    int   unknown_events = 0;

    always @(negedge rst_n) #1 reset_seen = 1'b1;

    always @(dut.code or sdo or done or posedge tclk)
        if (reset_seen && (^{dut.code, sdo, done}) === 1'bx) begin
            unknown_events++;
            $display("FAIL unknown output code=%b sdo=%b done=%b at %0t", dut.code, sdo, done, $realtime);
        end

    // EXPECTED CODE
    // The search is replayed on the model's own DC values and comparator offset.
    function automatic real dc_vref(input logic [5:0] value);
        return dut.core_voltage(value, temp) + dut.buffer_offset(temp);
    endfunction

    function automatic logic [5:0] expected_code(input real target);
        logic [5:0] value = '0;
        for (int index = 5; index >= 0; index--) begin
            value[index] = 1'b1;
            if (dc_vref(value) - target > dut.cmp_offset)
                value[index] = 1'b0;
        end
        return value;
    endfunction

    // Lowest atest at which the search keeps a code.
    function automatic real threshold(input logic [5:0] value);
        return dc_vref(value) - dut.cmp_offset;
    endfunction

    // TESTER ACTIONS
    task automatic pulse_reset;
        @(negedge tclk);
        rst_n = 1'b0;
        #(period / 4);
        rst_n = 1'b1;
    endtask

    // Rising edges from here until done, 0 if done is already high, DONE_EDGE + 10 if it never rises.
    task automatic count_edges(output int edges);
        edges = 0;
        while (done !== 1'b1 && edges < DONE_EDGE + 10) begin
            @(posedge tclk);
            #1;
            edges++;
        end
    endtask

    // sdo is read STROBE ahead of shift edges 1 to 6, MSB first.
    task automatic read_bit(inout logic [5:0] word);
        @(negedge tclk);
        #(period / 2 - STROBE);
        word = {word[4:0], sdo};
        @(posedge tclk);
    endtask

    task automatic read_word(output logic [5:0] word);
        word = 'x;
        @(negedge tclk);
        shift_en = 1'b1;
        #(period / 2 - STROBE);
        word = {word[4:0], sdo};
        @(posedge tclk);
        repeat (5)
            read_bit(word);
        @(negedge tclk);
        shift_en = 1'b0;
    endtask

    // One search from a reset pulse to the read-back word.
    task automatic search(input real target, input string name, output logic [5:0] word);
        int         edges;
        logic [5:0] expect_code;
        atest = target;
        expect_code = expected_code(target);
        pulse_reset;
        count_edges(edges);
        check(edges == DONE_EDGE, $sformatf("%s: done after %0d edges, expected %0d", name, edges, DONE_EDGE));
        read_word(word);
        check(word === expect_code,
              $sformatf("%s: read back %0d, expected %0d (atest %.6f V)", name, word, expect_code, target));
        check(dut.code === word && done === 1'b1,
              $sformatf("%s: code %b done %b after readout, word %b", name, dut.code, done, word));
    endtask

    // WATCHDOG
    initial begin
        #5s;
        $display("ERROR logic_tb did not finish");
        $fatal(1);
    end

    initial begin
        logic [5:0] word;
        real        low;
        real        high;
        real        targets[$];
        int         edges;
        logic [5:0] values[$];

        // TARGETS ACROSS THE TRIM RANGE
        // An even grid from 2 mV below the first threshold to 2 mV above the last, then
        // atest 20 uV either side of the thresholds at both ends and mid-range, and
        // two far outside the range.
        low  = threshold(6'd0) - 2e-3;
        high = threshold(6'd63) + 2e-3;
        for (int index = 0; index < 48; index++)
            targets.push_back(low + (high - low) * index / 47.0);
        values = '{6'd0, 6'd1, 6'd31, 6'd32, 6'd62, 6'd63};
        foreach (values[index]) begin
            targets.push_back(threshold(values[index]) - 2e-5);
            targets.push_back(threshold(values[index]) + 2e-5);
        end
        targets.push_back(threshold(6'd0) - 0.05);
        targets.push_back(threshold(6'd63) + 0.05);
        foreach (targets[index])
            search(targets[index], $sformatf("target %0d", index), word);

        // RESET DURING A DECISION
        // rst_n falls a quarter period after edge 5, 7 or 9 and stays low across two edges.
        values = '{6'd5, 6'd7, 6'd9};
        foreach (values[index]) begin
            atest = (threshold(6'd21 + 13 * index) + threshold(6'd22 + 13 * index)) / 2.0;
            pulse_reset;
            repeat (values[index]) @(posedge tclk);
            #(period / 4);
            rst_n = 1'b0;
            #1;
            check(dut.code === RESET_CODE && done === 1'b0,
                  $sformatf("reset after edge %0d: code %b done %b", values[index], dut.code, done));
            repeat (2) @(posedge tclk);
            #1;
            check(dut.code === RESET_CODE && done === 1'b0,
                  $sformatf("reset held after edge %0d: code %b done %b", values[index], dut.code, done));
            @(negedge tclk);
            #(period / 4);
            rst_n = 1'b1;
            count_edges(edges);
            check(edges == DONE_EDGE,
                  $sformatf("search after reset at edge %0d: done after %0d edges", values[index], edges));
            read_word(word);
            check(word === expected_code(atest),
                  $sformatf("search after reset at edge %0d: read back %0d, expected %0d",
                            values[index], word, expected_code(atest)));
        end

        // FAST TCLK
        // At 20 kHz vref has 50 us to settle, so any code is taken, as long as it is defined.
        @(negedge tclk);
        period = FAST;
        targets = '{threshold(6'd0) - 2e-3, (threshold(6'd40) + threshold(6'd41)) / 2.0, threshold(6'd63) + 2e-3};
        foreach (targets[index]) begin
            atest = targets[index];
            pulse_reset;
            count_edges(edges);
            check(edges == DONE_EDGE, $sformatf("fast tclk %0d: done after %0d edges", index, edges));
            check(!$isunknown(dut.code) && !$isunknown(sdo) && done === 1'b1,
                  $sformatf("fast tclk %0d: code %b sdo %b done %b", index, dut.code, sdo, done));
            read_word(word);
            check(!$isunknown(word) && word === dut.code,
                  $sformatf("fast tclk %0d: read back %b, code %b", index, word, dut.code));
        end
        @(negedge tclk);
        period = SLOW;
        @(negedge tclk);

        // TEST_EN LOW DURING A READOUT
        // trim_shift is cleared by rst_n alone, so the word loaded at the first shift edge
        // is still shifted out while test_en is low. trim_sar is held in reset, so code
        // follows trim and done is low until test_en rises, and then the search starts
        // again from its wait.
        atest = (threshold(6'd45) + threshold(6'd46)) / 2.0;
        search(atest, "before test_en low", word);
        word = 'x;
        @(negedge tclk);
        shift_en = 1'b1;
        #(period / 2 - STROBE);
        word = {word[4:0], sdo};
        @(posedge tclk);
        repeat (2)
            read_bit(word);
        #(period / 4);
        trim = 6'd17;
        test_en = 1'b0;
        #1;
        check(dut.code === 6'd17 && done === 1'b0 && !$isunknown(sdo),
              $sformatf("test_en low in a readout: code %b done %b sdo %b", dut.code, done, sdo));
        repeat (3)
            read_bit(word);
        @(negedge tclk);
        shift_en = 1'b0;
        check(word === expected_code(atest),
              $sformatf("test_en low in a readout: read back %0d, expected %0d", word, expected_code(atest)));
        trim = 6'd58;
        #1;
        check(dut.code === 6'd58, $sformatf("test_en low: code %b does not follow trim 58", dut.code));
        repeat (3) @(posedge tclk);
        #1;
        check(dut.code === 6'd58 && done === 1'b0 && !$isunknown(sdo)
              && dut.logic_block.search.code === RESET_CODE,
              $sformatf("test_en low: code %b done %b sdo %b search %b", dut.code, done, sdo,
                        dut.logic_block.search.code));
        @(negedge tclk);
        #(period / 4);
        test_en = 1'b1;
        #1;
        check(dut.code === RESET_CODE && done === 1'b0,
              $sformatf("test_en high again: code %b done %b", dut.code, done));
        count_edges(edges);
        check(edges == DONE_EDGE, $sformatf("test_en high again: done after %0d edges", edges));
        read_word(word);
        check(word === expected_code(atest),
              $sformatf("test_en high again: read back %0d, expected %0d", word, expected_code(atest)));

        // TRIM PINS IN NORMAL MODE
        trim = word;
        @(negedge tclk);
        test_en = 1'b0;
        #1;
        check(dut.code === word && done === 1'b0, $sformatf("normal mode: code %b done %b", dut.code, done));
        values = '{6'd0, 6'd63, 6'd13, 6'd14, 6'd40, 6'd39, word};
        foreach (values[index]) begin
            #(123_456);
            trim = values[index];
            #1;
            check(dut.code === values[index], $sformatf("trim %0d: code %b", values[index], dut.code));
            #(TRIM_SETTLE);
            check(vref == vref && vref - dc_vref(values[index]) < TRIM_ERROR
                  && dc_vref(values[index]) - vref < TRIM_ERROR,
                  $sformatf("trim %0d: vref %.6f V, model %.6f V", values[index], vref, dc_vref(values[index])));
            check(done === 1'b0 && !$isunknown(sdo), $sformatf("trim %0d: done %b sdo %b", values[index], done, sdo));
        end

        // SUMMARY
        check(unknown_events == 0, $sformatf("%0d unknown output events", unknown_events));
        $display("bench_checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
