// ============================================================================
// broken_compile.sv    Bench that does not compile
// ============================================================================

`timescale 1ns / 1ps

module broken_compile;

    initial undeclared = 1'b1;

endmodule
