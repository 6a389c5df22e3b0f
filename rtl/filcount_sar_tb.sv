// ==============================================================================
// filcount_sar_tb.sv  Self-checking bench for the SAR control and converter
// ==============================================================================
// The first part drives the SAR control alone against an ideal comparator that
// compares an input word with the word that dac_n encodes. The second part
// converts hold voltages through a converter around the same RTL and checks
// every code. The clock runs only around each conversion, as on the column.
// Compiling with +define+CONVERTER=filcount_converter and the column model's
// files puts the model's converter in place of the ideal one below.

`timescale 1ps/1ps

// Array and references of one CDAC side
`define FILCOUNT_VREF_VOLTS   0.25
`define FILCOUNT_UNIT_FARADS  (49.0e-15 / 32.0)
`define FILCOUNT_TOTAL_FARADS 2.34e-12

`ifndef CONVERTER
`define CONVERTER filcount_converter_ideal

// ==============================================================================
// Ideal converter
// ==============================================================================
// Each DAC control switches its elements' bottom plates from VREFN to VREFP, so
// a hold node moves by VREF times the switched share of its side's array. The
// comparator decides on the falling edge and reads 0 while disabled.

module filcount_converter_ideal #(parameter string CDAC_FILE = "") (
    input  real        hold_p,
    input  real        hold_n,
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    output logic       done,
    output logic [9:0] code
);

    localparam real SIDE_LSB_VOLTS =
        `FILCOUNT_VREF_VOLTS * `FILCOUNT_UNIT_FARADS / `FILCOUNT_TOTAL_FARADS;

    // Code width in hold difference, read by the bench
    real lsb_volts = 2.0 * SIDE_LSB_VOLTS;

    logic [13:0] dac_p;
    logic [13:0] dac_n;
    logic        comparator_enable;
    logic        comparator = 1'b0;
    real         sample_p   = 0.0;
    real         sample_n   = 0.0;

    filcount_sar sar (
        .clk, .reset_n, .start, .comparator,
        .dac_p, .dac_n, .comparator_enable, .done, .code
    );

    // Switched units of one side
    function automatic int units(input logic [13:0] controls);
        int total = 0;
        for (int index = 0; index < 14; index++)
            total += controls[index] * ((index < 7) ? (1 << index) : 128);
        return total;
    endfunction

    // Hold nodes float from the start edge
    always @(posedge clk)
        if (start && !comparator_enable) begin
            sample_p = hold_p;
            sample_n = hold_n;
        end

    // Comparator on the falling edge
    always @(negedge clk or negedge comparator_enable)
        comparator <= comparator_enable &&
                      (sample_p + SIDE_LSB_VOLTS * (units(dac_p) - 511) >=
                       sample_n + SIDE_LSB_VOLTS * (units(dac_n) - 512));

endmodule
`endif

// ==============================================================================
// Bench
// ==============================================================================

