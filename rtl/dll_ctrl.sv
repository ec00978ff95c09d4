// Delay-code search and tracking for the delay-locked turn-off. Each side's
// sample is late only when its switch really turned on in the window and the
// drain no longer conducts at the strobe, so an empty window counts as early.
// Once the coil has rung up, a successive-approximation search sets one bit
// every two periods from the MSB, and every change of the range pin starts it
// again. Tracking steps the code down once AGREE decisions in a row had a late
// sample on either side, and up once AGREE in a row found both sides early.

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

    localparam int START_PERIODS = 16;
    localparam logic [6:0] FIRST_TRIAL = 7'b100_0000;
    localparam int AGREE = 3;

    logic       clear1, mark1, clear2, mark2;
    logic       gated1, gated2;
    logic       late1, late2, held1;
    logic       late;
    logic       full_meta, full_sync, full_seen;
    logic       restart;
    logic [$clog2(START_PERIODS)-1:0] wait_count;
    logic       started, decide, run_late;
    logic [1:0] run, run_next;
    logic [6:0] trial;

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

    // Decisions in a row that agree, this one included, up to AGREE
    assign run_next = (run == 2'd0 || late != run_late) ? 2'd1 :
                      (run == 2'(AGREE)) ? run : run + 2'd1;

    // Search and tracking
    always_ff @(posedge td or negedge rst_n)
        if (!rst_n) begin
            held1      <= 1'b0;
            full_meta  <= 1'b0;
            full_sync  <= 1'b0;
            full_seen  <= 1'b0;
            wait_count <= '0;
            started    <= 1'b0;
            decide     <= 1'b0;
            run        <= 2'd0;
            run_late   <= 1'b0;
            trial      <= 7'd0;
            locked     <= 1'b0;
            code       <= 7'd0;
        end else begin
            held1     <= late1;
            full_meta <= full;
            full_sync <= full_meta;
            full_seen <= full_sync;

            if (!started) begin
                wait_count <= wait_count + 1'b1;
                if (wait_count == $bits(wait_count)'(START_PERIODS - 1)) begin
                    started <= 1'b1;
                    trial   <= FIRST_TRIAL;
                    code    <= FIRST_TRIAL;
                end
            end else if (restart) begin
                decide     <= 1'b0;
                run        <= 2'd0;
                trial      <= FIRST_TRIAL;
                locked     <= 1'b0;
                code       <= FIRST_TRIAL;
            end else begin
                decide <= ~decide;

                if (decide && trial != 7'd0) begin
                    code   <= (code & ~(trial & {7{late}})) | (trial >> 1);
                    trial  <= trial >> 1;
                    locked <= trial[0];
                end else if (decide) begin
                    // A step waits for AGREE decisions in a row, because the
                    // coil's envelope keeps a code change in the pulses for
                    // several periods and a lone sample near the lock point
                    // is mostly that and the drain's small current. Once a
                    // run has stepped, each further agreeing decision steps
                    // again, so a long way to lock is still covered quickly.
                    run_late <= late;
                    run      <= run_next;
                    if (run_next == 2'(AGREE) && late && code != 7'd0)
                        code <= code - 7'd1;
                    if (run_next == 2'(AGREE) && !late && code != 7'd127)
                        code <= code + 7'd1;
                end
            end
        end

endmodule
