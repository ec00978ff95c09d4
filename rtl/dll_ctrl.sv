// Delay-code search for the delay-locked turn-off. Each switch's sign sampler
// captures its below signal on its own strobe, and everything else runs on the
// rising edge of td, when the delay line holds no edge. After four periods a
// successive-approximation search sets one bit every two periods from the MSB,
// then the code moves by one step whenever both samples agree.

module dll_ctrl (
    input  logic       rst_n,
    input  logic       td,
    input  logic       strobe1,
    input  logic       strobe2,
    input  logic       below1,
    input  logic       below2,
    output logic [6:0] code,
    output logic       locked
);

    logic       sample1, sample2, held1;
    logic       early, late;
    logic [4:0] step;
    logic [6:0] trial, next_trial;
    logic       up, down;

    // Sign samplers
    always_ff @(posedge strobe1 or negedge rst_n)
        if (!rst_n) sample1 <= 1'b0;
        else        sample1 <= below1;

    always_ff @(posedge strobe2 or negedge rst_n)
        if (!rst_n) sample2 <= 1'b0;
        else        sample2 <= below2;

    // Sampler 1 is rewritten every period, so its sample from the falling edge
    // of td is held at the next rising edge. Sampler 2 is read at the decision
    // edge itself, 3 ns or more before its next strobe.
    assign early = held1 & sample2;
    assign late  = ~held1 & ~sample2;

    // One counter sets the pace. Steps 0 to 3 are the start periods, step 3
    // loads the first trial, the odd steps 5 to 17 decide bits 6 to 0, and
    // tracking alternates between 18 and 19. Only bit 1 changes between 17, 18
    // and 19, so locked is decoded without a glitch.
    assign locked = step[4] & step[1];

    // Search bits: odd step 5 + 2k tries bit 6 - k and sets up the next bit
    assign trial      = (step[0] && step >= 5'd5 && step <= 5'd17) ? 7'(1 << ((5'd17 - step) >> 1)) : 7'd0;
    assign next_trial = (step[0] && step >= 5'd5 && step <= 5'd15) ? 7'(1 << ((5'd15 - step) >> 1)) : 7'd0;

    // Tracking saturates at both ends of the code
    assign up   = early & ~&code;
    assign down = late & |code;

    // Search and tracking
    always_ff @(posedge td or negedge rst_n)
        if (!rst_n) begin
            held1 <= 1'b0;
            step  <= 5'd0;
            code  <= 7'd0;
        end else begin
            held1 <= sample1;
            step  <= (step == 5'd19) ? 5'd18 : step + 5'd1;

            if (step == 5'd3)
                code <= 7'b100_0000;
            else if (step[0] && locked)
                code <= up ? code + 7'd1 : down ? code - 7'd1 : code;
            else if (step[0])
                code <= (code & ~(trial & {7{~early}})) | next_trial;
        end

endmodule
