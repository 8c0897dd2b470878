offsets: replica offset at 2:1 and main residual offset after auto-zero
* ---------------------------------------------------------------------------
* offsets.spice   preamp offsets after auto-zero, input-referred
* ---------------------------------------------------------------------------
* Two preamps auto-zero at 1:1 on one ramp and one column line, as in the
* column. The replica then switches to 2:1, and a slow ramp finds where each
* output returns to its auto-zero level. The offset is the ramp minus the
* column line there, at the pins, so the coupling loss is included.

.param t_az_end  = 2u
.param t_skew    = 2.2u
.param t_fall    = 4u
.param slope     = 2e3
.param step      = 0.05
.param undershoot = 0.02

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------
Vdd    vdd  0 {vdd}
Vpre   pre_s  0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
Vaz    az_s   0 pwl(0 {vdd} {t_az_end} {vdd} {t_az_end + 0.2n} 0)
Vskew  skew_s 0 pwl(0 0 {t_skew} 0 {t_skew + 0.2n} {vdd})
Rpre   pre_s  precharge 500
Raz    az_s   az        500
Rskew  skew_s skew      500

* ---------------------------------------------------------------------------
* Bias as the current control makes it
* ---------------------------------------------------------------------------
* tail diode at 1 uA, one per preamp as the sampled lines are
Xtdm   vtail_main vtail_main vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Itdm   vtail_main 0 1u
Xtdr   vtail_rep  vtail_rep  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Itdr   vtail_rep  0 1u

* vx as the current control makes it: the replica stack drives a
* flipped-voltage follower, whose shunt sink takes up the charge that the
* gates return through the mirrors after the precharge. A plain follower on
* a fixed sink let vx still fall by 37 mV/us at the end of auto-zero at
* ss_cold, where the column's rail has settled, and that slope read as up
* to 2 mV of main offset.
XXR1   vdd  xr1  0 sky130_fd_pr__res_high_po w=0.35 l=80
XXR2   xr1  xr2  0 sky130_fd_pr__res_high_po w=0.35 l=80
XXR3   xr2  xr3  0 sky130_fd_pr__res_high_po w=0.35 l=80
XXR4   xr3  xr4  0 sky130_fd_pr__res_high_po w=0.35 l=80
XXR5   xr4  xa   0 sky130_fd_pr__res_high_po w=0.35 l=80
XXP    xg   xg   xa  xa  sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=30 as=43.5 ad=43.5 ps=317.4 pd=317.4
Ixg    xg   0    0.5u
XFP    fp   fp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Ifp    fp   0    0.25u
XFB1   fd   fp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XFB2   fd   fp   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XXF    fd   xg   vx  0   sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
XRZ    fd   fz   0   sky130_fd_pr__res_high_po w=0.35 l=18
XCFD   fz   vx   sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XSK    vx   fd   0   0   sky130_fd_pr__nfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---------------------------------------------------------------------------
* Ramp and column line
* ---------------------------------------------------------------------------
* The ramp steps up by step after auto-zero and falls at slope (V/s) to
* undershoot below the line, slow enough that the preamp delay adds well
* under 0.1 mV.
Vramp  ramp_s 0 pwl(0 1.0 {t_skew + 0.5u} 1.0 {t_skew + 0.7u} {1.0 + step}
+ {t_fall} {1.0 + step} {t_fall + (step + undershoot)/slope} {1.0 - undershoot})
Rramp  ramp_s ramp 2k
Cramp  ramp   0    200f
Vpix   pix_s  0    0.9
Rpix   pix_s  col  17k
Ccol   col    0    300f

* ---------------------------------------------------------------------------
* Preamps, each loaded by a second-stage input
* ---------------------------------------------------------------------------
Xmain  vdd 0 vx ramp col vtail_main az precharge 0    out_main preamp
Xrep   vdd 0 vx ramp col vtail_rep  az precharge skew out_rep  preamp
Xlm    vx  out_main vx 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xlr    vx  out_rep  vx 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

.control
set num_threads=1
save ramp col out_main out_rep vx xrep.g1 xrep.g2
tran 5n 36u

* levels at the end of auto-zero, outputs against their mirror rail
let main_out = v(out_main) - v(vx)
let rep_out  = v(out_rep) - v(vx)
meas tran main_az find main_out at=1.99u
meas tran rep_az  find rep_out  at=1.99u
meas tran ramp_az find v(ramp)     at=1.99u
meas tran col_az  find v(col)      at=1.99u
meas tran g1_az   find v(xrep.g1)   at=1.99u
meas tran g2_az   find v(xrep.g2)   at=1.99u

* first return to those levels on the falling ramp
meas tran t_main when main_out=main_az fall=1 from=4u
meas tran t_rep  when rep_out=rep_az   fall=1 from=4u
meas tran ramp_main find v(ramp) at=t_main
meas tran col_main  find v(col)  at=t_main
meas tran ramp_rep  find v(ramp) at=t_rep
meas tran col_rep   find v(col)  at=t_rep
meas tran g1_rep    find v(xrep.g1) at=t_rep
meas tran g2_rep    find v(xrep.g2) at=t_rep

let main_offset_mv    = 1000*((ramp_main - col_main) - (ramp_az - col_az))
let replica_offset_mv = 1000*((ramp_rep - col_rep) - (ramp_az - col_az))
echo "main_offset_mv = $&main_offset_mv"
echo "replica_offset_mv = $&replica_offset_mv"

* replica coupling, gate offset over pin offset
let replica_gate_offset_mv = 1000*((g1_rep - g2_rep) - (g1_az - g2_az))
let replica_coupling       = replica_gate_offset_mv / replica_offset_mv
echo "replica_gate_offset_mv = $&replica_gate_offset_mv"
echo "replica_coupling = $&replica_coupling"
.endc
.end
