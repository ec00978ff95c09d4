// Delay-code search and tracking for the delay-locked turn-off. A side's
// sample is late only when its switch turned on in the window and its drain no
// longer conducts at the strobe, and a decision is late when either side's is.
// After reset, and after every change of the range pin, the code holds a value
// early at every corner while the coil rings up, and then a successive-
// approximation search tries each bit for two periods, after one period at a
// code well under the best early one so that a late trial cannot carry into
// the next. Tracking then steps one code a decision until a decision goes
// against it, and after that only on runs of agreeing decisions, with a longer
// run for a second step the same way.

module dll_ctrl (
    input  logic       rst_n,
    input  logic       full,
    input  logic       td,
    input  logic       strobe1,
    input  logic       strobe2,
    input  logic       below1,
    input  logic       below2,
    input  logic       off1,
    input  logic       off2,
    output logic [6:0] code,
    output logic       locked
);

    localparam int START_PERIODS = 8;
    localparam int SEARCH_AT = 17;
    localparam logic [6:0] HOLD_CODE = 7'd48;
    localparam logic [6:0] REST_BACK = 7'd16;
    localparam int AGREE = 4;
    localparam int REPEAT = 8;

    logic       clear1, mark1, clear2, mark2;
    logic       gated1, gated2;
    logic       late1, late2, held1;
    logic       late, trial_late;
    logic       full_meta, full_sync, full_seen;
    logic       restart;
    logic [$clog2(SEARCH_AT + 1)-1:0] wait_count;
    logic       searching, catching, changed;
    logic [1:0] slot;
    logic [6:0] trial_bit, result, kept, rest;
    logic       heading_known, heading_up, last_up;
    logic [3:0] run, run_next, needed;
    logic       run_late;
    logic       against, step_down, step_up;

    // Gate seen in the window
    // The clear flop copies the mark and the mark flop copies the inverted
    // clear, so their XOR is set by the gate turning on and cleared by the td
    // edge before the window can open. Both are plain edge-clocked flops, which
    // avoids a reset pulse made of gate delays.
    always_ff @(posedge td or negedge rst_n)
        if (!rst_n) clear1 <= 1'b0;
        else        clear1 <= mark1;

    always_ff @(negedge off1 or negedge rst_n)
        if (!rst_n) mark1 <= 1'b0;
        else        mark1 <= ~clear1;

    always_ff @(negedge td or negedge rst_n)
        if (!rst_n) clear2 <= 1'b0;
        else        clear2 <= mark2;

    always_ff @(negedge off2 or negedge rst_n)
        if (!rst_n) mark2 <= 1'b0;
        else        mark2 <= ~clear2;

    assign gated1 = clear1 ^ mark1;
    assign gated2 = clear2 ^ mark2;

    // Sign samplers
    always_ff @(posedge strobe1 or negedge rst_n)
        if (!rst_n) late1 <= 1'b0;
        else        late1 <= gated1 & ~below1;

    always_ff @(posedge strobe2 or negedge rst_n)
        if (!rst_n) late2 <= 1'b0;
        else        late2 <= gated2 & ~below2;

    // At a rising edge of td, late1 holds switch 1's turn-off of the half
    // period before and late2 switch 2's turn-off at the edge before, or at
    // this edge when a late window closed at the T edge and strobed ahead of
    // it. Both came from the code in place since the edge before, so a
    // decision is clean at every edge but the first after a code change.
    assign late = late1 | late2;

    // A trial runs two periods and is judged on its three turn-offs, the
    // first of which is switch 1's, held since the edge before.
    assign trial_late = held1 | late;
    assign kept       = trial_late ? result : result | trial_bit;
    assign rest       = kept > REST_BACK ? kept - REST_BACK : 7'd0;

    // Range change
    assign restart = full_sync ^ full_seen;

    // Decisions in a row that agree, this one included
    assign run_next  = (run == 4'd0 || late != run_late) ? 4'd1 : run + 4'd1;
    assign needed    = (late != last_up) ? 4'(REPEAT) : 4'(AGREE);
    assign against   = heading_known && (late == heading_up);
    assign step_down = late && code != 7'd0;
    assign step_up   = !late && code != 7'd127;

    // Search and tracking
    always_ff @(posedge td or negedge rst_n)
        if (!rst_n) begin
            held1         <= 1'b0;
            full_meta     <= 1'b0;
            full_sync     <= 1'b0;
            full_seen     <= 1'b0;
            wait_count    <= '0;
            searching     <= 1'b0;
            catching      <= 1'b0;
            changed       <= 1'b0;
            slot          <= 2'd0;
            trial_bit     <= 7'd0;
            result        <= 7'd0;
            heading_known <= 1'b0;
            heading_up    <= 1'b0;
            last_up       <= 1'b0;
            run           <= 4'd0;
            run_late      <= 1'b0;
            locked        <= 1'b0;
            code          <= 7'd0;
        end else begin
            held1     <= late1;
            full_meta <= full;
            full_sync <= full_meta;
            full_seen <= full_sync;
            changed   <= 1'b0;

            if (restart && wait_count >= START_PERIODS) begin
                wait_count <= $bits(wait_count)'(START_PERIODS);
                searching  <= 1'b0;
                catching   <= 1'b0;
                locked     <= 1'b0;
                code       <= HOLD_CODE;
            end else if (wait_count != SEARCH_AT) begin
                wait_count <= wait_count + 1'b1;
                if (wait_count == START_PERIODS - 1) code <= HOLD_CODE;
                if (wait_count == SEARCH_AT - 1) begin
                    searching <= 1'b1;
                    slot      <= 2'd0;
                    trial_bit <= 7'b1000000;
                    result    <= 7'd0;
                end
            end else if (searching) begin
                // Rest, trial, trial: the hold code (or the rest code) has
                // been in place for a period when the trial code is set.
                slot <= slot == 2'd2 ? 2'd0 : slot + 2'd1;
                if (slot == 2'd0) code <= result | trial_bit;
                if (slot == 2'd2) begin
                    result    <= kept;
                    trial_bit <= trial_bit >> 1;
                    if (trial_bit[0]) begin
                        code          <= kept;
                        changed       <= 1'b1;
                        searching     <= 1'b0;
                        catching      <= 1'b1;
                        heading_known <= 1'b0;
                        run           <= 4'd0;
                        locked        <= 1'b1;
                    end else begin
                        code <= rest;
                    end
                end
            end else if (!changed) begin
                if (catching) begin
                    // One code a decision until a decision goes against the
                    // steps. A late one after steps up steps back down, an
                    // early one after steps down stays, so that the catch-up
                    // ends on the early side, and the last step was down.
                    heading_known <= 1'b1;
                    heading_up    <= ~late;
                    if (against) begin
                        catching <= 1'b0;
                        last_up  <= 1'b0;
                        run      <= 4'd0;
                        if (step_down) begin
                            code    <= code - 7'd1;
                            changed <= 1'b1;
                        end
                    end else if (step_down) begin
                        code    <= code - 7'd1;
                        changed <= 1'b1;
                    end else if (step_up) begin
                        code    <= code + 7'd1;
                        changed <= 1'b1;
                    end
                end else begin
                    // Near the lock point a sample is partly the drain's small
                    // current and the turn-off's jitter, so a step waits for
                    // AGREE decisions in a row, and a second step the same way
                    // for REPEAT, which keeps a grey zone of two codes from
                    // widening the dither.
                    run_late <= late;
                    run      <= run_next == needed ? 4'd0 : run_next;
                    if (run_next == needed && (step_down || step_up)) begin
                        code    <= step_down ? code - 7'd1 : code + 7'd1;
                        changed <= 1'b1;
                        last_up <= ~late;
                    end
                end
            end
        end

endmodule
