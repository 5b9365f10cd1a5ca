// Top of the trim logic, with the search, the readout and the code select.
`timescale 1ns / 1ps

module trim_logic (
    input  logic       tclk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       cmp,
    input  logic       shift_en,
    input  logic [5:0] trim,
    output logic [5:0] code,
    output logic       sdo,
    output logic       done
);

    logic [5:0] found;

    // SEARCH
    trim_sar search (
        .tclk    (tclk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .cmp     (cmp),
        .code    (found),
        .done    (done)
    );

    // READOUT
    trim_shift readout (
        .tclk     (tclk),
        .rst_n    (rst_n),
        .shift_en (shift_en),
        .code     (found),
        .sdo      (sdo)
    );

    // CODE SELECT
    assign code = test_en ? found : trim;

endmodule
