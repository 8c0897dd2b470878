* ---------------------------------------------------------------------------
* window_body.spice   one gated signal conversion up to the main flip
* ---------------------------------------------------------------------------
* The deck that includes this file sets .param charge.
.include benches/pixel.spice
.include analog/column.spice
* 1e15 ohm from every node to ground, 1 fA a volt, gives the diffusion
* nodes between two off devices a level. Without it the operating point
* failed at ss_cold and every event pass at t = 0 fell back to a transient
* solution, so that a codes run took over 30 minutes.
.option gmin=1e-15 rshunt=1e15

* Edge of cycle n at t_edge + n*t_clock, as row_timer counts them
.param t_edge    = 50.25n
.param t_clock   = 20n
.param t_slew    = 0.2n
.param ramp_base = 1.0
.param ramp_top  = {ramp_base + 0.032}
.param ramp_from = {t_edge + 125*t_clock}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Vddd   vddd  0 {vddd}

* ---------------------------------------------------------------------------
* Row controls
* ---------------------------------------------------------------------------
* The reset conversion is left out. Power-up, tail sampling, auto-zero (to
* cycle 100), skew (from cycle 103) and the ramp step (cycle 106) follow
* row_timer and the row sources, then the transfer runs at once and the
* signal ramp starts at cycle 125.
Vpd    pd     0 pwl(0 {vddd} {t_edge} {vddd} {t_edge + t_slew} 0)
Vsmp   sample 0 pwl(0 0 {t_edge} 0 {t_edge + t_slew} {vddd}
+ {t_edge + 45*t_clock} {vddd} {t_edge + 45*t_clock + t_slew} 0)
Vpre   precharge 0 pwl(0 0 {t_edge} 0 {t_edge + t_slew} {vddd}
+ {t_edge + 35*t_clock} {vddd} {t_edge + 35*t_clock + t_slew} 0)
Vaz    az     0 pwl(0 0 {t_edge + 50*t_clock} 0 {t_edge + 50*t_clock + t_slew} {vddd}
+ {t_edge + 100*t_clock} {vddd} {t_edge + 100*t_clock + t_slew} 0)
Vskew  skew   0 pwl(0 0 {t_edge + 103*t_clock} 0 {t_edge + 103*t_clock + t_slew} {vddd})

* replica tail never gated
Vgr    gate_rep 0 0

* ---------------------------------------------------------------------------
* Ramp generator, 0.5 mV per clock
* ---------------------------------------------------------------------------
Vramp  ramp_source 0 pwl(
+ 0                             {ramp_base}
+ {t_edge + 106*t_clock}        {ramp_base}
+ {t_edge + 106*t_clock + 40n}  {ramp_top}
+ {ramp_from}                   {ramp_top}
+ {ramp_from + 1152*t_clock}    {ramp_top - 0.576} )
Rramp  ramp_source ramp 2k
Cramp  ramp  0 200f

* ---------------------------------------------------------------------------
* Pixel and its row controls
* ---------------------------------------------------------------------------
* Empty pulse over cycles 5 to 20 under the boosted reset gate, transfer
* over cycles 101 to 116. The column has settled by the ramp start.
Vrstg  pixel_reset 0 pwl(0 3.0 {t_edge + 40*t_clock} 3.0 {t_edge + 40*t_clock + 2n} 0)
Vsel   pixel_select 0 {vdd}
Vtx    tx_drive 0 pwl(0 0
+ {t_edge + 5*t_clock}   0 {t_edge + 5*t_clock + 1n}   {vddd}
+ {t_edge + 20*t_clock}  {vddd} {t_edge + 20*t_clock + 1n}  0
+ {t_edge + 101*t_clock} 0 {t_edge + 101*t_clock + 1n} {vddd}
+ {t_edge + 116*t_clock} {vddd} {t_edge + 116*t_clock + 1n} 0)
Rtx    tx_drive pixel_tx 1k

Xpixel vdd 0 col pixel_reset pixel_tx pixel_select pixel charge={charge} t_expose=0.6u

* ---------------------------------------------------------------------------
* Column under test
* ---------------------------------------------------------------------------
Xcolumn vdd 0 vddd col ramp pd sample precharge az skew gate_main gate_rep cmp_main cmp_rep column

