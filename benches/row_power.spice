row_power: row-average analog power, gated against ungated, at mid-scale
* ---------------------------------------------------------------------------
* row_power.spice   whole-row column power, TM = 00 beside TM = 01
* ---------------------------------------------------------------------------
.include benches/row_sources.spice
.include benches/pixel.spice
.include analog/column.spice
* 1e15 ohm from every node to ground, 1 fA a volt, gives the diffusion
* nodes between two off devices a level. Without it the operating point
* failed at ss_cold and every event pass at t = 0 fell back to a transient
* solution, so that a codes run took over 30 minutes.
.option gmin=1e-15 rshunt=1e15

* Photo charge for a column step of 512 LSB at tt, mid-scale
.param charge = 1.285f

* ---------------------------------------------------------------------------
* Column 0 gated, column 1 ungated, each on its own supply meter
* ---------------------------------------------------------------------------
* Each column and its pixel draw vdd through their own meter, so the column
* load is counted where the pixel draws it. The switch drivers on vddd are
* logic and are not counted.
Vmeter_0 vdd vdd_0 0
Vmeter_1 vdd vdd_1 0

Xpixel_0 vdd_0 0 col_0 pixel_reset pixel_tx pixel_select pixel charge={charge} t_expose=0.6u
Xcolumn_0 vdd_0 0 vddd col_0 ramp pd_0 sample precharge az skew gate_main_0 gate_rep_0
+ cmp_main_0 cmp_rep_0 column
Xpixel_1 vdd_1 0 col_1 pixel_reset pixel_tx pixel_select pixel charge={charge} t_expose=0.6u
Xcolumn_1 vdd_1 0 vddd col_1 ramp pd_1 sample precharge az skew gate_main_1 gate_rep_1
+ cmp_main_1 cmp_rep_1 column

Vtm1_0 tm1_0 0 0
Vtm0_0 tm0_0 0 0
Vtm1_1 tm1_1 0 0
Vtm0_1 tm0_1 0 {vddd}

* Column 2 of the logic is left idle, comparators held high
Vtm1_2 tm1_2 0 0
Vtm0_2 tm0_2 0 0
Vcm_2  cmp_main_2 0 {vddd}
Vcr_2  cmp_rep_2  0 {vddd}

* Codes as numbers
Bcode_0 code_0 0 V = v(c0_0) + 2*v(c0_1) + 4*v(c0_2) + 8*v(c0_3) + 16*v(c0_4)
+ + 32*v(c0_5) + 64*v(c0_6) + 128*v(c0_7) + 256*v(c0_8) + 512*v(c0_9)
Bcode_1 code_1 0 V = v(c1_0) + 2*v(c1_1) + 4*v(c1_2) + 8*v(c1_3) + 16*v(c1_4)
+ + 32*v(c1_5) + 64*v(c1_6) + 128*v(c1_7) + 256*v(c1_8) + 512*v(c1_9)

* The row starts from a long power-down, in which the preamps' input gates
* have leaked to ground
.ic v(xcolumn_0.xmain.g1)=0 v(xcolumn_0.xmain.g2)=0
+   v(xcolumn_0.xrep.g1)=0  v(xcolumn_0.xrep.g2)=0
+   v(xcolumn_1.xmain.g1)=0 v(xcolumn_1.xmain.g2)=0
+   v(xcolumn_1.xrep.g1)=0  v(xcolumn_1.xrep.g2)=0

.control
set num_threads=1
save i(vmeter_0) i(vmeter_1) vdd sample cmp_main_0 cmp_rep_0 cmp_main_1 code_0 code_1
* Runs to cycle 1466, three clocks into the next row. The next row's first
* clock closes the row, and a flip as late as the ramp end (cycle 1455) is
* still read 8 clocks later.
tran 2n 29.38u

let t_edge     = 50.25e-9
let t_clock    = 20e-9
let ramp_start = t_edge + 303 * t_clock
let ramp_end   = t_edge + 1455 * t_clock

* Row bounds
meas tran row_start when v(sample)=0.9 rise=1
meas tran row_end   when v(sample)=0.9 rise=2

