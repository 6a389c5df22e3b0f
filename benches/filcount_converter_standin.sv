// ==============================================================================
// filcount_converter_standin.sv  Real-number CDAC around the SAR control
// ==============================================================================
// Stands in for the column model's converter, with its ports, until that
// lands. Each element's weight at the hold node comes from CDAC_FILE, one
// "SIDE ELEMENT FF" line a side and element with bridge and parasitic lines.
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
    // C_S of 750 fF and the 20 fF top-plate wiring estimate only scale the
    // gain, so the DNL does not depend on them.
    localparam real HOLD_LOAD_FF = 770.0;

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
    function automatic void load_weights();
        real capacitance [0:1][0:13];
        real bridge [0:1];
        real parasitic [0:1];
        bit  seen [0:1][0:15];
        real lsb_total, hold_total, referred [0:13];
        string side, element;
        real value;
        int  file, fields, side_index, element_index;

        file = $fopen(CDAC_FILE, "r");
        if (file == 0)
            $fatal(1, "cannot read CDAC_FILE '%s'", CDAC_FILE);
        foreach (seen[s, e])
            seen[s][e] = 1'b0;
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
            if (element == "bridge") begin
                bridge[side_index] = value;
                element_index = 14;
            end else if (element == "parasitic") begin
                parasitic[side_index] = value;
                element_index = 15;
            end else if ($sscanf(element, "d%d", element_index) == 1
                         && element_index >= 0 && element_index <= 13) begin
                capacitance[side_index][element_index] = value;
            end else
                $fatal(1, "unknown element '%s'", element);
            seen[side_index][element_index] = 1'b1;
        end
        $fclose(file);
        foreach (seen[s, e])
            if (!seen[s][e])
                $fatal(1, "CDAC_FILE lacks side %0d element %0d", s, e);

        for (int s = 0; s < 2; s++) begin
            lsb_total = bridge[s] + parasitic[s];
            for (int k = 0; k < 5; k++)
                lsb_total += capacitance[s][k];
            hold_total = HOLD_LOAD_FF + bridge[s] * (lsb_total - bridge[s]) / lsb_total;
            for (int k = 0; k < 14; k++) begin
                referred[k] = (k < 5) ? capacitance[s][k] * bridge[s] / lsb_total
                                      : capacitance[s][k];
                if (k >= 5)
                    hold_total += capacitance[s][k];
            end
            for (int k = 0; k < 14; k++)
                if (s == 0)
                    weight_p[k] = REFERENCE * referred[k] / hold_total;
                else
                    weight_n[k] = REFERENCE * referred[k] / hold_total;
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
