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
* The main preamp has its own supply pin through Vtail. Outside precharge that
* pin carries only the tail's source current. The main second stage has its
* own pin through Vstage.
Vdd    vdd      0        {vdd}
Vtail  vdd      vdd_main 0
Vstage vdd      vdd_stage 0

* ---------------------------------------------------------------------------
* Row controls on the column's schedule
* ---------------------------------------------------------------------------
* pd falls at cycle 0, sample over cycles 0 to 44, precharge over 0 to 34,
* az over 50 to 99, skew from 103. The main tail is gated at cycle 110 and ungated at cycle 160.
Vpd     pd_s     0 pwl(0 {vddd} {t_edge} {vddd} {t_edge + 0.2n} 0)
Vsample sample_s 0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vddd}
+ {t_edge + 45*t_clock} {vddd} {t_edge + 45*t_clock + 0.2n} 0)
Vpre    pre_s    0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vddd}
+ {t_edge + 35*t_clock} {vddd} {t_edge + 35*t_clock + 0.2n} 0)
Vaz     az_s     0 pwl(0 0 {t_edge + 50*t_clock} 0 {t_edge + 50*t_clock + 0.2n} {vddd}
+ {t_edge + 100*t_clock} {vddd} {t_edge + 100*t_clock + 0.2n} 0)
Vskew   skew_s   0 pwl(0 0 {t_edge + 103*t_clock} 0 {t_edge + 103*t_clock + 0.2n} {vddd})
Vgm     gm_s     0 pwl(0 0 {t_gate} 0 {t_gate + 0.2n} {vddd}
+ {t_ungate} {vddd} {t_ungate + 0.2n} 0)
Vgr     gate_rep 0 0

* switch driver output impedance
Rpd     pd_s     pd        500
Rsample sample_s sample    500
Rpre    pre_s    precharge 500
Raz     az_s     az        500
Rskew   skew_s   skew      500
Rgm     gm_s     gate_main 500

* ---------------------------------------------------------------------------
* Ramp and column line
* ---------------------------------------------------------------------------
* The ramp steps 20 mV above the auto-zero level at cycle 106, which leaves
* the main preamp high and the replica tripped, as just after a replica flip.
* At the 32 mV ramp top the replica sits on its threshold and chatters.
Vramp  ramp_s 0 pwl(0 1.0 {t_edge + 106*t_clock} 1.0 {t_edge + 106*t_clock + 40n} 1.020)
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
+      vbp_main vbp_rep vbn vbc vx vxs current_control
Xload  col vbn vbc 0 col_load

Xmain  vdd_main 0 vx ramp col vtail_main az precharge 0    out_main preamp
Xrep   vdd      0 vx ramp col vtail_rep  az precharge skew out_rep  preamp
Xsmain vdd_stage 0 vxs out_main vbp_main pd cmp_main second_stage
Xsrep  vdd 0 vxs out_rep  vbp_rep  pd cmp_rep  second_stage

* column wiring and one logic input on each output
Cvx    vx       0 10f
Cvxs   vxs      0 10f
Cvtm   vtail_main 0 5f
Cvtr   vtail_rep  0 5f
Ccm    cmp_main 0 5f
Ccr    cmp_rep  0 5f

* ---------------------------------------------------------------------------
* Tail error 100 ns after ungating, gated share, rail settling
* ---------------------------------------------------------------------------
.control
set num_threads=1

* Gear, because trapezoidal ringing after the plate edge reads as tail current
option method=gear
save i(vtail) i(vstage) v(vx) v(vxs)
tran 1n 5.3u

* cycle 160 edge, as t_ungate above
let t_ungate = 3.25025e-6
let t_early  = t_ungate + 100e-9
let t_late   = t_ungate + 1.9e-6
let t_end    = t_ungate + 2e-6
let tail = i(vtail)
let channel = i(vtail) + i(vstage)
meas tran tail_early find tail at=$&t_early
meas tran tail_final avg tail from=$&t_late to=$&t_end
meas tran tail_on    avg tail from=2.1u to=2.24u
meas tran tail_gated find tail at=3.24u
meas tran channel_on    avg channel from=2.24u to=2.249u
meas tran channel_gated avg channel from=3.1u to=3.24u

let tail_error_pct   = 100*(tail_early/tail_final - 1)
let gating_depth_pct = 100*tail_gated/tail_on
let gated_share_pct  = 100*channel_gated/channel_on
let tail_ua          = 1e6*tail_final
let channel_ua       = 1e6*channel_on
echo "tail_ua = $&tail_ua"
echo "channel_ua = $&channel_ua"
echo "gating_depth_pct = $&gating_depth_pct"
echo "gated_share_pct = $&gated_share_pct"
echo "tail_error_pct = $&tail_error_pct"

* Rails at the end of auto-zero (cycle 99), which stores the offsets after
* the end of sampling, and 16 clocks after the gating step (cycle 110) and
* ungating (cycle 160), each against its level before the next event. The
* main stop is never armed sooner after ungating.
let checks = vector(3)
let checks[0] = 2.03025e-6
let checks[1] = 2.57025e-6
let checks[2] = 3.57025e-6
let settled = vector(3)
let settled[0] = 5.25e-6
let settled[1] = 3.2e-6
let settled[2] = 5.25e-6
let worst = 0
let index = 0
while index < 3
  let t_check = checks[index]
  let t_final = settled[index]
  foreach rail vx vxs
    meas tran rail_check find v($rail) at=$&t_check
    meas tran rail_final find v($rail) at=$&t_final
    let error_mv = 1000*(rail_check - rail_final)
    echo "rail_error_mv_$rail = $&error_mv at event $&index"
    if abs(error_mv) > abs(worst)
      let worst = error_mv
    end
  end
  let index = index + 1
end
echo "rail_settle_mv = $&worst"
.endc
.end