* Flips in the signal ramp. The gated main flip is looked for from 19
* clocks after the replica flip, where the logic first arms its stop,
* because the main output can dip while its tail recovers.
meas tran flip_replica when v(cmp_rep_0)=0.9 fall=1 from=$&ramp_start to=$&ramp_end
let main_from = flip_replica + 19 * t_clock
meas tran flip_gated   when v(cmp_main_0)=0.9 fall=1 from=$&main_from to=$&ramp_end
meas tran flip_ungated when v(cmp_main_1)=0.9 fall=1 from=$&ramp_start to=$&ramp_end

* Each code is read 8 clocks after its column's main flip, once the logic
* has latched it, so that a flip too late for that fails the read.
let latched_gated   = flip_gated + 8 * t_clock
let latched_ungated = flip_ungated + 8 * t_clock
meas tran code_gated   find v(code_0) at=$&latched_gated
meas tran code_ungated find v(code_1) at=$&latched_ungated

* What each figure is averaged over:
*   gated_power_uw, ungated_power_uw  the row, first clock to the next row's first clock
*   gating_saving_pct                 the ratio of those two row averages
*   main_channel_saving_ua            ramp start + 20 clocks to replica flip - 10 clocks
*   both_channels_saving_ua           later main flip + 20 clocks to ramp end - 2 clocks
*   main_gated_row_pct                gated clocks from the flips over the 1463-clock row
*   codes and flip cycles             single reads, no average

* Row energy, summed over the parts before and after each column's main
* flip, so that a column that never flips gives no power
let drawn_0 = i(vmeter_0) * v(vdd)
let drawn_1 = i(vmeter_1) * v(vdd)
meas tran gated_early   integ drawn_0 from=$&row_start to=$&flip_gated
meas tran gated_late    integ drawn_0 from=$&flip_gated to=$&row_end
meas tran ungated_early integ drawn_1 from=$&row_start to=$&flip_ungated
meas tran ungated_late  integ drawn_1 from=$&flip_ungated to=$&row_end
let row_time         = row_end - row_start
let gated_power_uw   = 1e6 * (gated_early + gated_late) / row_time
let ungated_power_uw = 1e6 * (ungated_early + ungated_late) / row_time
let saving_pct       = 100 * (ungated_power_uw - gated_power_uw) / ungated_power_uw

* Current that gating saves in each gated state
let channel_saving = i(vmeter_1) - i(vmeter_0)
let before_from = ramp_start + 20 * t_clock
let before_to   = flip_replica - 10 * t_clock
let after_from  = flip_gated
if flip_ungated > flip_gated
  let after_from = flip_ungated
end
let after_from = after_from + 20 * t_clock
let after_to   = ramp_end - 2 * t_clock
meas tran main_saving avg channel_saving from=$&before_from to=$&before_to
meas tran both_saving avg channel_saving from=$&after_from to=$&after_to
let main_saving_ua = 1e6 * main_saving
let both_saving_ua = 1e6 * both_saving

* Gated share of the row. Gating starts and ends the same number of edges
* after the ramp start, the flips and the ramp end, so those delays cancel.
let replica_cycle = (flip_replica - t_edge) / t_clock
let main_cycle    = (flip_gated - t_edge) / t_clock
let gated_clocks  = (replica_cycle - 303) + (1455 - main_cycle)
let gated_row_pct = 100 * gated_clocks / 1463

echo "gated_power_uw = $&gated_power_uw"
echo "ungated_power_uw = $&ungated_power_uw"
echo "gating_saving_pct = $&saving_pct"
echo "code_gated_lsb = $&code_gated"
echo "code_ungated_lsb = $&code_ungated"
echo "replica_flip_cycle = $&replica_cycle"
echo "main_flip_cycle = $&main_cycle"
echo "main_gated_row_pct = $&gated_row_pct"
echo "main_channel_saving_ua = $&main_saving_ua"
echo "both_channels_saving_ua = $&both_saving_ua"
.endc
.end
