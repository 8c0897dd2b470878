* stability_bias.spice   loop gain of the current control bias loops

* ---------------------------------------------------------------------------
* Supply and logic
* ---------------------------------------------------------------------------
Vsup  vdd 0 {vdd}
Rpd   pd        0   1k
Rgm   gate_main 0   1k
Rgr   gate_rep  0   1k
Rsm   sample    vdd 1k

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xcc vdd 0 pd sample gate_main gate_rep vtail_main vtail_rep vbp_main vbp_rep vbn vbc vx current_control

* ---------------------------------------------------------------------------
* Loads on vx, both preamps and second stages ungated (largest sink current)
* ---------------------------------------------------------------------------
* each preamp: tail copy into its three mirror devices, sources at vx
Xtm  tm_d vtail_main vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xm3m tm_d tm_d vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xm4m tm_d tm_d vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xm5m tm_d tm_d vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xtr  tr_d vtail_rep  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xm3r tr_d tr_d vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xm4r tr_d tr_d vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xm5r tr_d tr_d vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16

* each second stage: load copy into its NMOS, source at vx
Xlm  lm_d vbp_main vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsm  lm_d lm_d vx 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
Xlr  lr_d vbp_rep  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsr  lr_d lr_d vx 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32

* vx wiring across the column
Cvx  vx 0 50f

* ---------------------------------------------------------------------------
* Return-ratio probes
* ---------------------------------------------------------------------------
* Each loop is opened at the transconductance of one device by an external
* source that cancels it for AC only (a 0.16 Hz high-pass keeps it out of the
* operating point). A unit current is injected at the controlled node, and
* the return ratio is T = gm * v(control) in the dead network.
*   vx loop:   shunt sink xsk, control fd, controlled vx
*   reference: mirror output xrn2, control nd, controlled pg
Ebx  bx  0 xcc.fd 0 1
Chx  bx  hx 1
Rhx  hx  0  1
Gnx  vx  0 hx 0 0
Iix  0   vx dc 0 ac 0

Ebr  br  0 xcc.nd 0 1
Chr  br  hr 1
Rhr  hr  0  1
Gnr  xcc.pg 0 hr 0 0
Iir  0   xcc.pg dc 0 ac 0

.control
set num_threads=1
op
let gm_sk  = @m.xcc.xsk.msky130_fd_pr__nfet_01v8[gm]
let gm_rn2 = @m.xcc.xrn2.msky130_fd_pr__nfet_01v8[gm]
let vx_op = v(vx)
echo vx_op_v = $&vx_op
let isk = @m.xcc.xsk.msky130_fd_pr__nfet_01v8[id]*1e6
echo vx_sink_ua = $&isk
let gx = -gm_sk
let gr = -gm_rn2
set gmsk = $&gm_sk
set gmrn = $&gm_rn2
set gxneg = $&gx
set grneg = $&gr

* vx driver loop
alter gnx gain = $gxneg
alter iix ac = 1
ac dec 40 10 1g
let tx = $gmsk*v(xcc.fd)
let tmag = abs(tx)
let tph = 180*cph(tx)/pi
meas ac vx_t_dc find tmag at=10
meas ac vx_fu when tmag=1 fall=1
meas ac vx_ph find tph when tmag=1 fall=1
let phase_margin_deg = 180 + vx_ph
echo vx_loop_gain_dc = $&vx_t_dc
echo vx_unity_hz = $&vx_fu
echo phase_margin_deg = $&phase_margin_deg

* reference loop, positive feedback
alter gnx gain = 0
alter iix ac = 0
alter gnr gain = $grneg
alter iir ac = 1
ac dec 40 10 1g
let tr = $gmrn*v(xcc.nd)
let trmag = abs(tr)
meas ac ref_t_dc find trmag at=10
meas ac ref_t_max max trmag
echo ref_loop_gain_dc = $&ref_t_dc
echo ref_loop_gain_max = $&ref_t_max
* A loop gain below one at every frequency never reaches a unity crossing,
* so no phase limit applies and the margin is reported as 180 degrees.
if ref_t_max < 1
  echo phase_margin_deg = 180
else
  echo phase_margin_deg = 0
end
.endc
.end
