// ==============================================================================
// filcount_converter.sv  Real-number split CDACs and comparator under the SAR
// ==============================================================================
// Each side's hold node H carries the MSB elements d13..d5, the bridge C_B,
// the top-plate wiring and the load, which is everything else on the node
// (the sampling capacitor C_S, the comparator input and the clamp). Its
// LSB-side node L carries the LSB elements d4..d0, the dummy, the LSB-side
// parasitic and C_B. A plate that switches from VREFN = 0 to VREFP moves the
// two floating nodes by the charge balance
//     C_HH dV_H - C_B dV_L = sum over MSB plates of C_k dV_k
//     C_LL dV_L - C_B dV_H = sum over LSB plates of C_k dV_k
// with C_HH and C_LL the totals on each node, so
//     dV_H = VREFP (C_LL Q_msb + C_B Q_lsb) / (C_HH C_LL - C_B^2).
// The inputs are the hold voltages with the words that the SAR holds when a
// conversion opens. The comparator decides on each falling clock edge while
// the SAR enables it, with an input offset and a fresh Gaussian noise draw.
//
// CDAC_FILE holds one "side element capacitance_fF" line for each side (p
// or n) and element (d0 to d13, bridge, dummy, parasitic, top, and the
// optional load). The parasitic, top and load may be 0, where a schematic
// has no wiring or the top load holds C_S. With "" the nominal typical
// values are used.
// Icarus 13 cannot bind a parameter name into a string parameter override,
// so pass CDAC_FILE a literal or a macro.

