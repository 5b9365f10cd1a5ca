// Testbench that runs the trim search on the model, then its code sweep at 0, 27 and 70 C.
`timescale 1ns / 1ps

`ifndef MODEL_FIT
`define MODEL_FIT
`endif

module model_tb;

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
    logic [5:0] word;
    real        sweep_temps[3] = '{0.0, 27.0, 70.0};

    wander_volt #(`MODEL_FIT) dut (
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

    always #250us tclk = ~tclk;  // 2 kHz

    initial begin
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("target=%f", atest));

        // SEARCH AT 27 C
        #1us rst_n = 1'b0;
        #100us rst_n = 1'b1;
        wait (done === 1'b1);

        // READOUT
        @(negedge tclk);
        shift_en = 1'b1;
        repeat (6) begin
            @(posedge tclk);
            word = {word[4:0], sdo};
        end
        @(negedge tclk);
        shift_en = 1'b0;
        trim = word;

        // NORMAL MODE
        @(negedge tclk);
        test_en = 1'b0;
        #5ms;
        if ($isunknown(word)) begin
            $display("FAIL model search: code read back is unknown");
            $finish;
        end
        $display("search code %0d vref %.7f", word, vref);

        // CODE SWEEP
        foreach (sweep_temps[index]) begin
            temp = sweep_temps[index];
            for (int code = 0; code < 64; code++) begin
                trim = code;
                #1ms;
                $display("sweep %0.1f %0d %.7f", temp, code, vref);
            end
        end
        $finish;
    end

endmodule
