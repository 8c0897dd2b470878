az_precharge: preamp gates after power-down, at the end of auto-zero
* ---------------------------------------------------------------------------
* az_precharge.spice   auto-zero from discharged gates after power-down
* ---------------------------------------------------------------------------
.include analog/column.spice

.param t_edge  = 50.25n
.param t_clock = 20n
.param v_start = 0

* ---------------------------------------------------------------------------
* Supplies and row controls
* ---------------------------------------------------------------------------
* pd falls at cycle 0, sample is high over cycles 0 to 44, precharge over 0
* to 34 and az over 50 to 99, as in the first row after power-down. The ramp stays at its auto-zero
* level throughout.
Vdd     vdd      0 {vdd}
Vddd    vddd     0 {vddd}
Vpd     pd_s     0 pwl(0 {vddd} {t_edge} {vddd} {t_edge + 0.2n} 0)
Vsample sample_s 0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vddd}
+ {t_edge + 45*t_clock} {vddd} {t_edge + 45*t_clock + 0.2n} 0)
Vpre    pre_s    0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vddd}
+ {t_edge + 35*t_clock} {vddd} {t_edge + 35*t_clock + 0.2n} 0)
Vaz     az_s     0 pwl(0 0 {t_edge + 50*t_clock} 0 {t_edge + 50*t_clock + 0.2n} {vddd}
+ {t_edge + 100*t_clock} {vddd} {t_edge + 100*t_clock + 0.2n} 0)
Vskew   skew_s   0 0
Vgm     gm_s     0 0
Vgr     gr_s     0 0

* switch driver output impedance
Rpd     pd_s     pd        500
Rsample sample_s sample    500
Rpre    pre_s    precharge 500
Raz     az_s     az        500
Rskew   skew_s   skew      500
Rgm     gm_s     gate_main 500
Rgr     gr_s     gate_rep  500

* ---------------------------------------------------------------------------
* Ramp and column line
* ---------------------------------------------------------------------------
Vramp  ramp_s 0    1.0
Rramp  ramp_s ramp 2k
Cramp  ramp   0    200f

* follower output (1/gm at 2 uA) on the line capacitance
Vpix   pix_s  0    0.94
Rpix   pix_s  col  22k
Ccol   col    0    590f

* ---------------------------------------------------------------------------
* Column
* ---------------------------------------------------------------------------
Xcolumn vdd 0 vddd col ramp pd sample precharge az skew gate_main gate_rep
+ cmp_main cmp_rep column
Ccm    cmp_main 0 5f
Ccr    cmp_rep  0 5f

* Power-down has let all four input gates leak to ground. The second run
* starts them at the level that the first run reached.
.ic v(xcolumn.xmain.g1)={v_start} v(xcolumn.xmain.g2)={v_start}
+   v(xcolumn.xrep.g1)={v_start}  v(xcolumn.xrep.g2)={v_start}

* ---------------------------------------------------------------------------
* Gate level at the end of auto-zero, and pair headroom after it
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(xcolumn.xmain.g1) v(xcolumn.xmain.g2) v(xcolumn.xrep.g1)
+ v(xcolumn.xmain.cs) v(xcolumn.xmain.diode) v(xcolumn.out_main)

* az falls at 2.05 us, and cycle 110 is 0.2 us later
tran 1n 2.25u
meas tran gate_start find v(xcolumn.xmain.g1) at=1.049u
meas tran gate_early find v(xcolumn.xmain.g1) at=1.949u
meas tran gate_end   find v(xcolumn.xmain.g1) at=2.049u
meas tran gate_pix   find v(xcolumn.xmain.g2) at=2.049u
meas tran gate_rep   find v(xcolumn.xrep.g1)  at=2.049u
meas tran source     find v(xcolumn.xmain.cs) at=2.25u
meas tran drain_ramp find v(xcolumn.xmain.diode) at=2.25u
meas tran drain_pix  find v(xcolumn.out_main) at=2.25u

let drift_mv = (gate_end - gate_early)*1e3
let vsd_ramp = source - drain_ramp
let vsd_pix  = source - drain_pix
let pair_vsd = min(vsd_ramp, vsd_pix)
echo "gate_az_start_v = $&gate_start"
echo "gate_az_end_v = $&gate_end"
echo "gate_rep_az_end_v = $&gate_rep"
echo "gate_drift_mv = $&drift_mv"
echo "pair_vsd_v = $&pair_vsd"

* same row from gates already at that level
set v_charged = "$&gate_end"
alterparam v_start = $v_charged
reset
tran 1n 2.25u
meas tran charged_end find v(xcolumn.xmain.g1) at=2.049u
let start_error_mv = ($v_charged - charged_end)*1e3
echo "gate_charged_az_end_v = $&charged_end"
echo "start_error_mv = $&start_error_mv"
.endc
.end
