wake: power-down release to ready for auto-zero
* ---------------------------------------------------------------------------
* wake.spice   bias settling after power-down release
* ---------------------------------------------------------------------------
.include analog/current_control.spice
.include analog/preamp.spice
.include analog/second_stage.spice
.include analog/col_load.spice

.param t_edge   = 50.25n
.param t_clock  = 20n
.param t_resample = 2.0u

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd    vdd      0        {vdd}

* ---------------------------------------------------------------------------
* Row controls
* ---------------------------------------------------------------------------
* pd falls at cycle 0, sample is high over cycles 0 to 44 and precharge over
* 0 to 34, as in a row.
* A second sampling from 2.0 us, with everything settled, gives the tails'
* final values.
Vpd     pd_s     0 pwl(0 {vddd} {t_edge} {vddd} {t_edge + 0.2n} 0)
Vsample sample_s 0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vddd}
+ {t_edge + 45*t_clock} {vddd} {t_edge + 45*t_clock + 0.2n} 0
+ {t_resample} 0 {t_resample + 0.2n} {vddd}
+ {t_resample + 45*t_clock} {vddd} {t_resample + 45*t_clock + 0.2n} 0)
Vpre    pre_s    0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vddd}
+ {t_edge + 35*t_clock} {vddd} {t_edge + 35*t_clock + 0.2n} 0
+ {t_resample} 0 {t_resample + 0.2n} {vddd}
+ {t_resample + 35*t_clock} {vddd} {t_resample + 35*t_clock + 0.2n} 0)
Vaz     az        0 0
Vskew   skew      0 0
Vgm     gate_main 0 0
Vgr     gate_rep  0 0

* switch driver output impedance
Rpd     pd_s     pd        500
Rsample sample_s sample    500
Rpre    pre_s    precharge 500

* ---------------------------------------------------------------------------
* Ramp and column line
* ---------------------------------------------------------------------------
Vramp  ramp_s 0    1.0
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
Vcol   col    load 0
Xload  load vbn vbc 0 col_load

Xmain  vdd 0 vx ramp col vtail_main az precharge 0    out_main preamp
Xrep   vdd 0 vx ramp col vtail_rep  az precharge skew out_rep  preamp
Xsmain vdd 0 vxs out_main vbp_main pd cmp_main second_stage
Xsrep  vdd 0 vxs out_rep  vbp_rep  pd cmp_rep  second_stage

* column wiring and one logic input on each output
Cvx    vx         0 10f
Cvxs   vxs        0 10f
Cvtm   vtail_main 0 5f
Cvtr   vtail_rep  0 5f
Ccm    cmp_main   0 5f
Ccr    cmp_rep    0 5f

* ---------------------------------------------------------------------------
* Current probes
* ---------------------------------------------------------------------------
* Copies of the tail devices and second-stage loads read each sampled or
* driven bias line at a fixed drain. The preamps' own supply current also
* follows their common source, which sits where the gate precharge left the
* input gates until auto-zero resets them, and the second stages conduct
* only while their inputs are high.
Xtm    tm_d vtail_main vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vtm    tm_d 0 {vdd - 0.25}
Xtr    tr_d vtail_rep  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vtr    tr_d 0 {vdd - 0.25}
Xlm    lm_d vbp_main vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vlm    lm_d 0 0.9
Xlr    lr_d vbp_rep  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vlr    lr_d 0 0.9

* unit copy of the reference branch, its gate on the reference's own net
Eref   ref_g 0 xbias.pg 0 1
Xref   ref_d ref_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vref   ref_d 0 0.9

* ---------------------------------------------------------------------------
* Ready time, last entry of each bias current into its 2% band
* ---------------------------------------------------------------------------
.control
set num_threads=1

* Gear, because trapezoidal ringing after the switch edges reads as a late
* exit from the band
option method=gear
save i(vtm) i(vtr) i(vcol) i(vlm) i(vlr) i(vref)
tran 1n 3.6u

* pd edge, end of the first sampling, start of the second (t_resample)
let t_pd     = 50.25e-9
let t_sample = 950.25e-9
let t_cut    = 2.0e-6
let keep     = time lt t_cut

let worst = t_sample
foreach probe vtm vtr vcol vlm vlr vref
  let cur = abs(i($probe))
  meas tran final avg cur from=3.5u to=3.6u
  let band = keep*abs(cur/final - 1)
  meas tran settle when band=0.02 cross=last
  let settle_us = (settle - t_pd)*1e6
  echo "settle_us_$probe = $&settle_us"
  if settle > worst
    let worst = settle
  end
end

let ready_us = (worst - t_pd)*1e6
echo "ready_us = $&ready_us"

* reference branch at the end of sampling, from its final value
let ref = abs(i(vref))
meas tran ref_final avg ref from=3.5u to=3.6u
meas tran ref_sampled find ref at=$&t_sample
let ref_error_pct = 100*(ref_sampled/ref_final - 1)
echo "ref_error_pct = $&ref_error_pct"
.endc
.end
