`timescale 1ns / 1ps

module tester #(
    parameter realtime RELEASE = 100_000  // rst_n release in ns, overridden by +release_ns=
) (
    input  logic       tclk,
    input  logic       sdo,
    input  logic       done,
    output logic       rst_n,
    output logic       test_en,
    output logic       shift_en,
    output logic [5:0] trim
);

    realtime    release_at;
    logic [5:0] word;

    initial begin
        rst_n    = 1'b1;
        test_en  = 1'b1;
        shift_en = 1'b0;
        trim     = 6'd0;
        word     = 6'd0;

        // RESET
        // rst_n falls just after time zero. A reset that is already low when the
        // design starts gives its registers no falling edge, and they stay unknown.
        #1;
        rst_n = 1'b0;
        release_at = RELEASE;
        void'($value$plusargs("release_ns=%f", release_at));
        #(release_at - $realtime);
        rst_n = 1'b1;

        // SEARCH
        wait (done === 1'b1);

        // READOUT
        // sdo is read when tclk rises, before the edge has moved it, so the six
        // reads are the values just ahead of shift edges 1 to 6, MSB first.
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
    end

endmodule
