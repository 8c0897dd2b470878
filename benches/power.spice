power: analog power per column, all blocks on
* ---------------------------------------------------------------------------
* power.spice   column supply power with every block on
* ---------------------------------------------------------------------------
.include benches/pixel.spice
.include analog/column.spice
* 1e15 ohm from every node to ground, 1 fA a volt, gives the diffusion
* nodes between two off devices a level. Without it the operating point
* failed at ss_cold and every event pass at t = 0 fell back to a transient
* solution, so that a codes run took over 30 minutes.
.option gmin=1e-15 rshunt=1e15

.param t_edge  = 50.25n
.param t_clock = 20n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The pixel shares vdd, so the column load current is counted where it is
* drawn.
Vdd    vdd   0 {vdd}
Vddd   vddd  0 {vddd}

* ---------------------------------------------------------------------------
* Row controls on the column's schedule
* ---------------------------------------------------------------------------
* pd falls at cycle 0, sample over cycles 0 to 44, precharge over 0 to 34,
* az over 50 to 99, skew from 103 and the ramp step from 106. No tail is gated.
Vpd     pd_s     0 pwl(0 {vddd} {t_edge} {vddd} {t_edge + 0.2n} 0)
Vsample sample_s 0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vddd}
+ {t_edge + 45*t_clock} {vddd} {t_edge + 45*t_clock + 0.2n} 0)
Vpre    pre_s    0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vddd}
+ {t_edge + 35*t_clock} {vddd} {t_edge + 35*t_clock + 0.2n} 0)
Vaz     az_s     0 pwl(0 0 {t_edge + 50*t_clock} 0 {t_edge + 50*t_clock + 0.2n} {vddd}
+ {t_edge + 100*t_clock} {vddd} {t_edge + 100*t_clock + 0.2n} 0)
Vskew   skew_s   0 pwl(0 0 {t_edge + 103*t_clock} 0 {t_edge + 103*t_clock + 0.2n} {vddd})
Vgm     gate_main 0 0
Vgr     gate_rep  0 0

* logic output impedance
Rpd     pd_s     pd        500
Rsample sample_s sample    500
Rpre    pre_s    precharge 500
Raz     az_s     az        500
Rskew   skew_s   skew      500

* ---------------------------------------------------------------------------
* Ramp
* ---------------------------------------------------------------------------
* The step is 60 mV rather than the 32 mV ramp top, so that the replica is
* clear of its offset and both second stages conduct, as ahead of a crossing.
Vramp  ramp_s 0 pwl(0 1.0 {t_edge + 106*t_clock} 1.0 {t_edge + 106*t_clock + 40n} 1.060)
Rramp  ramp_s ramp 2k
Cramp  ramp   0    200f

* ---------------------------------------------------------------------------
* Pixel held in reset, and the column
* ---------------------------------------------------------------------------
Vrstg  pixel_reset  0 3.0
Vtx    pixel_tx     0 0
Vsel   pixel_select 0 {vdd}
Xpixel vdd 0 col pixel_reset pixel_tx pixel_select pixel

Xcolumn vdd 0 vddd col ramp pd sample precharge az skew gate_main gate_rep
+ cmp_main cmp_rep column
Ccm    cmp_main 0 5f
Ccr    cmp_rep  0 5f

* ---------------------------------------------------------------------------
* Average power, cycles 125 to 139
* ---------------------------------------------------------------------------
* The main output crosses the second stage's trip point about 10 clocks
* after the ramp step, which draws about 17 uA for 5 to 10 clocks, so the
* average starts 19 clocks after the step.
.control
set num_threads=1
option method=gear
save i(vdd) v(vdd)
tran 1n 2.85u
let supply = -i(vdd)
let drawn  = supply*v(vdd)
meas tran supply_a avg supply from=2.55025u to=2.83025u
let supply_ua = supply_a*1e6
meas tran power_w avg drawn from=2.55025u to=2.83025u
let power_uw  = power_w*1e6
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
.endc
.end
