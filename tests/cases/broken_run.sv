// ============================================================================
// broken_run.sv    Bench that stops on a run-time error
// ============================================================================

`timescale 1ns / 1ps

module broken_run;

    initial begin
        $error("broken run");
        $finish;
    end

endmodule
