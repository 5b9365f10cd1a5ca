// Real-number model of wander-volt, around the trim logic itself.
`timescale 1ns / 1ps

// The fitted parameters default to bench model's fit at tt, with the core extracted.
// BYPASS_TAU, BYPASS_HOLD, GOOD_HEADROOM and VDD_MIN are estimates, not fitted.
module wander_volt #(
    // CORE: vcore = a(T) + b(T) ln(5 + code), with dT = T - 27 C
    parameter real A0           = 0.60852,     // V
    parameter real A1           = -3.9355e-4,  // V/C
    parameter real A2           = -5.7904e-7,  // V/C^2
    parameter real B0           = 0.030812,    // V per e-fold of native width
    parameter real B1           = 1.3069e-4,   // V/C
    parameter real B2           = 2.4497e-7,   // V/C^2

    // FILTER
    parameter real FILTER_TAU   = 1.29e-3,     // s, bypass open
    parameter real BYPASS_TAU   = 2e-6,        // s, bypass closed
    parameter real BYPASS_HOLD  = 300e-6,      // s, timer after the supply turns good or a code edge
    parameter real GOOD_HEADROOM = 0.66,       // V, vdd above vcore at which the supply turns good

    // BUFFER: vref = vfilt + vos(T), vos = O0 + O1 dT + O2 dT^2
    parameter real O0           = 3.1203e-4,   // V
    parameter real O1           = 2.8988e-7,   // V/C
    parameter real O2           = -2.4319e-9,  // V/C^2
    parameter real BUFFER_TAU   = 4.04e-6,     // s, small-signal follower
    parameter real SOURCE_LIMIT = 41.3e-6,     // A, load sourced with vref within 1%

    // COMPARATOR: cmp is high when its signal input exceeds atest by more than the offset
    parameter real CMP_OFFSET   = -5e-5,       // V

    parameter real VDD_MIN      = 1.2,         // V, below it the analog blocks are off
    parameter real STEP         = 5e-6         // s, time step of the analog state
) (
    input  real        vdd,
    input  real        temp,             // C
    input  real        atest,
    input  real        iload,            // A, sourced out of vref
    input  logic       test_en,
    input  logic       test_sel,
    input  logic       tclk,
    input  logic       rst_n,
    input  logic       shift_en,
    input  logic [5:0] trim,
    output real        vref,
    output logic       sdo,
    output logic       done
);

    // COEFFICIENTS
    // Held as variables so that a testbench can draw a sample's spread into them.
    real a0 = A0, a1 = A1, a2 = A2;
    real b0 = B0, b1 = B1, b2 = B2;
    real o0 = O0, o1 = O1, o2 = O2;
    real cmp_offset = CMP_OFFSET;

    logic [5:0] code;
    logic       cmp;
    logic       powered;
    logic       good;
    real        vcore, vfilt, vout, sig;
    real        hold_until;

    function automatic real core_voltage(input logic [5:0] value, input real celsius);
        real delta;
        delta = celsius - 27.0;
        return (a0 + a1 * delta + a2 * delta * delta)
             + (b0 + b1 * delta + b2 * delta * delta) * $ln(5.0 + value);
    endfunction

    function automatic real buffer_offset(input real celsius);
        real delta;
        delta = celsius - 27.0;
        return o0 + o1 * delta + o2 * delta * delta;
    endfunction

    function automatic real settle(input real from, input real to, input real tau);
        return to + (from - to) * $exp(-STEP / tau);
    endfunction

    // TRIM LOGIC
    trim_logic logic_block (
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

    // BYPASS TIMER
    // The timer counts only while the supply is good, when the bypass switches on vcore are
    // well on. It is held empty below that, and any code edge or the end of test mode restarts
    // it, as the kicks on the core's timer node do.
    assign powered = vdd >= VDD_MIN;
    assign good = powered && vdd >= core_voltage(code, temp) + GOOD_HEADROOM;

    initial hold_until = 0.0;

    always @(code or posedge good or negedge test_en)
        hold_until = $realtime * 1e-9 + BYPASS_HOLD;

    // ANALOG STATE
    // Every STEP the core follows its code and temperature, the filter and the buffer
    // settle towards their inputs, and the comparator decides.
    initial begin
        vcore = 0.0;
        vfilt = 0.0;
        vout  = 0.0;
        vref  = 0.0;
        sig   = 0.0;
        cmp   = 1'b0;
        forever begin
            #(STEP * 1e9);
            if (!powered) begin
                vcore = 0.0;
                vfilt = 0.0;
                vout  = 0.0;
            end else begin
                vcore = core_voltage(code, temp);
                vfilt = settle(vfilt, vcore,
                               (test_en === 1'b1 || !good || $realtime * 1e-9 < hold_until) ? BYPASS_TAU : FILTER_TAU);
                vout  = settle(vout, vfilt + buffer_offset(temp), BUFFER_TAU);
            end

            // Past its limit the buffer sources a fixed current, taken here into a resistive load.
            vref = (iload > SOURCE_LIMIT) ? vout * SOURCE_LIMIT / iload : vout;

            // test mux and comparator
            sig = test_sel ? vfilt : vref;
            cmp = (test_en === 1'b1 && powered) ? (sig - atest > cmp_offset) : 1'b0;
        end
    end

endmodule
