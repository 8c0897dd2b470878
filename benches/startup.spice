* startup.spice   current control start-up from a supply ramp

* ---------------------------------------------------------------------------
* Supply and logic
* ---------------------------------------------------------------------------
Vramp vsup 0 pwl(0 0 1u {vdd})
Rsup  vsup vdd 10

* pd and gate_* held low, sample tied high on the ramping supply
Rpd   pd        0   1k
Rgm   gate_main 0   1k
Rgr   gate_rep  0   1k
Rsm   sample    vdd 1k

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xcc vdd 0 pd sample gate_main gate_rep vtail_main vtail_rep vbp_main vbp_rep vbn vbc vx vxs current_control

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* preamp tail copies and second-stage load copies, returning to vx and vxs
Xtm  tm_d vtail_main vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vtm  tm_d tm_r 0
Xtr  tr_d vtail_rep  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vtr  tr_d tr_r 0
Xlm  lm_d vbp_main   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vlm  lm_d lm_r 0
Xlr  lr_d vbp_rep    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vlr  lr_d lr_r 0

* mirror diodes standing for the preamp NMOS at vx and the second-stage NMOS at vxs
Xmtm tm_r tm_r vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xmtr tr_r tr_r vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xmlm lm_r lm_r vxs 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
Xmlr lr_r lr_r vxs 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
Cvx  vx 0 100f
Cvxs vxs 0 100f

* cascoded column load copy on a column line through the source follower
Xcl1 col  vbc cl_m 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xcl2 cl_m vbn 0    0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vcl  col_s col 0
Rcl  vdd col_s 100k
Ccl  col 0 1p

* ---------------------------------------------------------------------------
* Start-up time, last exit from a 2% band around the final current
* ---------------------------------------------------------------------------
.control
set num_threads=1
* Gear integration, since trapezoidal ringing in the load currents reads as
* a late exit from the 2% band.
option method=gear
save i(vtm) i(vtr) i(vlm) i(vcl) v(vx)
tran 2n 10u
let worst = 0
foreach probe vtm vtr vlm vcl
  let cur = abs(i($probe))
  meas tran final_a avg cur from=9u to=10u
  let err = abs(cur/final_a - 1)
  let tsettle = 0
  meas tran tsettle when err=0.02 cross=last
  if tsettle > worst
    let worst = tsettle
  end
  echo probe $probe settle_s = $&tsettle final_a = $&final_a
end
let startup_us = worst*1e6
echo startup_us = $&startup_us
.endc
.end
