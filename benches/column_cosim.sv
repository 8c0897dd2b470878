// ---------------------------------------------------------------------------
// column_cosim.sv   row timer and three columns for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// ngspice runs one Icarus simulation a process, so the benches' columns share
// this one instance. d_cosim takes the ports in their declared order, each
// port's most significant bit first, and passes at most 32 bits a port.
// Columns 0 and 1 form a low-resolution pair, and column 2 follows column 1
// when it is strapped as a follower.
module column_cosim (
    input  logic [18:0] din,
    output logic [4:0]  row,
    output logic [12:0] column_0,
    output logic [12:0] column_1,
    output logic [12:0] column_2
);

    localparam int Columns = 3;

    logic       clk, rst_n, start, lr;
    logic       lr_row, pd_row, sample, precharge, az, skew, tx, lap;
    logic [1:0] conv;
    logic [2:0] msb_phase;
    logic [6:0] lsb_phase;

    logic [1:0] tm [Columns];
    logic       lead [Columns];
    logic       cmp_main [Columns];
    logic       cmp_rep [Columns];
    logic       pd [Columns];
    logic       gate_main [Columns];
    logic       gate_rep [Columns];
    logic [9:0] code [Columns];
    logic [9:0] code_in [Columns];

    assign {clk, rst_n, start, lr} = din[18:15];
    assign row = {sample, precharge, az, skew, tx};

    row_timer timer (
        .clk, .rst_n, .start, .lr, .lr_row, .pd(pd_row), .sample, .precharge, .az, .skew,
        .tx, .conv, .lap, .msb_phase, .lsb_phase
    );

    assign code_in[0] = code[1];
    assign code_in[1] = code[0];
    assign code_in[2] = code[1];

    // Column k takes din bits {tm, lead, cmp_main, cmp_rep} from the top down
    for (genvar k = 0; k < Columns; k++) begin : columns
        assign {tm[k], lead[k], cmp_main[k], cmp_rep[k]} = din[14 - 5 * k -: 5];

        column_ctrl control (
            .clk, .rst_n, .tm(tm[k]), .lr(lr_row), .lead(lead[k]), .lap, .msb_phase,
            .lsb_phase, .conv, .pd_row, .cmp_main(cmp_main[k]), .cmp_rep(cmp_rep[k]),
            .code_in(code_in[k]), .pd(pd[k]), .gate_main(gate_main[k]),
            .gate_rep(gate_rep[k]), .code(code[k])
        );
    end

    assign column_0 = {pd[0], gate_main[0], gate_rep[0], code[0]};
    assign column_1 = {pd[1], gate_main[1], gate_rep[1], code[1]};
    assign column_2 = {pd[2], gate_main[2], gate_rep[2], code[2]};

endmodule
