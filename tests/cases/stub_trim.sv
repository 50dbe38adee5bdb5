// ============================================================================
// stub_trim.sv    Search logic that never finishes
// ============================================================================

`timescale 1ns / 1ps

module etamir_trim (
    input  logic       CLK,
    input  logic       PD_N,
    input  logic       TRIM_START,
    input  logic [6:0] TRIM_WORD,
    input  logic       COMP,
    output logic [6:0] TRIM_CODE,
    output logic       HALF,
    output logic       STROBE,
    output logic       TRIM_DONE
);

    assign TRIM_CODE = TRIM_WORD;
    assign HALF      = 1'b1;
    assign STROBE    = 1'b0;
    assign TRIM_DONE = 1'b0;

endmodule
