// ----------------------------------------------------------------------------
// activity_tb.sv    routed strobe_ctrl dithering in lock, for power
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// HELD_LANES sets the lanes whose rd_hold stays high for the whole run. With
// lanes 1 to 3 held, their gated code flops never load, and the run gives the
// single-slave product (lane 0 at offset 0) with the idle lanes' clock gates,
// rd_hold flops and leakage still counted.
`ifndef HELD_LANES
`define HELD_LANES 4'b1110
`endif

module activity_tb;

    localparam real UPDATE_NS   = 15.0;
    localparam int  LOCK_CYCLES = 1000;
    localparam int  LANES       = 4;

    // Lock lies between fine 9 and 10 at coarse 5
    localparam int  LOCK_INDEX  = 16 * 5 + 9;

    localparam logic [3:0] CONTROL  = 4'd3;
    localparam logic [3:0] OVERRIDE = 4'd4;

    localparam logic [15:0] FREEZE_MASTER = 16'h0001;
    localparam logic [15:0] RESTART       = 16'h0008;
    localparam logic [15:0] SKIP_ACQ      = 16'h0010;

    logic             clk_upd   = 1'b0;
    logic             rst_n     = 1'b0;
    logic             pd_late   = 1'b0;
    logic [LANES-1:0] rd_hold   = `HELD_LANES;
    logic [3:0]       reg_addr  = 4'd0;
    logic [15:0]      reg_wdata = 16'd0;
    logic             reg_we    = 1'b0;

    wire  [15:0]         sel_a, sel_b;
    wire  [19:0]         fine_a, fine_b;
    wire  [1:0]          trim_m;
    wire  [16*LANES-1:0] sel_s;
    wire  [20*LANES-1:0] fine_s;
    wire  [2*LANES-1:0]  trim_s;
    wire  [LANES-1:0]    clamp;
    wire                 lock, lol, trim_fail;
    wire  [15:0]         reg_rdata;

    logic [15:0] sel_last;
    logic [19:0] fine_last;
    logic [1:0]  trim_last;

    strobe_ctrl dut (.*);

    always #(UPDATE_NS / 2) clk_upd = ~clk_upd;

    // ------------------------------------------------------------------------
    // Master delay in fine steps, 16 to a coarse step
    // ------------------------------------------------------------------------

    function automatic int delay_index(input logic [15:0] sel, input logic [19:0] fine);
        int coarse, steps;
        coarse = 0;
        steps  = 0;
        for (int k = 0; k < 16; k++)
            if (sel[k])
                coarse = k;
        for (int k = 0; k < 20; k++)
            steps += fine[k];
        return 16 * coarse + steps;
    endfunction

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk_upd);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk_upd);
        reg_we    = 1'b0;
        reg_addr  = 4'd0;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        repeat (3) @(negedge clk_upd);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_upd);

        // Skip acquisition and track from fine 11, just above lock
        write_register(OVERRIDE, 16'(5 | 11 << 4 | 1 << 9));
        write_register(CONTROL, SKIP_ACQ | FREEZE_MASTER | RESTART);
        repeat (2) @(negedge clk_upd);
        write_register(CONTROL, SKIP_ACQ);

        // The VCD covers lock alone. A lane whose rd_hold stays low follows
        // every master move, the busiest case in lock.
        $dumpfile(`VCD_FILE);
        $dumpvars(0, dut);
        // pd_late changes a quarter period after the rising edge, clear of
        // the falling edge that samples it
        repeat (LOCK_CYCLES) begin
            sel_last  = sel_a;
            fine_last = fine_a;
            trim_last = trim_m;
            @(posedge clk_upd);
            #(UPDATE_NS / 4) pd_late = delay_index(sel_a, fine_a) > LOCK_INDEX;
        end
        $dumpflush;
        if (lock !== 1'b1 || lol !== 1'b0)
            $fatal(1, "strobe_ctrl not in lock at the end of the activity run");
        check_lanes();
        $display("activity run ended in lock");
        $finish;
    end

    // A following lane at offset 0 takes the master code one update edge
    // late, and a held lane keeps its reset code
    task automatic check_lanes();
        logic [37:0] expected;
        for (int k = 0; k < LANES; k++) begin
            expected = rd_hold[k] ? {16'h0001, 20'd0, 2'b01} : {sel_last, fine_last, trim_last};
            if ({sel_s[16 * k +: 16], fine_s[20 * k +: 20], trim_s[2 * k +: 2]} !== expected)
                $fatal(1, "lane %0d does not hold the code it should", k);
        end
    endtask

`ifdef SDF_FILE
    initial $sdf_annotate(`SDF_FILE, dut);
`endif

endmodule
