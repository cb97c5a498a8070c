// ----------------------------------------------------------------------------
// dll_ctrl.sv    DLL sequencer, trim search, vote filter and registers
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The master. It sends the byte lanes (lane_ctrl) its slave code in binary
// with the coarse step R that the trim measured, and the lanes apply their
// own rd_hold and offset to it. Lane registers (addresses 8 to 15) are
// decoded in the top, which hands their read data in on lane_rdata.
module dll_ctrl (
    input  logic        clk_upd,
    input  logic        rst_n,
    input  logic        pd_late,
    output logic [15:0] sel_a,
    output logic [15:0] sel_b,
    output logic [19:0] fine_a,
    output logic [19:0] fine_b,
    output logic [1:0]  trim_m,
    output logic [3:0]  slave_coarse,
    output logic [4:0]  slave_fine,
    output logic [1:0]  slave_trim,
    output logic [5:0]  step_half,
    output logic        lane_reset_n,
    output logic        lock,
    output logic        lol,
    output logic        trim_fail,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic [15:0] lane_rdata,
    output logic [15:0] reg_rdata
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        START    = 3'd0,
        COARSE   = 3'd1,
        FINE     = 3'd2,
        TRIM     = 3'd3,
        TRACK    = 3'd4,
        OVERRIDE = 3'd5,
        RELOCK   = 3'd6
    } state_t;

    localparam logic [3:0] ADDR_STATUS   = 4'd0;
    localparam logic [3:0] ADDR_MASTER   = 4'd1;
    localparam logic [3:0] ADDR_SLAVE    = 4'd2;
    localparam logic [3:0] ADDR_CONTROL  = 4'd3;
    localparam logic [3:0] ADDR_OVERRIDE = 4'd4;
    localparam logic [3:0] ADDR_STEP     = 4'd5;

    localparam logic [3:0] COARSE_TOP      = 4'd15;
    localparam logic [4:0] FINE_TOP        = 5'd19;
    localparam logic [5:0] SUM_TOP         = 6'd38;
    localparam logic [4:0] FINE_ENTRY_UP   = 5'd4;
    localparam logic [4:0] FINE_ENTRY_DOWN = 5'd15;

    localparam logic [3:0] RESET_COARSE    = 4'd0;
    localparam logic [4:0] RESET_FINE      = 5'd0;
    localparam logic [1:0] RESET_TRIM      = 2'b01;

    localparam int         LOCK_CYCLES     = 8;
    localparam int         LOL_MOVES       = 8;

    // Coarse step in fine steps that the trim aims at, and the accepted band
    localparam logic signed [7:0] R_TARGET = 8'sd16;
    localparam logic [5:0]        R_BAND   = 6'd1;

    // Coarse step in half fine steps sent to the lanes: before any trim
    // reading, and the range a lane renormalises with (model/lane.py)
    localparam logic [5:0] STEP_RESET = 6'd32;
    localparam logic [6:0] STEP_MIN   = 7'd20;
    localparam logic [6:0] STEP_MAX   = 7'd44;

    // Fine code of copy A one coarse step away, chosen so that copy B's
    // search lands near fine 9 when R is 16
    localparam logic [5:0] A_UP_OFFSET   = 6'd25;
    localparam logic [5:0] A_DOWN_OFFSET = 6'd7;

    function automatic logic [19:0] thermometer(input logic [4:0] code);
        for (int k = 0; k < 20; k++)
            thermometer[k] = (k < code);
    endfunction

    function automatic logic [15:0] one_hot(input logic [3:0] code);
        one_hot = 16'b1 << code;
    endfunction

    function automatic logic [3:0] gallop(input logic [3:0] code);
        case (code)
            4'd0:    gallop = 4'd1;
            4'd1:    gallop = 4'd2;
            4'd2:    gallop = 4'd4;
            4'd4:    gallop = 4'd8;
            default: gallop = 4'd15;
        endcase
    endfunction

    function automatic logic [5:0] distance(input logic signed [7:0] value);
        logic signed [7:0] away;
        away = value - R_TARGET;
        if (away < 0)
            away = -away;
        distance = (away > 8'sd63) ? 6'd63 : away[5:0];
    endfunction

    // A reading of R in fine steps, kept within 0 to 63
    function automatic logic [5:0] reading_code(input logic signed [7:0] value);
        reading_code = (value < 0) ? 6'd0 : (value > 8'sd63) ? 6'd63 : value[5:0];
    endfunction

    // R in half fine steps within the range a lane takes
    function automatic logic [5:0] step_code(input logic [6:0] half_steps);
        step_code = (half_steps < STEP_MIN) ? STEP_MIN[5:0]
                  : (half_steps > STEP_MAX) ? STEP_MAX[5:0] : half_steps[5:0];
    endfunction

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk_upd or negedge rst_n)
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n      = reset_pipe[1];
    assign lane_reset_n = reset_n;

    // ------------------------------------------------------------------------
    // Detector sample
    // ------------------------------------------------------------------------

    // pd_late can change in any CK cycle, down to half a CK period before an
    // update edge. It is sampled once, on the falling edge, so the whole state
    // logic acts on one decision and has half an update cycle to settle. That
    // decision is about three CK cycles after the last code change, past the
    // one CK cycle in which a landing code can disturb the detector.
    logic late_sample;

    always_ff @(negedge clk_upd or negedge reset_n)
        if (!reset_n)
            late_sample <= 1'b0;
        else
            late_sample <= pd_late;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic       freeze_master, freeze_slave, override, restart, skip_acq;
    logic [3:0] override_coarse;
    logic [4:0] override_fine;
    logic [1:0] override_trim;
    logic       write_control, write_override, register_clock;

    assign write_control  = reg_we && reg_addr == ADDR_CONTROL;
    assign write_override = reg_we && reg_addr == ADDR_OVERRIDE;

    // Each clock gate must be open at every edge on which a register of its
    // group can change, because the group sees no other edge.
    sg13g2_lgcp_1 register_gate (
        .CLK  (clk_upd),
        .GATE (write_control || write_override),
        .GCLK (register_clock)
    );

    always_ff @(posedge register_clock or negedge reset_n)
        if (!reset_n) begin
            freeze_master   <= 1'b0;
            freeze_slave    <= 1'b0;
            override        <= 1'b0;
            skip_acq        <= 1'b0;
            override_coarse <= RESET_COARSE;
            override_fine   <= RESET_FINE;
            override_trim   <= RESET_TRIM;
        end else begin
            if (write_control) begin
                freeze_master <= reg_wdata[0];
                freeze_slave  <= reg_wdata[1];
                override      <= reg_wdata[2];
                skip_acq      <= reg_wdata[4];
            end
            if (write_override) begin
                override_coarse <= reg_wdata[3:0];
                override_fine   <= (reg_wdata[8:4] > FINE_TOP) ? FINE_TOP : reg_wdata[8:4];
                override_trim   <= reg_wdata[10:9];
            end
        end

    // restart clears itself on the next edge
    logic restart_n;

    assign restart_n = write_control && reg_wdata[3];

    // ------------------------------------------------------------------------
    // Sequencer state
    // ------------------------------------------------------------------------

    state_t     state, state_n;
    logic       vote_edge;                      // second edge of a trial
    logic       phase, phase_n;

    // Coarse search
    logic [3:0] low, low_n, trial, trial_n;
    logic [4:0] high, high_n;
    logic       galloping, galloping_n;
    logic [3:0] found, found_n;

    // Binary search over fine codes or fine sums
    logic [5:0] sar, sar_n;
    logic [2:0] sar_bit, sar_bit_n;
    logic [5:0] sar_trial, sar_result;
    logic       sar_done;

    // Trim search
    logic       measure_b, measure_b_n;         // 0: master sum h, 1: copy B alone
    logic [1:0] setting, setting_n;
    logic [3:0] visited, visited_n;
    logic       walk_up, walk_up_n, walk_first, walk_first_n, sweep, sweep_n;
    logic [5:0] sum, sum_n;
    logic       split_up, split_up_n;
    logic [4:0] split_fine, split_fine_n;
    logic       best_found, best_found_n, near_found, near_found_n;
    logic [1:0] best_setting, best_setting_n, near_setting, near_setting_n;
    logic [5:0] best_distance, best_distance_n, near_distance, near_distance_n;
    logic       trim_fail_n;

    // Reading of the setting that the trim keeps if it ends now. At the end
    // of the walk one trial holds the codes (choosing) while the second split
    // at the kept setting, in the other direction (opposite), is chosen from
    // these registers alone, away from the pd_late sample.
    logic       kept_reading, kept_reading_n, kept_up, kept_up_n;
    logic [5:0] kept_sum, kept_sum_n, kept_r, kept_r_n;
    logic       choosing, choosing_n, opposite, opposite_n;
    logic [5:0] step_measured, step_measured_n;

    // Master code
    logic [3:0] coarse_a, coarse_b, coarse_a_n, coarse_b_n;
    logic [4:0] fine_a_code, fine_b_code, fine_a_n, fine_b_n;
    logic [1:0] trim_n;

    // ------------------------------------------------------------------------
    // Vote filter and tracking moves
    // ------------------------------------------------------------------------

    logic [1:0] late_votes, early_votes, late_next, early_next;
    logic [2:0] votes, votes_next;
    logic       tracking, move, move_up, rollover, at_end;
    logic [3:0] track_coarse;
    logic [4:0] track_fine;

    assign tracking = (state == TRACK) && !override && !restart && !freeze_master;

    always_comb begin
        late_next  = late_votes + {1'b0, late_sample};
        early_next = early_votes + {1'b0, !late_sample};
        votes_next = votes + 3'd1;
        move       = tracking && (late_next == 2'd3 || early_next == 2'd3);
        move_up    = (early_next == 2'd3);
    end

    // Both master copies move together, with rollover and range ends
    always_comb begin
        track_coarse = coarse_a;
        track_fine   = fine_a_code;
        rollover     = 1'b0;
        at_end       = 1'b0;
        if (move && move_up) begin
            if (fine_a_code < FINE_TOP)
                track_fine = fine_a_code + 5'd1;
            else if (coarse_a < COARSE_TOP) begin
                track_coarse = coarse_a + 4'd1;
                track_fine   = FINE_ENTRY_UP;
                rollover     = 1'b1;
            end
            at_end = (track_coarse == COARSE_TOP) && (track_fine == FINE_TOP);
        end else if (move) begin
            if (fine_a_code > 5'd0)
                track_fine = fine_a_code - 5'd1;
            else if (coarse_a > 4'd0) begin
                track_coarse = coarse_a - 4'd1;
                track_fine   = FINE_ENTRY_DOWN;
                rollover     = 1'b1;
            end
            at_end = (track_coarse == 4'd0) && (track_fine == 5'd0);
        end
    end

    // ------------------------------------------------------------------------
    // Trim reading
    // ------------------------------------------------------------------------

    // R follows from a + x = h - R with copy A one coarse step up, or from
    // a + x = h + R with copy A one step down. A search of copy B that ends
    // at 0 or 19 bounds R from one side only, and a sum pinned at 38 bounds
    // it from below. A bound that leaves 16 possible does not steer the walk.
    localparam logic [1:0] LARGE   = 2'd0;
    localparam logic [1:0] SMALL   = 2'd1;
    localparam logic [1:0] EQUAL   = 2'd2;
    localparam logic [1:0] UNKNOWN = 2'd3;

    logic              sum_pinned;
    logic [5:0]        reading_sum;
    logic [4:0]        reading_b;
    logic signed [7:0] estimate, bound;
    logic              is_reading;
    logic [1:0]        side;
    logic [5:0]        reading_distance;
    logic              accepted;

    // A setting ends in the sum search only when the sum is pinned at 38
    always_comb begin
        sum_pinned  = !measure_b;
        reading_sum = sum_pinned ? SUM_TOP : sum;
        reading_b   = sar_result[4:0];
        is_reading  = 1'b0;
        bound       = 8'sd0;
        estimate    = 8'sd0;
        side        = UNKNOWN;

        if (sum_pinned) begin
            estimate = 8'sd38;
            side     = LARGE;
        end else if (reading_b != 5'd0 && reading_b != FINE_TOP) begin
            is_reading = 1'b1;
            estimate   = split_up
                       ? $signed({2'b0, reading_sum}) - $signed({3'b0, split_fine}) - $signed({3'b0, reading_b})
                       : $signed({3'b0, split_fine}) + $signed({3'b0, reading_b}) - $signed({2'b0, reading_sum});
            side       = (estimate > R_TARGET) ? LARGE : (estimate < R_TARGET) ? SMALL : EQUAL;
        end else if (split_up == (reading_b == 5'd0)) begin
            // Lower bound: R > h - a - 1 (up, B at 0) or R > a + 18 - h (down, B at 19)
            bound    = split_up
                     ? $signed({2'b0, reading_sum}) - $signed({3'b0, split_fine}) - 8'sd1
                     : $signed({3'b0, split_fine}) + 8'sd18 - $signed({2'b0, reading_sum});
            estimate = bound + 8'sd1;
            side     = (bound >= R_TARGET) ? LARGE : UNKNOWN;
        end else begin
            // Upper bound: R < h - a - 18 (up, B at 19) or R < a + 1 - h (down, B at 0)
            bound    = split_up
                     ? $signed({2'b0, reading_sum}) - $signed({3'b0, split_fine}) - 8'sd18
                     : $signed({3'b0, split_fine}) + 8'sd1 - $signed({2'b0, reading_sum});
            estimate = bound - 8'sd1;
            side     = (bound <= R_TARGET) ? SMALL : UNKNOWN;
        end

        reading_distance = distance(estimate);
        accepted         = is_reading && reading_distance <= R_BAND;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    // A trial above the top code is taken as late without being run
    logic [5:0] sar_limit;
    logic [3:0] low_vote;
    logic [4:0] high_vote;

    assign low_vote   = late_sample ? low : trial;
    assign high_vote  = late_sample ? {1'b0, trial} : high;

    assign vote_edge  = phase && !freeze_master;
    assign sar_limit  = (state == TRIM && !measure_b) ? SUM_TOP : {1'b0, FINE_TOP};
    assign sar_trial  = sar | (6'd1 << sar_bit);
    assign sar_result = (!late_sample && sar_trial <= sar_limit) ? sar_trial : sar;
    assign sar_done   = (sar_bit == 3'd0);

    // End of one trim setting: keep the reading, then pick the next setting
    logic       best_better, near_better, any_accepted;
    logic [1:0] step_setting, lowest_open;
    logic       step_open, walk_on, open_left, trim_done;
    logic [3:0] visited_now;
    logic       kept_update, opposite_open;
    logic [4:0] opposite_fine;
    logic signed [7:0] opposite_x;

    always_comb begin
        best_better  = accepted && (!best_found || reading_distance < best_distance
                                    || (reading_distance == best_distance && setting < best_setting));
        near_better  = !near_found || reading_distance < near_distance
                       || (reading_distance == near_distance && setting < near_setting);
        any_accepted = best_found || accepted;
        visited_now  = visited | (4'b1 << setting);

        // The kept record follows the setting that the end of the trim picks
        kept_update = best_better || (!best_found && !accepted && near_better);

        // The other split of copy A at the kept setting, taken only where copy
        // B's search is expected to end off both ends of its range. The mean
        // of the two readings then cancels the error of the sum h.
        if (!kept_up) begin
            opposite_fine = (kept_sum > A_UP_OFFSET) ? 5'(kept_sum - A_UP_OFFSET) : 5'd0;
            opposite_x    = $signed({2'b0, kept_sum}) - $signed({2'b0, kept_r}) - $signed({3'b0, opposite_fine});
        end else begin
            opposite_fine = (kept_sum + A_DOWN_OFFSET > 6'd19) ? FINE_TOP : 5'(kept_sum + A_DOWN_OFFSET);
            opposite_x    = $signed({2'b0, kept_sum}) + $signed({2'b0, kept_r}) - $signed({3'b0, opposite_fine});
        end
        opposite_open = kept_reading && (kept_up ? found != 4'd0 : found != COARSE_TOP)
                        && opposite_x >= 8'sd0 && opposite_x <= 8'sd19;

        // Walk toward R = 16 while the readings stay on one side
        step_setting = walk_up ? setting + 2'd1 : setting - 2'd1;
        if (walk_first)
            step_setting = (side == SMALL || side == EQUAL) ? setting - 2'd1 : setting + 2'd1;
        step_open = (walk_first ? ((side == SMALL || side == EQUAL) ? setting != 2'd0 : setting != 2'd3)
                                : (walk_up ? setting != 2'd3 : setting != 2'd0))
                    && !visited_now[step_setting];
        if (walk_first)
            walk_on = step_open;
        else
            walk_on = step_open && (side == UNKNOWN || (walk_up ? side == LARGE : side != LARGE));

        // With nothing accepted at the end of the walk, the rest are swept
        open_left   = (visited_now != 4'b1111);
        lowest_open = !visited_now[0] ? 2'd0 : !visited_now[1] ? 2'd1 : !visited_now[2] ? 2'd2 : 2'd3;
        trim_done   = sweep ? !open_left : !walk_on && (any_accepted || !open_left);
    end

    always_comb begin
        state_n         = state;
        phase_n         = phase;
        low_n           = low;
        high_n          = high;
        trial_n         = trial;
        galloping_n     = galloping;
        found_n         = found;
        sar_n           = sar;
        sar_bit_n       = sar_bit;
        measure_b_n     = measure_b;
        setting_n       = setting;
        visited_n       = visited;
        walk_up_n       = walk_up;
        walk_first_n    = walk_first;
        sweep_n         = sweep;
        sum_n           = sum;
        split_up_n      = split_up;
        split_fine_n    = split_fine;
        best_found_n    = best_found;
        best_setting_n  = best_setting;
        best_distance_n = best_distance;
        near_found_n    = near_found;
        near_setting_n  = near_setting;
        near_distance_n = near_distance;
        trim_fail_n     = trim_fail;
        kept_reading_n  = kept_reading;
        kept_up_n       = kept_up;
        kept_sum_n      = kept_sum;
        kept_r_n        = kept_r;
        choosing_n      = choosing;
        opposite_n      = opposite;
        step_measured_n = step_measured;

        if (vote_edge || state == START)
            phase_n = 1'b0;
        else if ((state == COARSE || state == FINE || state == TRIM || state == RELOCK) && !freeze_master)
            phase_n = 1'b1;

        if (override)
            state_n = OVERRIDE;
        else if (restart || state == OVERRIDE)
            state_n = START;
        else case (state)
            START: begin
                trim_fail_n = 1'b0;
                if (skip_acq)
                    state_n = TRACK;
                else begin
                    state_n     = COARSE;
                    low_n       = 4'd0;
                    high_n      = 5'd16;
                    trial_n     = 4'd0;
                    galloping_n = 1'b1;
                end
            end

            // Galloping search from coarse 0, then bisection
            COARSE: if (vote_edge) begin
                low_n  = low_vote;
                high_n = high_vote;
                if (galloping && !late_sample && trial != COARSE_TOP)
                    trial_n = gallop(trial);
                else begin
                    galloping_n = 1'b0;
                    if (high_vote <= {1'b0, low_vote} + 5'd1) begin
                        found_n   = low_vote;
                        state_n   = FINE;
                        sar_n     = 6'd0;
                        sar_bit_n = 3'd4;
                    end else
                        trial_n = 4'(({1'b0, low_vote} + high_vote) >> 1);
                end
            end

            // Fine code at the found coarse code, both copies, trim 01
            FINE: if (vote_edge) begin
                sar_n     = sar_result;
                sar_bit_n = sar_bit - 3'd1;
                if (sar_done) begin
                    state_n         = TRIM;
                    measure_b_n     = 1'b0;
                    sar_n           = 6'd0;
                    sar_bit_n       = 3'd5;
                    best_found_n    = 1'b0;
                    best_setting_n  = 2'd0;
                    best_distance_n = 6'd63;
                    sweep_n         = 1'b0;
                    choosing_n      = 1'b0;
                    opposite_n      = 1'b0;
                    kept_reading_n  = 1'b0;
                    kept_r_n        = 6'd16;

                    // A search ending at 19 puts R above 19 at trim 01
                    if (sar_result[4:0] == FINE_TOP) begin
                        setting_n       = 2'd2;
                        visited_n       = 4'b0010;
                        walk_up_n       = 1'b1;
                        walk_first_n    = 1'b0;
                        near_found_n    = 1'b1;
                        near_setting_n  = 2'd1;
                        near_distance_n = 6'd4;
                        kept_r_n        = 6'd20;
                    end else begin
                        setting_n       = 2'd1;
                        visited_n       = 4'b0000;
                        walk_up_n       = 1'b0;
                        walk_first_n    = 1'b1;
                        near_found_n    = 1'b0;
                        near_setting_n  = 2'd0;
                        near_distance_n = 6'd63;
                    end
                end
            end

            TRIM: if (vote_edge) begin
                sar_n     = sar_result;
                sar_bit_n = sar_bit - 3'd1;

                // Walk ended: the second split at the kept setting where it
                // can give a reading, else R is twice the one reading
                if (choosing) begin
                    choosing_n = 1'b0;
                    sar_n      = 6'd0;
                    sar_bit_n  = 3'd4;
                    if (opposite_open) begin
                        opposite_n   = 1'b1;
                        measure_b_n  = 1'b1;
                        split_up_n   = !kept_up;
                        split_fine_n = opposite_fine;
                        sum_n        = kept_sum;
                    end else begin
                        state_n         = RELOCK;
                        step_measured_n = step_code({kept_r, 1'b0});
                    end

                // Master sum found: split copy A one coarse step away
                end else if (sar_done && !measure_b && sar_result != SUM_TOP) begin
                    measure_b_n = 1'b1;
                    sum_n       = sar_result;
                    split_up_n  = found != COARSE_TOP && (found == 4'd0 || sar_result > 6'd19);
                    if (split_up_n)
                        split_fine_n = (sar_result > A_UP_OFFSET) ? 5'(sar_result - A_UP_OFFSET) : 5'd0;
                    else
                        split_fine_n = (sar_result + A_DOWN_OFFSET > 6'd19) ? FINE_TOP
                                                                            : 5'(sar_result + A_DOWN_OFFSET);
                    sar_n     = 6'd0;
                    sar_bit_n = 3'd4;

                // Second split at the kept setting: the two readings give R
                // to half a step
                end else if (sar_done && opposite) begin
                    state_n         = RELOCK;
                    opposite_n      = 1'b0;
                    step_measured_n = is_reading ? step_code({1'b0, kept_r} + {1'b0, reading_code(estimate)})
                                                 : step_code({kept_r, 1'b0});
                    sar_n           = 6'd0;
                    sar_bit_n       = 3'd4;

                // One setting measured
                end else if (sar_done) begin
                    visited_n = visited_now;
                    if (kept_update) begin
                        kept_reading_n = is_reading;
                        kept_up_n      = split_up;
                        kept_sum_n     = sum;
                        kept_r_n       = reading_code(estimate);
                    end
                    if (best_better) begin
                        best_found_n    = 1'b1;
                        best_setting_n  = setting;
                        best_distance_n = reading_distance;
                    end
                    if (near_better) begin
                        near_found_n    = 1'b1;
                        near_setting_n  = setting;
                        near_distance_n = reading_distance;
                    end
                    if (walk_first)
                        walk_up_n = !(side == SMALL || side == EQUAL);
                    walk_first_n = 1'b0;

                    if (trim_done) begin
                        trim_fail_n = !any_accepted;
                        setting_n   = best_better ? setting
                                    : best_found ? best_setting
                                    : near_better ? setting : near_setting;
                        choosing_n  = 1'b1;
                        sar_n       = 6'd0;
                        sar_bit_n   = 3'd4;
                    end else begin
                        if (!sweep && walk_on)
                            setting_n = step_setting;
                        else begin
                            sweep_n   = 1'b1;
                            setting_n = lowest_open;
                        end
                        measure_b_n = 1'b0;
                        sar_n       = 6'd0;
                        sar_bit_n   = 3'd5;
                    end
                end
            end

            // Both copies at one fine code on the kept setting
            RELOCK: if (vote_edge) begin
                sar_n     = sar_result;
                sar_bit_n = sar_bit - 3'd1;
                if (sar_done)
                    state_n = TRACK;
            end

            default: ;
        endcase
    end

    // ------------------------------------------------------------------------
    // Codes from the next state
    // ------------------------------------------------------------------------

    logic [5:0] trial_n_value;
    logic [4:0] trial_fine;
    logic [5:0] trial_sum;

    always_comb begin
        trial_n_value = sar_n | (6'd1 << sar_bit_n);
        trial_fine    = (trial_n_value > {1'b0, FINE_TOP}) ? FINE_TOP : trial_n_value[4:0];
        trial_sum     = (trial_n_value > SUM_TOP) ? SUM_TOP : trial_n_value;

        coarse_a_n = coarse_a;
        coarse_b_n = coarse_b;
        fine_a_n   = fine_a_code;
        fine_b_n   = fine_b_code;
        trim_n     = trim_m;

        case (state_n)
            COARSE: begin
                coarse_a_n = trial_n;
                coarse_b_n = trial_n;
                fine_a_n   = 5'd0;
                fine_b_n   = 5'd0;
                trim_n     = RESET_TRIM;
            end
            FINE: begin
                coarse_a_n = found_n;
                coarse_b_n = found_n;
                fine_a_n   = trial_fine;
                fine_b_n   = trial_fine;
                trim_n     = RESET_TRIM;
            end
            TRIM: if (choosing_n) begin
                // One trial with the codes held while the last split is chosen
            end else begin
                coarse_b_n = found_n;
                trim_n     = setting_n;
                if (!measure_b_n) begin
                    coarse_a_n = found_n;
                    fine_a_n   = 5'((trial_sum + 6'd1) >> 1);
                    fine_b_n   = 5'(trial_sum >> 1);
                end else begin
                    coarse_a_n = split_up_n ? found_n + 4'd1 : found_n - 4'd1;
                    fine_a_n   = split_fine_n;
                    fine_b_n   = trial_fine;
                end
            end
            RELOCK: begin
                coarse_a_n = found_n;
                coarse_b_n = found_n;
                fine_a_n   = trial_fine;
                fine_b_n   = trial_fine;
                trim_n     = setting_n;
            end
            TRACK: begin
                if (state == START) begin
                    coarse_a_n = override_coarse;
                    fine_a_n   = override_fine;
                    trim_n     = override_trim;
                end else if (state == RELOCK) begin
                    coarse_a_n = found;
                    fine_a_n   = sar_result[4:0];
                    trim_n     = setting;
                end else begin
                    coarse_a_n = track_coarse;
                    fine_a_n   = track_fine;
                end
                coarse_b_n = coarse_a_n;
                fine_b_n   = fine_a_n;
            end
            OVERRIDE: begin
                coarse_a_n = override_coarse;
                coarse_b_n = override_coarse;
                fine_a_n   = override_fine;
                fine_b_n   = override_fine;
                trim_n     = override_trim;
            end
            default: ;
        endcase
    end

    // The search registers move only in START and on the second edge of a trial
    logic search_clock;

    sg13g2_lgcp_1 search_gate (
        .CLK  (clk_upd),
        .GATE (vote_edge || state == START),
        .GCLK (search_clock)
    );

    always_ff @(posedge search_clock or negedge reset_n)
        if (!reset_n) begin
            low           <= 4'd0;
            high          <= 5'd16;
            trial         <= 4'd0;
            galloping     <= 1'b1;
            found         <= 4'd0;
            sar           <= 6'd0;
            sar_bit       <= 3'd4;
            measure_b     <= 1'b0;
            setting       <= RESET_TRIM;
            visited       <= 4'd0;
            walk_up       <= 1'b0;
            walk_first    <= 1'b1;
            sweep         <= 1'b0;
            sum           <= 6'd0;
            split_up      <= 1'b0;
            split_fine    <= 5'd0;
            best_found    <= 1'b0;
            best_setting  <= 2'd0;
            best_distance <= 6'd63;
            near_found    <= 1'b0;
            near_setting  <= 2'd0;
            near_distance <= 6'd63;
            trim_fail     <= 1'b0;
            kept_reading  <= 1'b0;
            kept_up       <= 1'b0;
            kept_sum      <= 6'd0;
            kept_r        <= 6'd16;
            choosing      <= 1'b0;
            opposite      <= 1'b0;
            step_measured <= STEP_RESET;
        end else begin
            low           <= low_n;
            high          <= high_n;
            trial         <= trial_n;
            galloping     <= galloping_n;
            found         <= found_n;
            sar           <= sar_n;
            sar_bit       <= sar_bit_n;
            measure_b     <= measure_b_n;
            setting       <= setting_n;
            visited       <= visited_n;
            walk_up       <= walk_up_n;
            walk_first    <= walk_first_n;
            sweep         <= sweep_n;
            sum           <= sum_n;
            split_up      <= split_up_n;
            split_fine    <= split_fine_n;
            best_found    <= best_found_n;
            best_setting  <= best_setting_n;
            best_distance <= best_distance_n;
            near_found    <= near_found_n;
            near_setting  <= near_setting_n;
            near_distance <= near_distance_n;
            trim_fail     <= trim_fail_n;
            kept_reading  <= kept_reading_n;
            kept_up       <= kept_up_n;
            kept_sum      <= kept_sum_n;
            kept_r        <= kept_r_n;
            choosing      <= choosing_n;
            opposite      <= opposite_n;
            step_measured <= step_measured_n;
        end

    // Vote counts run in tracking only
    always_ff @(posedge clk_upd or negedge reset_n)
        if (!reset_n) begin
            late_votes  <= 2'd0;
            early_votes <= 2'd0;
            votes       <= 3'd0;
        end else if (!tracking || move || votes_next == 3'd4) begin
            late_votes  <= 2'd0;
            early_votes <= 2'd0;
            votes       <= 3'd0;
        end else begin
            late_votes  <= late_next;
            early_votes <= early_next;
            votes       <= votes_next;
        end

    // ------------------------------------------------------------------------
    // Lock and loss of lock
    // ------------------------------------------------------------------------

    // The lock count restarts at the second successive move in one direction,
    // not the third, because a steady slew moves only every third cycle and
    // would otherwise raise lock part way through.
    logic [3:0] lock_count, lock_count_next, lock_count_n;
    logic [3:0] run, run_next, run_n;
    logic       last_up;
    logic       lol_event, lock_next, lock_n, lol_n;

    always_comb begin
        run_next = run;
        if (move)
            run_next = (run != 4'd0 && last_up == move_up)
                     ? ((run < LOL_MOVES) ? run + 4'd1 : run) : 4'd1;

        lol_event = move && (run_next >= LOL_MOVES || at_end);

        lock_count_next = lock_count;
        if (rollover || lol_event || (move && run_next >= 4'd2))
            lock_count_next = 4'd0;
        else if (tracking && lock_count < LOCK_CYCLES)
            lock_count_next = lock_count + 4'd1;

        lock_next = !lol_event && (lock || lock_count_next >= LOCK_CYCLES);

        lock_count_n = 4'd0;
        run_n        = 4'd0;
        lock_n       = 1'b0;
        lol_n        = lol;
        if (state_n != TRACK) begin
            if (state_n == START)
                lol_n = 1'b0;
        end else begin
            lock_count_n = lock_count_next;
            run_n        = run_next;
            lock_n       = lock_next;
            if (lol_event)
                lol_n = 1'b1;
            else if (lock_next && !lock)
                lol_n = 1'b0;
        end
    end

    // The sequence flops load only when one of them changes, because in lock
    // they hold still while the vote counts run
    logic sequence_changes, sequence_clock;

    assign sequence_changes = {state_n, phase_n, restart_n, lock_count_n, run_n, lock_n, lol_n}
                           != {state, phase, restart, lock_count, run, lock, lol};

    sg13g2_lgcp_1 sequence_gate (
        .CLK  (clk_upd),
        .GATE (sequence_changes),
        .GCLK (sequence_clock)
    );

    always_ff @(posedge sequence_clock or negedge reset_n)
        if (!reset_n) begin
            state      <= START;
            phase      <= 1'b0;
            restart    <= 1'b0;
            lock_count <= 4'd0;
            run        <= 4'd0;
            lock       <= 1'b0;
            lol        <= 1'b0;
        end else begin
            state      <= state_n;
            phase      <= phase_n;
            restart    <= restart_n;
            lock_count <= lock_count_n;
            run        <= run_n;
            lock       <= lock_n;
            lol        <= lol_n;
        end

    always_ff @(posedge clk_upd or negedge reset_n)
        if (!reset_n)
            last_up <= 1'b0;
        else if (state_n == TRACK && move)
            last_up <= move_up;

    // ------------------------------------------------------------------------
    // Master code
    // ------------------------------------------------------------------------

    // In tracking the code holds unless it moves or tracking ends. Each copy
    // has one gate for its coarse code and one for its fine code and trim,
    // so a move within a coarse step clocks the fine flops alone, and no tree
    // needs a third buffer level ahead of the code ports.
    logic master_load;
    logic coarse_a_changes, fine_a_changes, coarse_b_changes, fine_b_changes;
    logic coarse_a_clock, fine_a_clock, coarse_b_clock, fine_b_clock;

    assign master_load      = state != TRACK || override || restart || move;
    assign coarse_a_changes = master_load && coarse_a_n != coarse_a;
    assign fine_a_changes   = master_load && {trim_n, fine_a_n} != {trim_m, fine_a_code};
    assign coarse_b_changes = master_load && coarse_b_n != coarse_b;
    assign fine_b_changes   = master_load && fine_b_n != fine_b_code;

    sg13g2_lgcp_1 coarse_a_gate (
        .CLK  (clk_upd),
        .GATE (coarse_a_changes),
        .GCLK (coarse_a_clock)
    );

    sg13g2_lgcp_1 fine_a_gate (
        .CLK  (clk_upd),
        .GATE (fine_a_changes),
        .GCLK (fine_a_clock)
    );

    sg13g2_lgcp_1 coarse_b_gate (
        .CLK  (clk_upd),
        .GATE (coarse_b_changes),
        .GCLK (coarse_b_clock)
    );

    sg13g2_lgcp_1 fine_b_gate (
        .CLK  (clk_upd),
        .GATE (fine_b_changes),
        .GCLK (fine_b_clock)
    );

    always_ff @(posedge coarse_a_clock or negedge reset_n)
        if (!reset_n) begin
            coarse_a <= RESET_COARSE;
            sel_a    <= one_hot(RESET_COARSE);
        end else begin
            coarse_a <= coarse_a_n;
            sel_a    <= one_hot(coarse_a_n);
        end

    always_ff @(posedge fine_a_clock or negedge reset_n)
        if (!reset_n) begin
            fine_a_code <= RESET_FINE;
            trim_m      <= RESET_TRIM;
            fine_a      <= thermometer(RESET_FINE);
        end else begin
            fine_a_code <= fine_a_n;
            trim_m      <= trim_n;
            fine_a      <= thermometer(fine_a_n);
        end

    always_ff @(posedge coarse_b_clock or negedge reset_n)
        if (!reset_n) begin
            coarse_b <= RESET_COARSE;
            sel_b    <= one_hot(RESET_COARSE);
        end else begin
            coarse_b <= coarse_b_n;
            sel_b    <= one_hot(coarse_b_n);
        end

    always_ff @(posedge fine_b_clock or negedge reset_n)
        if (!reset_n) begin
            fine_b_code <= RESET_FINE;
            fine_b      <= thermometer(RESET_FINE);
        end else begin
            fine_b_code <= fine_b_n;
            fine_b      <= thermometer(fine_b_n);
        end

    // ------------------------------------------------------------------------
    // Slave code sent to the lanes
    // ------------------------------------------------------------------------

    // The lanes take the master code only while it is a delay to use, in
    // tracking or override with freeze slave low, and never a trial code of
    // acquisition or trim. The condition comes from the registered state one
    // update cycle after the master code loads, so nothing here hangs on the
    // pd_late sample. While the lanes may not follow, they are sent the code
    // and the coarse step they last took, from the held register. Each lane
    // registers what it is sent at its own update edges.
    //
    // The held code is seen only while the lanes do not follow, so it loads
    // on the last edge that they follow and not on every move in lock.
    logic       slave_follows, follows_next, slave_behind, slave_clock;
    logic [3:0] coarse_held;
    logic [4:0] fine_held;
    logic [1:0] trim_held;
    logic [5:0] step_held;

    assign slave_follows = (state == TRACK || state == OVERRIDE) && !freeze_slave;
    assign follows_next  = (state_n == TRACK || state_n == OVERRIDE)
                        && !(write_control ? reg_wdata[1] : freeze_slave);
    assign slave_behind  = {step_held, trim_held, fine_held, coarse_held}
                        != {step_measured, trim_m, fine_a_code, coarse_a};

    sg13g2_lgcp_1 slave_gate (
        .CLK  (clk_upd),
        .GATE (slave_follows && !follows_next && slave_behind),
        .GCLK (slave_clock)
    );

    always_ff @(posedge slave_clock or negedge reset_n)
        if (!reset_n) begin
            coarse_held <= RESET_COARSE;
            fine_held   <= RESET_FINE;
            trim_held   <= RESET_TRIM;
            step_held   <= STEP_RESET;
        end else if (slave_follows) begin
            coarse_held <= coarse_a;
            fine_held   <= fine_a_code;
            trim_held   <= trim_m;
            step_held   <= step_measured;
        end

    assign slave_coarse = slave_follows ? coarse_a      : coarse_held;
    assign slave_fine   = slave_follows ? fine_a_code   : fine_held;
    assign slave_trim   = slave_follows ? trim_m        : trim_held;
    assign step_half    = slave_follows ? step_measured : step_held;

    // ------------------------------------------------------------------------
    // Read port
    // ------------------------------------------------------------------------

    logic [15:0] read_next;
    logic        read_clock;

    always_comb
        case (reg_addr)
            ADDR_STATUS:   read_next = {10'd0, state, trim_fail, lol, lock};
            ADDR_MASTER:   read_next = {5'd0, trim_m, fine_a_code, coarse_a};
            ADDR_SLAVE:    read_next = {5'd0, slave_trim, slave_fine, slave_coarse};
            ADDR_CONTROL:  read_next = {11'd0, skip_acq, 1'b0, override, freeze_slave, freeze_master};
            ADDR_OVERRIDE: read_next = {5'd0, override_trim, override_fine, override_coarse};
            ADDR_STEP:     read_next = {10'd0, step_half};
            default:       read_next = reg_addr[3] ? lane_rdata : 16'd0;
        endcase

    // The read flops load only when the word at the address changes, because
    // one address is usually read for many cycles while its word holds
    sg13g2_lgcp_1 read_gate (
        .CLK  (clk_upd),
        .GATE (read_next != reg_rdata),
        .GCLK (read_clock)
    );

    always_ff @(posedge read_clock or negedge reset_n)
        if (!reset_n)
            reg_rdata <= 16'd0;
        else
            reg_rdata <= read_next;

endmodule
