// ==============================================================================
// filcount_column.sv  Real-number model of pixel, column and CDS sampler
// ==============================================================================
// Each event lowers the counter node C by a step that shrinks as the CTA
// saturates,
//     dV_C(k) = step0 (1 - k / n_sat)     for the k-th event, k from 0,
// so n events lower C by
//     drop(n) = step0 (n - n (n - 1) / (2 n_sat)).
// In a 60-event run of the extracted tile at tt the step falls by about 1 %
// from the first events to the last. Fitted to the 61 levels, this straight
// line leaves 17 uV rms and an exponential step, step0 r^k, leaves 18 uV,
// both mostly from the first few events after the gate opens. The straight
// line is kept because it fits as well and its sum is a parabola that a
// linear least-squares fit finds without iteration.
//
// The CDS sampler takes the signal and then the reset level of the row
// through the pixel follower, so the hold nodes part by
//     hold_p - hold_n = follower_gain * sampler_gain * (drop(n) + noise),
// with hold_n clamped at VCM. The noise is a seeded Gaussian at C whose rms
// is the root sum of squares of the pixel reset, readout and clamp terms of
// the noise deck, in events of step0. The comparator's noise and the
// quantisation belong to filcount_converter.

`timescale 1ns/1ps

module filcount_column #(
    parameter real STEP_MV       = 8.33,    // first step at C
    parameter real SATURATION    = 4160.0,  // count n_sat at which the step would vanish
    parameter real FOLLOWER_GAIN = 0.819,   // column over C
    parameter real SAMPLER_GAIN  = 0.318,   // hold node over column
    parameter real NOISE_EVENTS  = 0.048,   // reset, readout and clamp, rms
    parameter real COMMON_V      = 0.55,    // VCM
    parameter int  SEED          = 1
) (
    input  int   events,    // events counted in the exposure
    input  logic sample,    // rising edge reads the row
    output real  hold_p,
    output real  hold_n
);

    integer seed = SEED;

    // Counter drop after n events, V
    function automatic real drop(input int n);
        return STEP_MV * 1.0e-3 * (n - n * (n - 1) / (2.0 * SATURATION));
    endfunction

    // Standard Gaussian, from integer draws in millionths
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    initial begin
        hold_p = COMMON_V;
        hold_n = COMMON_V;
    end

    // Signal and reset samples of one read
    always @(posedge sample) begin
        real noise;
        noise  = NOISE_EVENTS * STEP_MV * 1.0e-3 * gaussian();
        hold_p = COMMON_V + FOLLOWER_GAIN * SAMPLER_GAIN * (drop(events) + noise);
        hold_n = COMMON_V;
    end

endmodule
