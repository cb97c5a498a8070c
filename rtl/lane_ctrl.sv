// ----------------------------------------------------------------------------
// lane_ctrl.sv    code of one byte lane: slave code, offset and rd_hold
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// One lane of the strobe path. It registers the slave code that dll_ctrl
// sends, moved by its own signed offset in fine steps, at an update edge
// after its own rd_hold has been low for a whole update cycle. The rule is
// model/lane.py's lane_code: the slave's coarse code is kept while fine +
// offset stays within 0 to 19, otherwise whole coarse steps of R (sent in
// half fine steps) are moved until the fine code is back within 0 to 19,
// the remainder rounded down; past either end of the range the lane clamps.
// Where R is above 20 fine steps (a failed trim), no whole number of steps
// may land within 0 to 19; the lane then takes the coarse code that
// lane_code gives at fine 19, where lane_code itself returns fine 20 or 21.
module lane_ctrl (
    input  logic        clk_upd,
    input  logic        reset_n,        // dll_ctrl's synchronised reset
    input  logic        rd_hold,
    input  logic [3:0]  slave_coarse,
    input  logic [4:0]  slave_fine,
    input  logic [1:0]  slave_trim,
    input  logic [5:0]  step_half,      // R in half fine steps, 20 to 44
    input  logic        offset_we,
    input  logic [5:0]  offset_wdata,
    output logic [5:0]  offset,         // signed, -32 to +31 fine steps
    output logic [15:0] sel,
    output logic [19:0] fine,
    output logic [1:0]  trim,
    output logic        clamp,
    output logic [11:0] code            // clamp, trim, fine, coarse for the register port
);

    localparam logic [3:0] COARSE_TOP  = 4'd15;
    localparam logic [4:0] FINE_TOP    = 5'd19;
    localparam logic [3:0] RESET_COARSE = 4'd0;
    localparam logic [4:0] RESET_FINE   = 5'd0;
    localparam logic [1:0] RESET_TRIM   = 2'b01;

    // Positions in half fine steps within one coarse step: 0 to 39
    localparam logic signed [9:0] POSITION_TOP = 10'sd39;

    function automatic logic [19:0] thermometer(input logic [4:0] value);
        for (int k = 0; k < 20; k++)
            thermometer[k] = (k < value);
    endfunction

    function automatic logic [15:0] one_hot(input logic [3:0] value);
        one_hot = 16'b1 << value;
    endfunction

    // ------------------------------------------------------------------------
    // Offset register
    // ------------------------------------------------------------------------

    logic offset_clock;

    sg13g2_lgcp_1 offset_gate (
        .CLK  (clk_upd),
        .GATE (offset_we),
        .GCLK (offset_clock)
    );

    always_ff @(posedge offset_clock or negedge reset_n)
        if (!reset_n)
            offset <= 6'd0;
        else if (offset_we)
            offset <= offset_wdata;

    // ------------------------------------------------------------------------
    // rd_hold
    // ------------------------------------------------------------------------

    // rd_hold has no timing to clk_upd. It is sampled once, on the falling
    // edge, and every code bit is enabled from that sample and its copy one
    // cycle older, so a late rd_hold either blocks all bits or none and the
    // code still lands half a cycle before the read.
    //
    // The older copy is taken on the rising edge, half a cycle after the
    // sample. At every rising edge it holds the same value that a copy on the
    // falling edge would, and it settles a whole cycle ahead of the next one.
    logic hold_now, hold_last, lane_load;

    always_ff @(negedge clk_upd or negedge reset_n)
        if (!reset_n)
            hold_now <= 1'b1;
        else
            hold_now <= rd_hold;

    always_ff @(posedge clk_upd or negedge reset_n)
        if (!reset_n)
            hold_last <= 1'b1;
        else
            hold_last <= hold_now;

    assign lane_load = !hold_now && !hold_last;

    // A held lane's adders see a zero slave code, so they stay still while
    // the master code moves. The older copy alone selects the code, because
    // it is low through the whole cycle before any edge that loads the lane,
    // and the adders then have that cycle to settle.
    logic [3:0] coarse_in;
    logic [4:0] fine_in;
    logic [5:0] step_in;

    assign coarse_in = hold_last ? 4'd0 : slave_coarse;
    assign fine_in   = hold_last ? 5'd0 : slave_fine;
    assign step_in   = hold_last ? 6'd0 : step_half;

    // ------------------------------------------------------------------------
    // Lane code from the slave code, the offset and R
    // ------------------------------------------------------------------------

    // Position 2 (fine + offset) lies within -64 and 100 half steps, and R is
    // at least 20 of them, so at most four moves either way bring it back
    // within 0 to 39. All candidates are formed side by side, so the path is
    // one adder and a priority choice deep.
    logic signed [9:0] position, step, step_3, kept_position;
    logic signed [9:0] up_1, up_2, up_3, up_4, down_1, down_2, down_3, down_4;
    logic signed [5:0] moves;
    logic signed [5:0] target;
    logic [3:0]        coarse_next;
    logic [4:0]        fine_next;
    logic              clamp_next;

    always_comb begin
        position = 10'(2 * ($signed({5'b0, fine_in}) + $signed({{4{offset[5]}}, offset})));
        step     = $signed({4'b0, step_in});
        step_3   = step + (step <<< 1);
        up_1     = position - step;
        up_2     = position - (step <<< 1);
        up_3     = position - step_3;
        up_4     = position - (step <<< 2);
        down_1   = position + step;
        down_2   = position + (step <<< 1);
        down_3   = position + step_3;
        down_4   = position + (step <<< 2);

        moves         = 6'sd0;
        kept_position = position;
        if (position > POSITION_TOP) begin
            if (up_1 <= POSITION_TOP) begin
                moves = 6'sd1;
                kept_position = up_1;
            end else if (up_2 <= POSITION_TOP) begin
                moves = 6'sd2;
                kept_position = up_2;
            end else if (up_3 <= POSITION_TOP) begin
                moves = 6'sd3;
                kept_position = up_3;
            end else begin
                moves = 6'sd4;
                kept_position = up_4;
            end

            // With R above 20 fine steps a whole step can overshoot below 0;
            // the lane then keeps the coarse code before it, at fine 19
            if (kept_position < 0) begin
                moves = moves - 6'sd1;
                kept_position = kept_position + step;
            end
        end else if (position < 0) begin
            if (down_1 >= 0) begin
                moves = -6'sd1;
                kept_position = down_1;
            end else if (down_2 >= 0) begin
                moves = -6'sd2;
                kept_position = down_2;
            end else if (down_3 >= 0) begin
                moves = -6'sd3;
                kept_position = down_3;
            end else begin
                moves = -6'sd4;
                kept_position = down_4;
            end
        end

        target = $signed({2'b0, coarse_in}) + moves;
        if (target < 0) begin
            coarse_next = 4'd0;
            fine_next   = 5'd0;
            clamp_next  = 1'b1;
        end else if (target > $signed({2'b0, COARSE_TOP})) begin
            coarse_next = COARSE_TOP;
            fine_next   = FINE_TOP;
            clamp_next  = 1'b1;
        end else begin
            coarse_next = target[3:0];
            fine_next   = (kept_position > POSITION_TOP) ? FINE_TOP : kept_position[5:1];
            clamp_next  = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Code flops
    // ------------------------------------------------------------------------

    logic        lane_changes, code_clock;
    logic [15:0] sel_next;
    logic [19:0] fine_code_next;

    assign sel_next       = one_hot(coarse_next);
    assign fine_code_next = thermometer(fine_next);

    // The gate opens only when the code would change, compared in binary
    // against the code that the register port reads from the flops
    assign lane_changes = {clamp_next, slave_trim, fine_next, coarse_next} != code;

    sg13g2_lgcp_1 code_gate (
        .CLK  (clk_upd),
        .GATE (lane_load && lane_changes),
        .GCLK (code_clock)
    );

    // The code flops drive the ports directly
    always_ff @(posedge code_clock or negedge reset_n)
        if (!reset_n) begin
            sel   <= one_hot(RESET_COARSE);
            fine  <= thermometer(RESET_FINE);
            trim  <= RESET_TRIM;
            clamp <= 1'b0;
        end else if (lane_load) begin
            sel   <= sel_next;
            fine  <= fine_code_next;
            trim  <= slave_trim;
            clamp <= clamp_next;
        end

    // ------------------------------------------------------------------------
    // Code for the register port
    // ------------------------------------------------------------------------

    logic [3:0] coarse_read;
    logic [4:0] fine_read;

    always_comb begin
        coarse_read = 4'd0;
        for (int k = 0; k < 16; k++)
            if (sel[k])
                coarse_read = coarse_read | 4'(k);
        fine_read = fine[19] ? 5'd20 : 5'd0;
        for (int k = 0; k < 19; k++)
            if (fine[k] && !fine[k + 1])
                fine_read = fine_read | 5'(k + 1);
    end

    assign code = {clamp, trim, fine_read, coarse_read};

endmodule
