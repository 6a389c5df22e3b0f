// ==============================================================================
// filcount_model_tb.sv  Model bench: signal codes and a Poisson histogram
// ==============================================================================
// A quiet chain, with no noise, converts 0 and 20 events as the transient of
// the transistor column does. A noisy chain converts EXPOSURES exposures
// whose counts are Poisson draws of mean MEAN_EVENTS, and the histogram of
// their codes goes to the file HISTOGRAM as "code count" lines. The CDAC
// file is the macro CDAC, "" for the nominal values.

`timescale 1ns/1ps

`ifndef CDAC
`define CDAC ""
`endif
`ifndef HISTOGRAM
`define HISTOGRAM "histogram.txt"
`endif

module filcount_model_tb #(
    parameter real STEP_MV           = 8.33,
    parameter real SATURATION        = 4160.0,
    parameter real FOLLOWER_GAIN     = 0.819,
    parameter real SAMPLER_GAIN      = 0.318,
    parameter real NOISE_EVENTS      = 0.048,
    parameter real COMMON_V          = 0.55,
    parameter real REFERENCE_V       = 0.25,
    parameter real OFFSET_MV         = 0.0,
    parameter real COMPARATOR_UV     = 76.0,
    parameter int  SEED              = 1,
    parameter int  EXPOSURES         = 20000,
    parameter int  MEAN_EVENTS       = 5
);

    localparam real CLOCK_NS = 62.5;

    logic clk = 1'b0;
    logic reset_n = 1'b0;

    int   quiet_events = 0, noisy_events = 0;
    logic quiet_sample = 1'b0, noisy_sample = 1'b0;
    logic quiet_start = 1'b0, noisy_start = 1'b0;
    logic quiet_done, noisy_done;
    logic [9:0] quiet_code, noisy_code;
    real  quiet_p, quiet_n, noisy_p, noisy_n;

    always #(CLOCK_NS / 2) clk = ~clk;

    // --------------------------------------------------------------------------
    // Quiet and noisy chains
    // --------------------------------------------------------------------------

    filcount_column #(
        .STEP_MV(STEP_MV), .SATURATION(SATURATION), .FOLLOWER_GAIN(FOLLOWER_GAIN),
        .SAMPLER_GAIN(SAMPLER_GAIN), .NOISE_EVENTS(0.0), .COMMON_V(COMMON_V), .SEED(SEED)
    ) quiet_column (
        .events(quiet_events), .sample(quiet_sample), .hold_p(quiet_p), .hold_n(quiet_n));

    filcount_converter #(
        .CDAC_FILE(`CDAC), .REFERENCE_V(REFERENCE_V), .OFFSET_MV(OFFSET_MV),
        .NOISE_UV(0.0), .SEED(SEED + 1)
    ) quiet_converter (
        .hold_p(quiet_p), .hold_n(quiet_n), .clk(clk), .reset_n(reset_n),
        .start(quiet_start), .done(quiet_done), .code(quiet_code));

    filcount_column #(
        .STEP_MV(STEP_MV), .SATURATION(SATURATION), .FOLLOWER_GAIN(FOLLOWER_GAIN),
        .SAMPLER_GAIN(SAMPLER_GAIN), .NOISE_EVENTS(NOISE_EVENTS), .COMMON_V(COMMON_V),
        .SEED(SEED + 2)
    ) noisy_column (
        .events(noisy_events), .sample(noisy_sample), .hold_p(noisy_p), .hold_n(noisy_n));

    filcount_converter #(
        .CDAC_FILE(`CDAC), .REFERENCE_V(REFERENCE_V), .OFFSET_MV(OFFSET_MV),
        .NOISE_UV(COMPARATOR_UV), .SEED(SEED + 3)
    ) noisy_converter (
        .hold_p(noisy_p), .hold_n(noisy_n), .clk(clk), .reset_n(reset_n),
        .start(noisy_start), .done(noisy_done), .code(noisy_code));

    // --------------------------------------------------------------------------
    // One read and conversion of each chain
    // --------------------------------------------------------------------------

    task automatic quiet_read(input int count, output int result);
        quiet_events = count;
        @(negedge clk) quiet_sample = 1'b1;
        @(negedge clk) begin quiet_sample = 1'b0; quiet_start = 1'b1; end
        @(negedge clk) quiet_start = 1'b0;
        @(posedge quiet_done);
        result = quiet_code;
    endtask

    task automatic noisy_read(input int count, output int result);
        noisy_events = count;
        @(negedge clk) noisy_sample = 1'b1;
        @(negedge clk) begin noisy_sample = 1'b0; noisy_start = 1'b1; end
        @(negedge clk) noisy_start = 1'b0;
        @(posedge noisy_done);
        result = noisy_code;
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    int histogram [0:1023];
    int code_zero, code_twenty, code, count, file;
    integer poisson_seed = SEED + 4;

    initial begin
        for (int bin = 0; bin < 1024; bin++)
            histogram[bin] = 0;
        #(2 * CLOCK_NS) reset_n = 1'b1;

        // signal codes without noise
        quiet_read(0, code_zero);
        quiet_read(20, code_twenty);
        $display("model_code_0 = %0d", code_zero);
        $display("model_code_20 = %0d", code_twenty);

        // Poisson exposures
        for (int exposure = 0; exposure < EXPOSURES; exposure++) begin
            count = $dist_poisson(poisson_seed, MEAN_EVENTS);
            noisy_read(count, code);
            histogram[code]++;
        end
        file = $fopen(`HISTOGRAM, "w");
        if (file == 0)
            $fatal(1, "filcount_model_tb: cannot write %s", `HISTOGRAM);
        $fdisplay(file, "# code count, %0d exposures at a mean of %0d events", EXPOSURES, MEAN_EVENTS);
        for (int bin = 0; bin < 1024; bin++)
            if (histogram[bin] > 0)
                $fdisplay(file, "%0d %0d", bin, histogram[bin]);
        $fclose(file);
        $display("model_exposures = %0d", EXPOSURES);
        $finish;
    end

endmodule
