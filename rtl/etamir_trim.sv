// ============================================================================
// etamir_trim.sv    Successive-approximation trim search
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

    // Schedule in CLK cycles after the synchronised start. The first
    // decision comes after twice the specified wake-up, so a search started
    // at power-down release sees a settled loop.
    localparam int FIRST_WAIT = 1024;
    localparam int BIT_WAIT   = 512;
    localparam int LAST       = FIRST_WAIT + 6 * BIT_WAIT;

    // COMP is read two cycles after the strobe rises. The comparator's
    // output latch holds the decision after the strobe falls.
    localparam int READ_DELAY = 2;

    // ------------------------------------------------------------------------
    // TRIM_START synchroniser
    // ------------------------------------------------------------------------
    logic start_meta, start_sync;

    always_ff @(posedge CLK or negedge PD_N) begin
        if (!PD_N) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
        end else begin
            start_meta <= TRIM_START;
            start_sync <= start_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    logic [12:0] count;
    logic [6:0]  trial;
    logic        done;

    // bit under test for the strobe or read at the present count
    logic [12:0] since_first, since_read;
    logic [2:0]  strobe_bit, read_bit;
    logic        strobe_now, read_now;

    assign since_first = count - 13'(FIRST_WAIT);
    assign since_read  = count - 13'(FIRST_WAIT + READ_DELAY);
    assign strobe_bit  = 3'(6 - since_first / BIT_WAIT);
    assign read_bit    = 3'(6 - since_read / BIT_WAIT);
    assign strobe_now  = count >= 13'(FIRST_WAIT) && count <= 13'(LAST)
                         && since_first % BIT_WAIT == 0;
    assign read_now    = count >= 13'(FIRST_WAIT + READ_DELAY)
                         && count <= 13'(LAST + READ_DELAY)
                         && since_read % BIT_WAIT == 0;

    always_ff @(posedge CLK or negedge PD_N) begin
        if (!PD_N) begin
            count <= '0;
            trial <= 7'b1000000;
            done  <= 1'b0;
        end else if (!start_sync) begin
            count <= '0;
            trial <= 7'b1000000;
            done  <= 1'b0;
        end else if (!done) begin
            count <= count + 13'd1;
            if (read_now) begin
                // clear the bit when IOUT0 x 50 kOhm is above VREF
                if (COMP)
                    trial[read_bit] <= 1'b0;
                if (read_bit != 3'd0)
                    trial[read_bit - 3'd1] <= 1'b1;
                else
                    done <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // Every output is registered, so the array's switches and the comparator
    // see no decoding glitches.
    always_ff @(posedge CLK or negedge PD_N) begin
        if (!PD_N) begin
            TRIM_CODE <= 7'b1000000;
            HALF      <= 1'b1;
            STROBE    <= 1'b0;
            TRIM_DONE <= 1'b0;
        end else begin
            TRIM_CODE <= start_sync ? trial : TRIM_WORD;
            HALF      <= !start_sync || done;
            STROBE    <= start_sync && !done && strobe_now;
            TRIM_DONE <= start_sync && done;
        end
    end

endmodule
