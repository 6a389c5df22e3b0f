// ==============================================================================
// filcount_sar_tb.sv  Self-checking bench for the SAR control
// ==============================================================================
// An ideal comparator compares the input word with the word that dac_n
// encodes. The clock runs only around each conversion, as on the column.

`timescale 1ps/1ps

module filcount_sar_tb;

    localparam time HALF_PERIOD = 31250;
    localparam int  SPARE_EDGES = 2;

    logic        clk        = 1'b0;
    logic        reset_n;
    logic        start      = 1'b0;
    logic        comparator = 1'b0;
    logic [13:0] dac_p;
    logic [13:0] dac_n;
    logic        comparator_enable;
    logic        done;
    logic [9:0]  code;

    int passed         = 0;
    int failed         = 0;
    int input_word     = 0;
    int edge_count     = 0;
    int done_rises     = 0;
    int done_edge      = 0;
    int unknown_events = 0;
    bit watching       = 1'b0;

    filcount_sar dut (.*);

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

    always @(posedge done) begin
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

    // One conversion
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
        #900;
        watching = 1'b1;
        check_idle("after reset");
        check(done == 1'b0, "after reset: done low");
        #1000 reset_n = 1'b1;
        #1000;
        check_idle("after reset release");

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

        check(unknown_events == 0, $sformatf("%0d unknown output events", unknown_events));
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
