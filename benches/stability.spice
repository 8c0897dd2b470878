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
.endc
.end
