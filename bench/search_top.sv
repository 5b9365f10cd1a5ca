`timescale 1ns / 1ps

module search_top (
    input  logic       tclk,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       sdo,
    output logic       done,
    output logic       rst_n,
    output logic       test_en,
    output logic       shift_en,
    output logic [5:0] trim
);

    tester bench (
        .tclk     (tclk),
        .sdo      (sdo),
        .done     (done),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .shift_en (shift_en),
        .trim     (trim)
    );

    trim_logic dut (
        .tclk     (tclk),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .cmp      (cmp),
        .shift_en (shift_en),
        .trim     (trim),
        .code     (code),
        .sdo      (sdo),
        .done     (done)
    );

endmodule