module filcount_sar_tb;

    localparam time HALF_PERIOD  = 31250;
    localparam int  SPARE_EDGES  = 2;
    localparam real COMMON_VOLTS = 0.55;

    // Steps per event at the hold nodes, smallest and largest, and the
    // pedestal at 0 events. The pedestal keeps each level a quarter code or
    // more from a code boundary.
    localparam real SMALL_STEP_VOLTS = 1.8e-3;
    localparam real LARGE_STEP_VOLTS = 3.2e-3;
    // The code width is the converter's own, taken once it has weighed its
    // elements, so that the expected codes follow its gain.
    real LSB_VOLTS;
    real PEDESTAL_VOLTS;
    initial begin
        #1;
        LSB_VOLTS      = converter.lsb_volts;
        PEDESTAL_VOLTS = 0.25 * LSB_VOLTS;
    end

    logic        clk        = 1'b0;
    logic        reset_n;
    logic        start      = 1'b0;
    logic        comparator = 1'b0;
    logic [13:0] dac_p;
    logic [13:0] dac_n;
    logic        comparator_enable;
    logic        done;
    logic [9:0]  code;

    logic        converter_clk     = 1'b0;
    logic        converter_reset_n;
    logic        converter_start   = 1'b0;
    logic        converter_done;
    logic [9:0]  converter_code;
    real         hold_p            = COMMON_VOLTS;
    real         hold_n            = COMMON_VOLTS;

    int passed         = 0;
    int failed         = 0;
    int input_word     = 0;
    int edge_count     = 0;
    int done_rises     = 0;
    int done_edge      = 0;
    int unknown_events = 0;
    bit watching           = 1'b0;
    bit converter_watching = 1'b0;

    filcount_sar dut (.*);

    `CONVERTER converter (
        .hold_p, .hold_n,
        .clk     (converter_clk),
        .reset_n (converter_reset_n),
        .start   (converter_start),
        .done    (converter_done),
        .code    (converter_code)
    );

    // Controls to word
    function automatic int word_of(input logic [13:0] controls);
        int elements = 0;
        for (int index = 7; index < 14; index++)
            elements += controls[index];
        return elements * 128 + controls[6:0];
    endfunction

    function automatic bit thermometer_valid(input logic [13:0] controls);
        int elements = 0;
        for (int index = 7; index < 14; index++)
            elements += controls[index];
        return controls[13:7] == 7'((1 << elements) - 1);
    endfunction

    // Unknown output test
    // Reduce with exclusive or, because $isunknown of a concatenation wider
    // than 32 bits reports a known vector as unknown in Icarus 13.
    function automatic bit outputs_unknown;
        return (^{dac_p, dac_n, comparator_enable, done, code}) === 1'bx;
    endfunction

    function automatic bit converter_unknown;
        return (^{converter_done, converter_code}) === 1'bx;
    endfunction

    // Result tally
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // Ideal comparator
    // It decides on the falling edge and holds through the rising edge, as
    // the latch does, and reads 0 whenever it is disabled.
    always @(negedge clk or negedge comparator_enable)
        comparator <= comparator_enable && (input_word >= word_of(dac_n));

    // Output monitors
    always @(dac_p or dac_n or comparator_enable or done or code)
        if (watching && outputs_unknown())
            unknown_events++;

    always @(converter_done or converter_code)
        if (converter_watching && converter_unknown())
            unknown_events++;

    always @(posedge done) begin
        done_rises++;
        done_edge = edge_count;
    end

    always @(posedge converter_done) begin
        done_rises++;
        done_edge = edge_count;
    end

    // Idle state checks
    task automatic check_idle(input string where);
        check(!outputs_unknown(),
              {where, ": outputs known"});
        check(comparator_enable == 1'b0, {where, ": enable low"});
        check(word_of(dac_n) == 512 && thermometer_valid(dac_n),
              {where, ": dac_n encodes 512"});
        check(word_of(dac_p) == 511 && thermometer_valid(dac_p),
              {where, ": dac_p encodes 511"});
    endtask

    // One rising edge
    task automatic rise;
        clk = 1'b1;
        edge_count++;
        #(HALF_PERIOD);
        clk = 1'b0;
        #(HALF_PERIOD);
    endtask

    // One conversion of the control alone
    task automatic convert(input int value);
        string label;
        label      = $sformatf("input %0d", value);
        input_word = value;
        edge_count = 0;
        done_rises = 0;
        done_edge  = 0;
        #(HALF_PERIOD) start = 1'b1;
        #(HALF_PERIOD);
        for (int edge_index = 1; edge_index <= 12 + SPARE_EDGES; edge_index++) begin
            clk = 1'b1;
            edge_count++;
            #1000;
            if (edge_index == 1)
                start = 1'b0;
            check(word_of(dac_p) == 1023 - word_of(dac_n),
                  $sformatf("%s edge %0d: dac_p is the complement", label, edge_index));
            check(thermometer_valid(dac_p) && thermometer_valid(dac_n),
                  $sformatf("%s edge %0d: thermometer fill", label, edge_index));
            if (edge_index < 12) begin
                check(comparator_enable == 1'b1 && done == 1'b0,
                      $sformatf("%s edge %0d: enable high, done low", label, edge_index));
            end else begin
                check(comparator_enable == 1'b0 && done == 1'b1,
                      $sformatf("%s edge %0d: enable low, done high", label, edge_index));
            end
            #(HALF_PERIOD - 1000);
            clk = 1'b0;
            #(HALF_PERIOD);
        end
        // Clock stopped
        #1000000;
        check(code == 10'(value), $sformatf("%s: code %0d", label, code));
        check(done == 1'b1, $sformatf("%s: done held", label));
        check(done_rises == 1, $sformatf("%s: done rose %0d times", label, done_rises));
        check(done_edge == 12, $sformatf("%s: done rose at edge %0d", label, done_edge));
        check_idle(label);
    endtask

    // Ideal code of a hold difference
    function automatic int ideal_code(input real difference);
        real steps;
        steps = $floor(difference / LSB_VOLTS);
        if (steps < -512.0)
            return 0;
        if (steps > 511.0)
            return 1023;
        return 512 + $rtoi(steps);
    endfunction

    // One conversion of hold voltages
    task automatic convert_hold(input real difference, input string label);
        int expected;
        expected   = ideal_code(difference);
        hold_p     = COMMON_VOLTS + difference / 2.0;
        hold_n     = COMMON_VOLTS - difference / 2.0;
        edge_count = 0;
        done_rises = 0;
        done_edge  = 0;
        #(HALF_PERIOD) converter_start = 1'b1;
        #(HALF_PERIOD);
        for (int edge_index = 1; edge_index <= 12 + SPARE_EDGES; edge_index++) begin
            converter_clk = 1'b1;
            edge_count++;
            #1000;
            if (edge_index == 1)
                converter_start = 1'b0;
            #(HALF_PERIOD - 1000);
            converter_clk = 1'b0;
            #(HALF_PERIOD);
        end
        // Clock stopped
        #250000;
        check(converter_code == 10'(expected),
              $sformatf("%s: code %0d, expected %0d", label, converter_code, expected));
        check(converter_done == 1'b1 && done_rises == 1 && done_edge == 12,
              $sformatf("%s: done rose %0d times, last at edge %0d",
                        label, done_rises, done_edge));
        check(!converter_unknown(), {label, ": outputs known"});
    endtask

    // Test sequence
    int inputs[$] = '{0, 1, 511, 512, 513, 1022, 1023,
                      2, 64, 127, 128, 255, 256, 341, 383, 384,
                      639, 640, 682, 767, 768, 895, 896, 1000};
    int seed = 20251;

    initial begin
        for (int index = 0; index < 16; index++)
            inputs.push_back($urandom(seed) % 1024);

        // Reset
        // Drive reset from x to 0 after time zero, so that the flops see a
        // falling edge whatever order the processes start in.
        #100 reset_n = 1'b0;
        converter_reset_n = 1'b0;
        #900;
        watching           = 1'b1;
        converter_watching = 1'b1;
        check_idle("after reset");
        check(done == 1'b0, "after reset: done low");
        check(!converter_unknown() && converter_done == 1'b0,
              "converter after reset: outputs known, done low");
        #1000 reset_n = 1'b1;
        converter_reset_n = 1'b1;
        #1000;
        check_idle("after reset release");
        check(!converter_unknown(), "converter after reset release: outputs known");

        foreach (inputs[index])
            convert(inputs[index]);

        // Reset during a conversion
        input_word = 700;
        #(HALF_PERIOD) start = 1'b1;
        #(HALF_PERIOD) rise();
        start = 1'b0;
        repeat (4) rise();
        check(comparator_enable == 1'b1, "mid conversion: enable high");
        reset_n = 1'b0;
        #1000;
        check_idle("reset mid conversion");
        check(done == 1'b0, "reset mid conversion: done low");
        #1000 reset_n = 1'b1;
        convert(700);

        // Known event counts at the smallest and largest step
        for (int events = 0; events <= 40; events++)
            convert_hold(PEDESTAL_VOLTS + events * SMALL_STEP_VOLTS,
                         $sformatf("%0d events, small step", events));
        for (int events = 0; events <= 40; events++)
            convert_hold(PEDESTAL_VOLTS + events * LARGE_STEP_VOLTS,
                         $sformatf("%0d events, large step", events));

        // Ramp through every code at its centre, then past each end
        for (int value = 0; value < 1024; value++)
            convert_hold((value - 511.5) * LSB_VOLTS, $sformatf("ramp code %0d", value));
        convert_hold(-600.0 * LSB_VOLTS, "below the range");
        convert_hold(600.0 * LSB_VOLTS, "above the range");

        check(unknown_events == 0, $sformatf("%0d unknown output events", unknown_events));
        $display("%0d unknown outputs", unknown_events);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
