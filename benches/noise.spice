noise: input-referred row noise after double sampling, estimated from .noise
* ---------------------------------------------------------------------------
* noise.spice   comparator noise at the column line, after double sampling
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the figure is an estimate from
* .noise on the main comparator held at its crossing. The auto-zero kT/C
* charge is common to both samples and is left out. The pixel follower is
* replaced by its noiseless output resistance, so the pixel's own noise is
* excluded, while the column load's noise reaches the line through it.
.include benches/pixel.spice

* the bench pixel's floating diffusion needs a small gmin
.option gmin=1e-15

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
* current control awake and sampling for the first operating point, then
* holding, with both tails on
Vdd     vdd      0 {vdd}
Vpd     pd       0 0
Vsample sample_s 0 {vdd}
Rsample sample_s sample 1k
Vgm     gate_main 0 0
Vgr     gate_rep  0 0
Xbias   vdd 0 pd sample gate_main gate_rep vtail_main vtail_rep
+       vbp_main vbp_rep vbn vbc vx vxs current_control

* Each sampled gate line is held at its level at the end of sampling, as its
* capacitor holds it in a row. A line that stays driven is not moved.
Vhold_main hold_main 0 1
Vhold_rep  hold_rep  0 1
Vhold_load hold_load 0 1
Rhold_main hold_main vtail_main 1e10 noisy=0
Rhold_rep  hold_rep  vtail_rep  1e10 noisy=0
Rhold_load hold_load vbn        1e10 noisy=0

* ---------------------------------------------------------------------------
* Ramp and column line
* ---------------------------------------------------------------------------
* ramp buffer impedance, noiseless, since the buffer is not the column's
Vramp  ramp_s 0    1.0
Rramp  ramp_s ramp 2k noisy=0
Cramp  ramp   0    200f

* The pixel follower, select switch and line resistance become one
* noiseless resistor, sized below from the bench pixel at 2 uA. The line
* capacitance is lumped at the column end.
Vpix   pix_s  0    dc 1.0 ac 1
Rline  pix_s  col  20k noisy=0
Cline  col    0    590f
Xload  col vbn vbc 0 col_load

* bench pixel, reset high, on an ideal 2 uA sink, for the line level and
* resistance only
Vreset  pixel_reset  0 3.0
Vtx     pixel_tx     0 0
Vselect pixel_select 0 {vdd}
Xpixel  vdd 0 pixel_line pixel_reset pixel_tx pixel_select pixel
Ipixel  pixel_line 0 dc 2u ac 1

* ---------------------------------------------------------------------------
* Preamps at the crossing, second stages
* ---------------------------------------------------------------------------
Vaz        az        0 0
Vprecharge precharge 0 0
Vskew_main skew_main 0 0
Vskew_rep  skew_rep  0 {vdd}
Xmain   vdd 0 vx ramp col vtail_main az precharge skew_main out_main preamp
Xrep    vdd 0 vx ramp col vtail_rep  az precharge skew_rep  out_rep  preamp
Xstage_main vdd 0 vxs out_main vbp_main pd cmp_main second_stage
Xstage_rep  vdd 0 vxs out_rep  vbp_rep  pd cmp_rep  second_stage
Ccmp_main cmp_main 0 5f
Ccmp_rep  cmp_rep  0 5f

* The floating gates are held at their auto-zero levels by noiseless 10 Gohm
* resistors, reached by their hierarchical names. The main pixel-side gate
* returns to the output through Vtrip, which is set below so that the main
* second stage sits at its trip point with the input pair near balance.
Rgate_ramp_main xmain.g1 xmain.diode 1e10 noisy=0
Rgate_pix_main  xmain.g2 out_trip          1e10 noisy=0
Vtrip           out_trip out_main dc 0
Rgate_ramp_rep  xrep.g1  xrep.diode  1e10 noisy=0
Rgate_pix_rep   xrep.g2  out_rep           1e10 noisy=0

* ---------------------------------------------------------------------------
* Noise after double sampling
* ---------------------------------------------------------------------------
* The output noise at the second-stage gain node is weighted by the double
* sampling transfer 4 sin^2(pi f T), with T = 5 us from reset to signal,
* integrated over the comparator's own band, and divided by the flat-band
* gain from the column line.
.control
set num_threads=1

* sampled tail levels, line level and follower resistance
op
let tail_main = v(vtail_main)
let tail_rep  = v(vtail_rep)
let load_gate = v(vbn)
alter vhold_main dc = tail_main
alter vhold_rep  dc = tail_rep
alter vhold_load dc = load_gate
set line_level = "$&v(pixel_line)"
ac lin 1 1k 1k
let line_ohm = mag(v(pixel_line))
let pix_level = $line_level + 2e-6*line_ohm
alter rline = line_ohm
alter vpix dc = pix_level
alter vsample dc = 0
echo "line_ohm = $&line_ohm"

* trip point of the main second stage, where its output meets the level
* restore's inverter, coarse then fine
dc vtrip -0.4 0.1 5m
let stage_offset = v(xstage_main.gain) - v(xstage_main.gainb)
meas dc trip_coarse when stage_offset=0
let trip_low  = trip_coarse - 5e-3
let trip_high = trip_coarse + 5e-3
set trip_low  = "$&trip_low"
set trip_high = "$&trip_high"
dc vtrip $trip_low $trip_high 0.1m
let stage_offset = v(xstage_main.gain) - v(xstage_main.gainb)
meas dc trip when stage_offset=0
alter vtrip dc = trip

* The response peaks near 200 kHz through the vx rail, and the gate hold
* resistors cut it below 1 kHz, so the flat-band gain is read at 10 kHz.
ac dec 20 1 1g
let gain = mag(v(xstage_main.gain))
meas ac gain_flat find gain at=10k
meas ac bandwidth_hz when gain=gain_flat/sqrt(2) fall=1
set gain_flat = "$&gain_flat"

noise v(xstage_main.gain) vpix dec 100 1 1g
setplot previous
let cds = 4*sin(pi*frequency*5e-6)^2
let weighted = integ(onoise_spectrum^2*cds)
let noise_uv = 1e6*sqrt(weighted[length(weighted) - 1])/$gain_flat
echo "noise_uv = $&noise_uv"
.endc
.end
