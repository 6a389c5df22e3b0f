// ==============================================================================
// filcount_sar.sv  SAR conversion control for the column ADC
// ==============================================================================
// A conversion takes 12 rising edges. The edge that sees start high opens it
// with trial word 512, edges 2 to 11 decide bits 9 to 0, and edge 12 loads
// code, raises done and returns the DAC words to the idle word 512.
// done stays high until the edge that takes the next start.
// The N side carries the trial word and the P side its complement, each
// mapped onto seven thermometer elements, d6, d5 and the LSB array.

module filcount_sar (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic        comparator,
    output logic [13:0] dac_p,
    output logic [13:0] dac_n,
    output logic        comparator_enable,
    output logic        done,
    output logic [9:0]  code
);

    localparam logic [9:0] IDLE_WORD = 10'd512;

    logic [9:0] trial;
    logic [9:0] pointer;
    logic       busy;

    // Word to DAC controls
    function automatic logic [13:0] controls(input logic [9:0] word);
        logic [6:0] thermometer;
        for (int element = 0; element < 7; element++)
            thermometer[element] = (word[9:7] > element);
        controls = {thermometer, word[6:0]};
    endfunction

    always_comb begin
        dac_n = controls(trial);
        dac_p = controls(~trial);
    end

    // Conversion sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trial             <= IDLE_WORD;
            pointer           <= '0;
            busy              <= 1'b0;
            comparator_enable <= 1'b0;
            done              <= 1'b0;
            code              <= '0;
        end else if (!busy) begin
            if (start) begin
                trial             <= IDLE_WORD;
                pointer           <= 10'b10_0000_0000;
                busy              <= 1'b1;
                comparator_enable <= 1'b1;
                done              <= 1'b0;
            end
        end else if (pointer != '0) begin
            trial   <= (comparator ? trial : (trial & ~pointer)) | (pointer >> 1);
            pointer <= pointer >> 1;
        end else begin
            code              <= trial;
            trial             <= IDLE_WORD;
            busy              <= 1'b0;
            comparator_enable <= 1'b0;
            done              <= 1'b1;
        end
    end

endmodule
