// ---------------------------------------------------------------------------
// logic_reset_tb.sv   unknown outputs after reset release
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_reset_tb;

    localparam int  RowLength    = 1463;
    localparam int  ResetCycle   = 700;
    localparam int  ClockLimit   = 20000;

    localparam real Lsb          = 0.5e-3;
    localparam real RampStep     = 32e-3;
    localparam real Fall         = 0.4;
    localparam real SignalLevel  = 0.9 - (400 - 64) * Lsb;

    // -----------------------------------------------------------------------
    // Columns under test
    // -----------------------------------------------------------------------
    // A low-resolution pair, each column's code_in wired to the other's code
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [1:0] tm    = 2'b00;
    logic       lr    = 1'b0;

    logic       pd;
    logic       cmp_main, cmp_rep;
    logic       gate_main, gate_rep;
    logic [9:0] code;

    logic       follower_pd;
    logic       follower_cmp_main, follower_cmp_rep;
    logic       follower_gate_main, follower_gate_rep;
    logic [9:0] follower_code;

    column_model column (
        .clk, .rst_n, .start, .tm, .lr, .lead(1'b1), .code_in(follower_code), .pd, .gate_main,
        .gate_rep, .cmp_main, .cmp_rep, .code
    );

    column_model follower (
        .clk, .rst_n, .start, .tm, .lr, .lead(1'b0), .code_in(code), .pd(follower_pd),
        .gate_main(follower_gate_main), .gate_rep(follower_gate_rep),
        .cmp_main(follower_cmp_main), .cmp_rep(follower_cmp_rep), .code(follower_code)
    );

    // Rows with the reset flip at count 64, the signal flip at 400, the
    // replica 70 counts ahead and a 4-clock dip after ungating, the same
    // in both columns
    initial begin
        column.ideal_preamps();
        column.lsb_v              = Lsb;
        column.ramp_step_v        = RampStep;
        column.main_offset_v      = RampStep - (64 + Fall) * Lsb;
        column.rep_offset_v       = column.main_offset_v + 70 * Lsb;
        column.col_reset_v        = 0.9;
        column.col_signal_v       = SignalLevel;
        column.dip_start_clocks   = 0.0;
        column.dip_clocks         = 4.0;
        follower.ideal_preamps();
        follower.lsb_v            = Lsb;
        follower.ramp_step_v      = RampStep;
        follower.main_offset_v    = RampStep - (64 + Fall) * Lsb;
        follower.rep_offset_v     = follower.main_offset_v + 70 * Lsb;
        follower.col_reset_v      = 0.9;
        follower.col_signal_v     = SignalLevel;
        follower.dip_start_clocks = 0.0;
        follower.dip_clocks       = 4.0;
    end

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
        look("pd_row", column.pd_row, when);
        look("lr_row", column.lr_row, when);
        look("sample", column.sample, when);
        look("precharge", column.precharge, when);
        look("az", column.az, when);
        look("skew", column.skew, when);
        look("tx", column.tx, when);
        look("conv", column.conv, when);
        look("lap", column.lap, when);
        look("msb_phase", column.msb_phase, when);
        look("lsb_phase", column.lsb_phase, when);
        look("gate_main", gate_main, when);
        look("gate_rep", gate_rep, when);
        look("code", code, when);
        look("follower pd", follower_pd, when);
        look("follower gate_main", follower_gate_main, when);
        look("follower gate_rep", follower_gate_rep, when);
        look("follower code", follower_code, when);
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
    task automatic release_reset(input string label);
        rst_n = 1'b1;
        #1 look_all($sformatf("%s, at release", label));
        foreach (idle_clocks[index]) begin
            while (clocks < released_at + idle_clocks[index])
                @(negedge clk);
            look_all($sformatf("%s, %0d clocks after release", label, idle_clocks[index]));
        end
    endtask

    task automatic run_row(input string label, input int last_cycle, input logic low);
        @(negedge clk);
        lr    = low;
        start = 1'b1;
        for (int cycle = 0; cycle <= last_cycle; cycle++) begin
            @(posedge clk);
            @(negedge clk);
            start = 1'b0;
            if (looked_at(cycle))
                look_all($sformatf("%s, cycle %0d", label, cycle));
        end
    endtask

    initial begin
        // Low-resolution mode from the first reset on, a converting row and
        // a skipped one
        lr = 1'b1;
        #1 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        released_at = clocks;
        release_reset("first reset");
        run_row("first row", RowLength - 1, 1'b1);
        run_row("skipped row", RowLength - 1, 1'b1);

        // Reset while a lead's signal conversion counts
        tm = 2'b10;
        run_row("broken row", ResetCycle, 1'b1);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        released_at = clocks;
        release_reset("reset in the signal ramp");
        run_row("low-resolution row after reset", RowLength - 1, 1'b1);
        run_row("full row after low-resolution rows", RowLength - 1, 1'b0);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
