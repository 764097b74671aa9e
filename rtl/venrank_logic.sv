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
    localparam int RANK_BITS  = CODE_BITS + 1;
    localparam int LEAVES     = 2**INDEX_BITS;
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

    function automatic logic [BITS-1:0] first_code(input logic [CODES:1] codes);
        first_code = '0;
        for (int k = CODES; k >= 1; k--)
            if (codes[k]) first_code = BITS'(k);
    endfunction

    // |2n - 1 - 2D_k| for the code at this offset into W_k
    function automatic logic [DIST_BITS-1:0] window_distance(input int offset);
        int twice;
        twice = 2 * (offset - WIN_BELOW) - 1;
        return DIST_BITS'(twice < 0 ? -twice : twice);
    endfunction

    // |2n - 1 - 2D_k| / 2 for trip n and code k, so equal ranks lie equally
    // near V_k
    function automatic logic [RANK_BITS-1:0] spare_rank(input logic [CODE_BITS-1:0] n,
                                                        input logic [BITS-1:0]      code);
        logic [RANK_BITS-1:0] offset;
        offset = {1'b0, n} - RANK_BITS'(MARGIN_TAPS + PER_CODE * int'(code) + 1);
        return offset >= RANK_BITS'(1 << CODE_BITS) ? ~offset : offset;
    endfunction

    // nearest and second nearest by a balanced tree, lower index first on
    // equal ranks; a rank with its top bit set is no candidate
    function automatic logic [2*(RANK_BITS+INDEX_BITS)-1:0] nearest_two(
            input logic [COMPARATORS*RANK_BITS-1:0] ranks);
        logic [RANK_BITS-1:0]  rank1  [LEAVES];
        logic [RANK_BITS-1:0]  rank2  [LEAVES];
        logic [INDEX_BITS-1:0] index1 [LEAVES];
        logic [INDEX_BITS-1:0] index2 [LEAVES];
        logic [RANK_BITS-1:0]  first_rank,  second_rank;
        logic [INDEX_BITS-1:0] first_index, second_index;
        for (int i = 0; i < LEAVES; i++) begin
            rank1[i]  = i < COMPARATORS ? ranks[i*RANK_BITS +: RANK_BITS] : '1;
            rank2[i]  = '1;
            index1[i] = INDEX_BITS'(i);
            index2[i] = INDEX_BITS'(i);
        end
        for (int level = 0; level < INDEX_BITS; level++)
            for (int i = 0; i < (LEAVES >> (level + 1)); i++) begin
                if (rank1[2*i+1] < rank1[2*i]) begin
                    first_rank  = rank1[2*i+1];
                    first_index = index1[2*i+1];
                    {second_rank, second_index} = rank1[2*i] <= rank2[2*i+1]
                        ? {rank1[2*i], index1[2*i]} : {rank2[2*i+1], index2[2*i+1]};
                end else begin
                    first_rank  = rank1[2*i];
                    first_index = index1[2*i];
                    {second_rank, second_index} = rank2[2*i] <= rank1[2*i+1]
                        ? {rank2[2*i], index2[2*i]} : {rank1[2*i+1], index1[2*i+1]};
                end
                rank1[i]  = first_rank;
                index1[i] = first_index;
                rank2[i]  = second_rank;
                index2[i] = second_index;
            end
        return {rank1[0], index1[0], rank2[0], index2[0]};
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

    logic [CODE_BITS-1:0]   result_code;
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

    assign result_code = CODE_BITS'(count - COUNT_BITS'(LAG));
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

    // Empty codes are served from the rise that records the last DAC code,
    // two a rise, lowest code first. The lower code takes its nearest spare
    // and the higher one its nearest other than that, so 15 empty codes are
    // done by rise 96. Trips recorded on the same rise already count.

    logic [CODES:1]                 unresolved;
    logic [CODES:1]                 lower_bit;
    logic [CODES:1]                 upper_bit;
    logic [BITS-1:0]                lower_code;
    logic [BITS-1:0]                upper_code;
    logic                           last_record;
    logic                           serving;
    logic [CODES:1]                 left_over;
    logic [CODE_BITS-1:0]           settled [COMPARATORS];
    logic [COMPARATORS*RANK_BITS-1:0] lower_ranks;
    logic [COMPARATORS*RANK_BITS-1:0] upper_ranks;
    logic [2*(RANK_BITS+INDEX_BITS)-1:0] lower_nearest;
    logic [2*(RANK_BITS+INDEX_BITS)-1:0] upper_nearest;
    logic [RANK_BITS-1:0]           lower_rank;
    logic [INDEX_BITS-1:0]          lower_index;
    logic [RANK_BITS-1:0]           upper_rank;
    logic [INDEX_BITS-1:0]          upper_index;
    logic [RANK_BITS-1:0]           upper_rank2;
    logic [INDEX_BITS-1:0]          upper_index2;
    logic                           lower_found;
    logic                           upper_found;
    logic [INDEX_BITS-1:0]          upper_pick;
    logic                           pick_found;
    logic [INDEX_BITS-1:0]          pick_index;

    assign unresolved  = ~assigned & ~abandoned;
    assign lower_bit   = unresolved & (~unresolved + 1'b1);
    assign upper_bit   = (unresolved & ~lower_bit) & (~(unresolved & ~lower_bit) + 1'b1);
    assign lower_code  = first_code(lower_bit);
    assign upper_code  = first_code(upper_bit);
    assign last_record = recording && result_code == CODE_BITS'(DAC_MAX);
    assign serving     = phase == CALIBRATE && (swept || last_record);
    assign left_over   = unresolved & ~lower_bit & ~upper_bit;

    always_comb
        for (int c = 0; c < COMPARATORS; c++) begin
            settled[c] = recording && fresh[c] ? result_code : trip[c];
            if (!used[c] && settled[c] != '0 && settled[c] <= CODE_BITS'(DAC_MAX)) begin
                lower_ranks[c*RANK_BITS +: RANK_BITS] = spare_rank(settled[c], lower_code);
                upper_ranks[c*RANK_BITS +: RANK_BITS] = spare_rank(settled[c], upper_code);
            end else begin
                lower_ranks[c*RANK_BITS +: RANK_BITS] = '1;
                upper_ranks[c*RANK_BITS +: RANK_BITS] = '1;
            end
        end

    assign lower_nearest = nearest_two(lower_ranks);
    assign upper_nearest = nearest_two(upper_ranks);
    assign {lower_rank, lower_index}                           = lower_nearest[$bits(lower_nearest)-1 -: RANK_BITS+INDEX_BITS];
    assign {upper_rank, upper_index, upper_rank2, upper_index2} = upper_nearest;

    // The upper code falls back on its second nearest only when its nearest
    // goes to the lower code.
    assign lower_found = !lower_rank[RANK_BITS-1];
    assign upper_found = lower_found && upper_index == lower_index ? !upper_rank2[RANK_BITS-1]
                                                                   : !upper_rank[RANK_BITS-1];
    assign upper_pick  = lower_found && upper_index == lower_index ? upper_index2 : upper_index;

    assign {pick_found, pick_index} = first_set(candidates);

    // =========================================================================
    // Sequencer
    // =========================================================================

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            phase           <= IDLE;
            test_mode       <= 1'b0;
            count           <= '0;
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
                    if (!swept)
                        count <= count + 1'b1;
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

                    // finish with the last empty codes served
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
                sel[closed_code]      <= pick_index;
                used[pick_index]      <= 1'b1;
            end else if (close_pending) begin
                assigned[closed_code] <= 1'b0;
                cal_flag              <= 1'b1;
            end

            // two empty codes a rise
            if (serving && lower_bit != '0) begin
                if (lower_found) begin
                    sel[lower_code]      <= lower_index;
                    assigned[lower_code] <= 1'b1;
                    used[lower_index]    <= 1'b1;
                end else begin
                    abandoned[lower_code] <= 1'b1;
                end
            end
            if (serving && upper_bit != '0) begin
                if (upper_found) begin
                    sel[upper_code]      <= upper_pick;
                    assigned[upper_code] <= 1'b1;
                    used[upper_pick]     <= 1'b1;
                end else begin
                    abandoned[upper_code] <= 1'b1;
                end
            end
        end
    end

    assign en = used | {COMPARATORS{!cal_done}};

    // =========================================================================
    // Calibration data
    // =========================================================================

    // Q is captured on the fall and re-registered on the rise with no logic
    // between, so no fall-to-rise path needs a multicycle exception.
    always_ff @(negedge clk)
        if (cal) q_fall <= q;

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
            hit[k] <= assigned[k] && q[sel[k]];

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
