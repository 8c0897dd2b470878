// ---------------------------------------------------------------------------
// column_ctrl.sv   gated two-step count and double sampling
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module column_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] tm,
    input  logic       lr,
    input  logic       lead,
    input  logic       pd_row,
    input  logic [9:0] code_in,
    input  logic       lap,
    input  logic [2:0] msb_phase,
    input  logic [6:0] lsb_phase,
    input  logic [1:0] conv,
    input  logic       cmp_main,
    input  logic       cmp_rep,
    output logic       pd,
    output logic       gate_main,
    output logic       gate_rep,
    output logic [9:0] code
);

    localparam logic [1:0] ConvReset  = 2'b01;
    localparam logic [1:0] ConvSignal = 2'b10;
    localparam int         ArmDelay   = 16;

    // No healthy replica gives this window, so a tester reads it as a
    // replica that was already tripped at the first signal clock.
    localparam logic [6:0] WindowTripped = 7'd0;

    // Low-resolution follower. lr comes registered at row start from the
    // row timer, and lead is a strap, so pd changes only where pd_row or
    // the mode does. A follower sees no ramp, so its counters hold, and it
    // passes on its lead's code.
    logic       follower;
    logic [1:0] conv_own;
    logic [9:0] code_held;

    assign follower = lr && !lead;
    assign pd       = pd_row || follower;
    assign conv_own = follower ? 2'b00 : conv;
    assign code     = follower ? code_in : code_held;

    // Comparator synchronisers
    logic [1:0] main_sync;
    logic [1:0] rep_sync;
    logic       main_high;
    logic       rep_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            main_sync <= 2'b11;
            rep_sync  <= 2'b11;
        end else begin
            main_sync <= {main_sync[0], cmp_main};
            rep_sync  <= {rep_sync[0], cmp_rep};
        end
    end

    assign main_high = main_sync[1];
    assign rep_high  = rep_sync[1];

    // Conversion state
    logic [1:0] conv_last;
    logic [1:0] mode;
    logic       ungated;
    logic       counting;
    logic       loaded;
    logic       stopped;
    logic       rep_seen;
    logic       rep_early;
    logic       armed;
    logic       main_high_last;
    logic [4:0] since_load;
    logic       lap_count;
    logic [2:0] msb_count;
    logic [6:0] lsb_count;
    logic [6:0] reset_count;
    logic [10:0] rep_position;

    logic        ramp_first;
    logic        in_reset;
    logic        in_signal;
    logic        ramp_end;
    logic [10:0] phase_next;
    logic        load_now;
    logic        stop_now;
    logic [11:0] difference;
    logic [9:0]  conversion_code;
    logic        below, above;
    logic [10:0] window_full;
    logic [6:0]  window;

    assign in_reset   = conv_own == ConvReset;
    assign in_signal  = conv_own == ConvSignal;
    assign ramp_first = conv_own != 2'b00 && conv_last == 2'b00;
    assign ramp_end   = conv_own == 2'b00 && conv_last != 2'b00;
    assign ungated    = in_reset || mode[0];
    assign phase_next = {lap, msb_phase, lsb_phase} + 11'd1;

    // The column loads the count the global phase takes at this very edge.
    assign load_now = (in_reset || in_signal)
                      && (ramp_first ? (ungated || !rep_high)
                                     : (!loaded && !ungated && !rep_high));
    assign stop_now = counting && armed && !main_high;

    // Code and window
    assign difference = {1'b0, lap_count, msb_count, lsb_count} - {5'b0, reset_count};
    assign below = difference[11];
    assign above = difference[10];
    assign conversion_code = below ? 10'd0 : (above ? 10'd1023 : difference[9:0]);

    assign window_full = {lap_count, msb_count, lsb_count} - rep_position;
    assign window = rep_early ? WindowTripped
                  : (!rep_seen || window_full > 11'd127) ? 7'd127 : window_full[6:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            conv_last      <= 2'b00;
            mode           <= 2'b00;
            counting       <= 1'b0;
            loaded         <= 1'b0;
            stopped        <= 1'b0;
            rep_seen       <= 1'b0;
            rep_early      <= 1'b0;
            armed          <= 1'b0;
            main_high_last <= 1'b0;
            since_load     <= '0;
            lap_count      <= 1'b0;
            msb_count      <= '0;
            lsb_count      <= '0;
            reset_count    <= '0;
            rep_position   <= '0;
            gate_main      <= 1'b0;
            gate_rep       <= 1'b0;
            code_held      <= '0;
        end else begin
            conv_last <= conv_own;

            // Ramp start
            if (ramp_first) begin
                counting       <= 1'b0;
                loaded         <= 1'b0;
                stopped        <= 1'b0;
                armed          <= 1'b0;
                main_high_last <= 1'b0;
                since_load     <= '0;
                rep_early      <= in_signal && !rep_high;
                if (in_reset) begin
                    mode     <= tm;
                    rep_seen <= 1'b0;
                end
                if (in_signal && !mode[0]) begin
                    gate_main <= 1'b1;
                end
            end

            // Replica flip position, kept in every mode for the window
            if (in_signal && !rep_seen && !rep_high) begin
                rep_seen     <= 1'b1;
                rep_position <= {lap, msb_phase, lsb_phase};
            end

            // Load at the replica flip, or at the first clock when ungated
            if (load_now) begin
                loaded    <= 1'b1;
                counting  <= 1'b1;
                // The reset conversion is never gated, so it has no recovery to mask.
                armed     <= in_reset;
                gate_main <= 1'b0;
                {lap_count, msb_count, lsb_count} <= phase_next;
            end else if (counting && !stop_now) begin
                if (lsb_count == 7'd127) begin
                    if (msb_count == 3'd7)
                        lap_count <= 1'b1;
                    msb_count <= msb_count + 3'd1;
                end
                lsb_count <= lsb_count + 7'd1;
            end

            // Stop armed after the main preamp has recovered
            if (counting) begin
                main_high_last <= main_high;
                if (since_load != 5'(ArmDelay))
                    since_load <= since_load + 5'd1;
                if (since_load == 5'(ArmDelay) && main_high && main_high_last)
                    armed <= 1'b1;
            end

            // Main flip
            if (stop_now) begin
                counting <= 1'b0;
                stopped  <= 1'b1;
                if (in_reset) begin
                    reset_count <= (msb_count != 3'd0) ? 7'd127 : lsb_count;
                end else begin
                    code_held <= mode[1] ? {3'b000, window} : conversion_code;
                    if (!mode[0]) begin
                        gate_main <= 1'b1;
                        gate_rep  <= 1'b1;
                    end
                end
            end

            // Ramp end
            if (ramp_end) begin
                counting  <= 1'b0;
                gate_main <= 1'b0;
                gate_rep  <= 1'b0;
                if (conv_last == ConvReset && !stopped)
                    reset_count <= 7'd127;
                if (conv_last == ConvSignal && !stopped)
                    code_held <= mode[1] ? {3'b000, rep_early ? WindowTripped : 7'd127} : 10'd1023;
            end
        end
    end

endmodule
