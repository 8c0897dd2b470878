* stability.spice   preamp auto-zero loop gain and tail headroom

* ---------------------------------------------------------------------------
* Supply and controls
* ---------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vaz   az_s  0     {vdd}
Raz   az_s  az    1k
Vskew skew  0     0

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* current control awake and sampling, both tails on, column load lines idle
Vpd     pd      0   0
Vsample sample_s 0  {vdd}
Rsample sample_s sample 1k
Vgm     gate_main 0 0
Vgr     gate_rep  0 0
Xcc vdd 0 pd sample gate_main gate_rep vtail vtail_r vbp vbp_r vbn vbc vx current_control

* ---------------------------------------------------------------------------
* Ramp and column line
* ---------------------------------------------------------------------------
* ramp buffer impedance, and the follower output (1/gm at 2 uA) on 300 fF
Vramp ramp_s 0    1.0
Rramp ramp_s ramp 1k
Vpix  pix_s  0    1.0
Rpix  pix_s  pix  20k
Cpix  pix    0    300f

* ---------------------------------------------------------------------------
* Preamps in auto-zero
* ---------------------------------------------------------------------------
* main preamp opened between out and fb by the loop probe, replica closed
Xmain vdd 0 vx ramp pix vtail   az 0 skew out fb preamp_core
Xrep  vdd 0 vx ramp pix vtail_r az 0 skew out_rep preamp

Xs1   vdd 0 vx out     vbp pd cmp_main second_stage
Xs2   vdd 0 vx out_rep vbp_r pd cmp_rep  second_stage
Ccm   cmp_main 0 5f
Ccr   cmp_rep  0 5f

* Tian probe: series voltage and shunt current injections
Vprobe fb   out  dc 0 ac 1
Iprobe 0    out  dc 0 ac 0

* ---------------------------------------------------------------------------
* Bias loops, a second current control on its own nets
* ---------------------------------------------------------------------------
* awake, sampling, both tails on
Rpd   bias_pd        0   1k
Rgm   bias_gate_main 0   1k
Rgr   bias_gate_rep  0   1k
Rsm   bias_sample    vdd 1k

Xbias_cc vdd 0 bias_pd bias_sample bias_gate_main bias_gate_rep bias_vtail_main bias_vtail_rep bias_vbp_main bias_vbp_rep bias_vbn bias_vbc bias_vx current_control

* Loads on vx, both preamps and second stages ungated (largest sink current)
* each preamp: tail copy into its three mirror devices, sources at vx
Xtm  bias_tm_d bias_vtail_main vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xm3m bias_tm_d bias_tm_d bias_vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xm4m bias_tm_d bias_tm_d bias_vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xm5m bias_tm_d bias_tm_d bias_vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xtr  bias_tr_d bias_vtail_rep  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xm3r bias_tr_d bias_tr_d bias_vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xm4r bias_tr_d bias_tr_d bias_vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
Xm5r bias_tr_d bias_tr_d bias_vx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16

* each second stage: load copy into its NMOS, source at vx
Xlm  bias_lm_d bias_vbp_main vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsm  bias_lm_d bias_lm_d bias_vx 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
Xlr  bias_lr_d bias_vbp_rep  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xsr  bias_lr_d bias_lr_d bias_vx 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32

* vx wiring across the column
Cvx  bias_vx 0 50f

* Return-ratio probes
* Each loop is opened at the transconductance of one device by an external
* source that cancels it for AC only (a 0.16 Hz high-pass keeps it out of the
* operating point). A unit current is injected at the controlled node, and
* the return ratio is T = gm * v(control) in the dead network.
*   vx loop:   shunt sink xsk, control fd, controlled vx
*   reference: mirror output xrn2, control nd, controlled pg
Ebx  bias_bx  0 xbias_cc.fd 0 1
Chx  bias_bx  bias_hx 1
Rhx  bias_hx  0  1
Gnx  bias_vx  0 bias_hx 0 0
Iix  0   bias_vx dc 0 ac 0

Ebr  bias_br  0 xbias_cc.nd 0 1
Chr  bias_br  bias_hr 1
Rhr  bias_hr  0  1
Gnr  xbias_cc.pg 0 bias_hr 0 0
Iir  0   xbias_cc.pg dc 0 ac 0

* ---------------------------------------------------------------------------
* Loop gain and phase margin
* ---------------------------------------------------------------------------
.control
set num_threads=1
op
let tail_vsd = v(vdd) - v(xmain.cs)
echo "tail_vsd_v = $&tail_vsd"

ac dec 50 1 1g
let tv = -v(out)/v(fb)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 1g
let ifwd = -i(vprobe)
let ti = -(ifwd - 1)/ifwd
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = cph(loop)*180/pi
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_ph find loop_ph at=unity_hz
let pm = 180 + unity_ph
let dc_gain_db = db(loop_mag[0])
echo "phase_margin_deg = $&pm"
echo "unity_gain_hz = $&unity_hz"
echo "loop_dc_gain_db = $&dc_gain_db"

* Bias loops
op
let gm_sk  = @m.xbias_cc.xsk.msky130_fd_pr__nfet_01v8[gm]
let gm_rn2 = @m.xbias_cc.xrn2.msky130_fd_pr__nfet_01v8[gm]
let vx_op = v(bias_vx)
echo vx_op_v = $&vx_op
let isk = @m.xbias_cc.xsk.msky130_fd_pr__nfet_01v8[id]*1e6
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
let tx = $gmsk*v(xbias_cc.fd)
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
let tr = $gmrn*v(xbias_cc.nd)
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
