// ---------------------------------------------------------------------------
// model_tb.sv   rows of the column model for the model bench
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module model_tb;

    localparam int RowLength = 1463;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [1:0] tm = 2'b00;
    logic       lr = 1'b0;
    logic       pd, gate_main, gate_rep, cmp_main, cmp_rep;
    logic [9:0] code;

    logic       follower_clk;
    logic       pair_clocked = 1'b0;
    logic       follower_pd, follower_gate_main, follower_gate_rep;
    logic       follower_cmp_main, follower_cmp_rep;
    logic [9:0] follower_code;

    column_model dut (.clk, .rst_n, .start, .tm, .lr, .lead(1'b1), .code_in(follower_code), .pd,
                      .gate_main, .gate_rep, .cmp_main, .cmp_rep, .code);

    // Low-resolution neighbour of dut, strapped as its follower. It is
    // clocked in the toggles mode only, so that the other modes simulate
    // one column.
    assign follower_clk = clk && pair_clocked;

    column_model follower (.clk(follower_clk), .rst_n, .start, .tm, .lr, .lead(1'b0), .code_in(code),
                           .pd(follower_pd), .gate_main(follower_gate_main),
                           .gate_rep(follower_gate_rep), .cmp_main(follower_cmp_main),
                           .cmp_rep(follower_cmp_rep), .code(follower_code));

    always #10 clk = ~clk;

    // LSB counter toggles, every bit that changes at an edge. Counted in
    // the toggles mode only: this loop at every edge took 60% of a density
    // run's time.
    logic [6:0] lsb_last = '0;
    logic [6:0] follower_lsb_last = '0;
    integer     toggles = 0;
    integer     follower_toggles = 0;
    logic       count_toggles = 1'b0;

    function automatic integer changes(input logic [6:0] now, input logic [6:0] last);
        changes = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            changes = changes + (now[bit_index] ^ last[bit_index]);
    endfunction

    always @(negedge clk) if (count_toggles) begin
        toggles           = toggles + changes(dut.control.lsb_count, lsb_last);
        follower_toggles  = follower_toggles + changes(follower.control.lsb_count, follower_lsb_last);
        lsb_last          = dut.control.lsb_count;
        follower_lsb_last = follower.control.lsb_count;
    end

    // One row with the line falling by drop_v at the transfer
    task automatic row(input real drop_v);
        dut.col_signal_v      = dut.col_reset_v - drop_v;
        follower.col_signal_v = follower.col_reset_v - drop_v;
        @(posedge clk);
        while (dut.timer.cycle != 11'(RowLength - 1)) @(posedge clk);
    endtask

    // row returns at the first edge of the next row, which has already
    // taken lr, so a request made here takes effect a row later.
    task automatic request_lr(input logic value);
        @(negedge clk);
        lr = value;
    endtask

    string  mode;
    string  out_path;
    integer out_file;
    integer per_code;
    real    lsb_v, drop_v, first_v, last_v, window_clocks;
    integer samples, index, gated, ungated, part, parts;
    integer full_pair, low_pair;

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode");
        pair_clocked = mode == "toggles";
        lsb_v = 0.5e-3;
        if ($value$plusargs("lsb_v=%f", lsb_v)) ;

        // Reset and start change between edges, so that both columns take
        // them at one edge, whichever of them the simulator runs first
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;

        // first row settles the logic after reset
        row(0.0);

        if (mode == "density") begin
            // Uniform sweep past both clamps, per_code levels to an LSB
            if (!$value$plusargs("per_code=%d", per_code)) $fatal(1, "no +per_code");
            if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out");
            first_v = -4.0 * lsb_v;
            last_v  = 1040.0 * lsb_v;
            samples = $rtoi((last_v - first_v) / lsb_v) * per_code;

            // One share of the sweep, every parts-th level from part
            part  = 0;
            parts = 1;
            if ($value$plusargs("part=%d", part)) ;
            if ($value$plusargs("parts=%d", parts)) ;
            out_file = $fopen(out_path, "w");
            for (index = part; index < samples; index = index + parts) begin
                drop_v = first_v + (index + 0.5) * (last_v - first_v) / samples;
                row(drop_v);
                $fdisplay(out_file, "%.9e %0d", drop_v, code);
            end
            $fclose(out_file);
            $display("first_v = %.9e", first_v);
            $display("last_v = %.9e", last_v);
            $display("samples = %0d", samples);
        end else if (mode == "window") begin
            if (!$value$plusargs("drop_v=%f", drop_v)) $fatal(1, "no +drop_v");
            row(drop_v);
            if (dut.rep_fell_ns < 0.0 || dut.main_fell_ns < 0.0)
                $fatal(1, "a comparator did not flip in the signal ramp");
            window_clocks = (dut.main_fell_ns - dut.rep_fell_ns) / dut.clock_ns;
            $display("window_clocks = %.4f", window_clocks);
            $display("code = %0d", code);
        end else if (mode == "repeat") begin
            if (!$value$plusargs("drop_v=%f", drop_v)) $fatal(1, "no +drop_v");
            if (!$value$plusargs("rows=%d", samples)) $fatal(1, "no +rows");
            for (index = 0; index < samples; index = index + 1) begin
                row(drop_v);
                $display("code = %0d", code);
            end
        end else if (mode == "toggles") begin
            if (!$value$plusargs("drop_v=%f", drop_v)) $fatal(1, "no +drop_v");
            count_toggles = 1'b1;
            tm = 2'b00;
            row(drop_v);
            toggles = 0;
            row(drop_v);
            gated = toggles;
            tm = 2'b01;
            row(drop_v);
            toggles = 0;
            row(drop_v);
            ungated = toggles;

            // The pair over two full-mode rows, then over a converting and
            // a skipped low-resolution row, gated
            tm = 2'b00;
            row(drop_v);
            toggles          = 0;
            follower_toggles = 0;
            row(drop_v);
            request_lr(1'b1);
            row(drop_v);
            full_pair        = toggles + follower_toggles;
            toggles          = 0;
            follower_toggles = 0;
            row(drop_v);
            if (follower_code !== code)
                $fatal(1, "the follower gave %0d, its lead %0d", follower_code, code);
            row(drop_v);
            low_pair = toggles + follower_toggles;

            $display("toggles_gated = %0d", gated);
            $display("toggles_ungated = %0d", ungated);
            $display("toggles_full_pair = %0d", full_pair);
            $display("toggles_lr_pair = %0d", low_pair);
        end else begin
            $fatal(1, "unknown +mode=%s", mode);
        end
        $finish;
    end

endmodule
