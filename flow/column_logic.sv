// ---------------------------------------------------------------------------
// column_logic.sv   row timer and one column for the flow
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module column_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] tm,
    input  logic       lr,
    input  logic       lead,
    input  logic [9:0] code_in,
    input  logic       cmp_main,
    input  logic       cmp_rep,
    output logic       pd,
    output logic       sample,
    output logic       precharge,
    output logic       az,
    output logic       skew,
    output logic       tx,
    output logic       gate_main,
    output logic       gate_rep,
    output logic [9:0] code
);

    logic [1:0] conv;
    logic       lr_row, pd_row;
    logic       lap;
    logic [2:0] msb_phase;
    logic [6:0] lsb_phase;

    row_timer timer (
        .clk, .rst_n, .start, .lr, .lr_row, .pd(pd_row), .sample, .precharge, .az, .skew,
        .tx, .conv, .lap, .msb_phase, .lsb_phase
    );

    column_ctrl control (
        .clk, .rst_n, .tm, .lr(lr_row), .lead, .lap, .msb_phase, .lsb_phase, .conv,
        .pd_row, .cmp_main, .cmp_rep, .code_in, .pd, .gate_main, .gate_rep, .code
    );

endmodule
