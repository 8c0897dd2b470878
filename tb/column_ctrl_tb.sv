// ---------------------------------------------------------------------------
// column_ctrl_tb.sv   self-checking bench of the conversion control
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module column_ctrl_tb;

    localparam int Never = 100000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [1:0] tm = 2'b00;
    logic       cmp_main = 1'b1;
    logic       cmp_rep = 1'b1;
    logic       lr = 1'b0;

    logic       lr_row, pd_row, pd, sample, precharge, az, skew, tx, lap;
    logic [1:0] conv;
    logic [2:0] msb_phase;
    logic [6:0] lsb_phase;
    logic       gate_main, gate_rep;
    logic [9:0] code;

    int checks = 0;
    bit verbose = 0;
    int failures = 0;

    // Full mode, so the strap and code_in are inert
    row_timer timer (
        .clk, .rst_n, .start, .lr, .lr_row, .pd(pd_row), .sample, .precharge, .az, .skew,
        .tx, .conv, .lap, .msb_phase, .lsb_phase
    );

    column_ctrl control (
        .clk, .rst_n, .tm, .lr(lr_row), .lead(1'b1), .pd_row, .code_in(10'd0), .lap, .msb_phase,
        .lsb_phase, .conv, .cmp_main, .cmp_rep, .pd, .gate_main, .gate_rep, .code
    );

    always #10 clk = !clk;

    // Comparator stand-ins
    // Each crossing is given as the global count at which the preamp flips.
    // The main output reads low for main_recovery clocks after ungating, as a
    // slow preamp would after its tail returns.
    int  reset_flip, signal_flip, replica_flip, main_recovery;
    int  count;
    int  ungated_at;
    logic gate_main_last;

    assign count = {lap, msb_phase, lsb_phase};

    always @(negedge clk) begin
        if (conv == 2'b01) begin
            cmp_main <= !(count >= reset_flip);
            cmp_rep  <= 1'b1;
        end else if (conv == 2'b10) begin
            cmp_rep <= !(count >= replica_flip);
            if (gate_main_last && !gate_main)
                ungated_at = count;
            if (gate_main || (ungated_at >= 0 && count < ungated_at + main_recovery))
                cmp_main <= 1'b0;
            else
                cmp_main <= !(count >= signal_flip);
        end else begin
            cmp_main <= 1'b1;
            cmp_rep  <= 1'b1;
            ungated_at = -1;
        end
        gate_main_last = gate_main;
    end

    task automatic check(input string name, input int got, input int want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %0d, want %0d", name, got, want);
        end
    endtask

    // Both flips reach the count two clocks late. A reset flip that arrives
    // after the reset ramp's last count reads as 127.
    function automatic int expected_code(input int reset_at, input int signal_at);
        int r, s;
        r = reset_at + 2 > 127 ? 127 : reset_at + 2;
        s = signal_at + 2 > 1151 ? Never : signal_at + 2;
        if (s == Never) return 1023;
        if (s - r < 0) return 0;
        if (s - r > 1023) return 1023;
        return s - r;
    endfunction

    task automatic run_row(input logic [1:0] mode, input int reset_at, input int signal_at,
                           input int replica_at, input int recovery);
        tm            = mode;
        reset_flip    = reset_at;
        signal_flip   = signal_at;
        replica_flip  = replica_at;
        main_recovery = recovery;
        ungated_at    = -1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (conv == 2'b10);
        wait (conv == 2'b00);
        wait (pd);
        @(negedge clk);
        if (verbose) $display("row done: mode %b code %0d", mode, code);
    endtask

    task automatic code_case(input string name, input logic [1:0] mode, input int reset_at,
                             input int signal_at, input int replica_at, input int recovery);
        run_row(mode, reset_at, signal_at, replica_at, recovery);
        check(name, code, expected_code(reset_at, signal_at));
    endtask

    int window_want;

    initial begin
        // Reset state
        #1 rst_n = 1'b0;
        #1;
        checks++;
        if ($isunknown({pd, sample, precharge, az, skew, tx, gate_main, gate_rep, code})) begin
            failures++;
            $display("FAIL reset: unknown output %b", {pd, sample, precharge, az, skew, tx, gate_main, gate_rep, code});
        end
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // Replica flip at each of the 128 phases, gated against ungated
        for (int phase = 0; phase < 128; phase++) begin
            code_case($sformatf("phase %0d gated", phase), 2'b00, 64, 512 + phase + 70,
                      512 + phase, 0);
        end

        // Carry from the LSB counter into the MSB latch
        code_case("carry 127 to 128", 2'b00, 64, 64 + 127 + 1, 64 + 127 + 1 - 60, 0);
        code_case("carry at 896", 2'b00, 64, 64 + 896, 64 + 896 - 70, 0);
        code_case("lap carry", 2'b00, 64, 1024 + 10, 1024 + 10 - 70, 0);

        // Codes 0 and 1023
        code_case("code 0", 2'b00, 64, 64, 0, 0);
        code_case("below reset clamps to 0", 2'b00, 64, 40, 0, 0);
        code_case("code 1023", 2'b00, 64, 64 + 1023, 64 + 1023 - 70, 0);
        code_case("late flip clamps to 1023", 2'b00, 64, 1140, 1070, 0);
        code_case("never flips", 2'b00, 64, Never, 1100, 0);

        // Reset counts of 0, 64 and 127
        code_case("R 0", 2'b00, 0, 300, 230, 0);
        code_case("R 64", 2'b00, 64, 300, 230, 0);
        code_case("R 127", 2'b00, 127, 300, 230, 0);
        code_case("R never", 2'b00, Never, 300, 230, 0);

        // Replica tripped at ramp start
        code_case("replica at start", 2'b00, 64, 80, -1, 0);

        // Main preamp slow to recover after ungating
        code_case("slow recovery 6", 2'b00, 64, 400, 330, 6);
        code_case("slow recovery 14", 2'b00, 64, 400, 330, 14);

        // Ungated mode gives the same codes
        code_case("ungated 200", 2'b01, 64, 264, 194, 0);
        code_case("ungated 1023", 2'b01, 64, 64 + 1023, 64 + 1023 - 70, 0);

        // Window report
        run_row(2'b10, 64, 400, 330, 0);
        check("window 70 gated", code, 70);
        run_row(2'b11, 64, 400, 330, 0);
        check("window 70 ungated", code, 70);
        run_row(2'b10, 64, 400, 200, 0);
        check("window saturates", code, 127);
        window_want = 33;
        run_row(2'b10, 64, 400, 400 - window_want, 0);
        check("window 33", code, window_want);

        // Gating during a conversion
        tm = 2'b00;
        reset_flip = 64; signal_flip = 600; replica_flip = 530; main_recovery = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (conv == 2'b10);
        repeat (10) @(negedge clk);
        check("main gated before replica", gate_main, 1);
        check("replica on before flip", gate_rep, 0);
        wait (count == 560);
        check("main on after replica", gate_main, 0);
        wait (count == 620);
        check("main gated after flip", gate_main, 1);
        check("replica gated after flip", gate_rep, 1);
        wait (conv == 2'b00);
        repeat (2) @(negedge clk);
        check("tails released at ramp end", gate_main | gate_rep, 0);
        wait (pd);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
