// ----------------------------------------------------------------------------
// strobe_ctrl.sv    dll_ctrl and its byte lanes, with the lane registers
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// One master (dll_ctrl) serves LANES byte lanes (lane_ctrl). Lane k's codes
// sit in bits [16k+15:16k] of sel_s, [20k+19:20k] of fine_s and [2k+1:2k]
// of trim_s. The single-slave product is lane 0 at offset 0.
//
// Register port, on clk_upd, read data one update edge after the address:
//   0 to 4    dll_ctrl: STATUS, MASTER, SLAVE, CONTROL, OVERRIDE
//   5         STEP: R in half fine steps that the lanes take (read only)
//   8 + k     lane k: offset in [5:0], signed (read/write); clamp in [11] (read)
//   12 + k    lane k: coarse [3:0], fine [8:4], trim [10:9], clamp [11] (read only)
// Lane addresses without a lane read 0 and take no write.
module strobe_ctrl #(
    parameter int LANES = 4
) (
    input  logic                  clk_upd,
    input  logic                  rst_n,
    input  logic                  pd_late,
    input  logic [LANES-1:0]      rd_hold,
    output logic [15:0]           sel_a,
    output logic [15:0]           sel_b,
    output logic [19:0]           fine_a,
    output logic [19:0]           fine_b,
    output logic [1:0]            trim_m,
    output logic [LANES*16-1:0]   sel_s,
    output logic [LANES*20-1:0]   fine_s,
    output logic [LANES*2-1:0]    trim_s,
    output logic [LANES-1:0]      clamp,
    output logic                  lock,
    output logic                  lol,
    output logic                  trim_fail,
    input  logic [3:0]            reg_addr,
    input  logic [15:0]           reg_wdata,
    input  logic                  reg_we,
    output logic [15:0]           reg_rdata
);

    if (LANES < 1 || LANES > 4) begin : lanes_out_of_range
        $error("strobe_ctrl: the register map holds 1 to 4 lanes, not %0d", LANES);
    end

    logic [3:0]  slave_coarse;
    logic [4:0]  slave_fine;
    logic [1:0]  slave_trim;
    logic [5:0]  step_half;
    logic        lane_reset_n;
    logic [15:0] lane_rdata;

    dll_ctrl master (
        .clk_upd, .rst_n, .pd_late,
        .sel_a, .sel_b, .fine_a, .fine_b, .trim_m,
        .slave_coarse, .slave_fine, .slave_trim, .step_half, .lane_reset_n,
        .lock, .lol, .trim_fail,
        .reg_addr, .reg_wdata, .reg_we, .lane_rdata, .reg_rdata
    );

    // ------------------------------------------------------------------------
    // Lanes
    // ------------------------------------------------------------------------

    logic [5:0]  offsets [LANES];
    logic [11:0] codes   [LANES];

    for (genvar k = 0; k < LANES; k++) begin : lanes
        lane_ctrl lane (
            .clk_upd,
            .reset_n      (lane_reset_n),
            .rd_hold      (rd_hold[k]),
            .slave_coarse,
            .slave_fine,
            .slave_trim,
            .step_half,
            .offset_we    (reg_we && reg_addr == 4'(8 + k)),
            .offset_wdata (reg_wdata[5:0]),
            .offset       (offsets[k]),
            .sel          (sel_s[16 * k +: 16]),
            .fine         (fine_s[20 * k +: 20]),
            .trim         (trim_s[2 * k +: 2]),
            .clamp        (clamp[k]),
            .code         (codes[k])
        );
    end

    // Read data of the lane registers; dll_ctrl's read flop takes it
    always_comb begin
        lane_rdata = 16'd0;
        for (int k = 0; k < LANES; k++)
            if (reg_addr[1:0] == 2'(k))
                lane_rdata = reg_addr[2] ? {4'd0, codes[k]}
                                         : {4'd0, codes[k][11], 5'd0, offsets[k]};
    end

endmodule
