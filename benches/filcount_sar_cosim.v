// ==============================================================================
// filcount_sar_cosim.v  SAR control wrapped for ngspice d_cosim
// ==============================================================================
// The ivlng shim maps the top module's inputs, in declaration order, onto
// the d_cosim input vector and its outputs onto the output vector. Each
// vector port goes most significant bit first, and a port may hold no more
// than 32 bits, so the outputs stay as separate ports.
// The shim reports a time reversal when ngspice steps back by more than one
// precision tick after Icarus has moved on. A 100 ps precision keeps the
// few-picosecond step rejections at clock edges below that tick.

`timescale 1ns/100ps

module filcount_sar_cosim (
    input  wire        clk,
    input  wire        start,
    input  wire        reset_n,
    input  wire        comparator,
    output wire [13:0] dac_p,
    output wire [13:0] dac_n,
    output wire        comparator_enable,
    output wire        done,
    output wire [9:0]  code
);

    // Power-on reset
    // Pulse reset low at 1 ns. The shim sets every input to 0 before the
    // flops wait on it, so a deck that holds reset_n low from time zero
    // gives no falling edge and would leave the outputs unknown.
    reg power_on_n;

    initial begin
        power_on_n = 1'b1;
        #1 power_on_n = 1'b0;
        #1 power_on_n = 1'b1;
    end

    filcount_sar logic_core (
        .clk               (clk),
        .reset_n           (reset_n & power_on_n),
        .start             (start),
        .comparator        (comparator),
        .dac_p             (dac_p),
        .dac_n             (dac_n),
        .comparator_enable (comparator_enable),
        .done              (done),
        .code              (code)
    );

endmodule
