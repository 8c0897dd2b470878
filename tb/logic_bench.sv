// ---------------------------------------------------------------------------
// logic_bench.sv   self-checking bench of row timing and conversion
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_bench;

    // -----------------------------------------------------------------------
    // Row schedule and stimulus
    // -----------------------------------------------------------------------
    localparam int  RowLength    = 1463;
    localparam int  SampleEnd    = 45;
    localparam int  PrechargeEnd = 35;
    localparam int  AzStart      = 50;
    localparam int  AzEnd        = 100;
    localparam int  SkewStart    = 103;
    localparam int  ResetStart   = 125;
    localparam int  ResetLength  = 128;
    localparam int  TxStart      = 263;
    localparam int  TxLength     = 25;
    localparam int  SignalStart  = 303;
    localparam int  SignalLength = 1152;
    localparam int  LapStart     = 1024;
    localparam int  ModeChange   = 200;

    localparam int  Latency      = 2;
    localparam int  Tripped      = -1;
    localparam int  Never        = 1 << 20;
    localparam int  ClockLimit   = 400000;

    localparam real Lsb          = 0.5e-3;
    localparam real RampTop      = 1.2;
    localparam real RampStep     = 32e-3;
    localparam real StuckOffset  = 1.0;
    localparam real ClockNs      = 20.0;

    // A comparator falls this far into its ramp count, clear of both edges
    localparam real Fall         = 0.4;

    // -----------------------------------------------------------------------
    // Column under test
    // -----------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [1:0] tm    = 2'b00;

    logic       pd;
    logic       cmp_main, cmp_rep;
    logic       gate_main, gate_rep;
    logic [9:0] code;

    column_model column (
        .clk, .rst_n, .start, .tm, .pd, .gate_main, .gate_rep, .cmp_main, .cmp_rep, .code
    );

    always #(ClockNs / 2) clk = !clk;

    // Model settings, so that each flip falls at a known ramp count
    task automatic setup_model();
        column.clock_ns    = ClockNs;
        column.lsb_v       = Lsb;
        column.ramp_step_v = RampStep;
        column.ideal_preamps();
    endtask

    // Clock limit
    int clocks = 0;

    always @(posedge clk) begin
        clocks++;
        if (clocks > ClockLimit)
            $fatal(1, "logic_bench stopped after %0d clocks", ClockLimit);
    end

    // -----------------------------------------------------------------------
    // Row description
    // -----------------------------------------------------------------------
    // Flips are given as the ramp count during which the ramp passes the
    // level. Tripped puts the level above the top of the ramp, and the
    // replica threshold sits window counts above the column level. A main
    // dip starts Fall into the clock that begins dip_after clocks after
    // ungating and lasts dip_length clocks.
    logic [1:0] row_mode;
    logic [1:0] row_mode_late;
    int         row_reset_at;
    int         row_signal_at;
    int         row_window;
    int         row_dip_after;
    int         row_dip_length;
    bit         row_stuck;
    int         row_start_until;
    int         row_last_cycle;
    bit         row_continues;
    bit         row_schedule;

    real        reset_level;
    real        signal_level;
    real        replica_offset;

    task automatic describe(input logic [1:0] mode, input int reset_at, input int signal_at,
                            input int window);
        row_mode        = mode;
        row_mode_late   = mode;
        row_reset_at    = reset_at;
        row_signal_at   = signal_at;
        row_window      = window;
        row_dip_after   = 0;
        row_dip_length  = 0;
        row_stuck       = 1'b0;
        row_start_until = 0;
        row_last_cycle  = RowLength - 1;
        row_continues   = 1'b0;
        row_schedule    = 1'b0;
    endtask

    function automatic real level_for(input int flip);
        return RampTop - (flip + Fall) * Lsb;
    endfunction

    // The ramp starts at RampTop at the edge that starts the conversion and
    // falls one LSB a clock. ramp_at gives the value it reaches at the
    // rising edge after the cycle.
    function automatic real ramp_at(input int cycle);
        if (cycle >= ResetStart && cycle < ResetStart + ResetLength)
            return RampTop - (cycle - ResetStart + 1) * Lsb;
        if (cycle >= SignalStart && cycle < SignalStart + SignalLength)
            return RampTop - (cycle - SignalStart + 1) * Lsb;
        return RampTop;
    endfunction

    // -----------------------------------------------------------------------
    // Expected results, from the ramp and the levels
    // -----------------------------------------------------------------------
    int main_flip;
    int replica_flip;
    int reset_count;
    int signal_count;
    int ungate_cycle;
    int stop_cycle;

    function automatic int crossing(input int ramp_start, input int length,
                                    input real threshold);
        if (ramp_at(ramp_start - 1) < threshold)
            return Tripped;
        for (int k = 0; k < length; k++)
            if (ramp_at(ramp_start + k) < threshold)
                return k;
        return Never;
    endfunction

    task automatic expect_row();
        int  reset_flip;
        bit  counted;

        // A main output that is already low when the reset ramp starts stops
        // the count at its load value of 1.
        reset_flip = crossing(ResetStart, ResetLength, reset_level);
        if (reset_flip == Tripped)
            reset_count = 1;
        else if (reset_flip == Never || reset_flip + Latency > 127)
            reset_count = 127;
        else
            reset_count = reset_flip + Latency;

        main_flip    = crossing(SignalStart, SignalLength, signal_level);
        replica_flip = crossing(SignalStart, SignalLength, signal_level + replica_offset);
        counted      = row_mode[0] || replica_flip < main_flip;

        if (!counted || main_flip == Never || main_flip + Latency > SignalLength - 1)
            signal_count = Never;
        else
            signal_count = main_flip + Latency;

        if (replica_flip == Tripped)
            ungate_cycle = SignalStart + 1;
        else if (replica_flip == Never)
            ungate_cycle = Never;
        else
            ungate_cycle = SignalStart + replica_flip + Latency + 1;

        stop_cycle = signal_count == Never ? Never : SignalStart + signal_count + 1;
    endtask

    function automatic int code_want();
        int difference;
        if (row_mode[1]) begin
            if (replica_flip == Tripped)
                return 0;
            if (signal_count == Never || replica_flip == Never || replica_flip >= main_flip)
                return 127;
            return main_flip - replica_flip > 127 ? 127 : main_flip - replica_flip;
        end
        if (signal_count == Never)
            return 1023;
        difference = signal_count - reset_count;
        return difference < 0 ? 0 : (difference > 1023 ? 1023 : difference);
    endfunction

    function automatic logic gate_main_want(input int cycle);
        if (row_mode[0] || cycle > SignalStart + SignalLength)
            return 1'b0;
        return (cycle > SignalStart && cycle < ungate_cycle) || cycle >= stop_cycle;
    endfunction

    function automatic logic gate_rep_want(input int cycle);
        if (row_mode[0] || cycle > SignalStart + SignalLength)
            return 1'b0;
        return cycle >= stop_cycle;
    endfunction

    // Row timer outputs, documented cycle numbers
    localparam int Schedules = 9;

    function automatic string schedule_name(input int index);
        case (index)
            0: return "pd";
            1: return "sample";
            2: return "precharge";
            3: return "az";
            4: return "skew";
            5: return "tx";
            6: return "conv";
            7: return "lap";
            default: return "phase";
        endcase
    endfunction

    function automatic logic [9:0] schedule_got(input int index);
        case (index)
            0: return pd;
            1: return column.sample;
            2: return column.precharge;
            3: return column.az;
            4: return column.skew;
            5: return column.tx;
            6: return column.conv;
            7: return column.lap;
            default: return {column.msb_phase, column.lsb_phase};
        endcase
    endfunction

    function automatic logic [9:0] schedule_want(input int index, input int cycle);
        bit in_reset, in_signal;
        in_reset  = cycle >= ResetStart && cycle < ResetStart + ResetLength;
        in_signal = cycle >= SignalStart && cycle < SignalStart + SignalLength;
        case (index)
            0: return 0;
            1: return cycle < SampleEnd;
            2: return cycle < PrechargeEnd;
            3: return cycle >= AzStart && cycle < AzEnd;
            4: return cycle >= SkewStart && cycle < SignalStart + SignalLength;
            5: return cycle >= TxStart && cycle < TxStart + TxLength;
            6: return in_reset ? 1 : (in_signal ? 2 : 0);
            7: return in_signal && cycle >= SignalStart + LapStart;
            default: return 10'((cycle - (in_reset ? ResetStart : SignalStart)) % 1024);
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Row run and observation
    // -----------------------------------------------------------------------
    int         main_errors, main_first;
    int         rep_errors, rep_first;
    int         schedule_errors [Schedules];
    int         schedule_first [Schedules];
    int         main_low_reads;
    logic [6:0] load_phase;

    // The model's ramp starts RampStep above the auto-zero level, so the
    // main offset that puts the reset crossing at reset_level takes up the
    // difference, and the replica offset adds the window to it.
    task automatic apply_row_inputs();
        tm                      = row_mode;
        column.col_reset_v      = reset_level;
        column.col_signal_v     = signal_level;
        column.main_offset_v    = RampStep - (RampTop - reset_level);
        column.rep_offset_v     = RampStep - (RampTop - reset_level) + replica_offset;
        column.dip_start_clocks = row_dip_after + Fall;
        column.dip_clocks       = row_dip_length;
    endtask

    task automatic observe(input int cycle);
        bit in_ramp;

        if (gate_main !== gate_main_want(cycle)) begin
            if (main_errors == 0) main_first = cycle;
            main_errors++;
        end
        if (gate_rep !== gate_rep_want(cycle)) begin
            if (rep_errors == 0) rep_first = cycle;
            rep_errors++;
        end
        if (cycle == ungate_cycle - 1)
            load_phase = column.lsb_phase;
        if (cycle >= SignalStart && cycle < SignalStart + main_flip && !cmp_main)
            main_low_reads++;

        in_ramp = (cycle >= ResetStart && cycle < ResetStart + ResetLength)
                  || (cycle >= SignalStart && cycle < SignalStart + SignalLength);
        for (int index = 0; index < Schedules; index++) begin
            if (index == Schedules - 1 && !in_ramp)
                continue;
            if (schedule_got(index) !== schedule_want(index, cycle)) begin
                if (schedule_errors[index] == 0) schedule_first[index] = cycle;
                schedule_errors[index]++;
            end
        end
    endtask

    task automatic run_row();
        reset_level    = level_for(row_reset_at);
        signal_level   = level_for(row_signal_at);
        replica_offset = row_stuck ? StuckOffset : row_window * Lsb;
        main_errors    = 0;
        rep_errors     = 0;
        main_first     = -1;
        rep_first      = -1;
        load_phase     = 'x;
        main_low_reads = 0;
        for (int index = 0; index < Schedules; index++) begin
            schedule_errors[index] = 0;
            schedule_first[index]  = -1;
        end

        if (!row_continues) begin
            @(negedge clk);
            apply_row_inputs();
            start = 1'b1;
        end
        expect_row();

        for (int cycle = 0; cycle <= row_last_cycle; cycle++) begin
            @(posedge clk);
            @(negedge clk);
            if (cycle == 0)
                apply_row_inputs();
            if (cycle == ModeChange)
                tm = row_mode_late;
            start = cycle < row_start_until;
            observe(cycle);
        end
    endtask

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    task automatic check(input string name, input logic [31:0] got, input logic [31:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %0d, want %0d", name, got, want);
        end
    endtask

    task automatic check_cycles(input string name, input int errors, input int first);
        checks++;
        if (errors != 0) begin
            failures++;
            $display("FAIL %s: wrong at %0d cycles, first at cycle %0d", name, errors, first);
        end
    endtask

    task automatic check_row(input string name);
        check({name, ", code"}, code, code_want());
        check_cycles({name, ", gate_main"}, main_errors, main_first);
        check_cycles({name, ", gate_rep"}, rep_errors, rep_first);
        if (row_schedule)
            for (int index = 0; index < Schedules; index++)
                check_cycles({name, ", ", schedule_name(index)}, schedule_errors[index],
                             schedule_first[index]);
    endtask

    task automatic row_case(input string name, input logic [1:0] mode, input int reset_at,
                            input int signal_at, input int window);
        describe(mode, reset_at, signal_at, window);
        run_row();
        check_row(name);
    endtask

    task automatic dip_case(input string name, input logic [1:0] mode, input int after,
                            input int length);
        describe(mode, 64, 400, 70);
        row_dip_after  = after;
        row_dip_length = length;
        run_row();
        check_row(name);
        check({name, ", main low reads before its flip"}, main_low_reads, length);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------
    int    window_list [4]     = '{32, 50, 70, 96};
    int    recovery_list [7]   = '{0, 8, 15, 16, 17, 24, 40};
    int    dip_after_list [6]  = '{1, 3, 8, 10, 12, 14};
    int    dip_length_list [6] = '{4, 6, 6, 2, 10, 6};
    int    replica_at;
    string name;

    initial begin
        #1 setup_model();
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // Row schedule
        describe(2'b00, 64, 400, 70);
        row_schedule = 1'b1;
        run_row();
        check_row("schedule");

        // LSB load phases
        // Each replica flip loads the count at lsb_phase = phase, with the
        // MSB phase stepping through 1 to 6. A window of 70 clocks takes
        // phases from 58 up through the LSB wrap.
        for (int phase = 0; phase < 128; phase++) begin
            replica_at = 128 * (1 + phase % 6) + phase - Latency;
            describe(2'b00, 64, replica_at + 70, 70);
            run_row();
            name = $sformatf("load phase %0d", phase);
            check_row(name);
            check({name, ", lsb_phase at load"}, load_phase, phase);
        end

        // Lap bit
        row_case("lap from the count of 1024",   2'b00, 64, 1022, 70);
        row_case("lap with LSB below reset",     2'b00, 64, 1028, 70);
        row_case("lap carry from MSB 7",         2'b00, 64, 1060, 70);
        row_case("load with lap high",           2'b00, 64, 1065, 40);
        row_case("lap ungated",                  2'b01, 64, 1080, 70);
        row_case("lap, code 1023 at reset 127",  2'b00, 125, 1148, 70);

        // Codes 0 and 1023 and their clamps
        row_case("code 0",                       2'b00, 64, 64, 60);
        row_case("code 1",                       2'b00, 64, 65, 60);
        row_case("signal above reset clamps",    2'b00, 64, 40, 35);
        row_case("code 1022",                    2'b00, 64, 1086, 70);
        row_case("code 1023",                    2'b00, 64, 1087, 70);
        row_case("code above 1023 clamps",       2'b00, 64, 1100, 70);
        row_case("main flip at the last count",  2'b00, 64, 1149, 70);
        row_case("main flip after the last count", 2'b00, 64, 1150, 70);
        row_case("main never flips",             2'b00, 64, 1200, 70);
        row_case("replica never flips",          2'b00, 64, 400, -2000);

        // Reset conversion counts
        row_case("reset flip at count 0",        2'b00, 0, 300, 70);
        row_case("reset flip at count 64",       2'b00, 64, 300, 70);
        row_case("reset flip at count 124",      2'b00, 124, 300, 70);
        row_case("reset flip at count 125",      2'b00, 125, 300, 70);
        row_case("reset flip at count 127",      2'b00, 127, 300, 70);
        row_case("reset main low at ramp start", 2'b00, Tripped, 300, 70);
        row_case("reset main never flips",       2'b00, 200, 300, 70);

        // TM 01, gating off
        row_case("TM 01 code 200",               2'b01, 64, 264, 70);
        row_case("TM 01 clamps to 0",            2'b01, 64, 40, 35);
        row_case("TM 01 clamps to 1023",         2'b01, 64, 1100, 70);
        row_case("TM 01 without a replica flip", 2'b01, 64, 400, -2000);

        // TM 10, window report
        foreach (window_list[index])
            row_case($sformatf("TM 10 window %0d", window_list[index]), 2'b10, 64, 400,
                     window_list[index]);
        row_case("TM 10 window 127",             2'b10, 64, 400, 127);
        row_case("TM 10 window saturates",       2'b10, 64, 400, 200);
        row_case("TM 10 replica at count 0",     2'b10, 64, 70, 70);
        row_case("TM 10 main never flips",       2'b10, 64, 1200, 70);
        row_case("TM 10 replica never flips",    2'b10, 64, 400, -2000);

        // TM 11, window report with gating off
        row_case("TM 11 window 32",              2'b11, 64, 400, 32);
        row_case("TM 11 window 70",              2'b11, 64, 400, 70);
        row_case("TM 11 window 96",              2'b11, 64, 400, 96);
        row_case("TM 11 replica with main",      2'b11, 64, 400, 0);
        row_case("TM 11 replica after main",     2'b11, 64, 400, -10);

        // TM held for the row
        describe(2'b10, 64, 400, 70);
        row_mode_late = 2'b00;
        run_row();
        check_row("TM 10 changed to 00 during the row");
        describe(2'b00, 64, 400, 70);
        row_mode_late = 2'b11;
        run_row();
        check_row("TM 00 changed to 11 during the row");

        // Main dip against the arming mask
        // Dips from ungating, then dips after a few high reads, which the
        // mask alone keeps out of the count.
        foreach (recovery_list[index])
            dip_case($sformatf("main recovery %0d", recovery_list[index]), 2'b00, 0,
                     recovery_list[index]);
        dip_case("TM 10 main recovery 24", 2'b10, 0, 24);
        foreach (dip_after_list[index])
            dip_case($sformatf("main high %0d, dip %0d", dip_after_list[index],
                               dip_length_list[index]), 2'b00, dip_after_list[index],
                     dip_length_list[index]);
        dip_case("TM 10 main high 8, dip 6", 2'b10, 8, 6);

        // Start and power-down
        describe(2'b00, 64, 400, 70);
        row_start_until = 150;
        row_schedule    = 1'b1;
        run_row();
        check_row("start held into the reset ramp");
        @(negedge clk);
        check("start held into the reset ramp, pd after the row", pd, 1);

        describe(2'b00, 64, 400, 70);
        row_start_until = 700;
        row_schedule    = 1'b1;
        run_row();
        check_row("start held into the signal ramp");
        @(negedge clk);
        check("start held into the signal ramp, pd after the row", pd, 1);

        describe(2'b00, 64, 300, 70);
        row_start_until = RowLength;
        row_schedule    = 1'b1;
        run_row();
        check_row("first of two rows");
        describe(2'b10, 64, 500, 50);
        row_continues = 1'b1;
        row_schedule  = 1'b1;
        run_row();
        check_row("second of two rows");

        describe(2'b00, 64, 400, 70);
        row_last_cycle = 700;
        run_row();
        check("counting before a reset, gate_main", gate_main, 0);
        rst_n = 1'b0;
        #1;
        check("reset during the signal ramp, pd", pd, 1);
        check("reset during the signal ramp, conv", column.conv, 0);
        check("reset during the signal ramp, gate_main", gate_main, 0);
        check("reset during the signal ramp, gate_rep", gate_rep, 0);
        check("reset during the signal ramp, code", code, 0);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        check("power-down held with start low", pd, 1);
        row_case("first row after a reset",      2'b00, 64, 400, 70);

        // Replica already tripped at the first signal clock
        row_case("dark pixel TM 00",             2'b00, 64, 66, 70);
        row_case("dark pixel TM 01",             2'b01, 64, 66, 70);
        row_case("dark pixel TM 10",             2'b10, 64, 66, 70);
        row_case("dark pixel TM 11",             2'b11, 64, 66, 70);
        row_case("replica at the ramp top TM 10", 2'b10, 64, 69, 70);
        describe(2'b10, 64, 400, 70);
        row_stuck = 1'b1;
        run_row();
        check_row("stuck replica TM 10");
        describe(2'b00, 64, 400, 70);
        row_stuck = 1'b1;
        run_row();
        check_row("stuck replica TM 00");
        describe(2'b10, 64, 1200, 70);
        row_stuck = 1'b1;
        run_row();
        check_row("stuck replica, main never flips, TM 10");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
