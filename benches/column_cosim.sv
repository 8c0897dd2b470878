// ---------------------------------------------------------------------------
// column_cosim.sv   row timer and three columns for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// ngspice runs one Icarus simulation a process, so the benches' columns share
// this one instance. One input and one output vector fix the port order that
// d_cosim sees.
module column_cosim (
    input  logic [14:0] din,
    output logic [40:0] dout
);

    localparam int Columns = 3;

    logic       clk, rst_n, start;
    logic       pd, sample, az, skew, tx, lap;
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
    assign dout[40:36] = {pd, sample, az, skew, tx};

    row_timer timer (
        .clk, .rst_n, .start, .pd, .sample, .az, .skew, .tx, .conv, .lap,
        .msb_phase, .lsb_phase
    );

    // Column k takes din bits {tm, cmp_main, cmp_rep} from the top down
    for (genvar k = 0; k < Columns; k++) begin : columns
        assign {tm[k], cmp_main[k], cmp_rep[k]} = din[11 - 4 * k -: 4];
        assign dout[35 - 12 * k -: 12] = {gate_main[k], gate_rep[k], code[k]};

        column_ctrl control (
            .clk, .rst_n, .tm(tm[k]), .lap, .msb_phase, .lsb_phase, .conv,
            .cmp_main(cmp_main[k]), .cmp_rep(cmp_rep[k]),
            .gate_main(gate_main[k]), .gate_rep(gate_rep[k]), .code(code[k])
        );
    end

endmodule
