* ---------------------------------------------------------------------------
* row_sources.spice   supplies, clock, ramp and logic for column benches
* ---------------------------------------------------------------------------
* Cycle n of the row starts at the clock edge tn = 50.25 ns + n * 20 ns (the
* first edge after reset release is cycle 0). The ramp corners are placed on
* those edges, as row_timer counts them.

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Vddd   vddd  0 {vddd}

* ---------------------------------------------------------------------------
* 50 MHz clock and reset
* ---------------------------------------------------------------------------
* The clock is made in the digital domain, because it drives nothing but
* the logic. An analog clock forced four solver breakpoints a cycle: the
* codes deck at tt took 28.7k timepoints and 1010 s with it, and 7.2k
* timepoints and 201 s with this one, for codes within 0.04 LSB (design
* notes 9). An init_phase of -4.5 degrees puts its rising edges on the
* cycle edges, 10.25 ns + n * 20 ns; pd falls at 51.35 ns against 51.41 ns
* with the analog clock. The clock is held low until 45 ns, in reset and
* before the first edge after reset release, so that the logic sees a low
* clock at the operating point, as with the analog clock. A free-running
* oscillator there made the operating point fail at ss_cold and fall back
* to a transient solution at every event pass at t = 0.
Vosc    osc_control 0 1
aosc    osc_control d_osc clock
.model clock d_osc cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5
+ init_phase=-4.5 rise_delay=10p fall_delay=10p
Vclk_en clk_enable 0 pwl(0 0 45n 0 45.5n {vddd})
aclk_en [clk_enable] [d_clk_enable] to_logic
aclk    [d_osc d_clk_enable] d_clk clock_gate
.model clock_gate d_and rise_delay=1p fall_delay=1p
Vrst   rst_n 0 pwl(0 0 35n 0 35.5n {vddd})
Vstart start 0 {vddd}

* ---------------------------------------------------------------------------
* Ramp generator, 0.5 mV per clock
* ---------------------------------------------------------------------------
* Auto-zero level ramp_base; 64 LSB above it from cycle 106, three clocks
* after skew rises; reset ramp over cycles 125 to 253; back to the top at
* 253; signal ramp from cycle 303 for 1152 clocks; back to ramp_base at 1455.
* The row repeats every 1463 clocks from cycle 0, so that a deck of several
* rows sees the same ramp in each. In a row that row_timer skips the ramp
* still runs, as it would for the other columns of a shared ramp buffer.
* The source impedance is that of a ramp buffer shared by many columns.
.param ramp_base = 1.0
.param ramp_top  = {ramp_base + 0.032}
.param t_edge    = 50.25n
.param t_clock   = 20n
.param t_row     = {1463*t_clock}
Vramp  ramp_source 0 pwl(
+ 0                             {ramp_base}
+ {t_edge}                      {ramp_base}
+ {t_edge + 106*t_clock}        {ramp_base}
+ {t_edge + 106*t_clock + 40n}  {ramp_top}
+ {t_edge + 125*t_clock}        {ramp_top}
+ {t_edge + 253*t_clock}        {ramp_top - 0.064}
+ {t_edge + 253*t_clock + 100n} {ramp_top}
+ {t_edge + 303*t_clock}        {ramp_top}
+ {t_edge + 1455*t_clock}       {ramp_top - 0.576}
+ {t_edge + 1455*t_clock + 100n} {ramp_base}
+ {t_edge + t_row}              {ramp_base} ) r={t_edge}
Rramp  ramp_source ramp 2k
Cramp  ramp  0 200f

* ---------------------------------------------------------------------------
* Conversion logic, row timer and three column controls in Icarus
* ---------------------------------------------------------------------------
* Inputs: lr, then per column k tm1_k tm0_k lead_k cmp_main_k cmp_rep_k.
* Outputs: the row timer's sample precharge az skew tx, then per column pd
* gate_main gate_rep code[9:0]. Columns 0 and 1 form a low-resolution pair,
* and column 2 follows column 1 when strapped as a follower. A deck that
* sets neither lr nor the straps runs full mode with every column a lead.
* lr steps from lr_level to lr_after at lr_time.
.param lr_level = 0
.param lr_after = {lr_level}
.param lr_time  = 1
Vlr    lr 0 pwl(0 {lr_level} {lr_time} {lr_level} {lr_time + 1n} {lr_after})
.param strap_0 = {vddd}
.param strap_1 = {vddd}
.param strap_2 = {vddd}
Vlead_0 lead_0 0 {strap_0}
Vlead_1 lead_1 0 {strap_1}
Vlead_2 lead_2 0 {strap_2}

