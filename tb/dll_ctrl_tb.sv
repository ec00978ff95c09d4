// Self-checking testbench for dll_ctrl around a model of the delay line and switches
`timescale 1ns / 1ps

module dll_ctrl_tb;

    localparam real PERIOD        = 147.5;
    localparam real LINE_DELAY    = 60.0;
    localparam real STROBE_MIN    = 3.0;
    localparam real STROBE_MAX    = 20.0;
    localparam real SETTLE        = 1.0;
    localparam int  LOCK_PERIODS  = 4 + 14 + 4;
    localparam int  TRACK_PERIODS = 16;
    localparam int  MAX_EDGES     = 64;

    logic       rst_n;
    logic       line_in = 1'b0;
    logic       td;
    logic       strobe1 = 1'b0, strobe2 = 1'b0;
    logic       below1 = 1'b0, below2 = 1'b0;
    logic [6:0] code;
    logic       locked;

    int  target1, target2;
    int  code_in_line;
    real last_line_edge;
    int  td_edges;
    bit  answer1 [MAX_EDGES];
    bit  answer2 [MAX_EDGES];
    int  expected_code;
    bit  watching = 1'b0;
    int  passed, failed, unknown_outputs, case_errors;

    dll_ctrl dut (
        .rst_n  (rst_n),
        .td     (td),
        .strobe1(strobe1),
        .strobe2(strobe2),
        .below1 (below1),
        .below2 (below2),
        .code   (code),
        .locked (locked)
    );

    task automatic error(input string message);
        $display("  targets %0d/%0d at %0t: %s", target1, target2, $realtime, message);
        case_errors++;
    endtask

    // Delay line
    // An edge takes the code that was in place when it entered the line.
    always @(line_in) begin
        code_in_line   = code;
        last_line_edge = $realtime;
    end

    assign #(LINE_DELAY) td = line_in;

    always @(code)
        if (rst_n && $realtime - last_line_edge < LINE_DELAY - 0.001)
            error($sformatf("code changed to %0d with an edge in the line", code));

    function automatic real strobe_delay();
        case ($urandom_range(2))
            0:       return STROBE_MIN;
            1:       return STROBE_MAX;
            default: return STROBE_MIN + (STROBE_MAX - STROBE_MIN) * $urandom_range(1000) / 1000.0;
        endcase
    endfunction

    // Switches
    // Switch 2 turns off at the rising edge of td and switch 1 at the falling
    // edge. Below holds the answer from the turn-off until just after the
    // strobe, then turns random so that a late sample is caught.
    always @(posedge td) begin
        if (rst_n && td_edges < MAX_EDGES - 1) td_edges++;
        below2 = code_in_line < target2;
        answer2[td_edges] = below2;
        #(strobe_delay()) strobe2 = 1'b1;
        #1 below2 = $urandom_range(1);
        #4 strobe2 = 1'b0;
    end

    always @(negedge td) begin
        below1 = code_in_line < target1;
        answer1[td_edges] = below1;
        #(strobe_delay()) strobe1 = 1'b1;
        #1 below1 = $urandom_range(1);
        #4 strobe1 = 1'b0;
    end

    // Reference model
    // Rising edge 4 loads the first trial, and every second edge after it
    // decides on switch 1's turn-off two edges back and switch 2's one edge back.
    always @(posedge td)
        if (rst_n) begin
            int edge_count, bit_index;
            bit early, late;

            #(SETTLE);
            edge_count = td_edges;
            early = answer1[edge_count - 2] & answer2[edge_count - 1];
            late  = ~answer1[edge_count - 2] & ~answer2[edge_count - 1];

            if (edge_count == 4) begin
                expected_code = 64;
            end else if (edge_count > 4 && edge_count % 2 == 0) begin
                if (edge_count <= 18) begin
                    bit_index = (18 - edge_count) / 2;
                    if (!early) expected_code[bit_index] = 1'b0;
                    if (bit_index > 0) expected_code[bit_index - 1] = 1'b1;
                end else if (early && expected_code < 127) begin
                    expected_code++;
                end else if (late && expected_code > 0) begin
                    expected_code--;
                end
            end

            if (code !== 7'(expected_code) || locked !== (edge_count >= 18))
                error($sformatf("code %0d locked %b at rising edge %0d of td, expected %0d",
                                code, locked, edge_count, expected_code));
        end

    // Unknown outputs after the first reset
    // Icarus gets $isunknown wrong on a concatenation, so the XOR reduction is used.
    function automatic bit outputs_unknown();
        return ^{code, locked} === 1'bx;
    endfunction

    always @(code or locked)
        if (watching && outputs_unknown()) begin
            unknown_outputs++;
            case_errors++;
        end

    task automatic half_periods(input int count);
        repeat (count) #(PERIOD / 2) line_in = ~line_in;
    endtask

    // One start-up from reset
    // The code must settle next to the lower target and then stay within one step.
    task automatic run_case(input int new_target1, input int new_target2, input bit start_high);
        int nearest, low, high, lowest, highest;

        target1       = new_target1;
        target2       = new_target2;
        case_errors   = 0;
        nearest       = (target1 < target2) ? target1 : target2;
        high          = (nearest < 127) ? nearest : 127;
        low           = (high > 0 && nearest <= 127) ? high - 1 : high;

        rst_n   = 1'b0;
        line_in = start_high;
        #(2 * PERIOD);
        td_edges      = 0;
        expected_code = 0;
        if (outputs_unknown() || code !== 7'd0 || locked !== 1'b0)
            error($sformatf("code %0d locked %b in reset", code, locked));

        #(PERIOD / 4) rst_n = 1'b1;
        half_periods(2 * LOCK_PERIODS);
        #(LINE_DELAY + SETTLE);
        if (locked !== 1'b1 || code < low || code > high)
            error($sformatf("code %0d locked %b after %0d periods", code, locked, LOCK_PERIODS));

        lowest  = code;
        highest = code;
        repeat (TRACK_PERIODS) begin
            half_periods(2);
            if (code < lowest)  lowest  = code;
            if (code > highest) highest = code;
        end
        if (highest - lowest > 1 || lowest < low || highest > high)
            error($sformatf("code spans %0d to %0d while tracking", lowest, highest));

        if (case_errors == 0) passed++;
        else                  failed++;
    endtask

    initial begin
        passed          = 0;
        failed          = 0;
        unknown_outputs = 0;
        target1         = 0;
        target2         = 0;
        rst_n           = 1'b0;

        // Reset from power-up
        #2;
        if (outputs_unknown()) begin
            $display("  outputs unknown in reset: code %b locked %b", code, locked);
            unknown_outputs++;
            failed++;
        end else begin
            passed++;
        end
        watching = 1'b1;

        // Every target in both start phases. A target of 128 is out of reach
        // and must leave the code at full scale.
        for (int start_high = 0; start_high < 2; start_high++)
            for (int target = 0; target <= 128; target++)
                run_case(target, target, start_high[0]);

        // Switches that disagree by three codes, as with unequal comparator offsets
        for (int start_high = 0; start_high < 2; start_high++)
            for (int target = 0; target < 128; target += 9) begin
                run_case(target, target + 3, start_high[0]);
                run_case(target + 3, target, start_high[0]);
            end

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

endmodule
