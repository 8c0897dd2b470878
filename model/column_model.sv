// ---------------------------------------------------------------------------
// column_model.sv   real-number model of one column
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module column_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] tm,
    input  logic       lr,
    input  logic       lead,
    input  logic [9:0] code_in,
    output logic       pd,
    output logic       gate_main,
    output logic       gate_rep,
    output logic       cmp_main,
    output logic       cmp_rep,
    output logic [9:0] code
);

    localparam logic [1:0] ConvSignal = 2'b10;

    // Column line, set by the bench for each row
    real col_reset_v  = 0.9;
    real col_signal_v = 0.9;

    // Ramp
    real clock_ns    = 20.0;
    real lsb_v       = 0.5e-3;
    real ramp_step_v = 32e-3;

    // Preamps, from block runs at the corner
    real main_offset_v = 0.0;
    real rep_offset_v  = 40e-3;

    // Delay after the crossing at three crossings (clocks after the ramp
    // start), straight between them and flat outside
    real main_at0 = 100.0, main_at1 = 300.0, main_at2 = 1060.0;
    real main_delay0 = 2.0, main_delay1 = 2.0, main_delay2 = 2.0;
    real rep_at0 = 100.0, rep_at1 = 300.0, rep_at2 = 1060.0;
    real rep_delay0 = 2.0, rep_delay1 = 2.0, rep_delay2 = 2.0;
    real noise_v            = 170e-6;
    real ungate_clocks      = 5.0;
    real return_clocks      = 2.0;
    integer seed            = 1;

    // Main output dip after ungating: clocks from ungating to its start,
    // and its length. No dip when the length is 0.
    real dip_start_clocks   = 0.0;
    real dip_clocks         = 0.0;

    // Row timing and control, the real logic. pd is the column's own
    // power-down, which also covers a low-resolution follower's rows.
    logic       lr_row, pd_row, sample, precharge, az, skew, tx, lap;
    logic [1:0] conv;
    logic [2:0] msb_phase;
    logic [6:0] lsb_phase;

    row_timer timer (
        .clk, .rst_n, .start, .lr, .lr_row, .pd(pd_row), .sample, .precharge, .az, .skew,
        .tx, .conv, .lap, .msb_phase, .lsb_phase
    );

    column_ctrl control (
        .clk, .rst_n, .tm, .lr(lr_row), .lead, .pd_row, .code_in, .lap, .msb_phase,
        .lsb_phase, .conv, .cmp_main, .cmp_rep, .pd, .gate_main, .gate_rep, .code
    );

    initial begin
        if ($value$plusargs("clock_ns=%f", clock_ns)) ;
        if ($value$plusargs("lsb_v=%f", lsb_v)) ;
        if ($value$plusargs("ramp_step_v=%f", ramp_step_v)) ;
        if ($value$plusargs("main_offset_v=%f", main_offset_v)) ;
        if ($value$plusargs("rep_offset_v=%f", rep_offset_v)) ;
        if ($value$plusargs("main_at0=%f", main_at0)) ;
        if ($value$plusargs("main_at1=%f", main_at1)) ;
        if ($value$plusargs("main_at2=%f", main_at2)) ;
        if ($value$plusargs("main_delay0=%f", main_delay0)) ;
        if ($value$plusargs("main_delay1=%f", main_delay1)) ;
        if ($value$plusargs("main_delay2=%f", main_delay2)) ;
        if ($value$plusargs("rep_at0=%f", rep_at0)) ;
        if ($value$plusargs("rep_at1=%f", rep_at1)) ;
        if ($value$plusargs("rep_at2=%f", rep_at2)) ;
        if ($value$plusargs("rep_delay0=%f", rep_delay0)) ;
        if ($value$plusargs("rep_delay1=%f", rep_delay1)) ;
        if ($value$plusargs("rep_delay2=%f", rep_delay2)) ;
        if ($value$plusargs("noise_v=%f", noise_v)) ;
        if ($value$plusargs("ungate_clocks=%f", ungate_clocks)) ;
        if ($value$plusargs("dip_start_clocks=%f", dip_start_clocks)) ;
        if ($value$plusargs("dip_clocks=%f", dip_clocks)) ;
        if ($value$plusargs("seed=%d", seed)) ;
    end

    // Preamps that decide at their crossing, with no delay, no noise and
    // no wait after ungating, for benches that place each flip on a count
    task automatic ideal_preamps();
        main_delay0   = 0.0;
        main_delay1   = 0.0;
        main_delay2   = 0.0;
        rep_delay0    = 0.0;
        rep_delay1    = 0.0;
        rep_delay2    = 0.0;
        noise_v       = 0.0;
        ungate_clocks = 0.0;
    endtask

    // Gaussian draw of unit variance
    function automatic real normal();
        normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Clocks after the ramp start at which a preamp crosses. The column has
    // fallen by drop since auto-zero, and the ramp starts ramp_step above its
    // auto-zero level and falls one LSB a clock.
    function automatic real crossing(input real drop_v, input real offset_v);
        crossing = (ramp_step_v + drop_v - offset_v) / lsb_v;
    endfunction

    // A preamp decides after its crossing plus a delay that moves with the
    // crossing, since the overdrive at its output clamp depends on the
    // signal.
    function automatic real delay_at(input real clocks, input real at0, input real at1,
                                     input real at2, input real delay0, input real delay1,
                                     input real delay2);
        if (clocks <= at0)
            delay_at = delay0;
        else if (clocks <= at1)
            delay_at = delay0 + (delay1 - delay0) * (clocks - at0) / (at1 - at0);
        else if (clocks <= at2)
            delay_at = delay1 + (delay2 - delay1) * (clocks - at1) / (at2 - at1);
        else
            delay_at = delay2;
    endfunction

    // Comparators
    real    drop_v, main_noise_v, rep_noise_v;
    real    main_cross, rep_cross;
    real    ramp_ns, main_due_ns, rep_due_ns, ungated_ns;
    real    main_fell_ns, rep_fell_ns;
    integer conversion = 0;

    initial begin
        cmp_main     = 1'b1;
        cmp_rep      = 1'b1;
        main_fell_ns = -1.0;
        rep_fell_ns  = -1.0;
        ungated_ns   = 0.0;
    end

    // Preamp states at the ramp top, after the transfer and between ramps.
    // A preamp whose offset exceeds the ramp step already reads low there.
    function automatic logic rep_high_at_top(input real drop_v);
        rep_high_at_top = crossing(drop_v, rep_offset_v) > 0.0;
    endfunction

    function automatic logic main_high_at_top(input real drop_v);
        main_high_at_top = crossing(drop_v, main_offset_v) > 0.0;
    endfunction

    always @(negedge tx)
        if (!pd) begin
            cmp_main = main_high_at_top(col_reset_v - col_signal_v);
            cmp_rep  = rep_high_at_top(col_reset_v - col_signal_v);
        end

    always @(posedge skew)
        if (!pd) begin
            cmp_main = main_high_at_top(0.0);
            cmp_rep  = rep_high_at_top(0.0);
        end

    // Power-down parks both second stages on vxs, where the outputs read
    // high. A follower stays there through the row's ramps, and a skipped
    // row has none, so neither column decides.
    always @(posedge pd) begin
        cmp_main = 1'b1;
        cmp_rep  = 1'b1;
    end

    // Ramp start: both crossings follow from the line and the offsets.
    always @(conv) begin
        if (conv != 2'b00 && !pd) begin
            conversion   = conversion + 1;
            ramp_ns      = $realtime;
            drop_v       = (conv == ConvSignal) ? col_reset_v - col_signal_v : 0.0;
            main_noise_v = noise_v / $sqrt(2.0) * normal();
            rep_noise_v  = noise_v / $sqrt(2.0) * normal();
            main_cross   = crossing(drop_v, main_offset_v + main_noise_v);
            rep_cross    = crossing(drop_v, rep_offset_v + rep_noise_v);
            main_due_ns  = ramp_ns + (main_cross + delay_at(main_cross, main_at0, main_at1, main_at2,
                                                              main_delay0, main_delay1, main_delay2)) * clock_ns;
            rep_due_ns   = ramp_ns + (rep_cross + delay_at(rep_cross, rep_at0, rep_at1, rep_at2,
                                                             rep_delay0, rep_delay1, rep_delay2)) * clock_ns;
            main_fell_ns = -1.0;
            rep_fell_ns  = -1.0;
            fork
                replica_decides(conversion);
                main_decides(conversion);
            join_none
        end else if (conv == 2'b00) begin
            #(return_clocks * clock_ns);
            if (!pd) begin
                cmp_main = main_high_at_top(drop_v);
                cmp_rep  = rep_high_at_top(drop_v);
            end
        end
    end

    task automatic replica_decides(input integer which);
        if (cmp_rep && rep_due_ns > $realtime) begin
            #(rep_due_ns - $realtime);
            if (which == conversion && conv != 2'b00) begin
                cmp_rep     = 1'b0;
                rep_fell_ns = $realtime;
            end
        end
    endtask

    // The gated main preamp decides only once its tail is back.
    always @(negedge gate_main) ungated_ns = $realtime;

    task automatic main_decides(input integer which);
        real due_ns;
        due_ns = main_due_ns;
        forever begin
            if (due_ns > $realtime) #(due_ns - $realtime);
            if (which != conversion || conv == 2'b00) return;
            if (!gate_main && $realtime >= ungated_ns + ungate_clocks * clock_ns) begin
                cmp_main     = 1'b0;
                main_fell_ns = $realtime;
                return;
            end
            if (gate_main) @(negedge gate_main);
            due_ns = ungated_ns + ungate_clocks * clock_ns;
        end
    endtask

    // Main dip after ungating
    // The output reads low for the dip and then high again, unless the main
    // preamp has decided in the meantime.
    always @(negedge gate_main)
        if (dip_clocks > 0.0 && conv != 2'b00)
            fork
                main_dips(conversion);
            join_none

    task automatic main_dips(input integer which);
        #(dip_start_clocks * clock_ns);
        if (which != conversion || conv == 2'b00 || gate_main || main_fell_ns >= 0.0)
            return;
        cmp_main = 1'b0;
        #(dip_clocks * clock_ns);
        if (which == conversion && main_fell_ns < 0.0)
            cmp_main = 1'b1;
    endtask

endmodule
