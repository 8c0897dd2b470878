gating_share: gated main tail as a share of the live tail
* ---------------------------------------------------------------------------
* cc_gating.spice   current control gating a preamp tail device
* ---------------------------------------------------------------------------
.param t_edge  = 50.25n
.param t_clock = 20n
.param t_gate  = {t_edge + 110*t_clock}
.param t_ungate = {t_edge + 160*t_clock}

* ---------------------------------------------------------------------------
* Supplies and row controls
* ---------------------------------------------------------------------------
* pd falls at cycle 0 and sample is high over cycles 0 to 44, as in a row.
* The main tail is gated over cycles 110 to 159, the replica tail never.
Vdd     vdd      0 {vdd}
Vpd     pd_s     0 pwl(0 {vdd} {t_edge} {vdd} {t_edge + 0.2n} 0)
Vsample sample_s 0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vdd}
+ {t_edge + 45*t_clock} {vdd} {t_edge + 45*t_clock + 0.2n} 0)
Vgm     gm_s     0 pwl(0 0 {t_gate} 0 {t_gate + 0.2n} {vdd}
+ {t_ungate} {vdd} {t_ungate + 0.2n} 0)
Vgr     gate_rep 0 0
Rpd     pd_s     pd        500
Rsample sample_s sample    500
Rgm     gm_s     gate_main 500

* ---------------------------------------------------------------------------
* Current control and its loads
* ---------------------------------------------------------------------------
Xbias  vdd 0 pd sample gate_main gate_rep vtail_main vtail_rep
+      vbp_main vbp_rep vbn vbc vx vxs current_control

* each tail line drives a preamp tail device, its drain held at the common
* source level of a preamp near balance
Xtm    tm_d vtail_main vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vtm    tm_d 0 {vdd - 0.25}
Xtr    tr_d vtail_rep  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vtr    tr_d 0 {vdd - 0.25}

* rails carry the preamp and second-stage currents, 1 uA each
Ivx    vdd vx  2u
Ivxs   vdd vxs 1u
Cvx    vx  0 10f
Cvxs   vxs 0 10f
Cbpm   vbp_main 0 20f
Cbpr   vbp_rep  0 20f
Cbn    vbn 0 20f
Cbc    vbc 0 20f

.control
set num_threads=1
option method=gear
save i(vtm)
tran 1n 4.5u
let tail = i(vtm)
meas tran tail_live  avg tail from=2.1u  to=2.24u
meas tran tail_gated avg tail from=3.1u  to=3.24u
meas tran tail_back  find tail at=3.35025u
meas tran tail_final avg tail from=4.3u  to=4.45u
let gated_tail_pct = 100*tail_gated/tail_live
let recovery_error_pct = 100*(tail_back/tail_final - 1)
echo "gated_tail_pct = $&gated_tail_pct"
echo "recovery_error_pct = $&recovery_error_pct"
.endc
.end
