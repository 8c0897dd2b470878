// ---------------------------------------------------------------------------
// column_cosim.sv   row timer and three columns for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// ngspice runs one Icarus simulation a process, so the benches' columns share
// this one instance. d_cosim takes the ports in their declared order, each
// port's most significant bit first, and passes at most 32 bits a port.
module column_cosim (
    input  logic [14:0] din,
    output logic [5:0]  row,
    output logic [11:0] column_0,
    output logic [11:0] column_1,
    output logic [11:0] column_2
);

    localparam int Columns = 3;

    logic       clk, rst_n, start;
    logic       pd, sample, precharge, az, skew, tx, lap;
    logic [1:0] conv;
    logic [2:0] msb_phase;
    logic [6:0] lsb_phase;

    logic [1:0] tm [Columns];
    logic       cmp_main [Columns];
    logic       cmp_rep [Columns];
    logic       gate_main [Columns];
    logic       gate_rep [Columns];
    logic [9:0] code [Columns];

    assign {clk, rst_n, start} = din[14:12];
    assign row = {pd, sample, precharge, az, skew, tx};

    row_timer timer (
        .clk, .rst_n, .start, .pd, .sample, .precharge, .az, .skew, .tx, .conv, .lap,
        .msb_phase, .lsb_phase
    );

    // Column k takes din bits {tm, cmp_main, cmp_rep} from the top down
    for (genvar k = 0; k < Columns; k++) begin : columns
        assign {tm[k], cmp_main[k], cmp_rep[k]} = din[11 - 4 * k -: 4];

        column_ctrl control (
            .clk, .rst_n, .tm(tm[k]), .lap, .msb_phase, .lsb_phase, .conv,
            .cmp_main(cmp_main[k]), .cmp_rep(cmp_rep[k]),
            .gate_main(gate_main[k]), .gate_rep(gate_rep[k]), .code(code[k])
        );
    end

    assign column_0 = {gate_main[0], gate_rep[0], code[0]};
    assign column_1 = {gate_main[1], gate_rep[1], code[1]};
    assign column_2 = {gate_main[2], gate_rep[2], code[2]};

endmodule
