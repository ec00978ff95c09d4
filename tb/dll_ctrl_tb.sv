// Self-checking testbench for dll_ctrl around a model of the delay line and switches
`timescale 1ns / 1ps

module dll_ctrl_tb;

    localparam real PERIOD           = 147.5;
    localparam real LINE_DELAY       = 60.0;
    localparam real STROBE_MIN       = 3.0;
    localparam real STROBE_MAX       = 20.0;
    localparam real GATE_FALL        = 1.0;
    localparam real SETTLE           = 1.0;
    localparam int  START_PERIODS    = 8;
    localparam int  SEARCH_AT        = 17;
    localparam int  HOLD_CODE        = 48;
    localparam int  REST_BACK        = 16;
    localparam int  AGREE            = 4;
    localparam int  REPEAT           = 8;
    localparam int  LOCK_PERIODS     = 64;
    localparam int  TRACK_PERIODS    = 32;
    localparam int  GATELESS_CODES   = 3;
    localparam int  LATE_CLOSE_CODES = 4;
    localparam int  CHAIN_CODES      = 8;
    localparam int  FOLLOW_LAG       = 8;
    localparam int  DRIFT_EVERY      = 10;
    localparam int  DRIFT_CODES      = 3;
    localparam int  MAX_EDGES        = 1024;
    localparam int  SEED             = 20261221;

    localparam int EMPTY = 0, GATELESS = 1, CONDUCTING = 2;
    localparam int QUIET = 0, NOISE_UNDER = 1, NOISE_AT = 2;

    logic       rst_n;
    logic       full = 1'b1;
    logic       line_in = 1'b0;
    logic       td;
    logic       strobe1 = 1'b0, strobe2 = 1'b0;
    logic       below1 = 1'b0, below2 = 1'b0;
    logic       off1 = 1'b1, off2 = 1'b1;
    logic [6:0] code;
    logic       locked;

    int  seed = SEED;
    int  full_target1, full_target2, light_target1, light_target2;
    int  conduction1, conduction2;
    int  noise;
    bit  far_late1, far_late2;
    int  disturbed;
    string case_name;

    int  code_in_line;
    real last_line_edge;
    int  td_edges;
    bit  late_answer1 [MAX_EDGES + 1];
    bit  late_answer2 [MAX_EDGES + 1];
    bit  early_strobe2 [MAX_EDGES + 1];
    bit  watching = 1'b0;
    int  passed, failed, unknown_outputs, case_errors, slowest_lock, widest_dither;
    string misses [$];
    int  windows [3];
    int  strobed_ahead;

    dll_ctrl dut (
        .rst_n  (rst_n),
        .full   (full),
        .td     (td),
        .strobe1(strobe1),
        .strobe2(strobe2),
        .below1 (below1),
        .below2 (below2),
        .off1   (off1),
        .off2   (off2),
        .code   (code),
        .locked (locked)
    );

    task automatic error(input string message);
        $display("  %s at %0t: %s", case_name, $realtime, message);
        case_errors++;
    endtask

    function automatic int random_range(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    function automatic int target1();
        return full ? full_target1 : light_target1;
    endfunction

    function automatic int target2();
        return full ? full_target2 : light_target2;
    endfunction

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

    always @(posedge td)
        if (rst_n && td_edges < MAX_EDGES - 1) td_edges++;

    function automatic real strobe_delay();
        case (random_range(0, 2))
            0:       return STROBE_MIN;
            1:       return STROBE_MAX;
            default: return STROBE_MIN + (STROBE_MAX - STROBE_MIN) * random_range(0, 1000) / 1000.0;
        endcase
    endfunction

    // Below a code some way under the target the window closes before the
    // current starts (empty), and just above that the body diode conducts
    // while the gate stays off (gateless). Both must read early.
    function automatic int window_kind(input int window_code, input int target, input int conduction);
        if (window_code < target - conduction)                  return EMPTY;
        if (window_code < target - conduction + GATELESS_CODES) return GATELESS;
        return CONDUCTING;
    endfunction

    // Still conducting at the turn-off below the target. A noisy sample reads
    // either way at the code under the target or, where the drain's current
    // is small, at the target itself.
    function automatic bit conducting_at_turn_off(input int window_code, input int target);
        if (noise == NOISE_UNDER && window_code == target - 1) return random_range(0, 1);
        if (noise == NOISE_AT && window_code == target)        return random_range(0, 1);
        return window_code < target;
    endfunction

    // A turn-off well after the current zero delays the other side's turn-on,
    // so that side's next turn-off is late as well unless its code is more
    // than CHAIN_CODES under the target, and it delays the next one in turn.
    // Under a target of CHAIN_CODES no code could end such a chain, and the
    // real lock point lies well above, so the chain is modelled above it only.
    function automatic bit chain_goes_on(input int kind, input int window_code, input int target, input bit chained);
        return chained && kind == CONDUCTING && target > CHAIN_CODES && window_code >= target - CHAIN_CODES;
    endfunction

    function automatic bit far_late(input int kind, input int window_code, input int target, input bit chained);
        if (kind != CONDUCTING) return 1'b0;
        return window_code >= target + LATE_CLOSE_CODES || chain_goes_on(kind, window_code, target, chained);
    endfunction

    // A turn-off predicted well after the current zero is made by the T edge
    // instead, up to 9 ns ahead of the td edge, and its strobe then comes
    // early too. Strobes within 0.5 ns of the td edge are moved after it,
    // because the sample read there is either of two and the model names one.
    function automatic real close_time(input int kind, input int window_code, input int target);
        real ahead;

        if (kind != CONDUCTING || window_code < target + LATE_CLOSE_CODES) return LINE_DELAY;
        ahead = 0.5 * (window_code - target - LATE_CLOSE_CODES + 1);
        return LINE_DELAY - (ahead < 9.0 ? ahead : 9.0);
    endfunction

    function automatic real strobe_time(input real close);
        real time_of_strobe;

        time_of_strobe = close + strobe_delay();
        if (time_of_strobe > LINE_DELAY - 0.5 && time_of_strobe < LINE_DELAY + 0.5) return LINE_DELAY + 0.5;
        return time_of_strobe;
    endfunction

    // Switch 2
    // Its window opens when T rises and closes at the rising edge of td,
    // which is td edge number edge_index.
    always @(posedge line_in) begin
        int  window_code, kind, edge_index;
        bit  answer, chained;
        real opening, closing, strobing;

        window_code = code;
        edge_index  = td_edges + 1;
        kind        = window_kind(window_code, target2(), conduction2);
        answer      = conducting_at_turn_off(window_code, target2());
        chained     = chain_goes_on(kind, window_code, target2(), far_late1) &&
                      window_code < target2() + LATE_CLOSE_CODES;
        far_late2   = far_late(kind, window_code, target2(), far_late1);
        if (chained) answer = 1'b0;
        if (rst_n && chained) disturbed++;
        closing     = close_time(kind, window_code, target2());
        strobing    = strobe_time(closing);
        opening     = random_range(1000, 50000) / 1000.0;
        early_strobe2[edge_index] = strobing < LINE_DELAY;
        if (rst_n) windows[kind]++;
        if (rst_n && strobing < LINE_DELAY) strobed_ahead++;

        #(opening);
        if (kind != EMPTY)      below2 = 1'b1;
        if (kind == CONDUCTING) off2   = 1'b0;

        #(closing - opening);
        if (kind == CONDUCTING) below2 = answer;
        if (kind == GATELESS)   below2 = random_range(0, 1);
        #(GATE_FALL) off2 = 1'b1;
        #(strobing - closing - GATE_FALL) strobe2 = 1'b1;
        late_answer2[edge_index] = kind == CONDUCTING && !answer;
        #1 below2 = random_range(0, 1);
        #4 strobe2 = 1'b0;
        #1 below2 = 1'b0;
    end

    // Switch 1
    // Its window opens when T falls and closes at the falling edge of td.
    always @(negedge line_in) begin
        int  window_code, kind, edge_index;
        bit  answer, chained;
        real opening, closing, strobing;

        window_code = code;
        edge_index  = td_edges;
        kind        = window_kind(window_code, target1(), conduction1);
        answer      = conducting_at_turn_off(window_code, target1());
        chained     = chain_goes_on(kind, window_code, target1(), far_late2) &&
                      window_code < target1() + LATE_CLOSE_CODES;
        far_late1   = far_late(kind, window_code, target1(), far_late2);
        if (chained) answer = 1'b0;
        if (rst_n && chained) disturbed++;
        closing     = close_time(kind, window_code, target1());
        strobing    = closing + strobe_delay();
        opening     = random_range(1000, 50000) / 1000.0;
        if (rst_n) windows[kind]++;

        #(opening);
        if (kind != EMPTY)      below1 = 1'b1;
        if (kind == CONDUCTING) off1   = 1'b0;

        #(closing - opening);
        if (kind == CONDUCTING) below1 = answer;
        if (kind == GATELESS)   below1 = random_range(0, 1);
        #(GATE_FALL) off1 = 1'b1;
        #(strobing - closing - GATE_FALL) strobe1 = 1'b1;
        late_answer1[edge_index] = kind == CONDUCTING && !answer;
        #1 below1 = random_range(0, 1);
        #4 strobe1 = 1'b0;
        #1 below1 = 1'b0;
    end

    // Reference model
    // At every rising edge of td, switch 1's sample is its turn-off of the
    // half period before and switch 2's its turn-off at the edge before, or at
    // this edge when its strobe came ahead of it. The range pin passes two
    // flops, and a change seen after START_PERIODS loads the hold code again.
    bit model_searching, model_catching, model_changed, model_locked;
    bit model_heading_known, model_heading_up, model_last_up, model_run_late;
    int model_wait, model_slot, model_bit, model_result, model_run;
    bit model_meta, model_sync, model_seen, model_held1;
    int expected_code;

    task automatic reset_model();
        model_searching     = 1'b0;
        model_catching      = 1'b0;
        model_changed       = 1'b0;
        model_locked        = 1'b0;
        model_heading_known = 1'b0;
        model_heading_up    = 1'b0;
        model_last_up       = 1'b0;
        model_run_late      = 1'b0;
        model_wait          = 0;
        model_slot          = 0;
        model_bit           = 0;
        model_result        = 0;
        model_run           = 0;
        model_meta          = 1'b0;
        model_sync          = 1'b0;
        model_seen          = 1'b0;
        model_held1         = 1'b0;
        expected_code       = 0;
    endtask

    task automatic model_step(input int edge_count);
        bit late, late1, late2, held1, trial_late, restart, changed, same_way;
        int kept, needed;

        restart    = model_sync ^ model_seen;
        model_seen = model_sync;
        model_sync = model_meta;
        model_meta = full;

        late1 = edge_count >= 2 && late_answer1[edge_count - 1];
        late2 = edge_count >= 2 && late_answer2[early_strobe2[edge_count] ? edge_count : edge_count - 1];
        late  = late1 || late2;
        held1 = model_held1;
        model_held1 = late1;

        changed       = model_changed;
        model_changed = 1'b0;

        if (restart && model_wait >= START_PERIODS) begin
            model_wait      = START_PERIODS;
            model_searching = 1'b0;
            model_catching  = 1'b0;
            model_locked    = 1'b0;
            expected_code   = HOLD_CODE;
        end else if (model_wait != SEARCH_AT) begin
            if (model_wait == START_PERIODS - 1) expected_code = HOLD_CODE;
            if (model_wait == SEARCH_AT - 1) begin
                model_searching = 1'b1;
                model_slot      = 0;
                model_bit       = 64;
                model_result    = 0;
            end
            model_wait++;
        end else if (model_searching) begin
            // one period at the rest code, two at the trial code
            if (model_slot == 0) begin
                expected_code = model_result + model_bit;
            end else if (model_slot == 2) begin
                trial_late = held1 || late;
                kept       = trial_late ? model_result : model_result + model_bit;
                model_result = kept;
                if (model_bit == 1) begin
                    expected_code       = kept;
                    model_changed       = 1'b1;
                    model_searching     = 1'b0;
                    model_catching      = 1'b1;
                    model_heading_known = 1'b0;
                    model_run           = 0;
                    model_locked        = 1'b1;
                end else begin
                    expected_code = kept > REST_BACK ? kept - REST_BACK : 0;
                end
                model_bit /= 2;
            end
            model_slot = (model_slot + 1) % 3;
        end else if (!changed) begin
            if (model_catching) begin
                // one code a decision, ending on the early side at the first reversal
                if (model_heading_known && late == model_heading_up) begin
                    model_catching = 1'b0;
                    model_last_up  = 1'b0;
                    model_run      = 0;
                    if (late && expected_code > 0) begin
                        expected_code--;
                        model_changed = 1'b1;
                    end
                end else if (late && expected_code > 0) begin
                    expected_code--;
                    model_changed = 1'b1;
                end else if (!late && expected_code < 127) begin
                    expected_code++;
                    model_changed = 1'b1;
                end
                model_heading_known = 1'b1;
                model_heading_up    = !late;
            end else begin
                // AGREE decisions in a row for a step, REPEAT for a second one the same way
                if (model_run == 0 || late != model_run_late) model_run = 1;
                else model_run++;
                model_run_late = late;
                same_way = !late == model_last_up;
                needed   = same_way ? REPEAT : AGREE;
                if (model_run == needed) begin
                    model_run = 0;
                    if (late ? expected_code > 0 : expected_code < 127) begin
                        expected_code += late ? -1 : 1;
                        model_changed = 1'b1;
                        model_last_up = !late;
                    end
                end
            end
        end
    endtask

    always @(posedge td)
        if (rst_n) begin
            int edge_count;

            #(SETTLE);
            edge_count = td_edges;
            model_step(edge_count);
            if (code !== 7'(expected_code) || locked !== model_locked)
                error($sformatf("code %0d locked %b at rising edge %0d of td, expected %0d and %b",
                                code, locked, edge_count, expected_code, model_locked));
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

    // The band of codes that counts as locked: the code under the lower target
    // and the target itself, one code lower when the code under the target
    // reads either way and one higher when the target does.
    task automatic lock_band(output int low, output int high);
        int nearest;

        nearest = target1() < target2() ? target1() : target2();
        high    = nearest < 127 ? nearest : 127;
        low     = high == 0 ? 0 : high - 1;
        if (noise == NOISE_UNDER && low > 0) low--;
        if (noise == NOISE_AT && high < 127 && nearest < 127) high++;
    endtask

    // Lock and dither from a start or a range change
    // From some period within the lock limit on, the code must stay locked and
    // inside the band of the target as it was over the last FOLLOW_LAG
    // periods, and over the last TRACK_PERIODS it may span two codes only. A
    // drift moves both targets one code every DRIFT_EVERY periods, its first
    // move at period drift_from (none if 0).
    task automatic watch_lock(input string event_name, input int drift_from = 0, input int drift_way = 0,
                              input int periods = LOCK_PERIODS + TRACK_PERIODS);
        int low, high, settled, moves, lowest, highest, least, most;
        int lows [FOLLOW_LAG], highs [FOLLOW_LAG], codes [TRACK_PERIODS];

        settled = 0;
        moves   = 0;
        for (int period = 1; period <= periods; period++) begin
            if (drift_from > 0 && moves < DRIFT_CODES && period == drift_from + moves * DRIFT_EVERY) begin
                full_target1  += drift_way;
                full_target2  += drift_way;
                light_target1 += drift_way;
                light_target2 += drift_way;
                moves++;
            end
            half_periods(2);

            // histories, oldest first, filled at the first period
            lock_band(low, high);
            for (int index = 0; index < FOLLOW_LAG; index++) begin
                lows[index]  = period == 1 || index == FOLLOW_LAG - 1 ? low  : lows[index + 1];
                highs[index] = period == 1 || index == FOLLOW_LAG - 1 ? high : highs[index + 1];
            end
            for (int index = 0; index < TRACK_PERIODS; index++)
                codes[index] = period == 1 || index == TRACK_PERIODS - 1 ? code : codes[index + 1];
            lowest  = 127;
            highest = 0;
            for (int index = 0; index < FOLLOW_LAG; index++) begin
                if (lows[index] < lowest)   lowest  = lows[index];
                if (highs[index] > highest) highest = highs[index];
            end
            if (locked !== 1'b1 || code < lowest || code > highest) settled = period;
        end

        least = 127;
        most  = 0;
        for (int index = 0; index < TRACK_PERIODS; index++) begin
            if (codes[index] < least) least = codes[index];
            if (codes[index] > most)  most  = codes[index];
        end
        if (settled >= LOCK_PERIODS)
            error($sformatf("code %0d locked %b, not in %0d to %0d by period %0d after %s",
                            code, locked, lowest, highest, LOCK_PERIODS, event_name));
        else if (settled + 1 > slowest_lock)
            slowest_lock = settled + 1;
        if (most - least > 1)
            error($sformatf("code spans %0d to %0d over the last %0d periods after %s",
                            least, most, TRACK_PERIODS, event_name));
        else if (most - least > widest_dither)
            widest_dither = most - least;
    endtask

    task automatic start_case(input string name, input bit start_high, input bit start_full);
        case_name   = name;
        case_errors = 0;
        rst_n       = 1'b0;
        #(PERIOD / 2);
        full    = start_full;
        line_in = start_high;
        #(2 * PERIOD);
        td_edges  = 0;
        far_late1 = 1'b0;
        far_late2 = 1'b0;
        reset_model();
        if (outputs_unknown() || code !== 7'd0 || locked !== 1'b0)
            error($sformatf("code %0d locked %b in reset", code, locked));
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            passed++;
        end else begin
            failed++;
            misses.push_back(case_name);
        end
    endtask

    function automatic string noise_name(input int kind);
        case (kind)
            NOISE_UNDER: return " noisy under";
            NOISE_AT:    return " noisy at";
            default:     return "";
        endcase
    endfunction

    // One start-up from reset
    task automatic run_case(input int target_a, input int target_b, input bit start_high, input int noise_kind);
        full_target1 = target_a;
        full_target2 = target_b;
        noise        = noise_kind;
        conduction1  = random_range(GATELESS_CODES + 1, 70);
        conduction2  = random_range(GATELESS_CODES + 1, 70);
        start_case($sformatf("targets %0d/%0d%s phase %0d", target_a, target_b, noise_name(noise_kind), start_high),
                   start_high, 1'b1);
        watch_lock("the first T edge");
        end_case();
    endtask

    // A lock point that drifts by DRIFT_CODES after the search, as while the
    // output settles, and then stays
    task automatic run_drift(input int target_a, input int target_b, input int way, input int drift_from,
                             input bit start_high, input int noise_kind);
        full_target1 = target_a;
        full_target2 = target_b;
        noise        = noise_kind;
        conduction1  = random_range(GATELESS_CODES + 1, 70);
        conduction2  = random_range(GATELESS_CODES + 1, 70);
        start_case($sformatf("targets %0d/%0d drifting %0d from period %0d%s phase %0d", target_a, target_b,
                             way * DRIFT_CODES, drift_from, noise_name(noise_kind), start_high),
                   start_high, 1'b1);
        watch_lock("the first T edge", drift_from, way,
                   drift_from + (DRIFT_CODES - 1) * DRIFT_EVERY + FOLLOW_LAG + TRACK_PERIODS);
        end_case();
    endtask

    // A range change in each direction while the carrier runs. The pin moves
    // 2 to 50 ns after a T edge, well clear of every td edge.
    task automatic change_range();
        real delay;

        delay = random_range(2000, 50000) / 1000.0;
        #(PERIOD / 2) line_in = ~line_in;
        #(delay) full = ~full;
        #(PERIOD / 2 - delay) line_in = ~line_in;
    endtask

    task automatic run_restart(input int full_a, input int full_b, input int light_a, input int light_b,
                               input bit start_high, input bit start_full);
        full_target1  = full_a;
        full_target2  = full_b;
        light_target1 = light_a;
        light_target2 = light_b;
        noise         = QUIET;
        conduction1   = random_range(GATELESS_CODES + 1, 40);
        conduction2   = random_range(GATELESS_CODES + 1, 40);
        start_case($sformatf("range change full %0d/%0d light %0d/%0d from full %0d phase %0d",
                             full_a, full_b, light_a, light_b, start_full, start_high),
                   start_high, start_full);
        watch_lock("the first T edge");
        change_range();
        watch_lock("the first range change");
        change_range();
        watch_lock("the second range change");
        change_range();
        half_periods(2 * (SEARCH_AT + 4));
        change_range();
        watch_lock("a range change during the search");
        end_case();
    endtask

    initial begin
        int target, offset;

        passed          = 0;
        failed          = 0;
        unknown_outputs = 0;
        slowest_lock    = 0;
        widest_dither   = 0;
        windows         = '{0, 0, 0};
        strobed_ahead   = 0;
        disturbed       = 0;
        full_target1    = 0;
        full_target2    = 0;
        light_target1   = 0;
        light_target2   = 0;
        conduction1     = 70;
        conduction2     = 70;
        noise           = QUIET;
        far_late1       = 1'b0;
        far_late2       = 1'b0;
        case_name       = "reset";
        rst_n           = 1'b0;

        // Reset from power-up
        #2;
        if (outputs_unknown()) begin
            $display("  outputs unknown in reset: code %b locked %b", code, locked);
            unknown_outputs++;
            failed++;
            misses.push_back(case_name);
        end else begin
            passed++;
        end
        watching = 1'b1;

        // Every target in both start phases. A target of 128 is out of reach
        // and must leave the code at full scale.
        for (int start_high = 0; start_high < 2; start_high++)
            for (target = 0; target <= 128; target++)
                run_case(target, target, start_high[0], QUIET);

        // Switches that disagree by a few codes, as with unequal comparator offsets
        for (int start_high = 0; start_high < 2; start_high++)
            for (target = 0; target < 128; target += 9) begin
                run_case(target, target + 3, start_high[0], QUIET);
                run_case(target + 3, target, start_high[0], QUIET);
                offset = random_range(1, 4);
                run_case(target, target + offset, start_high[0], QUIET);
            end

        // Empty windows at the hold code and the search's first trials: the
        // current starts only a few codes under the target
        for (int start_high = 0; start_high < 2; start_high++)
            for (target = 50; target <= 72; target += 2) begin
                conduction1  = GATELESS_CODES + 1;
                conduction2  = GATELESS_CODES + 1;
                full_target1 = target;
                full_target2 = target + start_high;
                noise        = QUIET;
                start_case($sformatf("empty windows, targets %0d/%0d phase %0d", target, target + start_high, start_high),
                           start_high[0], 1'b1);
                watch_lock("the first T edge");
                end_case();
            end

        // A noisy sample under each target, and at it
        for (int start_high = 0; start_high < 2; start_high++)
            for (int trial = 0; trial < 12; trial++) begin
                target = random_range(0, 127);
                run_case(target, target + random_range(0, 3), start_high[0], NOISE_UNDER);
                target = random_range(0, 126);
                run_case(target, target + random_range(0, 3), start_high[0], NOISE_AT);
            end

        // A lock point that drifts up or down by a few codes after the search
        for (int start_high = 0; start_high < 2; start_high++)
            for (int trial = 0; trial < 8; trial++) begin
                target = random_range(50, 120);
                run_drift(target, target + random_range(0, 2), trial % 2 == 0 ? 1 : -1, random_range(40, 50),
                          start_high[0], trial % 4 < 2 ? QUIET : (trial % 4 == 2 ? NOISE_UNDER : NOISE_AT));
            end

        // Range changes in both directions, the light range some 20 to 35 codes lower
        for (int start_high = 0; start_high < 2; start_high++)
            for (int trial = 0; trial < 6; trial++) begin
                target = random_range(36, 125);
                offset = random_range(20, 35);
                run_restart(target, target + random_range(0, 2), target - offset, target - offset + random_range(0, 2),
                            start_high[0], trial % 2 == 0);
            end

        $display("windows: %0d empty, %0d gateless, %0d conducting, %0d of switch 2 strobed ahead of td",
                 windows[EMPTY], windows[GATELESS], windows[CONDUCTING], strobed_ahead);
        $display("turn-offs made late by a late one before: %0d", disturbed);
        $display("slowest lock = %0d periods", slowest_lock);
        $display("widest dither = %0d codes", widest_dither);
        foreach (misses[index]) $display("miss: %s", misses[index]);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        // The sign-off bench (+figures) judges the printed counts; a plain run stops with an error status.
        if (failed != 0 && !$test$plusargs("figures")) $fatal(1);
        $finish;
    end

endmodule