aadc [rst_n start lr
+     tm1_0 tm0_0 lead_0 cmp_main_0 cmp_rep_0
+     tm1_1 tm0_1 lead_1 cmp_main_1 cmp_rep_1
+     tm1_2 tm0_2 lead_2 cmp_main_2 cmp_rep_2]
+    [d_rst_n d_start d_lr
+     d_tm1_0 d_tm0_0 d_lead_0 d_cmp_main_0 d_cmp_rep_0
+     d_tm1_1 d_tm0_1 d_lead_1 d_cmp_main_1 d_cmp_rep_1
+     d_tm1_2 d_tm0_2 d_lead_2 d_cmp_main_2 d_cmp_rep_2] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

alogic [d_clk d_rst_n d_start d_lr
+     d_tm1_0 d_tm0_0 d_lead_0 d_cmp_main_0 d_cmp_rep_0
+     d_tm1_1 d_tm0_1 d_lead_1 d_cmp_main_1 d_cmp_rep_1
+     d_tm1_2 d_tm0_2 d_lead_2 d_cmp_main_2 d_cmp_rep_2]
+    [d_sample d_pre d_az d_skew d_tx
+     d_pd_0 d_gm_0 d_gr_0 d_c0_9 d_c0_8 d_c0_7 d_c0_6 d_c0_5 d_c0_4 d_c0_3 d_c0_2 d_c0_1 d_c0_0
+     d_pd_1 d_gm_1 d_gr_1 d_c1_9 d_c1_8 d_c1_7 d_c1_6 d_c1_5 d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0
+     d_pd_2 d_gm_2 d_gr_2 d_c2_9 d_c2_8 d_c2_7 d_c2_6 d_c2_5 d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0]
+    column_logic
.model column_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/column_cosim.vvp"]

* Switch controls and gates leave the logic as vddd levels with real edges
adac [d_sample d_pre d_az d_skew d_tx d_pd_0 d_gm_0 d_gr_0 d_pd_1 d_gm_1 d_gr_1
+     d_pd_2 d_gm_2 d_gr_2]
+    [sample precharge az skew tx_logic pd_0 gate_main_0 gate_rep_0 pd_1 gate_main_1
+     gate_rep_1 pd_2 gate_main_2 gate_rep_2] from_logic
.model from_logic dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p

* Codes, read at the end of a run
acode [d_c0_9 d_c0_8 d_c0_7 d_c0_6 d_c0_5 d_c0_4 d_c0_3 d_c0_2 d_c0_1 d_c0_0
+      d_c1_9 d_c1_8 d_c1_7 d_c1_6 d_c1_5 d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0
+      d_c2_9 d_c2_8 d_c2_7 d_c2_6 d_c2_5 d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0]
+     [c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+      c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+      c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0] code_out
.model code_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* ---------------------------------------------------------------------------
* Pixel row controls
* ---------------------------------------------------------------------------
* The reset gate is boosted to 3.0 V so the floating diffusion resets to the
* full vdd. It is high from each row's first clock and released at cycle 40,
* before auto-zero samples the column.
Vrstg  pixel_reset 0 pwl(0 3.0 {t_edge} 3.0 {t_edge + 40*t_clock} 3.0
+ {t_edge + 40*t_clock + 2n} 0 {t_edge + t_row - 2n} 0 {t_edge + t_row} 3.0) r={t_edge}
Vsel   pixel_select 0 {vdd}

* The photodiodes are emptied by a transfer pulse over cycles 5 to 20, while
* the reset gate is still high, because the operating point leaves them at
* an undefined level. Photo charge is collected from 0.6 us. A deck whose
* row timer skips a row empties them again at empty_again with a pulse as
* long as the row's transfer, so that the skipped row's charge is not
* added to the next converted row.
.param empty_again = 1
Vempty tx_empty 0 pwl(0 0 {t_edge + 5*t_clock} 0 {t_edge + 5*t_clock + 1n} {vddd}
+ {t_edge + 20*t_clock} {vddd} {t_edge + 20*t_clock + 1n} 0
+ {empty_again} 0 {empty_again + 1n} {vddd} {empty_again + 25*t_clock} {vddd}
+ {empty_again + 25*t_clock + 1n} 0)
Btx    tx_drive 0 V = max(v(tx_logic), v(tx_empty))
Rtx    tx_drive pixel_tx 1k
