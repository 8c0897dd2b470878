// ---------------------------------------------------------------------------
// comparator_pair.sv   behavioural main and replica comparators
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module comparator_pair (
    input  logic clk,
    input  real  ramp,
    input  real  level,
    input  real  rep_offset,
    input  int   recovery,
    input  logic gate_main,
    input  logic gate_rep,
    output logic cmp_main,
    output logic cmp_rep
);

    // Recovery dip
    // The main output reads low at the first recovery rising edges after
    // gate_main falls, as a preamp does while its tail settles.
    int dip = 0;

    always_ff @(posedge clk) begin
        if (gate_main)
            dip <= recovery;
        else if (dip > 0)
            dip <= dip - 1;
    end

    // Crossings
    // Each output falls once the falling ramp is below its threshold. A gated
    // comparator reads low.
    assign cmp_main = !gate_main && dip == 0 && ramp >= level;
    assign cmp_rep  = !gate_rep && ramp >= level + rep_offset;

endmodule
