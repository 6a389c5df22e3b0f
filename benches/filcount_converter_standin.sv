// ==============================================================================
// filcount_converter_standin.sv  Real-number CDAC around the SAR control
// ==============================================================================
// Stands in for the column model's converter, with its ports, until that
// lands. Each element's weight at the hold node comes from CDAC_FILE, one
// "SIDE ELEMENT FF" line a side for d0..d13, bridge, dummy, parasitic, top
// and an optional load.
// The comparator is ideal and decides on the hold-node difference.

`timescale 1ns/1ps

module filcount_converter #(parameter string CDAC_FILE = "") (
    input  real        hold_p,
    input  real        hold_n,
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    output logic       done,
    output logic [9:0] code
);

    localparam real REFERENCE = 0.25;
    // C_S and the comparator input, when the file gives no load
    localparam real LOAD_FF = 769.2;
    localparam int  BRIDGE = 14, DUMMY = 15, PARASITIC = 16, TOP = 17, LOAD = 18;

    real         weight_p [0:13];
    real         weight_n [0:13];
    real         sample_p = 0.0;
    real         sample_n = 0.0;
    real         level_p, level_n;
    logic [13:0] dac_p, dac_n;
    logic [13:0] idle_p = '0;
    logic [13:0] idle_n = '0;
    logic        comparator;
    logic        comparator_enable;

    // Weights from the capacitances
    // A plate moving by the reference moves the hold node by
    // REFERENCE C (MSB ? C_LL : C_B) / (C_HH C_LL - C_B^2).
    function automatic void load_weights();
        real capacitance [0:1][0:18];
        bit  seen [0:1][0:18];
        real hold_total, lsb_total, determinant, weight;
        string side, element;
        real value;
        int  file, fields, side_index, element_index;

        file = $fopen(CDAC_FILE, "r");
        if (file == 0)
            $fatal(1, "cannot read CDAC_FILE '%s'", CDAC_FILE);
        foreach (seen[s, e])
            seen[s][e] = (e == LOAD);
        capacitance[0][LOAD] = LOAD_FF;
        capacitance[1][LOAD] = LOAD_FF;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %s %f\n", side, element, value);
            if (fields <= 0)
                break;
            if (fields != 3)
                $fatal(1, "unreadable CDAC line after '%s %s'", side, element);
            if (side == "p")
                side_index = 0;
            else if (side == "n")
                side_index = 1;
            else
                $fatal(1, "unknown side '%s'", side);
            if (element == "bridge")
                element_index = BRIDGE;
            else if (element == "dummy")
                element_index = DUMMY;
            else if (element == "parasitic")
                element_index = PARASITIC;
            else if (element == "top")
                element_index = TOP;
            else if (element == "load")
                element_index = LOAD;
            else if ($sscanf(element, "d%d", element_index) != 1
                     || element_index < 0 || element_index > 13)
                $fatal(1, "unknown element '%s'", element);
            capacitance[side_index][element_index] = value;
            seen[side_index][element_index] = 1'b1;
        end
        $fclose(file);
        foreach (seen[s, e])
            if (!seen[s][e])
                $fatal(1, "CDAC_FILE lacks side %0d element %0d", s, e);

        for (int s = 0; s < 2; s++) begin
            hold_total = capacitance[s][BRIDGE] + capacitance[s][TOP] + capacitance[s][LOAD];
            lsb_total = capacitance[s][BRIDGE] + capacitance[s][DUMMY] + capacitance[s][PARASITIC];
            for (int k = 0; k < 14; k++)
                if (k < 5)
                    lsb_total += capacitance[s][k];
                else
                    hold_total += capacitance[s][k];
            determinant = hold_total * lsb_total - capacitance[s][BRIDGE] ** 2;
            for (int k = 0; k < 14; k++) begin
                weight = REFERENCE * capacitance[s][k] / determinant
                         * ((k < 5) ? capacitance[s][BRIDGE] : lsb_total);
                if (s == 0)
                    weight_p[k] = weight;
                else
                    weight_n[k] = weight;
            end
        end
    endfunction

    initial load_weights();

    // SAR control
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

    // Hold voltages and idle words at the opening edge
    always @(posedge clk)
        if (reset_n && start && !control.busy) begin
            sample_p <= hold_p;
            sample_n <= hold_n;
            idle_p   <= dac_p;
            idle_n   <= dac_n;
        end

    // Hold nodes under the trial word
    always @(dac_p or dac_n or sample_p or sample_n or idle_p or idle_n) begin
        level_p = sample_p;
        level_n = sample_n;
        for (int k = 0; k < 14; k++) begin
            level_p += weight_p[k] * (real'(dac_p[k]) - real'(idle_p[k]));
            level_n += weight_n[k] * (real'(dac_n[k]) - real'(idle_n[k]));
        end
        comparator = (level_p > level_n);
    end

endmodule
