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
    localparam int  ClockLimit   = 500000;

    localparam real Lsb          = 0.5e-3;
    localparam real RampTop      = 1.2;
    localparam real RampStep     = 32e-3;
    localparam real StuckOffset  = 1.0;
    localparam real ClockNs      = 20.0;

    // A comparator falls this far into its ramp count, clear of both edges
    localparam real Fall         = 0.4;

    // -----------------------------------------------------------------------
    // Columns under test
    // -----------------------------------------------------------------------
    // The column and its partner form a low-resolution pair, each one's
    // code_in wired to the other's code. The partner's strap is low unless
    // a case swaps the pair.
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [1:0] tm    = 2'b00;
    logic       lr    = 1'b0;
    logic       lead  = 1'b1;
    logic       partner_lead = 1'b0;

    logic       pd;
    logic       cmp_main, cmp_rep;
    logic       gate_main, gate_rep;
    logic [9:0] code;

    logic       partner_pd;
    logic       partner_cmp_main, partner_cmp_rep;
    logic       partner_gate_main, partner_gate_rep;
    logic [9:0] partner_code;

    column_model column (
        .clk, .rst_n, .start, .tm, .lr, .lead, .code_in(partner_code), .pd, .gate_main,
        .gate_rep, .cmp_main, .cmp_rep, .code
    );

    column_model partner (
        .clk, .rst_n, .start, .tm, .lr, .lead(partner_lead), .code_in(code), .pd(partner_pd),
        .gate_main(partner_gate_main), .gate_rep(partner_gate_rep),
        .cmp_main(partner_cmp_main), .cmp_rep(partner_cmp_rep), .code(partner_code)
    );

    always #(ClockNs / 2) clk = !clk;

    // Model settings, so that each flip falls at a known ramp count
    task automatic setup_model();
        column.clock_ns     = ClockNs;
        column.lsb_v        = Lsb;
        column.ramp_step_v  = RampStep;
        column.ideal_preamps();
        partner.clock_ns    = ClockNs;
        partner.lsb_v       = Lsb;
        partner.ramp_step_v = RampStep;
        partner.ideal_preamps();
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
    // ungating and lasts dip_length clocks. The partner's flip and window
    // follow the column's unless a case sets its own.
    //
    // lr is set to row_low before a row that starts from idle, after
    // row_idle idle clocks, and to row_low_late at cycle ModeChange, where
    // tm takes row_mode_late. row_skip is the role that a pair case means
    // its row to have, which the bench's own record must agree with.
    logic [1:0] row_mode;
    logic [1:0] row_mode_late;
    int         row_reset_at;
    int         row_signal_at;
    int         row_window;
    int         row_partner_signal_at;
    int         row_partner_window;
    int         row_dip_after;
    int         row_dip_length;
    bit         row_stuck;
    int         row_start_until;
    int         row_last_cycle;
    bit         row_continues;
    bit         row_schedule;
    logic       row_low;
    logic       row_low_late;
    logic       row_lead;
    logic       row_partner_lead;
    int         row_idle;
    bit         row_pair;
    bit         row_skip;

    real        reset_level;
    real        signal_level;
    real        partner_level;
    real        replica_offset;
    real        partner_offset;

    task automatic describe(input logic [1:0] mode, input int reset_at, input int signal_at,
                            input int window);
        row_mode              = mode;
        row_mode_late         = mode;
        row_reset_at          = reset_at;
        row_signal_at         = signal_at;
        row_window            = window;
        row_partner_signal_at = signal_at;
        row_partner_window    = window;
        row_dip_after         = 0;
        row_dip_length        = 0;
        row_stuck             = 1'b0;
        row_start_until       = 0;
        row_last_cycle        = RowLength - 1;
        row_continues         = 1'b0;
        row_schedule          = 1'b0;
        row_low               = 1'b0;
        row_low_late          = 1'b0;
        row_lead              = 1'b1;
        row_partner_lead      = 1'b0;
        row_idle              = 0;
        row_pair              = 1'b0;
        row_skip              = 1'b0;
    endtask

    // A row of the pair, with every check of both columns. The partner's
    // flip differs from the column's, so that a follower that converted
    // would show a code of its own.
    task automatic describe_pair(input logic [1:0] mode, input int signal_at,
                                 input int partner_at, input logic low, input bit skip);
        describe(mode, 64, signal_at, 70);
        row_partner_signal_at = partner_at;
        row_low               = low;
        row_low_late          = low;
        row_schedule          = 1'b1;
        row_pair              = 1'b1;
        row_skip              = skip;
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
    // Row roles and code registers
    // -----------------------------------------------------------------------
    // Kept by the bench from lr, the straps and the rows so far: whether the
    // last whole row made a low-resolution conversion, and what each
    // column's code register holds.
    bit converted_low = 1'b0;
    int column_held   = 0;
    int partner_held  = 0;

    bit low_now;
    bit skipped;
    bit column_follows, partner_follows;
    bit column_converts, partner_converts;
    int column_conversion, partner_conversion;
    int column_code_want, partner_code_want;

    // A row takes lr at its first edge. In low-resolution mode it is
    // skipped after a converting low-resolution row, and a column whose
    // strap is low follows its lead.
    task automatic assign_roles();
        low_now          = lr;
        skipped          = low_now && converted_low;
        column_follows   = low_now && !lead;
        partner_follows  = low_now && !partner_lead;
        column_converts  = !skipped && !column_follows;
        partner_converts = !skipped && !partner_follows;
    endtask

    // A follower's output is its lead's code register
    task automatic record_row(input bit whole);
        if (whole) begin
            converted_low = low_now && !skipped;
            if (column_converts)
                column_held = column_conversion;
            if (partner_converts)
                partner_held = partner_conversion;
        end
        column_code_want  = column_follows ? partner_held : column_held;
        partner_code_want = partner_follows ? column_held : partner_held;
    endtask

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

    task automatic expect_row(input real signal, input real offset);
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

        main_flip    = crossing(SignalStart, SignalLength, signal);
        replica_flip = crossing(SignalStart, SignalLength, signal + offset);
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
        if (!column_converts || row_mode[0] || cycle > SignalStart + SignalLength)
            return 1'b0;
        return (cycle > SignalStart && cycle < ungate_cycle) || cycle >= stop_cycle;
    endfunction

    function automatic logic gate_rep_want(input int cycle);
        if (!column_converts || row_mode[0] || cycle > SignalStart + SignalLength)
            return 1'b0;
        return cycle >= stop_cycle;
    endfunction

    // Row timer outputs, documented cycle numbers, and the column's pd
    localparam int Schedules  = 10;
    localparam int PhaseIndex = 8;
    localparam int PdRowIndex = 9;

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
            8: return "phase";
            default: return "pd_row";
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
            8: return {column.msb_phase, column.lsb_phase};
            default: return column.pd_row;
        endcase
    endfunction

    // A skipped row leaves pd_row high and every other output and both
    // phases at 0 from its first clock to its last.
    function automatic logic [9:0] schedule_want(input int index, input int cycle);
        bit in_reset, in_signal;
        if (index == 0)
            return !column_converts;
        if (skipped)
            return index == PdRowIndex;
        in_reset  = cycle >= ResetStart && cycle < ResetStart + ResetLength;
        in_signal = cycle >= SignalStart && cycle < SignalStart + SignalLength;
        case (index)
            1: return cycle < SampleEnd;
            2: return cycle < PrechargeEnd;
            3: return cycle >= AzStart && cycle < AzEnd;
            4: return cycle >= SkewStart && cycle < SignalStart + SignalLength;
            5: return cycle >= TxStart && cycle < TxStart + TxLength;
            6: return in_reset ? 1 : (in_signal ? 2 : 0);
            7: return in_signal && cycle >= SignalStart + LapStart;
            8: return 10'((cycle - (in_reset ? ResetStart : SignalStart)) % 1024);
            default: return 0;
        endcase
    endfunction

    // Pair checks, each over the whole row. A column that does not convert
    // keeps its count, its tails and its comparators parked, and its code
    // either repeats its lead's or holds.
    localparam int PairChecks = 8;

    logic [10:0] count_start, partner_count_start;
    logic [9:0]  code_start, partner_code_start;

    function automatic logic [10:0] column_count();
        return {column.control.lap_count, column.control.msb_count, column.control.lsb_count};
    endfunction

    function automatic logic [10:0] partner_count();
        return {partner.control.lap_count, partner.control.msb_count, partner.control.lsb_count};
    endfunction

    function automatic string pair_name(input int index);
        case (index)
            0: return "partner pd";
            1: return "count held";
            2: return "partner count held";
            3: return "partner tails gated off";
            4: return column_follows ? "code repeats its lead's" : "code held";
            5: return partner_follows ? "partner code repeats its lead's" : "partner code held";
            6: return "comparators parked high";
            default: return "partner comparators parked high";
        endcase
    endfunction

    function automatic bit pair_applies(input int index);
        case (index)
            0: return 1'b1;
            1, 4, 6: return !column_converts;
            default: return !partner_converts;
        endcase
    endfunction

    function automatic bit pair_wrong(input int index);
        case (index)
            0: return partner_pd !== !partner_converts;
            1: return column_count() !== count_start;
            2: return partner_count() !== partner_count_start;
            3: return partner_gate_main !== 1'b0 || partner_gate_rep !== 1'b0;
            4: return code !== (column_follows ? partner_code : code_start);
            5: return partner_code !== (partner_follows ? code : partner_code_start);
            6: return cmp_main !== 1'b1 || cmp_rep !== 1'b1;
            default: return partner_cmp_main !== 1'b1 || partner_cmp_rep !== 1'b1;
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Row run and observation
    // -----------------------------------------------------------------------
    int         main_errors, main_first;
    int         rep_errors, rep_first;
    int         schedule_errors [Schedules];
    int         schedule_first [Schedules];
    int         pair_errors [PairChecks];
    int         pair_first [PairChecks];
    int         main_low_reads;
    logic [6:0] load_phase;

    // The model's ramp starts RampStep above the auto-zero level, so the
    // main offset that puts the reset crossing at reset_level takes up the
    // difference, and the replica offset adds the window to it.
    task automatic apply_row_inputs();
        tm                       = row_mode;
        column.col_reset_v       = reset_level;
        column.col_signal_v      = signal_level;
        column.main_offset_v     = RampStep - (RampTop - reset_level);
        column.rep_offset_v      = RampStep - (RampTop - reset_level) + replica_offset;
        column.dip_start_clocks  = row_dip_after + Fall;
        column.dip_clocks        = row_dip_length;
        partner.col_reset_v      = reset_level;
        partner.col_signal_v     = partner_level;
        partner.main_offset_v    = RampStep - (RampTop - reset_level);
        partner.rep_offset_v     = RampStep - (RampTop - reset_level) + partner_offset;
        partner.dip_start_clocks = row_dip_after + Fall;
        partner.dip_clocks       = row_dip_length;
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
            if (index == PhaseIndex && !in_ramp && !skipped)
                continue;
            if (schedule_got(index) !== schedule_want(index, cycle)) begin
                if (schedule_errors[index] == 0) schedule_first[index] = cycle;
                schedule_errors[index]++;
            end
        end

        if (row_pair)
            for (int index = 0; index < PairChecks; index++)
                if (pair_applies(index) && pair_wrong(index)) begin
                    if (pair_errors[index] == 0) pair_first[index] = cycle;
                    pair_errors[index]++;
                end
    endtask

    task automatic run_row();
        reset_level    = level_for(row_reset_at);
        signal_level   = level_for(row_signal_at);
        partner_level  = level_for(row_partner_signal_at);
        replica_offset = row_stuck ? StuckOffset : row_window * Lsb;
        partner_offset = row_stuck ? StuckOffset : row_partner_window * Lsb;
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
        for (int index = 0; index < PairChecks; index++) begin
            pair_errors[index] = 0;
            pair_first[index]  = -1;
        end

        if (!row_continues) begin
            repeat (row_idle) @(negedge clk);
            @(negedge clk);
            apply_row_inputs();
            lr           = row_low;
            lead         = row_lead;
            partner_lead = row_partner_lead;
            start        = 1'b1;
        end

        assign_roles();
        if (lr !== row_low || (row_pair && skipped != row_skip))
            $fatal(1, "logic_bench: the row is not the one described (lr %b, skipped %b)",
                   lr, skipped);
        count_start         = column_count();
        partner_count_start = partner_count();
        code_start          = code;
        partner_code_start  = partner_code;

        expect_row(partner_level, partner_offset);
        partner_conversion = code_want();
        expect_row(signal_level, replica_offset);
        column_conversion = code_want();

        for (int cycle = 0; cycle <= row_last_cycle; cycle++) begin
            @(posedge clk);
            @(negedge clk);
            if (cycle == 0)
                apply_row_inputs();
            if (cycle == ModeChange) begin
                tm = row_mode_late;
                lr = row_low_late;
            end
            start = cycle < row_start_until;
            observe(cycle);
        end
        record_row(row_last_cycle == RowLength - 1);
    endtask

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    // Checks whose names begin with "lr " are also counted as the
    // low-resolution cases.
    int checks      = 0;
    int failures    = 0;
    int lr_checks   = 0;
    int lr_failures = 0;

    function automatic bit low_resolution(input string name);
        return name.len() > 3 && name.substr(0, 2) == "lr ";
    endfunction

    task automatic tally(input string name, input bit failed);
        checks++;
        if (low_resolution(name)) lr_checks++;
        if (failed) begin
            failures++;
            if (low_resolution(name)) lr_failures++;
        end
    endtask

    task automatic check(input string name, input logic [31:0] got, input logic [31:0] want);
        tally(name, got !== want);
        if (got !== want)
            $display("FAIL %s: got %0d, want %0d", name, got, want);
    endtask

    task automatic check_cycles(input string name, input int errors, input int first);
        tally(name, errors != 0);
        if (errors != 0)
            $display("FAIL %s: wrong at %0d cycles, first at cycle %0d", name, errors, first);
    endtask

    task automatic check_row(input string name);
        check({name, ", code"}, code, column_code_want);
        check_cycles({name, ", gate_main"}, main_errors, main_first);
        check_cycles({name, ", gate_rep"}, rep_errors, rep_first);
        if (row_schedule)
            for (int index = 0; index < Schedules; index++)
                check_cycles({name, ", ", schedule_name(index)}, schedule_errors[index],
                             schedule_first[index]);
        if (row_pair) begin
            check({name, ", partner code"}, partner_code, partner_code_want);
            for (int index = 0; index < PairChecks; index++)
                if (pair_applies(index))
                    check_cycles({name, ", ", pair_name(index)}, pair_errors[index],
                                 pair_first[index]);
        end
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
        column_held   = 0;
        partner_held  = 0;
        converted_low = 1'b0;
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

        // -------------------------------------------------------------------
        // Low-resolution mode
        // -------------------------------------------------------------------
        // Rows from idle, the column strapped as a lead. The first
        // low-resolution row after full mode converts, and every second one
        // is skipped across idle time too.
        describe_pair(2'b00, 400, 550, 1'b1, 1'b0);
        run_row();
        check_row("lr follower");
        describe_pair(2'b00, 700, 300, 1'b1, 1'b1);
        row_idle = 40;
        run_row();
        check_row("lr skipped row from idle");
        describe_pair(2'b00, 600, 500, 1'b1, 1'b0);
        row_idle = 40;
        run_row();
        check_row("lr row after a skipped row");

        // TM on a lead, the follower repeating its output
        describe_pair(2'b00, 500, 300, 1'b1, 1'b1);
        run_row();
        check_row("lr skipped row before TM 01");
        describe_pair(2'b01, 264, 464, 1'b1, 1'b0);
        run_row();
        check_row("lr follower, TM 01");
        describe_pair(2'b01, 500, 300, 1'b1, 1'b1);
        run_row();
        check_row("lr skipped row after TM 01");
        describe_pair(2'b10, 400, 400, 1'b1, 1'b0);
        row_window         = 50;
        row_partner_window = 90;
        run_row();
        check_row("lr follower, TM 10");
        describe_pair(2'b10, 600, 600, 1'b1, 1'b1);
        run_row();
        check_row("lr skipped row after TM 10");

        // Strap both ways, in both modes
        describe_pair(2'b00, 300, 500, 1'b1, 1'b0);
        row_lead         = 1'b0;
        row_partner_lead = 1'b1;
        run_row();
        check_row("lr strap low, following the partner");
        describe_pair(2'b00, 700, 200, 1'b1, 1'b1);
        row_lead         = 1'b0;
        row_partner_lead = 1'b1;
        run_row();
        check_row("lr strap low, skipped row");
        describe_pair(2'b00, 350, 650, 1'b1, 1'b0);
        row_partner_lead = 1'b1;
        run_row();
        check_row("lr both straps high");
        describe_pair(2'b00, 500, 250, 1'b1, 1'b1);
        row_partner_lead = 1'b1;
        run_row();
        check_row("lr both straps high, skipped row");
        describe_pair(2'b00, 420, 620, 1'b0, 1'b0);
        row_lead         = 1'b0;
        row_partner_lead = 1'b1;
        run_row();
        check_row("lr strap low in full mode");
        describe_pair(2'b00, 420, 620, 1'b0, 1'b0);
        run_row();
        check_row("lr strap high in full mode");
        describe_pair(2'b00, 420, 620, 1'b0, 1'b0);
        row_lead = 1'b0;
        run_row();
        check_row("lr both straps low in full mode");

        // Mode changes at row boundaries, rows back to back. Each request
        // is made at cycle ModeChange and takes effect at the next row.
        describe_pair(2'b00, 400, 550, 1'b0, 1'b0);
        row_low_late    = 1'b1;
        row_start_until = RowLength;
        run_row();
        check_row("lr requested in a full row");
        describe_pair(2'b00, 450, 600, 1'b1, 1'b0);
        row_continues   = 1'b1;
        row_start_until = RowLength;
        run_row();
        check_row("lr converting row after a full row");
        describe_pair(2'b00, 500, 650, 1'b1, 1'b1);
        row_continues   = 1'b1;
        row_start_until = RowLength;
        run_row();
        check_row("lr skipped row, back to back");
        describe_pair(2'b01, 550, 700, 1'b1, 1'b0);
        row_low_late    = 1'b0;
        row_continues   = 1'b1;
        row_start_until = RowLength;
        run_row();
        check_row("lr full mode requested in a converting row");
        describe_pair(2'b00, 600, 300, 1'b0, 1'b0);
        row_low_late    = 1'b1;
        row_continues   = 1'b1;
        row_start_until = RowLength;
        run_row();
        check_row("lr full row after a converting row");
        describe_pair(2'b10, 650, 350, 1'b1, 1'b0);
        row_continues   = 1'b1;
        row_start_until = RowLength;
        run_row();
        check_row("lr TM 10 row after a full row, back to back");
        describe_pair(2'b00, 700, 400, 1'b1, 1'b1);
        row_low_late    = 1'b0;
        row_continues   = 1'b1;
        row_start_until = RowLength;
        run_row();
        check_row("lr full mode requested in a skipped row");
        describe_pair(2'b00, 750, 450, 1'b0, 1'b0);
        row_continues = 1'b1;
        run_row();
        check_row("lr full row after a skipped row");
        @(negedge clk);
        check("lr pd after the last row", pd, 1);
        check("lr partner pd after the last row", partner_pd, 1);

        // lr taken while idle, which a follower shows on its code at once
        lr = 1'b1;
        repeat (2) @(negedge clk);
        check("lr taken while idle, partner pd", partner_pd, 1);
        check("lr taken while idle, partner code", partner_code, column_held);
        lr = 1'b0;
        repeat (2) @(negedge clk);
        check("lr left while idle, partner pd", partner_pd, 1);
        check("lr left while idle, partner code", partner_code, partner_held);

        // A reset clears the record of a converting row
        describe_pair(2'b00, 380, 530, 1'b1, 1'b0);
        run_row();
        check_row("lr converting row before a reset");
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n         = 1'b1;
        column_held   = 0;
        partner_held  = 0;
        converted_low = 1'b0;
        check("lr reset, code", code, 0);
        check("lr reset, partner code", partner_code, 0);
        describe_pair(2'b00, 420, 570, 1'b1, 1'b0);
        run_row();
        check_row("lr first row after a reset");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("lr_failures = %0d", lr_failures);
        $display("lr_checks = %0d", lr_checks);
        $finish;
    end

endmodule
