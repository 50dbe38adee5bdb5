// ============================================================================
// logic_search.sv    One trim search on the model
// ============================================================================

`timescale 1ns / 1ps

module logic_search;

    // vref, f_clk and the model's parameters, written for each run
    `include "parameters.svh"

    localparam real PERIOD = 1.0e9 / f_clk;              // ns
    localparam int  LIMIT  = 2 * (1024 + 7 * 512);       // CLK cycles

    // ------------------------------------------------------------------------
    // Macro
    // ------------------------------------------------------------------------
    real        vref_pin;
    logic       clk, pd_n, trim_start, trim_done;
    logic [6:0] trim_word, trim_code;
    real        iout0, iout1, iout2, iout3;

    etamir #(
        .f_clk      (f_clk),
        .cb         (cb),
        .c_zero     (c_zero),
        .c_bit0     (c_bit0),
        .c_bit1     (c_bit1),
        .c_bit2     (c_bit2),
        .c_bit3     (c_bit3),
        .c_bit4     (c_bit4),
        .c_bit5     (c_bit5),
        .c_bit6     (c_bit6),
        .c_half     (c_half),
        .gain       (gain),
        .ripple     (ripple),
        .delay      (delay),
        .tau        (tau),
        .offset     (offset),
        .filter_tau (filter_tau),
        .r_trim     (r_trim)
    ) dut (
        .VREF       (vref_pin),
        .CLK        (clk),
        .PD_N       (pd_n),
        .TRIM_WORD  (trim_word),
        .TRIM_START (trim_start),
        .TRIM_DONE  (trim_done),
        .TRIM_CODE  (trim_code),
        .IOUT0      (iout0),
        .IOUT1      (iout1),
        .IOUT2      (iout2),
        .IOUT3      (iout3)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    // PD_N is asserted for the first nanoseconds so the logic's asynchronous
    // reset sees an edge, then TRIM_START rises once the model has woken.
    initial begin
        real started, finished;
        int  cycles, best;

        vref_pin   = vref;
        trim_word  = 7'd64;
        trim_start = 1'b0;
        #1 pd_n = 1'b0;
        #(PERIOD / 5.0) pd_n = 1'b1;

        #((delay + 5.0 * tau) * 1.0e9);
        @(negedge clk) trim_start = 1'b1;
        started = $realtime;

        cycles = 0;
        while (trim_done !== 1'b1 && cycles < LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (trim_done !== 1'b1)
            $fatal(1, "search not done after %0d cycles", LIMIT);
        finished = $realtime;

        best = dut.core.nearest_code(vref);
        $display("code = %0d", trim_code);
        $display("best_code = %0d", best);
        $display("search_error_codes = %0d", $signed({1'b0, trim_code}) - best);
        $display("iout_ua = %.6f", 1.0e6 * dut.core.settled(trim_code, 1'b1, vref));
        $display("done_us = %.4f", (finished - started) * 1.0e-3);
        $finish;
    end

endmodule
