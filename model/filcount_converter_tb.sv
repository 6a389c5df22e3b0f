// ==============================================================================
// filcount_converter_tb.sv  Transition levels of the column converter
// ==============================================================================
// Compile with -DCDAC_FILE='"FILE"' for the CDAC capacitances. Icarus
// does not bind a parameter into a string parameter, so a macro carries it.
// Plusargs: +levels=FILE (written, one "CODE VOLTS" line for each code 1 to
// 1023), +resolution=N (search steps an LSB, default 256).
// A SAR converter with a deterministic comparator is monotonic, so the
// transition into each code is found by bisection. A ramp of one point a
// code first brackets every transition.

`timescale 1ns/1ps

`ifndef CDAC_FILE
`define CDAC_FILE ""
`endif

module filcount_converter_tb;

    localparam real COMMON_MODE = 0.55;
    localparam real SEARCH_LIMIT = 0.5;
    localparam int  SEARCH_STEPS = 48;
    localparam int  TIMEOUT_CYCLES = 40;

    real        hold_p = COMMON_MODE;
    real        hold_n = COMMON_MODE;
    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       start = 1'b0;
    logic       done;
    logic [9:0] code;

    string levels_file;

    // 16 MHz conversion clock
    always #31.25 clk = ~clk;

    filcount_converter #(.CDAC_FILE(`CDAC_FILE)) converter (
        .hold_p  (hold_p),
        .hold_n  (hold_n),
        .clk     (clk),
        .reset_n (reset_n),
        .start   (start),
        .done    (done),
        .code    (code)
    );

    // One conversion of a differential input
    task automatic convert(input real difference, output int result);
        int cycles;
        hold_p = COMMON_MODE + difference / 2.0;
        hold_n = COMMON_MODE - difference / 2.0;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (done !== 1'b1) begin
            @(negedge clk);
            cycles++;
            if (cycles > TIMEOUT_CYCLES)
                $fatal(1, "converter gave no done within %0d cycles", TIMEOUT_CYCLES);
        end
        if ($isunknown(code))
            $fatal(1, "converter gave an unknown code at %g V", difference);
        result = code;
    endtask

    // Lowest input that reaches a code, by bisection
    task automatic threshold(input int target, output real level);
        real low, high, middle;
        int  result;
        low = -SEARCH_LIMIT;
        high = SEARCH_LIMIT;
        for (int step = 0; step < SEARCH_STEPS; step++) begin
            middle = (low + high) / 2.0;
            convert(middle, result);
            if (result >= target)
                high = middle;
            else
                low = middle;
        end
        level = high;
    endtask

    initial begin
        real first, last, tolerance, low, high, middle;
        real ramp_level [0:1023];
        int  ramp_code [0:1023];
        int  result, file, point, conversions, resolution;

        // Arguments
        if (!$value$plusargs("levels=%s", levels_file))
            $fatal(1, "no +levels=FILE");
        if (!$value$plusargs("resolution=%d", resolution))
            resolution = 256;
        if (resolution < 2)
            $fatal(1, "resolution %0d is below 2", resolution);

        // Reset
        repeat (2) @(negedge clk);
        reset_n = 1'b1;

        // Full range
        convert(-SEARCH_LIMIT, result);
        if (result != 0)
            $fatal(1, "code %0d at -%g V, not 0", result, SEARCH_LIMIT);
        convert(SEARCH_LIMIT, result);
        if (result != 1023)
            $fatal(1, "code %0d at +%g V, not 1023", result, SEARCH_LIMIT);
        threshold(1, first);
        threshold(1023, last);
        if (last <= first)
            $fatal(1, "code 1023 at %g V is not above code 1 at %g V", last, first);
        tolerance = (last - first) / 1022.0 / resolution;
        conversions = 2 + 2 * SEARCH_STEPS;

        // Ramp of one point a code, from code 0 to code 1023
        ramp_level[0] = first - tolerance;
        ramp_code[0] = 0;
        for (int index = 1; index < 1023; index++) begin
            ramp_level[index] = first + (index - 0.5) * (last - first) / 1022.0;
            convert(ramp_level[index], ramp_code[index]);
        end
        ramp_level[1023] = last;
        ramp_code[1023] = 1023;
        conversions += 1022;

        // Transition into each code
        file = $fopen(levels_file, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", levels_file);
        point = 0;
        low = ramp_level[0];
        for (int target = 1; target < 1024; target++) begin
            while (ramp_code[point] < target)
                point++;
            high = ramp_level[point];
            if (point > 0 && ramp_level[point - 1] > low)
                low = ramp_level[point - 1];
            while (high - low > tolerance) begin
                middle = (low + high) / 2.0;
                convert(middle, result);
                conversions++;
                if (result >= target)
                    high = middle;
                else
                    low = middle;
            end
            $fdisplay(file, "%0d %.12e", target, (low + high) / 2.0);
        end
        $fclose(file);
        $display("first_transition_v = %.9f", first);
        $display("last_transition_v = %.9f", last);
        $display("conversions = %0d", conversions);
        $finish;
    end

endmodule
