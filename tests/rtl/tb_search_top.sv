`timescale 1ns / 1ps

module tb_search_top;

    localparam realtime PERIOD = 500_000;  // 2 kHz tclk

    logic       tclk = 1'b0;
    logic       cmp;
    logic [5:0] code;
    logic       sdo;
    logic       done;
    logic       rst_n;
    logic       test_en;
    logic       shift_en;
    logic [5:0] trim;
    int         target = 45;

    search_top top (.*);

    always #(PERIOD / 2) tclk = ~tclk;

    assign cmp = code > target;

    `include "checks.svh"

    // One run of the tester, with its default release or +release_ns=.
    initial begin
        if ($test$plusargs("target_13"))
            target = 13;
        @(posedge rst_n);
        check($realtime >= 99_999, $sformatf("rst_n released at %0t", $time));
        @(negedge test_en);
        #1;
        check(trim == target, $sformatf("tester wrote %0d to trim, expected %0d", trim, target));
        check(code == target, $sformatf("code %0d in normal mode, expected %0d", code, target));
        check(!shift_en && rst_n, "shift_en low and rst_n high at the end");
        check($realtime < 20 * PERIOD, $sformatf("readout finished at %0t", $time));
        $display("%s tb_search_top: %0d checks, %0d failures", failures == 0 ? "PASS" : "FAIL", checks, failures);
        if (failures != 0)
            $fatal(1, "tb_search_top failed");
        $finish;
    end

    initial begin
        #(40 * PERIOD);
        $display("FAIL tb_search_top: timed out");
        $fatal(1, "tb_search_top timed out");
    end

endmodule
