// ==============================================================================
// filcount_converter_check.sv  Converts fixed hold voltages for the tests
// ==============================================================================
// The hold nodes part by each of the differences below, in mV, and every
// code is printed as "code_I = N". The CDAC file is the macro CDAC.

`timescale 1ns/1ps

`ifndef CDAC
`define CDAC ""
`endif

module filcount_converter_check;

    localparam real COMMON_V = 0.55;
    localparam int  INPUTS   = 6;

    logic       clk = 1'b0, reset_n = 1'b0, start = 1'b0;
    logic       done;
    logic [9:0] code;
    real        hold_p = COMMON_V, hold_n = COMMON_V;
    real        difference_mv [0:INPUTS-1] = '{0.1, 3.3, -3.3, 83.0, 200.0, -200.0};

    always #31.25 clk = ~clk;

    filcount_converter #(.CDAC_FILE(`CDAC)) converter (
        .hold_p(hold_p), .hold_n(hold_n), .clk(clk), .reset_n(reset_n),
        .start(start), .done(done), .code(code));

    initial begin
        #100 reset_n = 1'b1;
        for (int i = 0; i < INPUTS; i++) begin
            hold_p = COMMON_V + difference_mv[i] * 1.0e-3;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            @(posedge done);
            $display("code_%0d = %0d", i, code);
        end
        $finish;
    end

endmodule
