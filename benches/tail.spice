tail: main tail current 100 ns after ungating, from its final value
* ---------------------------------------------------------------------------
* tail.spice   main tail recovery after gating
* ---------------------------------------------------------------------------
.include analog/current_control.spice
.include analog/preamp.spice
.include analog/second_stage.spice
.include analog/col_load.spice

.param t_edge   = 50.25n
.param t_clock  = 20n
.param t_gate   = {t_edge + 110*t_clock}
.param t_ungate = {t_edge + 160*t_clock}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The main preamp has its own supply pin through Vtail. Outside sampling, when
* its gate precharge is off, that pin carries only the tail's source current.
Vdd    vdd      0        {vdd}
Vtail  vdd      vdd_main 0

* ---------------------------------------------------------------------------
* Row controls on the column's schedule
* ---------------------------------------------------------------------------
* pd falls at cycle 0, sample over cycles 0 to 44, az over 50 to 99, skew
* from 100. The main tail is gated at cycle 110 and ungated at cycle 160.
Vpd     pd_s     0 pwl(0 {vddd} {t_edge} {vddd} {t_edge + 0.2n} 0)
Vsample sample_s 0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vddd}
+ {t_edge + 45*t_clock} {vddd} {t_edge + 45*t_clock + 0.2n} 0)
Vaz     az_s     0 pwl(0 0 {t_edge + 50*t_clock} 0 {t_edge + 50*t_clock + 0.2n} {vddd}
+ {t_edge + 100*t_clock} {vddd} {t_edge + 100*t_clock + 0.2n} 0)
Vskew   skew_s   0 pwl(0 0 {t_edge + 100*t_clock} 0 {t_edge + 100*t_clock + 0.2n} {vddd})
Vgm     gm_s     0 pwl(0 0 {t_gate} 0 {t_gate + 0.2n} {vddd}
+ {t_ungate} {vddd} {t_ungate + 0.2n} 0)
Vgr     gate_rep 0 0

* switch driver output impedance
Rpd     pd_s     pd        500
Rsample sample_s sample    500
Raz     az_s     az        500
Rskew   skew_s   skew      500
Rgm     gm_s     gate_main 500

* ---------------------------------------------------------------------------
* Ramp and column line
* ---------------------------------------------------------------------------
* The ramp steps 20 mV above the auto-zero level at cycle 100, which leaves
* the main preamp high and the replica tripped, as just after a replica flip.
* At the 32 mV ramp top the replica sits on its threshold and chatters.
Vramp  ramp_s 0 pwl(0 1.0 {t_edge + 100*t_clock} 1.0 {t_edge + 100*t_clock + 40n} 1.020)
Rramp  ramp_s ramp 2k
Cramp  ramp   0    200f

* follower output (1/gm at 2 uA) on the line capacitance
Vpix   pix_s  0    0.9
Rpix   pix_s  col  17k
Ccol   col    0    300f

* ---------------------------------------------------------------------------
* Current control, both comparators and the column load
* ---------------------------------------------------------------------------
Xbias  vdd 0 pd sample gate_main gate_rep vtail_main vtail_rep
+      vbp_main vbp_rep vbn vbc vx current_control
Xload  col vbn vbc 0 col_load

Xmain  vdd_main 0 vx ramp col vtail_main az sample 0    out_main preamp
Xrep   vdd      0 vx ramp col vtail_rep  az sample skew out_rep  preamp
Xsmain vdd 0 vx out_main vbp_main pd cmp_main second_stage
Xsrep  vdd 0 vx out_rep  vbp_rep  pd cmp_rep  second_stage

* column wiring and one logic input on each output
Cvx    vx       0 10f
Cvtm   vtail_main 0 5f
Cvtr   vtail_rep  0 5f
Ccm    cmp_main 0 5f
Ccr    cmp_rep  0 5f

* ---------------------------------------------------------------------------
* Tail error 100 ns after ungating
* ---------------------------------------------------------------------------
.control
set num_threads=1

* Gear, because trapezoidal ringing after the plate edge reads as tail current
option method=gear
save i(vtail) v(vx)
tran 1n 5.3u

* cycle 160 edge, as t_ungate above
let t_ungate = 3.25025e-6
let t_early  = t_ungate + 100e-9
let t_late   = t_ungate + 1.9e-6
let t_end    = t_ungate + 2e-6
let tail = i(vtail)
meas tran tail_early find tail at=$&t_early
meas tran tail_final avg tail from=$&t_late to=$&t_end
meas tran tail_on    avg tail from=2.1u to=2.24u
meas tran tail_gated find tail at=3.24u

let tail_error_pct   = 100*(tail_early/tail_final - 1)
let gating_depth_pct = 100*tail_gated/tail_on
let tail_ua          = 1e6*tail_final
echo "tail_ua = $&tail_ua"
echo "gating_depth_pct = $&gating_depth_pct"
echo "tail_error_pct = $&tail_error_pct"
.endc
.end
