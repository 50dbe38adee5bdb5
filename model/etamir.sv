// ============================================================================
// etamir.sv    Real-number model of the Etamir macro
// ============================================================================

`timescale 1ns / 1ps

// ============================================================================
// Analog core
// ============================================================================
// Every corner value comes in as a parameter, so none has a default. Times
// are in seconds, capacitances in farads, currents in amperes.
module etamir_core #(
    parameter real f_clk,
    parameter real cb,
    parameter real c_zero,
    parameter real c_bit0,
    parameter real c_bit1,
    parameter real c_bit2,
    parameter real c_bit3,
    parameter real c_bit4,
    parameter real c_bit5,
    parameter real c_bit6,
    parameter real c_half,
    parameter real gain,
    parameter real ripple,
    parameter real delay,
    parameter real tau,
    parameter real offset,
    parameter real filter_tau,
    parameter real r_trim,
    parameter int  stuck = 0     // comparator: 1 stuck high, -1 stuck low
) (
    input  real        VREF,
    input  logic       CLK,
    input  logic       PD_N,
    input  logic [6:0] CODE,
    input  logic       HALF,
    input  logic       STROBE,
    output real        IOUT0,
    output real        IOUT1,
    output real        IOUT2,
    output real        IOUT3,
    output logic       COMP
);

    localparam int  POINTS = 5;         // output samples per CLK period
    localparam real NS     = 1.0e-9;    // timescale unit in seconds

    // NaN stands for an unknown current
    function automatic real unknown();
        return $bitstoreal(64'h7ff8000000000000);
    endfunction

    // ------------------------------------------------------------------------
    // Settled output
    // ------------------------------------------------------------------------
    function automatic real capacitance(input logic [6:0] code, input logic half);
        return c_zero + code[0] * c_bit0 + code[1] * c_bit1 + code[2] * c_bit2
             + code[3] * c_bit3 + code[4] * c_bit4 + code[5] * c_bit5
             + code[6] * c_bit6 + half * c_half;
    endfunction

    function automatic real settled(input logic [6:0] code, input logic half, input real vref);
        real cs;
        if ($isunknown(code) || $isunknown(half) || vref != vref)
            return unknown();
        cs = capacitance(code, half);
        return gain * vref * f_clk * cs / (2.0 * (1.0 - cs / (2.0 * (cb + cs))));
    endfunction

    // Code whose trimmed output (half unit in) is nearest vref / r_trim
    function automatic int nearest_code(input real vref);
        real distance, best_distance;
        nearest_code  = 0;
        best_distance = 1.0;
        for (int code = 0; code < 128; code++) begin
            distance = settled(7'(code), 1'b1, vref) - vref / r_trim;
            if (distance < 0.0)
                distance = -distance;
            if (distance < best_distance) begin
                best_distance = distance;
                nearest_code  = code;
            end
        end
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    real level;         // output without ripple
    real target;        // settled output at the inputs of the last sample
    real v_filtered;    // IOUT0 x r_trim after the comparator's filter
    real updated;       // time of the last sample
    real wake;          // end of the wake-up delay
    real tooth;         // last rising CLK edge

    function automatic real now();
        return $realtime * NS;
    endfunction

    // ------------------------------------------------------------------------
    // Output and comparator filter
    // ------------------------------------------------------------------------
    // Brings level and the filter from the last sample to now, then takes the
    // present inputs as the target of the next interval. Every input change
    // calls it, so each interval holds one target.
    task automatic sample();
        real time_now, start, phase_begin, phase_end, mean;
        time_now = now();

        if (PD_N === 1'b0 || (PD_N === 1'b1 && time_now <= wake)) begin
            level = 0.0;
        end else if (PD_N === 1'b1) begin
            start = updated > wake ? updated : wake;
            level = target + (level - target) * $exp(-(time_now - start) / tau);
        end else begin
            level = unknown();
        end

        // filter input is the interval's mean, sawtooth included
        phase_begin = (updated - tooth) * f_clk;
        phase_end   = (time_now - tooth) * f_clk;
        if (phase_begin < 0.0) phase_begin = 0.0;
        if (phase_end > 1.0)   phase_end   = 1.0;
        if (phase_begin > 1.0) phase_begin = 1.0;
        mean = r_trim * level * (1.0 + ripple * (0.5 * (phase_begin + phase_end) - 0.5));
        v_filtered = mean + (v_filtered - mean) * $exp(-(time_now - updated) / filter_tau);

        updated = time_now;
        target  = settled(CODE, HALF, VREF);
    endtask

    // One tooth per CLK period, falling at each rising edge
    task automatic drive();
        real phase;
        phase = (now() - tooth) * f_clk;
        if (phase > 1.0)
            phase = 1.0;
        IOUT0 = level * (1.0 + ripple * (phase - 0.5));
        IOUT1 = IOUT0;
        IOUT2 = IOUT0;
        IOUT3 = IOUT0;
    endtask

    initial begin
        level      = 0.0;
        target     = unknown();
        v_filtered = 0.0;
        updated    = 0.0;
        wake       = delay;
        tooth      = 0.0;
        COMP       = 1'bx;
        drive();
    end

    always #(1.0 / (f_clk * POINTS * NS)) begin
        sample();
        drive();
    end

    always @(posedge CLK) begin
        sample();
        tooth = now();
        drive();
    end

    always @(CODE or HALF or VREF) begin
        sample();
        drive();
    end

    // Power-down also clears the filter, taking the pin as discharged
    always @(PD_N) begin
        if (PD_N === 1'b1)
            wake = now() + delay;
        sample();
        if (PD_N === 1'b0)
            v_filtered = 0.0;
        drive();
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // Stuck high stands for an open trim resistor, stuck low for a shorted
    // IOUT0 pin.
    always @(posedge STROBE) begin
        sample();
        drive();
        if (stuck > 0)
            COMP <= 1'b1;
        else if (stuck < 0)
            COMP <= 1'b0;
        else if (v_filtered != v_filtered || VREF != VREF)
            COMP <= 1'bx;
        else
            COMP <= v_filtered - VREF > offset;
    end

endmodule

// ============================================================================
// Macro
// ============================================================================
module etamir #(
    parameter real f_clk,
    parameter real cb,
    parameter real c_zero,
    parameter real c_bit0,
    parameter real c_bit1,
    parameter real c_bit2,
    parameter real c_bit3,
    parameter real c_bit4,
    parameter real c_bit5,
    parameter real c_bit6,
    parameter real c_half,
    parameter real gain,
    parameter real ripple,
    parameter real delay,
    parameter real tau,
    parameter real offset,
    parameter real filter_tau,
    parameter real r_trim,
    parameter int  stuck = 0
) (
    input  real        VREF,
    input  logic       CLK,
    input  logic       PD_N,
    input  logic [6:0] TRIM_WORD,
    input  logic       TRIM_START,
    output logic       TRIM_DONE,
    output logic [6:0] TRIM_CODE,
    output real        IOUT0,
    output real        IOUT1,
    output real        IOUT2,
    output real        IOUT3
);

    logic half, strobe, comp;

    etamir_trim search (
        .CLK        (CLK),
        .PD_N       (PD_N),
        .TRIM_START (TRIM_START),
        .TRIM_WORD  (TRIM_WORD),
        .COMP       (comp),
        .TRIM_CODE  (TRIM_CODE),
        .HALF       (half),
        .STROBE     (strobe),
        .TRIM_DONE  (TRIM_DONE)
    );

    etamir_core #(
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
        .r_trim     (r_trim),
        .stuck      (stuck)
    ) core (
        .VREF   (VREF),
        .CLK    (CLK),
        .PD_N   (PD_N),
        .CODE   (TRIM_CODE),
        .HALF   (half),
        .STROBE (strobe),
        .IOUT0  (IOUT0),
        .IOUT1  (IOUT1),
        .IOUT2  (IOUT2),
        .IOUT3  (IOUT3),
        .COMP   (comp)
    );

endmodule
