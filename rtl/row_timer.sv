// ---------------------------------------------------------------------------
// row_timer.sv   global row schedule and ramp count
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module row_timer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       lr,
    output logic       lr_row,
    output logic       pd,
    output logic       sample,
    output logic       precharge,
    output logic       az,
    output logic       skew,
    output logic       tx,
    output logic [1:0] conv,
    output logic       lap,
    output logic [2:0] msb_phase,
    output logic [6:0] lsb_phase
);

    // Row schedule in clock cycles from the row's first clock
    localparam int SampleEnd   = 45;
    localparam int PrechargeEnd = 35;
    localparam int AzStart     = 50;
    localparam int AzEnd       = 100;
    // Skew rises three clocks after auto-zero opens, and the benches step
    // the ramp three clocks later, so that no buffer race decides how much
    // of the 2:1 step the auto-zero switches take back.
    localparam int SkewStart   = 103;
    localparam int ResetStart  = 125;
    localparam int ResetLength = 128;
    localparam int TxStart     = 263;
    localparam int TxLength    = 25;
    localparam int SignalStart = 303;
    localparam int SignalLength = 1152;
    localparam int RowLength   = 1463;

    localparam logic [1:0] ConvReset  = 2'b01;
    localparam logic [1:0] ConvSignal = 2'b10;

    logic        active;
    logic [10:0] cycle;
    logic        next_active;
    logic [10:0] next_cycle;
    logic [9:0]  ramp_count;
    logic        row_start;
    logic        skip;
    logic        next_skip;
    logic        converted_low;
    logic        converting;

    // Cycle counter
    always_comb begin
        next_active = active;
        next_cycle  = cycle;
        if (active) begin
            if (cycle == 11'(RowLength - 1)) begin
                next_active = start;
                next_cycle  = '0;
            end else begin
                next_cycle = cycle + 11'd1;
            end
        end else if (start) begin
            next_active = 1'b1;
            next_cycle  = '0;
        end
    end

    // Low-resolution rows. In low-resolution mode a row that follows a
    // converting low-resolution row is skipped, so every second row
    // converts, across idle time too. lr_row follows lr while the timer is
    // idle and is held from a row's first clock to its last, so a request
    // in mid-row takes effect at the next row.
    assign row_start  = start && (!active || cycle == 11'(RowLength - 1));
    assign next_skip  = row_start ? lr && converted_low : skip;
    assign converting = next_active && !next_skip;

    always_comb begin
        if (!converting)
            ramp_count = '0;
        else if (next_cycle >= 11'(SignalStart))
            ramp_count = 10'(next_cycle - 11'(SignalStart));
        else if (next_cycle >= 11'(ResetStart))
            ramp_count = 10'(next_cycle - 11'(ResetStart));
        else
            ramp_count = '0;
    end

    // Registered outputs, so that no decode glitch reaches a switch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            cycle     <= '0;
            skip      <= 1'b0;
            converted_low <= 1'b0;
            lr_row    <= 1'b0;
            pd        <= 1'b1;
            sample    <= 1'b0;
            precharge <= 1'b0;
            az        <= 1'b0;
            skew      <= 1'b0;
            tx        <= 1'b0;
            conv      <= 2'b00;
            lap       <= 1'b0;
            msb_phase <= '0;
            lsb_phase <= '0;
        end else begin
            active <= next_active;
            cycle  <= next_cycle;
            skip   <= next_skip;
            if (row_start)
                converted_low <= lr && !next_skip;
            if (row_start || !active)
                lr_row <= lr;

            pd     <= !converting;
            sample <= converting && next_cycle < 11'(SampleEnd);
            precharge <= converting && next_cycle < 11'(PrechargeEnd);
            az     <= converting && next_cycle >= 11'(AzStart) && next_cycle < 11'(AzEnd);
            skew   <= converting && next_cycle >= 11'(SkewStart)
                      && next_cycle < 11'(SignalStart + SignalLength);
            tx     <= converting && next_cycle >= 11'(TxStart)
                      && next_cycle < 11'(TxStart + TxLength);

            if (converting && next_cycle >= 11'(ResetStart)
                && next_cycle < 11'(ResetStart + ResetLength))
                conv <= ConvReset;
            else if (converting && next_cycle >= 11'(SignalStart)
                     && next_cycle < 11'(SignalStart + SignalLength))
                conv <= ConvSignal;
            else
                conv <= 2'b00;

            lap       <= converting && next_cycle >= 11'(SignalStart + 1024)
                         && next_cycle < 11'(SignalStart + SignalLength);
            msb_phase <= ramp_count[9:7];
            lsb_phase <= ramp_count[6:0];
        end
    end

endmodule
