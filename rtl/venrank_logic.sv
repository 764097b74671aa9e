// -----------------------------------------------------------------------------
// venrank_logic.sv  calibration engine and counting encoder
// -----------------------------------------------------------------------------

module venrank_logic #(
    parameter  int BITS        = 4,
    parameter  int PER_CODE    = 4,
    parameter  int MARGIN      = 2,     // DAC reach past each end of the span, LSB
    localparam int CODES       = 2**BITS - 1,
    localparam int COMPARATORS = 2**BITS * PER_CODE,
    localparam int MARGIN_TAPS = MARGIN * PER_CODE,
    localparam int DAC_MAX     = COMPARATORS + 2 * MARGIN_TAPS,
    localparam int FINE        = int'($ceil($sqrt(real'(DAC_MAX + 1)))),
    localparam int COARSE      = (DAC_MAX + FINE) / FINE
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   test,
    input  logic [COMPARATORS-1:0] q,
    output logic [COMPARATORS-1:0] en,
    output logic                   cal,
    output logic                   stb,
    output logic [COARSE-1:0]      selc,
    output logic [FINE-1:0]        self_sel,
    output logic [BITS-1:0]        dout,
    output logic                   cal_done,
    output logic                   cal_flag,
    output logic                   sdo,
    output logic                   sdo_en
);

    // =========================================================================
    // Derived sizes
    // =========================================================================

    localparam int INDEX_BITS = $clog2(COMPARATORS);
    localparam int CODE_BITS  = $clog2(DAC_MAX + 2);
    localparam int WIN_BELOW  = (PER_CODE + 1) / 2 - 1;
    localparam int WIN_ABOVE  = PER_CODE - 1 - WIN_BELOW;
    localparam int FIRST_CODE = MARGIN_TAPS + PER_CODE - WIN_BELOW;
    localparam int LAST_CODE  = MARGIN_TAPS + PER_CODE * CODES + WIN_ABOVE;
    localparam int DIST_BITS  = $clog2(2 * PER_CODE + 1);
    localparam int STACK      = CODES;
    localparam int GROUPS     = 3;
    localparam int GROUP_SIZE = (CODES + GROUPS - 1) / GROUPS;
    localparam int PART_BITS  = $clog2(GROUP_SIZE + 1);

    // A code shown just after rise r is held at rise r+1 and strobed, captured
    // on the fall after it and re-registered at rise r+2, so its result is read
    // LATENCY + 1 rises after it appeared.
    localparam int DWELL      = 3;
    localparam int LATENCY    = 2;
    localparam int LAG        = DWELL + LATENCY;
    localparam int COUNT_BITS = $clog2(LAG + DAC_MAX + 2);

    localparam logic [CODE_BITS-1:0] NEVER = '1;

    typedef enum logic [2:0] {IDLE, CALIBRATE, DUMP, HOLD, NORMAL} phase_t;

    // =========================================================================
    // Helpers
    // =========================================================================

    // lowest set bit by a balanced tree, so the depth is log2 of the width
    function automatic logic [INDEX_BITS:0] first_set(input logic [COMPARATORS-1:0] bits);
        logic [2**INDEX_BITS-1:0] found;
        logic [INDEX_BITS-1:0]    index [2**INDEX_BITS];
        found = '0;
        found[COMPARATORS-1:0] = bits;
        for (int i = 0; i < 2**INDEX_BITS; i++) index[i] = '0;
        for (int level = 0; level < INDEX_BITS; level++)
            for (int i = 0; i < (2**INDEX_BITS >> (level + 1)); i++) begin
                index[i] = found[2*i] ? index[2*i] : index[2*i+1] | INDEX_BITS'(1 << level);
                found[i] = found[2*i] | found[2*i+1];
            end
        return {found[0], index[0]};
    endfunction

    // |2n - 1 - 2D_k| for the code at this offset into W_k
    function automatic logic [DIST_BITS-1:0] window_distance(input int offset);
        int twice;
        twice = 2 * (offset - WIN_BELOW) - 1;
        return DIST_BITS'(twice < 0 ? -twice : twice);
    endfunction

    // count (saturating at 3) and the two lowest set bits, by a balanced tree
    function automatic logic [2*INDEX_BITS+1:0] lowest_two(input logic [COMPARATORS-1:0] bits);
        logic [1:0]            count  [2**INDEX_BITS];
        logic [INDEX_BITS-1:0] first  [2**INDEX_BITS];
        logic [INDEX_BITS-1:0] second [2**INDEX_BITS];
        for (int i = 0; i < 2**INDEX_BITS; i++) begin
            count[i]  = i < COMPARATORS ? {1'b0, bits[i]} : 2'd0;
            first[i]  = INDEX_BITS'(i);
            second[i] = INDEX_BITS'(i);
        end
        for (int level = 0; level < INDEX_BITS; level++)
            for (int i = 0; i < (2**INDEX_BITS >> (level + 1)); i++) begin
                second[i] = count[2*i] >= 2'd2 ? second[2*i]
                          : count[2*i] == 2'd1 ? first[2*i+1] : second[2*i+1];
                first[i]  = count[2*i] != 2'd0 ? first[2*i] : first[2*i+1];
                count[i]  = count[2*i] + count[2*i+1] > 3 ? 2'd3 : count[2*i] + count[2*i+1];
            end
        return {count[0], first[0], second[0]};
    endfunction

    function automatic logic [CODE_BITS-1:0] window_end(input logic [BITS-1:0] code);
        return CODE_BITS'(MARGIN_TAPS + PER_CODE * int'(code) + WIN_ABOVE);
    endfunction

    // =========================================================================
    // Registers
    // =========================================================================

    logic [1:0]                    reset_sync;
    logic                          run;
    logic [1:0]                    test_sync;

    phase_t                        phase;
    logic                          test_mode;
    logic [COUNT_BITS-1:0]         count;
    logic [CODE_BITS-1:0]          result_code;
    logic                          swept;

    logic [CODE_BITS-1:0]          trip [COMPARATORS];
    logic [COMPARATORS-1:0]        q_fall;
    logic [COMPARATORS-1:0]        q_rise;

    logic [BITS-1:0]               window_code;
    logic [$clog2(PER_CODE)-1:0]   window_offset;
    logic [COMPARATORS-1:0]        best_mask;
    logic [DIST_BITS-1:0]          best_distance;
    logic                          best_valid;
    logic                          close_pending;

    logic [BITS-1:0]               closed_code;
    logic [COMPARATORS-1:0]        candidates;

    logic [CODE_BITS-1:0]          next_bucket;
    logic [CODE_BITS-1:0]          after_bucket;
    logic [CODE_BITS-1:0]          window_ready;
    logic [CODE_BITS-1:0]          stack [STACK];

    logic [INDEX_BITS-1:0]         sel [1:CODES];
    logic [CODES:1]                assigned;
    logic [CODES:1]                abandoned;
    logic [COMPARATORS-1:0]        used;

    logic [INDEX_BITS-1:0]         dump_comparator;
    logic [$clog2(CODE_BITS)-1:0]  dump_bit;
    logic                          dump_last;

    logic [CODES:1]                hit;
    logic [PART_BITS-1:0]          part [GROUPS];

    // =========================================================================
    // Reset and TEST synchronisers
    // =========================================================================

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    always_ff @(posedge clk)
        test_sync <= {test_sync[0], test};

    // =========================================================================
    // Sweep decode
    // =========================================================================

    logic                   recording;
    logic                   step_dac;
    logic                   in_window;
    logic                   closing;
    logic [COMPARATORS-1:0] fresh;
    logic                   any_fresh;
    logic [DIST_BITS-1:0]   distance_now;
    logic                   better;
    logic                   equal;
    logic [COMPARATORS-1:0] best_next;

    assign recording   = phase == CALIBRATE && !swept && count >= COUNT_BITS'(LAG);
    assign step_dac    = phase == CALIBRATE && count >= COUNT_BITS'(DWELL)
                         && count < COUNT_BITS'(DWELL + DAC_MAX);
    assign in_window   = recording && result_code >= CODE_BITS'(FIRST_CODE)
                         && result_code <= CODE_BITS'(LAST_CODE);
    assign closing     = in_window && window_offset == $bits(window_offset)'(PER_CODE - 1);

    always_comb
        for (int c = 0; c < COMPARATORS; c++)
            fresh[c] = q_rise[c] && trip[c] == NEVER;

    assign any_fresh    = |fresh;
    assign distance_now = window_distance(int'(window_offset));
    assign better       = any_fresh && (!best_valid || distance_now < best_distance);
    assign equal        = any_fresh && best_valid && distance_now == best_distance;
    assign best_next    = better ? fresh : equal ? best_mask | fresh : best_mask;

    // =========================================================================
    // Spare search decode
    // =========================================================================

    // Empty codes search outward from V_k together, one ring a step, while a
    // frontier climbs through the settled trip codes (two a rise when it trails
    // the sweep). A step offers the frontier bucket b to every searching code,
    // lowest first, and its mirror 2D_k + 1 - b to the lowest code only, since
    // any higher code's mirror lies in a range the lowest one has searched.
    // Buckets passed with spares left are pushed on a stack, so a mirror can
    // only meet its top. Two codes are served a rise and a step offering more
    // is repeated. Once the frontier is past the top code, every spare left lies
    // below every searching code and the stack is taken in order.

    logic [CODES:1]         unresolved;
    logic [CODES:1]         joined;
    logic [CODES:1]         searching;
    logic [CODES:1]         lower_bit;
    logic [CODES:1]         upper_bit;
    logic [1:0]             searchers;
    logic                   last_record;
    logic                   draining;
    logic                   step_next;
    logic                   step_after;
    logic [CODE_BITS-1:0]   later_value;
    logic                   next_recorded;
    logic                   later_recorded;

    logic [COMPARATORS-1:0] next_spares;
    logic [COMPARATORS-1:0] later_spares;
    logic [COMPARATORS-1:0] top_spares;
    logic [1:0]             next_raw,    later_raw,    top_count;
    logic [1:0]             next_count,  later_count;
    logic [INDEX_BITS-1:0]  next_first,  later_first,  top_first;
    logic [INDEX_BITS-1:0]  next_second, later_second, top_second;

    logic [CODE_BITS:0]     mirror_sum;
    logic [CODES:1]         meets_next;
    logic [CODES:1]         meets_after;
    logic                   meet_next;
    logic                   meet_after;
    logic                   ring_next;
    logic                   ring_after;
    logic                   top_next;
    logic                   top_after;

    logic [1:0]             list_count;
    logic [INDEX_BITS-1:0]  list_first;
    logic [INDEX_BITS-1:0]  list_second;
    logic                   list_taken;
    logic [1:0]             taken;
    logic [1:0]             after_taken;

    logic                   lower_found;
    logic [INDEX_BITS-1:0]  lower_pick;
    logic                   upper_found;
    logic [INDEX_BITS-1:0]  upper_pick;
    logic [CODES:1]         give_up;
    logic [CODES:1]         resolved;
    logic [CODES:1]         left_over;

    logic                   next_left;
    logic                   after_left;
    logic                   pass_next;
    logic                   pass_after;
    logic [1:0]             passed;
    logic [1:0]             pops;
    logic [CODE_BITS-1:0]   stack_next [STACK];

    logic                   pick_found;
    logic [INDEX_BITS-1:0]  pick_index;

    // codes taking part, the lowest two of them
    always_comb
        for (int k = 1; k <= CODES; k++)
            joined[k] = window_end(BITS'(k)) <= next_bucket;

    assign unresolved = ~assigned & ~abandoned;
    assign searching  = unresolved & joined;

    always_comb begin
        lower_bit = '0;
        upper_bit = '0;
        searchers = '0;
        for (int k = 1; k <= CODES; k++)
            if (searching[k]) begin
                if (searchers == 2'd0) lower_bit[k] = 1'b1;
                if (searchers == 2'd1) upper_bit[k] = 1'b1;
                if (searchers != 2'd3) searchers = searchers + 1'b1;
            end
    end

    // buckets of this step
    assign last_record  = recording && result_code == CODE_BITS'(DAC_MAX);
    assign draining     = phase == CALIBRATE && next_bucket > CODE_BITS'(DAC_MAX);
    assign later_value  = draining ? stack[1] : after_bucket;

    always_comb begin
        logic [CODE_BITS-1:0] limit;
        limit = swept ? CODE_BITS'(DAC_MAX) : recording ? result_code : '0;
        if (window_ready < CODE_BITS'(LAST_CODE) && window_ready < limit)
            limit = window_ready;
        step_next  = phase == CALIBRATE && !draining && next_bucket <= limit;
        step_after = step_next && after_bucket <= limit;
    end

    // A comparator tripping on this rise is matched on the recorded code, so
    // the trip comparators do not wait for the sweep count.
    assign next_recorded  = recording && result_code == next_bucket;
    assign later_recorded = recording && result_code == later_value;

    always_comb
        for (int c = 0; c < COMPARATORS; c++) begin
            next_spares[c]  = !used[c] && (fresh[c] ? next_recorded : trip[c] == next_bucket);
            later_spares[c] = !used[c] && (fresh[c] ? later_recorded : trip[c] == later_value);
            top_spares[c]   = !used[c] && trip[c] == stack[0];
        end

    assign {next_raw,  next_first,  next_second}  = lowest_two(next_spares);
    assign {later_raw, later_first, later_second} = lowest_two(later_spares);
    assign {top_count, top_first,   top_second}   = stack[0] != '0 ? lowest_two(top_spares) : '0;
    assign next_count  = step_next ? next_raw : 2'd0;
    assign later_count = step_after || (draining && stack[1] != '0) ? later_raw : 2'd0;

    // The lowest code's ring meets the stack top when the two buckets sum
    // to 2D_k + 1.
    assign mirror_sum = stack[0] + next_bucket;

    always_comb
        for (int k = 1; k <= CODES; k++) begin
            meets_next[k]  = mirror_sum == (CODE_BITS+1)'(2 * (MARGIN_TAPS + PER_CODE * k) + 1);
            meets_after[k] = mirror_sum == (CODE_BITS+1)'(2 * (MARGIN_TAPS + PER_CODE * k));
        end

    assign meet_next  = step_next && top_count != 2'd0 && (meets_next & lower_bit) != '0;
    assign meet_after = step_after && top_count != 2'd0 && (meets_after & lower_bit) != '0;
    assign ring_next  = next_count != 2'd0 || meet_next;
    assign ring_after = later_count != 2'd0 || meet_after;
    assign top_next   = meet_next && (next_count == 2'd0 || top_first < next_first);
    assign top_after  = meet_after && (later_count == 2'd0 || top_first < later_first);

    // higher codes take the next bucket, then the one after, in index order
    assign list_count  = next_count == 2'd0 ? later_count
                       : next_count == 2'd1 && later_count == 2'd0 ? 2'd1
                       : next_count == 2'd1 && later_count == 2'd1 ? 2'd2 : 2'd3;
    assign list_first  = next_count != 2'd0 ? next_first : later_first;
    assign list_second = next_count >= 2'd2 ? next_second
                       : next_count == 2'd1 ? later_first : later_second;

    always_comb begin
        if (draining) begin
            lower_found = lower_bit != '0 && top_count != 2'd0;
            lower_pick  = top_first;
            upper_found = upper_bit != '0 && (top_count >= 2'd2 || later_count != 2'd0);
            upper_pick  = top_count >= 2'd2 ? top_second : later_first;
            list_taken  = 1'b0;
        end else begin
            lower_found = lower_bit != '0 && (ring_next || ring_after);
            lower_pick  = (ring_next ? top_next : top_after) ? top_first : list_first;
            list_taken  = lower_found && !(ring_next ? top_next : top_after);
            upper_found = upper_bit != '0 && (list_taken ? list_count >= 2'd2 : list_count != 2'd0);
            upper_pick  = list_taken ? list_second : list_first;
        end
    end

    // Once draining, an empty stack means no valid unused trip is left.
    assign give_up   = !draining ? '0 : !lower_found ? searching : !upper_found ? upper_bit : '0;
    assign resolved  = (lower_found ? lower_bit : '0) | (upper_found ? upper_bit : '0) | give_up;
    assign left_over = unresolved & ~resolved;

    // frontier and stack
    assign taken         = 2'(list_taken) + 2'(upper_found);
    assign after_taken   = taken > next_count ? taken - next_count : 2'd0;
    assign next_left     = next_count > taken;
    assign after_left    = later_count > after_taken;

    // Spares left in a bucket mean both served codes found one, so only a
    // third code can still want them.
    assign pass_next     = step_next && (!next_left || searchers != 2'd3);
    assign pass_after    = pass_next && step_after && (!after_left || searchers != 2'd3);
    assign passed        = 2'(pass_next) + 2'(pass_after);

    always_comb begin
        if (draining)
            pops = !lower_found || top_count > (upper_found && top_count >= 2'd2 ? 2'd2 : 2'd1) ? 2'd0
                 : upper_found && top_count == 2'd1 && later_count == 2'd1 ? 2'd2 : 2'd1;
        else
            pops = lower_found && !list_taken && top_count == 2'd1 ? 2'd1 : 2'd0;
    end

    always_comb begin
        logic [CODE_BITS-1:0] popped [STACK];
        for (int i = 0; i < STACK; i++)
            popped[i] = i + int'(pops) < STACK ? stack[i + int'(pops)] : '0;
        for (int i = 0; i < STACK; i++) begin
            stack_next[i] = popped[i];
            if (pass_next && next_left)
                stack_next[i] = i == 0 ? next_bucket : popped[i-1];
            if (pass_after && after_left) begin
                if (i == 0)
                    stack_next[i] = after_bucket;
                else if (!(pass_next && next_left))
                    stack_next[i] = popped[i-1];
                else if (i == 1)
                    stack_next[i] = next_bucket;
                else
                    stack_next[i] = popped[i-2];
            end
        end
    end

    assign {pick_found, pick_index} = first_set(candidates);

    // =========================================================================
    // Sequencer
    // =========================================================================

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            phase           <= IDLE;
            test_mode       <= 1'b0;
            count           <= '0;
            result_code     <= CODE_BITS'(-LAG);
            swept           <= 1'b0;
            cal             <= 1'b0;
            stb             <= 1'b1;
            cal_done        <= 1'b0;
            sdo             <= 1'b0;
            sdo_en          <= 1'b0;
            selc            <= COARSE'(1);
            self_sel        <= FINE'(1);
            window_code     <= BITS'(1);
            window_offset   <= '0;
            best_distance   <= '0;
            best_valid      <= 1'b0;
            close_pending   <= 1'b0;
            closed_code     <= '0;
            dump_comparator <= '0;
            dump_bit        <= '0;
            dump_last       <= 1'b0;
        end else begin
            case (phase)

                IDLE: begin
                    phase     <= CALIBRATE;
                    test_mode <= test_sync[1];
                    cal       <= 1'b1;
                end

                CALIBRATE: begin

                    // sweep
                    if (!swept) begin
                        count       <= count + 1'b1;
                        result_code <= result_code + 1'b1;
                    end
                    if (last_record)
                        swept <= 1'b1;
                    if (step_dac) begin
                        if (self_sel[FINE-1]) begin
                            self_sel <= FINE'(1);
                            selc     <= selc << 1;
                        end else begin
                            self_sel <= self_sel << 1;
                        end
                    end

                    // window tracking
                    close_pending <= closing;
                    if (closing) begin
                        closed_code   <= window_code;
                        window_code   <= window_code + 1'b1;
                        window_offset <= '0;
                        best_valid    <= 1'b0;
                    end else if (in_window) begin
                        window_offset <= window_offset + 1'b1;
                        if (better) begin
                            best_distance <= distance_now;
                            best_valid    <= 1'b1;
                        end
                    end

                    // finish once the last empty code is served
                    if (swept && left_over == '0) begin
                        cal <= 1'b0;
                        if (test_mode) begin
                            phase           <= DUMP;
                            stb             <= 1'b0;
                            sdo_en          <= 1'b1;
                            sdo             <= trip[0][CODE_BITS-1];
                            dump_comparator <= '0;
                            dump_bit        <= $bits(dump_bit)'(CODE_BITS - 2);
                            dump_last       <= 1'b0;
                        end else begin
                            phase    <= NORMAL;
                            cal_done <= 1'b1;
                        end
                    end
                end

                DUMP: begin
                    if (dump_last) begin
                        sdo_en <= 1'b0;
                        sdo    <= 1'b0;
                        phase  <= HOLD;
                    end else begin
                        sdo <= trip[dump_comparator][dump_bit];
                        if (dump_bit == '0) begin
                            dump_bit <= $bits(dump_bit)'(CODE_BITS - 1);
                            if (dump_comparator == INDEX_BITS'(COMPARATORS - 1))
                                dump_last <= 1'b1;
                            else
                                dump_comparator <= dump_comparator + 1'b1;
                        end else begin
                            dump_bit <= dump_bit - 1'b1;
                        end
                    end
                end

                // TEST is read as a level here, so a drop during the dump
                // applies the selection as soon as the dump ends.
                HOLD:
                    if (!test_sync[1]) begin
                        stb      <= 1'b1;
                        cal_done <= 1'b1;
                        phase    <= NORMAL;
                    end

                default: ;
            endcase
        end
    end

    // =========================================================================
    // Selection
    // =========================================================================

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            for (int k = 1; k <= CODES; k++)
                sel[k] <= INDEX_BITS'(PER_CODE * k);
            assigned  <= '1;
            abandoned <= '0;
            used      <= '0;
            cal_flag  <= 1'b0;
        end else if (phase == CALIBRATE) begin

            // window closed on the last rise
            if (close_pending && pick_found) begin
                sel[closed_code] <= pick_index;
                used[pick_index] <= 1'b1;
            end else if (close_pending) begin
                assigned[closed_code] <= 1'b0;
                cal_flag              <= 1'b1;
            end

            // up to two spares a rise
            for (int k = 1; k <= CODES; k++)
                if (lower_found && lower_bit[k] || upper_found && upper_bit[k]) begin
                    sel[k]      <= lower_bit[k] ? lower_pick : upper_pick;
                    assigned[k] <= 1'b1;
                end
            if (lower_found) used[lower_pick] <= 1'b1;
            if (upper_found) used[upper_pick] <= 1'b1;
            abandoned <= abandoned | give_up;
        end
    end

    // =========================================================================
    // Spare search state
    // =========================================================================

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            next_bucket  <= CODE_BITS'(1);
            after_bucket <= CODE_BITS'(2);
            window_ready <= CODE_BITS'(FIRST_CODE - 1);
            for (int i = 0; i < STACK; i++)
                stack[i] <= '0;
        end else if (phase == CALIBRATE) begin
            next_bucket  <= next_bucket + CODE_BITS'(passed);
            after_bucket <= after_bucket + CODE_BITS'(passed);
            if (close_pending)
                window_ready <= window_end(closed_code);
            for (int i = 0; i < STACK; i++)
                stack[i] <= stack_next[i];
        end
    end

    assign en = used | {COMPARATORS{!cal_done}};

    // A disabled comparator takes no strobe and its latch keeps the last
    // decision, so Q counts only where EN is high.
    logic [COMPARATORS-1:0] q_enabled;
    assign q_enabled = q & en;

    // =========================================================================
    // Calibration data
    // =========================================================================

    // Q is captured on the fall and re-registered on the rise with no logic
    // between, so no fall-to-rise path needs a multicycle exception.
    always_ff @(negedge clk)
        if (cal) q_fall <= q_enabled;

    always_ff @(posedge clk)
        if (cal) q_rise <= q_fall;

    always_ff @(posedge clk)
        for (int c = 0; c < COMPARATORS; c++)
            if (phase == IDLE)
                trip[c] <= NEVER;
            else if (recording && fresh[c])
                trip[c] <= result_code;

    always_ff @(posedge clk)
        if (phase == IDLE || closing)
            best_mask <= '0;
        else if (in_window)
            best_mask <= best_next;

    always_ff @(posedge clk)
        if (closing)
            candidates <= best_next;

    // =========================================================================
    // Counting encoder
    // =========================================================================

    always_ff @(posedge clk)
        for (int k = 1; k <= CODES; k++)
            hit[k] <= assigned[k] && q_enabled[sel[k]];

    always_ff @(posedge clk)
        for (int g = 0; g < GROUPS; g++) begin
            logic [PART_BITS-1:0] ones;
            ones = '0;
            for (int j = 1; j <= GROUP_SIZE; j++)
                if (g * GROUP_SIZE + j <= CODES)
                    ones = ones + hit[g * GROUP_SIZE + j];
            part[g] <= ones;
        end

    always_ff @(posedge clk) begin
        logic [BITS-1:0] total;
        total = '0;
        for (int g = 0; g < GROUPS; g++)
            total = total + part[g];
        dout <= total;
    end

endmodule