`timescale 1ns/1ps

module filcount_converter #(
    parameter string CDAC_FILE   = "",
    parameter real   REFERENCE_V = 0.25,   // VREFP, VREFN at 0
    parameter real   OFFSET_MV   = 0.0,    // comparator input offset
    parameter real   NOISE_UV    = 0.0,    // comparator input noise, rms a decision
    parameter int    SEED        = 2
) (
    input  real  hold_p, hold_n,   // hold-node voltages at the start of a conversion, V
    input  logic clk, reset_n, start,
    output logic done,
    output logic [9:0] code
);

    // Elements of one side, after the controls d0..d13
    localparam int BRIDGE    = 14;
    localparam int DUMMY     = 15;
    localparam int PARASITIC = 16;
    localparam int TOP       = 17;
    localparam int LOAD      = 18;
    localparam int ELEMENTS  = 19;
    localparam int P = 0;
    localparam int N = 1;

    // Capacitance of side s and element e at [s * ELEMENTS + e], fF
    real capacitance [0:2*ELEMENTS-1];

    logic [13:0] dac_p, dac_n;
    real         opening_p, opening_n;
    logic        comparator;
    logic        comparator_enable;
    logic        converting;
    integer      seed = SEED;

    // --------------------------------------------------------------------------
    // SAR control
    // --------------------------------------------------------------------------

    filcount_sar control (
        .clk               (clk),
        .reset_n           (reset_n),
        .start             (start),
        .comparator        (comparator),
        .dac_p             (dac_p),
        .dac_n             (dac_n),
        .comparator_enable (comparator_enable),
        .done              (done),
        .code              (code)
    );

    // --------------------------------------------------------------------------
    // Capacitances
    // --------------------------------------------------------------------------

    // The nominal typical values are the units of 48.96 fF and 24.64 fF, the
    // bridge and wiring of the CDAC netlist, and a load of C_S with 20 fF of
    // comparator input and clamp, which gives the 0.325 mV LSB of the
    // typical corner.
    task automatic nominal();
        real units [0:13];
        units = '{1, 2, 4, 8, 16, 1, 2, 4, 4, 4, 4, 4, 4, 4};
        for (int side = 0; side < 2; side++) begin
            for (int k = 0; k < 14; k++)
                capacitance[side*ELEMENTS + k] = units[k] * (k < 5 ? 24.64 : 48.96);
            capacitance[side*ELEMENTS + BRIDGE]    = 52.76;
            capacitance[side*ELEMENTS + DUMMY]     = 24.64;
            capacitance[side*ELEMENTS + PARASITIC] = 8.0;
            capacitance[side*ELEMENTS + TOP]       = 20.0;
            capacitance[side*ELEMENTS + LOAD]      = 769.2;
        end
    endtask

    function automatic int element_index(input string name);
        int k;
        // Icarus 13 compares a string with case labels as bit vectors, so
        // the names are compared one by one.
        if (name == "bridge")    return BRIDGE;
        if (name == "dummy")     return DUMMY;
        if (name == "parasitic") return PARASITIC;
        if (name == "top")       return TOP;
        if (name == "load")      return LOAD;
        for (k = 0; k < 14; k++)
            if (name == $sformatf("d%0d", k))
                return k;
        return -1;
    endfunction

    // Every element of both sides must be listed, the load may be left out.
    task automatic read_file();
        integer file, count, line;
        string  side_name, element_name;
        real    value;
        int     side, element;
        bit     listed [0:2*ELEMENTS-1];
        file = $fopen(CDAC_FILE, "r");
        if (file == 0)
            $fatal(1, "filcount_converter: cannot open %s", CDAC_FILE);
        for (int i = 0; i < 2*ELEMENTS; i++)
            listed[i] = (i % ELEMENTS == LOAD);
        line = 0;
        while (!$feof(file)) begin
            line++;
            count = $fscanf(file, "%s %s %f\n", side_name, element_name, value);
            if (count != 3)
                $fatal(1, "filcount_converter: line %0d of %s is not 'side element capacitance_fF'",
                       line, CDAC_FILE);
            side    = (side_name == "p") ? P : (side_name == "n") ? N : -1;
            element = element_index(element_name);
            if (side < 0 || element < 0 || !(value > 0.0 || (element >= PARASITIC && value == 0.0)))
                $fatal(1, "filcount_converter: line %0d of %s names no side and element: %s %s %f",
                       line, CDAC_FILE, side_name, element_name, value);
            capacitance[side*ELEMENTS + element] = value;
            listed[side*ELEMENTS + element] = 1;
        end
        $fclose(file);
        for (int i = 0; i < 2*ELEMENTS; i++)
            if (!listed[i])
                $fatal(1, "filcount_converter: %s lists no element %0d of side %s",
                       CDAC_FILE, i % ELEMENTS, (i < ELEMENTS) ? "p" : "n");
    endtask

    initial begin
        nominal();
        if (CDAC_FILE != "")
            read_file();
        weigh();
    end

    // --------------------------------------------------------------------------
    // Hold-node shift of one side's word, V
    // --------------------------------------------------------------------------

    // The shift of a word is the sum of the weights of its controls at 1, each
    // weight being the hold node's move when that plate alone goes to VREFP.
    // It is tabulated for each side over the upper and the lower seven
    // controls, since Icarus spends most of the model's time in loops.
    real upper [0:255];    // side s, controls 13..7 at [s * 128 + word[13:7]]
    real lower [0:255];    // side s, controls 6..0 at [s * 128 + word[6:0]]
    real lsb_volts;        // code width in hold difference, both full scales over 1023

    task automatic weigh();
        real c_hh, c_ll, c_b, determinant;
        real weight [0:13];
        int  base;
        for (int side = 0; side < 2; side++) begin
            base = side * ELEMENTS;
            c_b  = capacitance[base + BRIDGE];
            c_hh = c_b + capacitance[base + TOP] + capacitance[base + LOAD];
            c_ll = c_b + capacitance[base + DUMMY] + capacitance[base + PARASITIC];
            for (int k = 0; k < 14; k++)
                if (k >= 5) c_hh = c_hh + capacitance[base + k];
                else        c_ll = c_ll + capacitance[base + k];
            determinant = c_hh * c_ll - c_b * c_b;
            for (int k = 0; k < 14; k++)
                weight[k] = REFERENCE_V * capacitance[base + k] * (k >= 5 ? c_ll : c_b) / determinant;
            for (int half = 0; half < 128; half++) begin
                upper[side*128 + half] = 0.0;
                lower[side*128 + half] = 0.0;
                for (int k = 0; k < 7; k++) begin
                    if (half[k]) upper[side*128 + half] = upper[side*128 + half] + weight[k + 7];
                    if (half[k]) lower[side*128 + half] = lower[side*128 + half] + weight[k];
                end
            end
        end
        lsb_volts = (upper[127] + lower[127] + upper[255] + lower[255]) / 1023.0;
    endtask

    function real shift(input int side, input logic [13:0] word);
        shift = upper[side*128 + word[13:7]] + lower[side*128 + word[6:0]];
    endfunction

    // --------------------------------------------------------------------------
    // Comparator
    // --------------------------------------------------------------------------

    // The words present at the first decision are those of the inputs.
    always @(negedge clk or negedge reset_n) begin
        real input_p, input_n, noise;
        if (!reset_n) begin
            comparator <= 1'b0;
            converting <= 1'b0;
        end else if (comparator_enable) begin
            if (!converting) begin
                opening_p  = shift(P, dac_p);
                opening_n  = shift(N, dac_n);
                converting <= 1'b1;
            end
            input_p = hold_p + shift(P, dac_p) - opening_p;
            input_n = hold_n + shift(N, dac_n) - opening_n;
            noise   = NOISE_UV * 1.0e-6 * $dist_normal(seed, 0, 1000000) * 1.0e-6;
            comparator <= (input_p - input_n + OFFSET_MV * 1.0e-3 + noise > 0.0);
        end else begin
            converting <= 1'b0;
        end
    end

endmodule
