// ============================================================================
// logic_tb.sv    Self-checking bench of the trim logic on the model
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

    // vref, the model's parameters and stuck, written for each run
    `include "parameters.svh"

    localparam real PERIOD = 1.0e9 / f_clk;              // ns
    localparam int  LIMIT  = 2 * (1024 + 7 * 512);       // CLK cycles

    // Schedule in posedges counted from the first one that sees TRIM_START
    // high (number 1). Two go to the synchroniser and one to the output
    // register, so the first STROBE shows after posedge 1027 and the code
    // decided on it after posedge 1030.
    localparam int HALF_OUT   = 3;
    localparam int FIRST      = 1027;
    localparam int SPACING    = 512;
    localparam int FIRST_CODE = FIRST + 3;
    localparam int DONE       = FIRST + 6 * SPACING + 3;

    // Idle outputs follow TRIM_WORD from the third posedge with TRIM_START low
    localparam int IDLE = 3;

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
        .r_trim     (r_trim),
        .stuck      (stuck)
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
    // Checks
    // ------------------------------------------------------------------------
    reg [8*16:1] scenario;
    int          checks   = 0;
    int          failures = 0;

    // Every failure counts, the first twenty are printed
    task automatic check(input bit ok, input string rule, input string message);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("failure: %0s: %0s at %0.3f us: %0s", scenario, rule, $realtime * 1.0e-3, message);
        end
    endtask

    function automatic real relative(input real value, input real reference);
        real difference;
        difference = (value - reference) / reference;
        return difference < 0.0 ? -difference : difference;
    endfunction

    // ------------------------------------------------------------------------
    // Schedule monitor
    // ------------------------------------------------------------------------
    int         high_edges = 0;     // posedges with TRIM_START high, in a row
    int         low_edges  = 0;     // posedges with TRIM_START low, in a row
    int         strobes    = 0;
    logic [6:0] word_seen;
    logic [6:0] result;

    always @(posedge clk) begin
        word_seen = trim_word;
        if (pd_n !== 1'b1) begin
            high_edges = 0;
            low_edges  = 0;
        end else if (trim_start === 1'b1) begin
            high_edges++;
            low_edges = 0;
        end else begin
            low_edges++;
            high_edges = 0;
        end
    end

    // Outputs are read a quarter period after the falling edge, where the
    // stimulus changes, so an asynchronous reset has acted before the read
    always @(negedge clk) begin
        #(PERIOD / 4.0);
        if (pd_n === 1'b0) begin
            check(trim_code === 7'd64 && dut.half === 1'b1 && dut.strobe === 1'b0
                  && trim_done === 1'b0, "power-down",
                  $sformatf("code %0d half %b strobe %b done %b while PD_N is low",
                            trim_code, dut.half, dut.strobe, trim_done));
        end else if (pd_n === 1'b1) begin
            if (low_edges >= IDLE) begin
                check(trim_code === word_seen && dut.half === 1'b1 && trim_done === 1'b0
                      && dut.strobe === 1'b0, "idle",
                      $sformatf("code %0d half %b done %b strobe %b with TRIM_START low and TRIM_WORD %0d",
                                trim_code, dut.half, trim_done, dut.strobe, word_seen));
            end

            if (high_edges == 1)
                strobes = 0;
            if (high_edges >= 1 && dut.strobe === 1'b1)
                strobes++;

            if (high_edges >= 1 && high_edges < DONE) begin
                check(dut.strobe === (high_edges >= FIRST && (high_edges - FIRST) % SPACING == 0),
                      "strobe schedule",
                      $sformatf("STROBE %b after posedge %0d of the search", dut.strobe, high_edges));
                check(trim_done === 1'b0, "done early",
                      $sformatf("TRIM_DONE %b after posedge %0d of the search", trim_done, high_edges));
            end

            if (high_edges >= HALF_OUT && high_edges < DONE)
                check(dut.half === 1'b0, "half out",
                      $sformatf("HALF %b after posedge %0d of the search", dut.half, high_edges));

            if (high_edges >= HALF_OUT && high_edges < FIRST_CODE)
                check(trim_code === 7'd64, "search start",
                      $sformatf("code %0d before the first decision", trim_code));

            // each decision on a settled model
            if (high_edges >= FIRST && high_edges < DONE && (high_edges - FIRST) % SPACING == 0)
                check(relative(dut.core.level, dut.core.target) < 1.0e-3, "settled decision",
                      $sformatf("model output %g A against %g A settled at the strobe",
                                dut.core.level, dut.core.target));

            if (high_edges == DONE) begin
                result = trim_code;
                check(strobes == 7, "strobe count", $sformatf("%0d strobes in the search", strobes));
                check(trim_done === 1'b1, "done",
                      $sformatf("TRIM_DONE %b after posedge %0d of the search", trim_done, high_edges));
                if (stuck > 0)
                    check(trim_code === 7'd0, "stuck high", $sformatf("code %0d, not 0", trim_code));
                else if (stuck < 0)
                    check(trim_code === 7'd127, "stuck low", $sformatf("code %0d, not 127", trim_code));
                else
                    check(!$isunknown(trim_code)
                          && $signed({1'b0, trim_code}) - dut.core.nearest_code(vref) <= 1
                          && $signed({1'b0, trim_code}) - dut.core.nearest_code(vref) >= -1,
                          "search result", $sformatf("code %0d against best code %0d",
                                                     trim_code, dut.core.nearest_code(vref)));
            end

            if (high_edges >= DONE)
                check(trim_done === 1'b1 && dut.half === 1'b1 && dut.strobe === 1'b0
                      && trim_code === result, "hold",
                      $sformatf("done %b half %b strobe %b code %0d after the search chose %0d",
                                trim_done, dut.half, dut.strobe, trim_code, result));
        end
    end

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------
    int unknown_outputs = 0;
    bit asserted        = 1'b0;

    function automatic int unknown_bits();
        logic [9:0] outputs;
        outputs      = {trim_code, trim_done, dut.half, dut.strobe};
        unknown_bits = 0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown_bits++;
        if (iout0 != iout0) unknown_bits++;
        if (iout1 != iout1) unknown_bits++;
        if (iout2 != iout2) unknown_bits++;
        if (iout3 != iout3) unknown_bits++;
    endfunction

    always @(pd_n)
        if (pd_n === 1'b0)
            asserted = 1'b1;

    always @(clk)
        if (asserted)
            unknown_outputs += unknown_bits();

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Raises TRIM_START, waits for TRIM_DONE, lets the model settle at the
    // chosen code, then checks the output before dropping TRIM_START
    task automatic search();
        int waited;
        real expected;
        trim_start = 1'b1;
        waited     = 0;
        while (trim_done !== 1'b1 && waited < LIMIT) begin
            @(negedge clk);
            waited++;
        end
        check(trim_done === 1'b1, "finish", $sformatf("TRIM_DONE low %0d cycles after TRIM_START", LIMIT));
        if (trim_done === 1'b1) begin
            cycles(int'(20.0 * tau * f_clk) + 1);
            expected = dut.core.settled(trim_code, 1'b1, vref);
            check(relative(dut.core.level, expected) < 1.0e-4, "settled output",
                  $sformatf("model output %g A against %g A at code %0d", dut.core.level, expected, trim_code));
            check(relative(iout0, dut.core.level) <= 0.5 * ripple + 1.0e-9 && iout1 == iout0
                  && iout2 == iout0 && iout3 == iout0, "ripple",
                  $sformatf("outputs %g %g %g %g A about %g A", iout0, iout1, iout2, iout3, dut.core.level));
        end
        trim_start = 1'b0;
        cycles(10);
    endtask

    // Random or all-ones registers, written at time 0 before any edge. Icarus
    // evaluates a forced variable's value only once, so a force and release
    // would do no more than these writes.
    task automatic fill(input bit ones);
        int seed = 7;
        dut.search.count      = ones ? '1 : 13'($random(seed));
        dut.search.trial      = ones ? '1 : 7'($random(seed));
        dut.search.TRIM_CODE  = ones ? '1 : 7'($random(seed));
        dut.search.done       = ones ? 1'b1 : 1'($random(seed));
        dut.search.start_meta = ones ? 1'b1 : 1'($random(seed));
        dut.search.start_sync = ones ? 1'b1 : 1'($random(seed));
        dut.search.HALF       = ones ? 1'b1 : 1'($random(seed));
        dut.search.STROBE     = ones ? 1'b1 : 1'($random(seed));
        dut.search.TRIM_DONE  = ones ? 1'b1 : 1'($random(seed));
        $display("registers: count %0d trial %0d code %0d done %b sync %b%b half %b strobe %b trim_done %b",
                 dut.search.count, dut.search.trial, dut.search.TRIM_CODE, dut.search.done,
                 dut.search.start_meta, dut.search.start_sync, dut.search.HALF,
                 dut.search.STROBE, dut.search.TRIM_DONE);
    endtask

    initial begin
        reg [8*8:1] fill_kind;
        vref_pin   = vref;
        trim_start = 1'b0;
        trim_word  = 7'd64;
        if (!$value$plusargs("scenario=%s", scenario))
            $fatal(1, "no scenario given");

        case (scenario)
            // schedule, idle code and result at one corner
            "timing": begin
                trim_word = 7'd37;
                #1 pd_n = 1'b0;
                cycles(4);
                pd_n = 1'b1;
                cycles(20);
                trim_word = 7'd90;
                cycles(20);
                search();
                trim_word = 7'd5;
                cycles(10);
            end

            // PD_N never asserted, registers random or all ones
            "power_up": begin
                if (!$value$plusargs("fill=%s", fill_kind) || (fill_kind != "random" && fill_kind != "ones"))
                    $fatal(1, "power_up needs fill=random or fill=ones");
                pd_n      = 1'b1;
                trim_word = 7'd21;
                fill(fill_kind == "ones");
                cycles(100);
                trim_word = 7'd99;
                cycles(100);
                search();
            end

            // TRIM_START already high at power-down release
            "release": begin
                trim_start = 1'b1;
                #1 pd_n = 1'b0;
                cycles(4);
                pd_n = 1'b1;
                search();
            end

            // comparator stuck by the stuck parameter
            "stuck": begin
                #1 pd_n = 1'b0;
                cycles(4);
                pd_n = 1'b1;
                cycles(10);
                search();
            end

            // TRIM_START dropped after the third decision, then a new search
            "abort": begin
                trim_word = 7'd12;
                #1 pd_n = 1'b0;
                cycles(4);
                pd_n = 1'b1;
                cycles(10);
                trim_start = 1'b1;
                cycles(FIRST + 2 * SPACING + 100);
                trim_start = 1'b0;
                cycles(40);
                check(trim_code === 7'd12 && dut.half === 1'b1 && trim_done === 1'b0, "abort",
                      $sformatf("code %0d half %b done %b after TRIM_START fell", trim_code, dut.half, trim_done));
                search();
            end

            // registers unknown until PD_N is asserted, and again mid-search
            "reset": begin
                trim_start = 1'b1;
                #1 pd_n = 1'b0;
                cycles(8);
                pd_n = 1'b1;
                search();
                trim_start = 1'b1;
                cycles(FIRST + 100);
                pd_n = 1'b0;
                cycles(5);
                pd_n = 1'b1;
                search();
                $display("unknown_outputs = %0d", unknown_outputs);
            end

            default: $fatal(1, "unknown scenario %0s", scenario);
        endcase

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
