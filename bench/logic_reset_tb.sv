`timescale 1ns / 1ps

module logic_reset_tb;

    localparam realtime PERIOD = 500_000;  // 2 kHz tclk
    localparam realtime KNOWN = 1_000;     // inputs leave their unknown start
    localparam realtime ASSERT = 100_000;  // rst_n falls

    real vdd = 1.8;
    real temp = 27.0;
    real atest = 0.7;
    real iload = 0.0;

    int samples = 0;
    int unknown_outputs = 0;
    int finished = 0;

    // SCENARIOS
    // One model for each level of test_en and shift_en, all from time zero, so that
    // every register starts unknown. The logic inputs start unknown too and reach
    // their levels after time zero, which gives each asynchronous clear an edge.
    for (genvar scenario = 0; scenario < 4; scenario++) begin : run
        localparam logic TEST_EN = scenario[1];
        localparam logic SHIFT_EN = scenario[0];

        logic       test_en;
        logic       test_sel;
        logic       tclk;
        logic       rst_n;
        logic       shift_en;
        logic [5:0] trim;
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

        task automatic sample(input string phase);
            logic [8:0] outputs;
            outputs = {dut.code, sdo, done, dut.cmp};
            samples++;
            foreach (outputs[index])
                if ($isunknown(outputs[index]))
                    unknown_outputs++;
            if (vref != vref)
                unknown_outputs++;
            if ($isunknown(outputs) || vref != vref)
                $display("FAIL test_en %b shift_en %b %s: code %b sdo %b done %b cmp %b vref %f",
                         TEST_EN, SHIFT_EN, phase, dut.code, sdo, done, dut.cmp, vref);
        endtask

        initial begin
            #(KNOWN);
            tclk = 1'b0;
            forever #(PERIOD / 2) tclk = ~tclk;
        end

        initial begin
            #(KNOWN);
            rst_n    = 1'b1;
            test_en  = TEST_EN;
            test_sel = 1'b0;
            shift_en = SHIFT_EN;
            trim     = 6'b010110;

            // RESET LOW
            #(ASSERT - KNOWN);
            rst_n = 1'b0;
            #1;
            sample("rst_n just low");
            repeat (2) @(posedge tclk);
            #1;
            sample("rst_n low across two edges");

            // RELEASE
            @(negedge tclk);
            #(PERIOD / 4);
            rst_n = 1'b1;
            #1;
            sample("just after release");
            @(posedge tclk);
            #1;
            sample("first edge after release");
            repeat (2) @(posedge tclk);
            #1;
            sample("third edge after release");
            finished++;
        end
    end

    // WATCHDOG
    initial begin
        #(20 * PERIOD);
        $display("ERROR logic_reset_tb did not finish");
        $fatal(1);
    end

    initial begin
        wait (finished == 4);
        $display("reset_samples = %0d", samples);
        $display("reset_x_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
