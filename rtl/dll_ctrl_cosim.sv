// ----------------------------------------------------------------------------
// dll_ctrl_cosim.sv    single-slave top for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// strobe_ctrl with one lane, lane 0 at offset 0, behind the port list that
// the closed-loop deck and spice/dll_analog.spice bridge. The register port
// keeps its three address bits, so the lane registers are out of its reach.
module dll_ctrl_cosim (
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

    logic clamp;

    strobe_ctrl #(.LANES(1)) top (
        .clk_upd, .rst_n, .pd_late, .rd_hold,
        .sel_a, .sel_b, .fine_a, .fine_b, .trim_m,
        .sel_s, .fine_s, .trim_s, .clamp,
        .lock, .lol, .trim_fail,
        .reg_addr  ({1'b0, reg_addr}),
        .reg_wdata, .reg_we, .reg_rdata
    );

endmodule
