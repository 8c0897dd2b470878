startup: bias start-up from a 1 us and a 10 us supply ramp
* ---------------------------------------------------------------------------
* startup.spice   current control start-up from supply ramps
* ---------------------------------------------------------------------------
.include analog/current_control.spice
.include analog/preamp.spice
.include analog/second_stage.spice
.include analog/col_load.spice

.param t_fast = 1u
.param t_slow = 10u
.param t_end  = 20u

* ---------------------------------------------------------------------------
* Current control with its column loads
* ---------------------------------------------------------------------------
* pd and the gates low, and sample tied high on the ramping supply, so that
* the tails are sampled all the time.
* az is high for the operating point, which sets the preamps' gates, and low
* in the transient, so the preamps compare the ramp's and the pixel's shares
* of the supply and each comparator holds a decided output. Held in
* auto-zero, a second stage sits at its trip point, where in a noiseless run
* its latch hangs for microseconds and flips at a time set by numerical error
* (7.4 us at ff_hot in one run, never within 20 us in the same run with more
* vectors saved). The logic holds az for 1 us a row, and noise resolves it.
* Copies of the tail devices and second-stage loads read each line at a
* drain 0.25 V under the supply and at half the supply.
.subckt loaded_bias vdd
Rpd    pd        0   1k
Rgm    gate_main 0   1k
Rgr    gate_rep  0   1k
Rsm    sample    vdd 1k
Vaz    az_s      0   dc {vdd} pwl(0 0 1 0)
Raz    az_s      az  1k
Rpre   precharge 0   1k
Rskew  skew      0   1k

Xbias  vdd 0 pd sample gate_main gate_rep vtail_main vtail_rep
+      vbp_main vbp_rep vbn vbc vx vxs current_control
Vcol   col    load 0
Xload  load vbn vbc 0 col_load

Xmain  vdd 0 vx ramp col vtail_main az precharge 0    out_main preamp
Xrep   vdd 0 vx ramp col vtail_rep  az precharge skew out_rep  preamp
Xsmain vdd 0 vxs out_main vbp_main pd cmp_main second_stage
Xsrep  vdd 0 vxs out_rep  vbp_rep  pd cmp_rep  second_stage

* ramp buffer and pixel follower, each at a fixed share of the supply
Eramp  ramp_s 0 vdd 0 0.55
Rramp  ramp_s ramp 2k
Cramp  ramp   0    200f
Epix   pix_s  0 vdd 0 0.5
Rpix   pix_s  col  17k
Ccol   col    0    300f

* column wiring and one logic input on each output
Cvx    vx         0 10f
Cvxs   vxs        0 10f
Cvtm   vtail_main 0 5f
Cvtr   vtail_rep  0 5f
Ccm    cmp_main   0 5f
Ccr    cmp_rep    0 5f

* probes, their drains following the supply
Xtm    tm_d vtail_main vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vtm    tm_d tm_s 0
Btm    tm_s 0 V = v(vdd) - 0.25
Xtr    tr_d vtail_rep  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vtr    tr_d tr_s 0
Btr    tr_s 0 V = v(vdd) - 0.25
Xlm    lm_d vbp_main   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vlm    lm_d lm_s 0
Blm    lm_s 0 V = 0.5*v(vdd)
Xlr    lr_d vbp_rep    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vlr    lr_d lr_s 0
Blr    lr_s 0 V = 0.5*v(vdd)
.ends loaded_bias

* ---------------------------------------------------------------------------
* Supply ramps
* ---------------------------------------------------------------------------
* The dc value is the running supply for the operating point, from which
* each probe's design current is taken. The transient starts from the
* ramps' zero.
Vfast  fast_s 0 dc {vdd} pwl(0 0 {t_fast} {vdd})
Rfast  fast_s vdd_fast 10
Vslow  slow_s 0 dc {vdd} pwl(0 0 {t_slow} {vdd})
Rslow  slow_s vdd_slow 10

Xfast  vdd_fast loaded_bias
Xslow  vdd_slow loaded_bias

* ---------------------------------------------------------------------------
* Start-up times
* ---------------------------------------------------------------------------
* Each probe's design current is its value at the running operating point
* of the same corner (the nodeset picks the running state). A probe whose
* final current is more than 10% from it has not started, and its copy's
* time is the end of the run. Otherwise the time is the last exit from a 2%
* band around the final current: from the start of the 1 us ramp, and from
* the end of the 10 us ramp.
.nodeset v(xfast.xbias.pg)={vdd - 0.9} v(xslow.xbias.pg)={vdd - 0.9}

.control
set num_threads=1
* Gear, because trapezoidal ringing in the load currents reads as a late
* exit from the band
option method=gear
save i(v.xfast.vtm) i(v.xfast.vtr) i(v.xfast.vlm) i(v.xfast.vlr) i(v.xfast.vcol)
+ i(v.xslow.vtm) i(v.xslow.vtr) i(v.xslow.vlm) i(v.xslow.vlr) i(v.xslow.vcol)

op
foreach probe vtm vtr vlm vlr vcol
  let design_$probe = abs(i(v.xfast.$probe))
end

tran 2n 20u
let t_end      = 20e-6
let from_fast  = 0
let from_slow  = 10e-6
let worst_fast = 0
let worst_slow = 0
let dead_fast  = 0
let dead_slow  = 0
foreach probe vtm vtr vlm vlr vcol
  let design   = op1.design_$probe
  let cur_fast = abs(i(v.xfast.$probe))
  let cur_slow = abs(i(v.xslow.$probe))
  foreach copy fast slow
    let cur = cur_$copy
    meas tran final avg cur from=19u to=20u
    let error_pct = 100*(final/design - 1)
    echo "$copy ramp, $probe final $&final A, design $&design A, $&error_pct %"
    if abs(error_pct) > 10
      let dead_$copy = 1
    else
      let band = abs(cur/final - 1)
      meas tran tsettle when band=0.02 cross=last
      if tsettle > worst_$copy
        let worst_$copy = tsettle
      end
    end
  end
end

foreach copy fast slow
  if dead_$copy > 0
    echo "$copy ramp: a bias current is more than 10% from its design value, not started"
    let worst_$copy = t_end
  end
end
let startup_us      = worst_fast*1e6
let slow_startup_us = max(worst_slow - from_slow, 0)*1e6
echo "startup_us = $&startup_us"
echo "slow_startup_us = $&slow_startup_us"
.endc
.end
