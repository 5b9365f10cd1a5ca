// Shift register that reads the found trim code out on sdo.
`timescale 1ns / 1ps

module trim_shift (
    input  logic       tclk,
    input  logic       rst_n,
    input  logic       shift_en,
    input  logic [5:0] code,
    output logic       sdo
);

    logic [5:0] data;
    logic       shifting;  // first shift edge has passed
    logic [5:0] word;

    // SHIFT
    // Until the first shift edge the word is the live code, so sdo already shows
    // the MSB. The tester samples sdo just before each rising tclk edge, and its
    // samples before shift edges 1 to 6 are bits 5 down to 0.
    assign word = shifting ? data : code;
    assign sdo  = word[5];

    always_ff @(posedge tclk or negedge rst_n)
        if (!rst_n) begin
            data     <= '0;
            shifting <= 1'b0;
        end else begin
            shifting <= shift_en;
            if (shift_en)
                data <= {word[4:0], 1'b0};
        end

endmodule
