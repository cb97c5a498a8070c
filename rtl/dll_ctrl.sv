// ----------------------------------------------------------------------------
// dll_ctrl.sv    DLL sequencer, vote filter and code registers
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dll_ctrl (
    input  logic        clk_upd,
    input  logic        rst_n,
    input  logic        pd_late,
    input  logic        rd_hold,
    output logic [15:0] sel_a,
    output logic [15:0] sel_b,
    output logic [15:0] sel_s,
    output logic [19:0] fine_a,
    output logic [19:0] fine_b,
    output logic [19:0] fine_s,
    output logic [1:0]  trim_m,
    output logic [1:0]  trim_s,
    output logic        lock,
    output logic        lol,
    output logic        trim_fail,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    // COARSE, FINE and TRIM are reserved for acquisition and trim, which are
    // not built yet. For now START goes straight to the override code and
    // then to TRACK, with or without skip acquisition.
    typedef enum logic [2:0] {
        START    = 3'd0,
        COARSE   = 3'd1,
        FINE     = 3'd2,
        TRIM     = 3'd3,
        TRACK    = 3'd4,
        OVERRIDE = 3'd5
    } state_t;

    localparam logic [2:0] ADDR_STATUS   = 3'd0;
    localparam logic [2:0] ADDR_MASTER   = 3'd1;
    localparam logic [2:0] ADDR_SLAVE    = 3'd2;
    localparam logic [2:0] ADDR_CONTROL  = 3'd3;
    localparam logic [2:0] ADDR_OVERRIDE = 3'd4;

    localparam logic [3:0] COARSE_TOP      = 4'd15;
    localparam logic [4:0] FINE_TOP        = 5'd19;
    localparam logic [4:0] FINE_ENTRY_UP   = 5'd4;
    localparam logic [4:0] FINE_ENTRY_DOWN = 5'd15;

    localparam logic [3:0] RESET_COARSE    = 4'd0;
    localparam logic [4:0] RESET_FINE      = 5'd0;
    localparam logic [1:0] RESET_TRIM      = 2'b01;

    localparam int         LOCK_CYCLES     = 8;
    localparam int         LOL_MOVES       = 8;

    function automatic logic [19:0] thermometer(input logic [4:0] code);
        for (int k = 0; k < 20; k++)
            thermometer[k] = (k < code);
    endfunction

    function automatic logic [15:0] one_hot(input logic [3:0] code);
        one_hot = 16'b1 << code;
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

    assign reset_n = reset_pipe[1];

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic       freeze_master, freeze_slave, override, restart, skip_acq;
    logic [3:0] override_coarse;
    logic [4:0] override_fine;
    logic [1:0] override_trim;

    always_ff @(posedge clk_upd or negedge reset_n)
        if (!reset_n) begin
            freeze_master   <= 1'b0;
            freeze_slave    <= 1'b0;
            override        <= 1'b0;
            restart         <= 1'b0;
            skip_acq        <= 1'b0;
            override_coarse <= RESET_COARSE;
            override_fine   <= RESET_FINE;
            override_trim   <= RESET_TRIM;
        end else begin
            restart <= 1'b0;
            if (reg_we && reg_addr == ADDR_CONTROL) begin
                freeze_master <= reg_wdata[0];
                freeze_slave  <= reg_wdata[1];
                override      <= reg_wdata[2];
                restart       <= reg_wdata[3];
                skip_acq      <= reg_wdata[4];
            end
            if (reg_we && reg_addr == ADDR_OVERRIDE) begin
                override_coarse <= reg_wdata[3:0];
                override_fine   <= (reg_wdata[8:4] > FINE_TOP) ? FINE_TOP : reg_wdata[8:4];
                override_trim   <= reg_wdata[10:9];
            end
        end

    // ------------------------------------------------------------------------
    // Sequencer and vote filter
    // ------------------------------------------------------------------------

    state_t     state, state_next;
    logic [3:0] coarse_m, coarse_next;
    logic [4:0] fine_m, fine_next;
    logic [1:0] trim_next;
    logic [1:0] late_votes, early_votes;
    logic [2:0] votes;
    logic [1:0] late_next, early_next;
    logic [2:0] votes_next;
    logic       tracking, move, move_up, rollover, at_end;

    assign tracking = (state == TRACK) && !override && !restart && !freeze_master;

    always_comb begin
        late_next  = late_votes + {1'b0, pd_late};
        early_next = early_votes + {1'b0, !pd_late};
        votes_next = votes + 3'd1;
        move       = tracking && (late_next == 2'd3 || early_next == 2'd3);
        move_up    = (early_next == 2'd3);
    end

    // Next master code, with rollover and range ends
    always_comb begin
        coarse_next = coarse_m;
        fine_next   = fine_m;
        trim_next   = trim_m;
        rollover    = 1'b0;
        at_end      = 1'b0;

        if (override || (state == START && !restart)) begin
            coarse_next = override_coarse;
            fine_next   = override_fine;
            trim_next   = override_trim;
        end else if (move && move_up) begin
            if (fine_m < FINE_TOP)
                fine_next = fine_m + 5'd1;
            else if (coarse_m < COARSE_TOP) begin
                coarse_next = coarse_m + 4'd1;
                fine_next   = FINE_ENTRY_UP;
                rollover    = 1'b1;
            end
            at_end = (coarse_next == COARSE_TOP) && (fine_next == FINE_TOP);
        end else if (move) begin
            if (fine_m > 5'd0)
                fine_next = fine_m - 5'd1;
            else if (coarse_m > 4'd0) begin
                coarse_next = coarse_m - 4'd1;
                fine_next   = FINE_ENTRY_DOWN;
                rollover    = 1'b1;
            end
            at_end = (coarse_next == 4'd0) && (fine_next == 5'd0);
        end
    end

    always_comb begin
        state_next = state;
        if (override)
            state_next = OVERRIDE;
        else if (restart || state == OVERRIDE)
            state_next = START;
        else if (state == START)
            state_next = TRACK;
        else if (state != TRACK)
            state_next = START;
    end

    always_ff @(posedge clk_upd or negedge reset_n)
        if (!reset_n) begin
            state       <= START;
            late_votes  <= 2'd0;
            early_votes <= 2'd0;
            votes       <= 3'd0;
        end else begin
            state <= state_next;
            if (!tracking || move || votes_next == 3'd4) begin
                late_votes  <= 2'd0;
                early_votes <= 2'd0;
                votes       <= 3'd0;
            end else begin
                late_votes  <= late_next;
                early_votes <= early_next;
                votes       <= votes_next;
            end
        end

    // ------------------------------------------------------------------------
    // Lock and loss of lock
    // ------------------------------------------------------------------------

    // The lock count restarts at the second successive move in one direction,
    // not the third, because a steady slew moves only every third cycle and
    // would otherwise raise lock part way through.
    logic [3:0] lock_count, lock_count_next;
    logic [3:0] run, run_next;
    logic       last_up;
    logic       lol_event, lock_next;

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
    end

    always_ff @(posedge clk_upd or negedge reset_n)
        if (!reset_n) begin
            lock_count <= 4'd0;
            run        <= 4'd0;
            last_up    <= 1'b0;
            lock       <= 1'b0;
            lol        <= 1'b0;
            trim_fail  <= 1'b0;
        end else if (state_next != TRACK) begin
            lock_count <= 4'd0;
            run        <= 4'd0;
            lock       <= 1'b0;
            if (state_next == START)
                lol <= 1'b0;
        end else begin
            lock_count <= lock_count_next;
            run        <= run_next;
            if (move)
                last_up <= move_up;
            lock <= lock_next;
            if (lol_event)
                lol <= 1'b1;
            else if (lock_next && !lock)
                lol <= 1'b0;
        end

    // ------------------------------------------------------------------------
    // Master code
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_upd or negedge reset_n)
        if (!reset_n) begin
            coarse_m <= RESET_COARSE;
            fine_m   <= RESET_FINE;
            trim_m   <= RESET_TRIM;
            sel_a    <= one_hot(RESET_COARSE);
            sel_b    <= one_hot(RESET_COARSE);
            fine_a   <= thermometer(RESET_FINE);
            fine_b   <= thermometer(RESET_FINE);
        end else begin
            coarse_m <= coarse_next;
            fine_m   <= fine_next;
            trim_m   <= trim_next;
            sel_a    <= one_hot(coarse_next);
            sel_b    <= one_hot(coarse_next);
            fine_a   <= thermometer(fine_next);
            fine_b   <= thermometer(fine_next);
        end

    // ------------------------------------------------------------------------
    // Slave code
    // ------------------------------------------------------------------------

    // rd_hold has no timing to clk_upd. It is sampled once, on the falling
    // edge, and every slave bit is enabled from that sample and its copy one
    // cycle older, so a late rd_hold either blocks all bits or none and the
    // code still lands half a cycle before the read.
    logic       hold_now, hold_last, slave_load;
    logic [3:0] coarse_s;
    logic [4:0] fine_s_code;

    always_ff @(negedge clk_upd or negedge reset_n)
        if (!reset_n) begin
            hold_now  <= 1'b1;
            hold_last <= 1'b1;
        end else begin
            hold_now  <= rd_hold;
            hold_last <= hold_now;
        end

    assign slave_load = !hold_now && !hold_last && !freeze_slave;

    always_ff @(posedge clk_upd or negedge reset_n)
        if (!reset_n) begin
            coarse_s    <= RESET_COARSE;
            fine_s_code <= RESET_FINE;
            trim_s      <= RESET_TRIM;
            sel_s       <= one_hot(RESET_COARSE);
            fine_s      <= thermometer(RESET_FINE);
        end else if (slave_load) begin
            coarse_s    <= coarse_next;
            fine_s_code <= fine_next;
            trim_s      <= trim_next;
            sel_s       <= one_hot(coarse_next);
            fine_s      <= thermometer(fine_next);
        end

    // ------------------------------------------------------------------------
    // Read port
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_upd or negedge reset_n)
        if (!reset_n)
            reg_rdata <= 16'd0;
        else
            case (reg_addr)
                ADDR_STATUS:   reg_rdata <= {10'd0, state, trim_fail, lol, lock};
                ADDR_MASTER:   reg_rdata <= {5'd0, trim_m, fine_m, coarse_m};
                ADDR_SLAVE:    reg_rdata <= {5'd0, trim_s, fine_s_code, coarse_s};
                ADDR_CONTROL:  reg_rdata <= {11'd0, skip_acq, 1'b0, override, freeze_slave, freeze_master};
                ADDR_OVERRIDE: reg_rdata <= {5'd0, override_trim, override_fine, override_coarse};
                default:       reg_rdata <= 16'd0;
            endcase

endmodule
