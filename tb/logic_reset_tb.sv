// ---------------------------------------------------------------------------
// logic_reset_tb.sv   unknown outputs after reset release
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_reset_tb;

    localparam int  RowLength    = 1463;
    localparam int  ResetStart   = 125;
    localparam int  ResetLength  = 128;
    localparam int  TxStart      = 263;
    localparam int  SignalStart  = 303;
    localparam int  SignalLength = 1152;
    localparam int  ResetCycle   = 700;
    localparam int  ClockLimit   = 20000;

    localparam real Lsb          = 0.5e-3;
    localparam real RampTop      = 1.2;

    // -----------------------------------------------------------------------
    // Column under test
    // -----------------------------------------------------------------------
    logic       clk        = 1'b0;
    logic       rst_n      = 1'b1;
    logic       start      = 1'b0;
    logic [1:0] tm         = 2'b00;
    real        ramp       = RampTop;
    real        level      = RampTop - 64.5 * Lsb;
    real        rep_offset = 70.0 * Lsb;
    int         recovery   = 4;

    logic       pd, sample, precharge, az, skew, tx, lap;
    logic [1:0] conv;
    logic [2:0] msb_phase;
    logic [6:0] lsb_phase;
    logic       cmp_main, cmp_rep;
    logic       gate_main, gate_rep;
    logic [9:0] code;

    row_timer timer (
        .clk, .rst_n, .start, .pd, .sample, .precharge, .az, .skew, .tx, .conv, .lap,
        .msb_phase, .lsb_phase
    );

    column_ctrl control (
        .clk, .rst_n, .tm, .lap, .msb_phase, .lsb_phase, .conv, .cmp_main, .cmp_rep,
        .gate_main, .gate_rep, .code
    );

    comparator_pair comparators (
        .clk, .ramp, .level, .rep_offset, .recovery, .gate_main, .gate_rep, .cmp_main,
        .cmp_rep
    );

    always #10 clk = !clk;

    // Clock limit
    int clocks = 0;

    always @(posedge clk) begin
        clocks++;
        if (clocks > ClockLimit)
            $fatal(1, "logic_reset_tb stopped after %0d clocks", ClockLimit);
    end

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------
    int unknowns    = 0;
    int idle_clocks [5] = '{1, 2, 3, 5, 8};
    int row_cycles [12] = '{0, 40, 126, 200, 270, 304, 400, 700, 800, 1200, 1456, 1462};
    int released_at;

    task automatic look(input string what, input logic [9:0] value, input string when);
        if ($isunknown(value)) begin
            unknowns++;
            $display("UNKNOWN %s %s: %b", what, when, value);
        end
    endtask

    task automatic look_all(input string when);
        look("pd", pd, when);
        look("sample", sample, when);
        look("precharge", precharge, when);
        look("az", az, when);
        look("skew", skew, when);
        look("tx", tx, when);
        look("conv", conv, when);
        look("lap", lap, when);
        look("msb_phase", msb_phase, when);
        look("lsb_phase", lsb_phase, when);
        look("gate_main", gate_main, when);
        look("gate_rep", gate_rep, when);
        look("code", code, when);
    endtask

    function automatic bit looked_at(input int cycle);
        foreach (row_cycles[index])
            if (row_cycles[index] == cycle)
                return 1'b1;
        return 1'b0;
    endfunction

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    // Rows with the reset flip at count 64 and the signal flip at 400
    function automatic real ramp_at(input int cycle);
        if (cycle >= ResetStart && cycle < ResetStart + ResetLength)
            return RampTop - (cycle - ResetStart + 1) * Lsb;
        if (cycle >= SignalStart && cycle < SignalStart + SignalLength)
            return RampTop - (cycle - SignalStart + 1) * Lsb;
        return RampTop;
    endfunction

    task automatic release_reset(input string label);
        rst_n = 1'b1;
        #1 look_all($sformatf("%s, at release", label));
        foreach (idle_clocks[index]) begin
            while (clocks < released_at + idle_clocks[index])
                @(negedge clk);
            look_all($sformatf("%s, %0d clocks after release", label, idle_clocks[index]));
        end
    endtask

    task automatic run_row(input string label, input int last_cycle);
        @(negedge clk);
        start = 1'b1;
        for (int cycle = 0; cycle <= last_cycle; cycle++) begin
            @(posedge clk);
            @(negedge clk);
            start = 1'b0;
            ramp  = ramp_at(cycle);
            level = RampTop - (cycle < TxStart ? 64.5 : 400.5) * Lsb;
            if (looked_at(cycle))
                look_all($sformatf("%s, cycle %0d", label, cycle));
        end
    endtask

    initial begin
        #1 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        released_at = clocks;
        release_reset("first reset");
        run_row("first row", RowLength - 1);

        // Reset while the signal conversion counts
        tm = 2'b10;
        run_row("broken row", ResetCycle);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        released_at = clocks;
        release_reset("reset in the signal ramp");
        run_row("row after reset", RowLength - 1);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
