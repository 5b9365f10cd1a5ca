// Successive-approximation search for the 6-bit trim code.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       tclk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       cmp,      // vref above atest
    output logic [5:0] code,
    output logic       done
);

    // RESET
    logic clear_n;

    assign clear_n = rst_n & test_en;

    // START-UP WAIT
    // The thermometer count also serves as the reset synchronizer. Every other
    // register holds its reset value until the count is full, so a release next
    // to a tclk edge costs at most one extra cycle of wait.
    logic [3:0] wait_count;
    logic       ready;

    always_ff @(posedge tclk or negedge clear_n)
        if (!clear_n)
            wait_count <= '0;
        else
            wait_count <= {wait_count[2:0], 1'b1};

    assign ready = wait_count[3];

    // SEARCH
    // The trial code for a bit is set one edge before the edge that decides it,
    // so vref has a whole tclk period to settle. The MSB trial is set by reset
    // and settles through the wait.
    logic [5:0] trial;  // one-hot, bit under decision

    always_ff @(posedge tclk or negedge clear_n)
        if (!clear_n) begin
            trial <= 6'b100000;
            code  <= 6'b100000;
        end else if (ready && trial != '0) begin
            code  <= (cmp ? code & ~trial : code) | (trial >> 1);
            trial <= trial >> 1;
        end

    assign done = (trial == '0);

endmodule
