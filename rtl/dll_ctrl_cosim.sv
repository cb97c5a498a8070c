// ----------------------------------------------------------------------------
// dll_ctrl_cosim.sv    dll_ctrl top for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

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

    dll_ctrl core (.*);

endmodule
