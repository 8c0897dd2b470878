// ---------------------------------------------------------------------------
// column_logic.sv   row timer and one column for the flow
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module column_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] tm,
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
    logic       lap;
    logic [2:0] msb_phase;
    logic [6:0] lsb_phase;

    row_timer timer (
        .clk, .rst_n, .start, .pd, .sample, .precharge, .az, .skew, .tx, .conv, .lap,
        .msb_phase, .lsb_phase
    );

    column_ctrl control (
        .clk, .rst_n, .tm, .lap, .msb_phase, .lsb_phase, .conv, .cmp_main,
        .cmp_rep, .gate_main, .gate_rep, .code
    );

endmodule
