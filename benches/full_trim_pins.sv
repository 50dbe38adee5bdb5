// ============================================================================
// full_trim_pins.sv    Trim logic on one vector each way
// ============================================================================

`timescale 1ns / 1ps

// d_cosim joins ports by position, and the two pin vectors keep their order
// through both simulators. The deck lists pins_in as CLK, PD_N, TRIM_START
// and COMP, and pins_out as TRIM_CODE[6:0], HALF, STROBE and TRIM_DONE,
// most significant bit first.
module etamir_trim_pins (
    input  logic [3:0] pins_in,
    output logic [9:0] pins_out
);

    logic       clock, power, start, comp;
    logic [6:0] code;
    logic       half, strobe, done;

    assign {clock, power, start, comp} = pins_in;
    assign pins_out = {code, half, strobe, done};

    // TRIM_WORD holds code 64, the code of the clocked start
    etamir_trim trim (
        .CLK        (clock),
        .PD_N       (power),
        .TRIM_START (start),
        .TRIM_WORD  (7'd64),
        .COMP       (comp),
        .TRIM_CODE  (code),
        .HALF       (half),
        .STROBE     (strobe),
        .TRIM_DONE  (done)
    );

    // ------------------------------------------------------------------------
    // Log of the search
    // ------------------------------------------------------------------------
    always @(posedge clock)
        if (power && trim.start_sync && !trim.done && trim.read_now)
            $display("decision bit %0d comp %0d at %0d ns", trim.read_bit, comp, $time);

    always @(posedge done)
        $strobe("search done code %0d half %0d at %0d ns", code, half, $time);

endmodule
