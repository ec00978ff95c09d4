// Delay-code search and tracking for the delay-locked turn-off. Each side's
// sample is late only when its switch really turned on in the window and the
// drain no longer conducts at the strobe, so an empty window counts as early.
// A few periods after reset the code jumps to a value early at every corner,
// so that the coil rings up on conducting switches, and then ramps by four
// codes a decision towards the lock point, which it approaches from one side
// and never passes by more than one ramp step. At the first decision against
// the ramp it steps back half a ramp step and tracks: one code down once AGREE
// decisions in a row had a late sample on either side, one up once AGREE in a
// row found both sides early. Every change of the range pin starts the ramp
// again.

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
    localparam logic [6:0] RAMP_FROM = 7'd48;
    localparam logic [6:0] RAMP_STEP = 7'd4;
    localparam int AGREE = 3;

    logic       clear1, mark1, clear2, mark2;
    logic       gated1, gated2;
    logic       late1, late2, held1;
    logic       late;
    logic       full_meta, full_sync, full_seen;
    logic       restart;
    logic [$clog2(START_PERIODS)-1:0] wait_count;
    logic       started, decide, run_late;
    logic       ramping, heading_known, heading_up, against, at_stop;
    logic [1:0] run, run_next;
    logic [6:0] ramped;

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

    // Sampler 1 is rewritten every period, so its sample from the falling edge
    // of td is held at the next rising edge. Sampler 2 is read at the decision
    // edge itself, normally 3 ns or more before its next strobe. A late window
    // closes at the T edge and can strobe just before the decision edge, but
    // that turn-off ran under the same code, so either sample is a fair one.
    assign late = held1 | late2;

    // Range change
    assign restart = full_sync ^ full_seen;

    // Decisions in a row that agree, this one included
    assign run_next = (run == 2'd0 || late != run_late) ? 2'd1 : run + 2'd1;

    // The ramp's next code, held at the end stops
    assign ramped  = late ? (code > RAMP_STEP ? code - RAMP_STEP : 7'd0)
                          : (code < 7'd127 - RAMP_STEP ? code + RAMP_STEP : 7'd127);
    assign against = heading_known && (late == heading_up);
    assign at_stop = late ? code == 7'd0 : code == 7'd127;

    // Search and tracking
    always_ff @(posedge td or negedge rst_n)
        if (!rst_n) begin
            held1         <= 1'b0;
            full_meta     <= 1'b0;
            full_sync     <= 1'b0;
            full_seen     <= 1'b0;
            wait_count    <= '0;
            started       <= 1'b0;
            decide        <= 1'b0;
            ramping       <= 1'b0;
            heading_known <= 1'b0;
            heading_up    <= 1'b0;
            run           <= 2'd0;
            run_late      <= 1'b0;
            locked        <= 1'b0;
            code          <= 7'd0;
        end else begin
            held1     <= late1;
            full_meta <= full;
            full_sync <= full_meta;
            full_seen <= full_sync;

            if (!started) begin
                wait_count <= wait_count + 1'b1;
                if (wait_count == $bits(wait_count)'(START_PERIODS - 1)) begin
                    started <= 1'b1;
                    ramping <= 1'b1;
                    code    <= RAMP_FROM;
                end
            end else if (restart) begin
                decide        <= 1'b0;
                ramping       <= 1'b1;
                heading_known <= 1'b0;
                run           <= 2'd0;
                locked        <= 1'b0;
                code          <= RAMP_FROM;
            end else begin
                decide <= ~decide;

                if (decide && ramping) begin
                    // The ramp goes the way of its first decision. A decision
                    // against it, or one that would pass an end stop, ends it.
                    heading_known <= 1'b1;
                    if (!heading_known) heading_up <= ~late;
                    if (against) begin
                        code    <= heading_up ? code - RAMP_STEP / 2 : code + RAMP_STEP / 2;
                        ramping <= 1'b0;
                        locked  <= 1'b1;
                    end else if (at_stop) begin
                        ramping <= 1'b0;
                        locked  <= 1'b1;
                    end else begin
                        code <= ramped;
                    end
                end else if (decide) begin
                    // A step waits for AGREE decisions in a row and then starts
                    // a new run, because the sample near the lock point is
                    // partly the drain's small current and the turn-off's
                    // jitter from period to period.
                    run_late <= late;
                    run      <= run_next == 2'(AGREE) ? 2'd0 : run_next;
                    if (run_next == 2'(AGREE) && late && code != 7'd0)
                        code <= code - 7'd1;
                    if (run_next == 2'(AGREE) && !late && code != 7'd127)
                        code <= code + 7'd1;
                end
            end
        end

endmodule
