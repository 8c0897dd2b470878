pd_current: analog supply current in power-down
* ---------------------------------------------------------------------------
* pd_current.spice   column supply current in power-down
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
Vdd    vdd   0 {vdd}
Vddd   vddd  0 {vddd}

* ---------------------------------------------------------------------------
* Row controls
* ---------------------------------------------------------------------------
* The column wakes at cycle 0 and samples its tails over cycles 0 to 44
* (precharge over 0 to 34), as in a row, and is powered down again at
* cycle 50.
Vpd     pd_s     0 pwl(0 {vddd} {t_edge} {vddd} {t_edge + 0.2n} 0
+ {t_edge + 50*t_clock} 0 {t_edge + 50*t_clock + 0.2n} {vddd})
Vsample sample_s 0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vddd}
+ {t_edge + 45*t_clock} {vddd} {t_edge + 45*t_clock + 0.2n} 0)
Vpre    pre_s    0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} {vddd}
+ {t_edge + 35*t_clock} {vddd} {t_edge + 35*t_clock + 0.2n} 0)
Vaz     az        0 0
Vskew   skew      0 0
Vgm     gate_main 0 0
Vgr     gate_rep  0 0

* logic output impedance
Rpd     pd_s     pd        500
Rsample sample_s sample    500
Rpre    pre_s    precharge 500

* ---------------------------------------------------------------------------
* Ramp
* ---------------------------------------------------------------------------
Vramp  ramp_s 0    1.0
Rramp  ramp_s ramp 2k
Cramp  ramp   0    200f

* ---------------------------------------------------------------------------
* Pixel held in reset, and the column
* ---------------------------------------------------------------------------
* The pixel shares vdd, and its row is deselected with the power-down, since
* a selected follower would go on charging the floating column line.
Vrstg  pixel_reset  0 3.0
Vtx    pixel_tx     0 0
Vsel   pixel_select 0 pwl(0 0 {t_edge} 0 {t_edge + 1n} {vdd}
+ {t_edge + 50*t_clock} {vdd} {t_edge + 50*t_clock + 1n} 0)
Xpixel vdd 0 col pixel_reset pixel_tx pixel_select pixel

Xcolumn vdd 0 vddd col ramp pd sample precharge az skew gate_main gate_rep
+ cmp_main cmp_rep column
Ccm    cmp_main 0 5f
Ccr    cmp_rep  0 5f

* ---------------------------------------------------------------------------
* Average supply current, 2 to 3 us
* ---------------------------------------------------------------------------
.control
set num_threads=1
option method=gear
save i(vdd)
tran 2n 3u
let supply = -i(vdd)
meas tran supply_a avg supply from=2u to=3u
let pd_current_na = supply_a*1e9
echo "pd_current_na = $&pd_current_na"
.endc
.end