* ---------------------------------------------------------------------------
* Main tail gating
* ---------------------------------------------------------------------------
* Two flip-flops synchronise cmp_rep, and a third drops gate_main on the
* next edge, as in column_ctrl. The gate is raised at the ramp start and
* stays down once the replica has been seen.
* The 50 MHz clock is made in the digital domain, because it drives nothing
* but these flip-flops and an analog clock would force four solver
* breakpoints a cycle (three times the run time). An init_phase of -4.5
* degrees puts its rising edges on the cycle edges.
Vosc    osc_control 0 1
aclock  osc_control d_clk clock
.model clock d_osc cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5
+ init_phase=-4.5 rise_delay=10p fall_delay=10p

Venable enable_source 0 pwl(0 0 {ramp_from - 0.5*t_clock} 0 {ramp_from - 0.5*t_clock + t_slew} {vddd})

abridge [cmp_rep enable_source] [d_rep d_enable] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

async1  d_rep   d_clk null null d_sync1  null sync_high
async2  d_sync1 d_clk null null d_sync2  null sync_high
atrip   [d_enable ~d_sync2] d_trip and_gate
aseen   [d_seen d_trip] d_seen_next or_gate
aseenff d_seen_next d_clk null null d_seen null sync_low
agate   [d_enable ~d_trip ~d_seen] d_gate_next and_gate
agateff d_gate_next d_clk null null d_gate null sync_low
.model sync_high d_dff clk_delay=50p set_delay=50p reset_delay=50p ic=1
.model sync_low  d_dff clk_delay=50p set_delay=50p reset_delay=50p ic=0
.model and_gate  d_and rise_delay=10p fall_delay=10p
.model or_gate   d_or  rise_delay=10p fall_delay=10p

agateout [d_gate] [gate_main] from_logic
.model from_logic dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p

* Stop: 17 clocks after the replica is seen, which is 19 to 20 clocks after
* its flip and so no earlier than the arming of the main flip below, the
* run may end once the main output is low. The measurements need nothing
* later.
aarm1  d_seen  d_clk null null d_arm1  null sync_low
aarm2  d_arm1  d_clk null null d_arm2  null sync_low
aarm3  d_arm2  d_clk null null d_arm3  null sync_low
aarm4  d_arm3  d_clk null null d_arm4  null sync_low
aarm5  d_arm4  d_clk null null d_arm5  null sync_low
aarm6  d_arm5  d_clk null null d_arm6  null sync_low
aarm7  d_arm6  d_clk null null d_arm7  null sync_low
aarm8  d_arm7  d_clk null null d_arm8  null sync_low
aarm9  d_arm8  d_clk null null d_arm9  null sync_low
aarm10 d_arm9  d_clk null null d_arm10 null sync_low
aarm11 d_arm10 d_clk null null d_arm11 null sync_low
aarm12 d_arm11 d_clk null null d_arm12 null sync_low
aarm13 d_arm12 d_clk null null d_arm13 null sync_low
aarm14 d_arm13 d_clk null null d_arm14 null sync_low
aarm15 d_arm14 d_clk null null d_arm15 null sync_low
aarm16 d_arm15 d_clk null null d_arm16 null sync_low
aarm17 d_arm16 d_clk null null d_arm17 null sync_low
aarmout [d_arm17] [stop_armed] from_logic

.control
set num_threads=1
save col cmp_main cmp_rep gate_main vddd stop_armed
* Runs to the end of the signal ramp (cycle 1277) at most, and stops at the
* armed main flip. At ss_cold some mismatch samples of the 80 mV deck
* transfer the photo charge slowly, and the main flip came as late as
* cycle 495.
stop when v(stop_armed) > 0.5 when v(cmp_main) < 0.2
tran 2n 25.6u

let half = v(vddd)[0] / 2
meas tran t_rep  when v(cmp_rep)=$&half  fall=1 td=2.55u

* The main flip is taken as column_ctrl arms it: not before 16 clocks after
* the main tail is ungated (three edges after the replica flip). The main
* output can dip while its tail recovers, and the logic ignores that dip.
let main_from = t_rep + 19 * 20n
meas tran t_main when v(cmp_main)=$&half fall=1 td=$&main_from

* Column step from the auto-zero level to the mean over the 32 clocks
* before the replica flip, as the codes bench takes its levels
let level_from = t_rep - 0.64u
meas tran reset_level  find v(col) at=2.048u
meas tran signal_level avg v(col) from=$&level_from to=$&t_rep

let step_mv    = (reset_level - signal_level) * 1000
let main_cycle = (t_main - 50.25n) / 20n
let window     = (t_main - t_rep) / 20n
echo "column_step_mv = $&step_mv"
echo "main_flip_cycle = $&main_cycle"
echo "window_clocks = $&window"
echo "arm_time = $&main_from"
wrdata recovery.txt cmp_main gate_main
.endc
