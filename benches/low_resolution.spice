low_resolution: lead and follower over a full-mode row and three low-resolution rows
* ---------------------------------------------------------------------------
* low_resolution.spice   column pair in full and low-resolution rows
* ---------------------------------------------------------------------------
.include benches/row_sources.spice
.include benches/pixel.spice
.include analog/column.spice
* 1e15 ohm from every node to ground, 1 fA a volt, gives the diffusion
* nodes between two off devices a level. Without it the operating point
* failed at ss_cold and every event pass at t = 0 fell back to a transient
* solution, so that a codes run took over 30 minutes.
.option gmin=1e-15 rshunt=1e15

* Same photo charge on both columns, a column step of 512 LSB at tt
.param charge = 1.285f

* ---------------------------------------------------------------------------
* Rows and straps
* ---------------------------------------------------------------------------
* Row 1 full mode, rows 2 to 4 low resolution: row 2 converts, row 3 is
* skipped and row 4 converts again after the skipped row's power-down. lr
* rises at cycle 1000 of row 1, after its conversion, and the row timer
* takes it at row 2's first clock. The pixels are emptied at cycle 263 of
* row 3, where the skipped row would have transferred, so that row 4 sees
* one row's charge like rows 1 and 2.
.param lr_after = {vddd}
.param lr_time  = {t_edge + 1000*t_clock}
.param strap_0  = {vddd}
.param strap_1  = 0
.param empty_again = {t_edge + (2*1463 + 263)*t_clock}

* ---------------------------------------------------------------------------
* Column 0 lead, column 1 follower
* ---------------------------------------------------------------------------
* Each column and its pixel draw vdd through their own meter, so the column
* load is counted where it is drawn. The switch drivers sit on vddd as logic
* and are not counted.
Vmeter_0 vdd vdd_0 0
Xpixel_0 vdd_0 0 col_0 pixel_reset pixel_tx pixel_select pixel charge={charge} t_expose=0.6u
+ period={t_row}
Xcolumn_0 vdd_0 0 vddd col_0 ramp pd_0 sample precharge az skew gate_main_0 gate_rep_0
+ cmp_main_0 cmp_rep_0 column

Vmeter_1 vdd vdd_1 0
Xpixel_1 vdd_1 0 col_1 pixel_reset pixel_tx pixel_select pixel charge={charge} t_expose=0.6u
+ period={t_row}
Xcolumn_1 vdd_1 0 vddd col_1 ramp pd_1 sample precharge az skew gate_main_1 gate_rep_1
+ cmp_main_1 cmp_rep_1 column

Vtm1_0 tm1_0 0 0
Vtm0_0 tm0_0 0 0
Vtm1_1 tm1_1 0 0
Vtm0_1 tm0_1 0 0

* Column 2 of the logic is left idle, comparators held high
Vtm1_2 tm1_2 0 0
Vtm0_2 tm0_2 0 0
Vcm_2  cmp_main_2 0 {vddd}
Vcr_2  cmp_rep_2  0 {vddd}

* ---------------------------------------------------------------------------
* Codes as numbers
* ---------------------------------------------------------------------------
Bcode_0 code_0 0 V = v(c0_0) + 2*v(c0_1) + 4*v(c0_2) + 8*v(c0_3) + 16*v(c0_4)
+ + 32*v(c0_5) + 64*v(c0_6) + 128*v(c0_7) + 256*v(c0_8) + 512*v(c0_9)
Bcode_1 code_1 0 V = v(c1_0) + 2*v(c1_1) + 4*v(c1_2) + 8*v(c1_3) + 16*v(c1_4)
+ + 32*v(c1_5) + 64*v(c1_6) + 128*v(c1_7) + 256*v(c1_8) + 512*v(c1_9)

* Row 1 starts from a long power-down, in which the preamps' input gates
* have leaked to ground
.ic v(xcolumn_0.xmain.g1)=0 v(xcolumn_0.xmain.g2)=0
+   v(xcolumn_0.xrep.g1)=0  v(xcolumn_0.xrep.g2)=0
+   v(xcolumn_1.xmain.g1)=0 v(xcolumn_1.xmain.g2)=0
+   v(xcolumn_1.xrep.g1)=0  v(xcolumn_1.xrep.g2)=0

.control
set num_threads=1
save col_0 cmp_main_0 cmp_main_1 code_0 code_1 pd_0 pd_1 vdd i(vmeter_0) i(vmeter_1)
* Runs two clocks past the end of row 4, so that every average below ends
* inside the run
tran 2n 117.14u

* Row starts, and the end of row 4 at the end of its cycle 1462
let t_clock = 20n
let row_1 = 50.25n
let row_2 = row_1 + 1463 * t_clock
let row_3 = row_2 + 1463 * t_clock
let row_4 = row_3 + 1463 * t_clock
let row_end = row_4 + 1463 * t_clock

* A min, max or avg window past the last timepoint reads 0 instead of
* failing, so the windows that end at row_end are measured only when the
* run got past it
let run_end = time[length(time) - 1]

* ---------------------------------------------------------------------------
* Lead codes, full mode (row 1) and low resolution (rows 2 and 4)
* ---------------------------------------------------------------------------
* Column level as each conversion resolves it: the mean over the 32 clocks
* before the main flip. Each code is read 8 clocks after its main flip.
* A flip is searched for only up to cycle 1452 of its row, the last whose
* code the logic latches before the ramp ends, so that a later flip fails
* the read instead of finding the next row's flip or an old code.
let window = 32 * t_clock
let latch_time = 8 * t_clock

let reset_from = row_1 + 125 * t_clock + 0.05n
let reset_to = row_1 + 253 * t_clock
let signal_from = row_1 + 303 * t_clock + 0.05n
let signal_to = row_1 + 1452 * t_clock
meas tran flip_reset_full when v(cmp_main_0)=0.9 fall=1 from=$&reset_from to=$&reset_to
meas tran flip_full when v(cmp_main_0)=0.9 fall=1 from=$&signal_from to=$&signal_to
meas tran flip_follower_full when v(cmp_main_1)=0.9 fall=1 from=$&signal_from to=$&signal_to
let level_from = flip_reset_full - window
meas tran reset_level_full avg v(col_0) from=$&level_from to=$&flip_reset_full
let level_from = flip_full - window
meas tran signal_level_full avg v(col_0) from=$&level_from to=$&flip_full
let latched = flip_full + latch_time
meas tran code_full find v(code_0) at=$&latched
let latched = flip_follower_full + latch_time
meas tran code_follower_full find v(code_1) at=$&latched
let ideal_full = (reset_level_full - signal_level_full) / 0.5e-3

let reset_from = row_2 + 125 * t_clock + 0.05n
let reset_to = row_2 + 253 * t_clock
let signal_from = row_2 + 303 * t_clock + 0.05n
let signal_to = row_2 + 1452 * t_clock
meas tran flip_reset_lr when v(cmp_main_0)=0.9 fall=1 from=$&reset_from to=$&reset_to
meas tran flip_lr when v(cmp_main_0)=0.9 fall=1 from=$&signal_from to=$&signal_to
let level_from = flip_reset_lr - window
meas tran reset_level_lr avg v(col_0) from=$&level_from to=$&flip_reset_lr
let level_from = flip_lr - window
meas tran signal_level_lr avg v(col_0) from=$&level_from to=$&flip_lr
let latched_lr = flip_lr + latch_time
meas tran code_lr find v(code_0) at=$&latched_lr
let ideal_lr = (reset_level_lr - signal_level_lr) / 0.5e-3

let reset_from = row_4 + 125 * t_clock + 0.05n
let reset_to = row_4 + 253 * t_clock
let signal_from = row_4 + 303 * t_clock + 0.05n
let signal_to = row_4 + 1452 * t_clock
meas tran flip_reset_wake when v(cmp_main_0)=0.9 fall=1 from=$&reset_from to=$&reset_to
meas tran flip_wake when v(cmp_main_0)=0.9 fall=1 from=$&signal_from to=$&signal_to
let level_from = flip_reset_wake - window
meas tran reset_level_wake avg v(col_0) from=$&level_from to=$&flip_reset_wake
let level_from = flip_wake - window
meas tran signal_level_wake avg v(col_0) from=$&level_from to=$&flip_wake
let latched_wake = flip_wake + latch_time
meas tran code_wake find v(code_0) at=$&latched_wake
let ideal_wake = (reset_level_wake - signal_level_wake) / 0.5e-3

* Each code against its own row's column step, so that a step that differs
* between rows by a fraction of an LSB (the pixel's reset level moves by
* about 2 mV from row to row) does not read as a change of the converter.
* lr_code_difference_lsb is the worst, over the two low-resolution rows (the
* one straight after full mode and the one after the skipped row's
* power-down), of its code error minus the full-mode row's.
let error_full = code_full - ideal_full
let error_lr = code_lr - ideal_lr
let error_wake = code_wake - ideal_wake
let lr_difference = error_lr - error_full
let wake_difference = error_wake - error_full
if abs(wake_difference) > abs(lr_difference)
  let lr_difference = wake_difference
end
let raw_lr_difference = code_lr - code_full
let raw_wake_difference = code_wake - code_full
echo "lead_code_full_lsb = $&code_full"
echo "lead_code_lr_lsb = $&code_lr"
echo "lead_code_wake_lsb = $&code_wake"
echo "ideal_full_lsb = $&ideal_full"
echo "ideal_lr_lsb = $&ideal_lr"
echo "ideal_wake_lsb = $&ideal_wake"
echo "code_error_full_lsb = $&error_full"
echo "code_error_lr_lsb = $&error_lr"
echo "code_error_wake_lsb = $&error_wake"
echo "follower_code_full_lsb = $&code_follower_full"
echo "code_difference_lr_lsb = $&raw_lr_difference"
echo "code_difference_wake_lsb = $&raw_wake_difference"
echo "lr_code_difference_lsb = $&lr_difference"

* ---------------------------------------------------------------------------
* Follower output and held codes
* ---------------------------------------------------------------------------
* The follower is watched from column 0's row-2 latch to the end of row 4,
* and column 0's code over the skipped row 3
let follow = v(code_1) - v(code_0)
meas tran follow_latched find follow at=$&latched_lr
meas tran follow_wake find follow at=$&latched_wake
echo "follower_latched_difference_lsb = $&follow_latched"
echo "follower_wake_difference_lsb = $&follow_wake"
if run_end > row_end
  meas tran follow_high max follow from=$&latched_lr to=$&row_end
  meas tran follow_low min follow from=$&latched_lr to=$&row_end
  let follow_worst = follow_high
  if abs(follow_low) > abs(follow_high)
    let follow_worst = follow_low
  end
  meas tran held_high max v(code_0) from=$&latched_lr to=$&row_4
  meas tran held_low min v(code_0) from=$&latched_lr to=$&row_4
  let held_change = held_high - held_low
  echo "follower_code_difference_lsb = $&follow_worst"
  echo "held_code_change_lsb = $&held_change"
end

* ---------------------------------------------------------------------------
* Power-down of the follower (rows 2 to 4) and of its lead (row 3)
* ---------------------------------------------------------------------------
* pd is registered at the row's first clock, so each check starts 2 ns
* after it. The follower's pd must stay low over row 1, where lr rises,
* and its lead's over row 4.
if run_end > row_end
  let pd_from = row_1 + 2n
  meas tran pd_follower_full_max_v max v(pd_1) from=$&pd_from to=$&row_2
  let pd_from = row_2 + 2n
  meas tran pd_follower_min_v min v(pd_1) from=$&pd_from to=$&row_end
  let pd_from = row_3 + 2n
  meas tran pd_lead_min_v min v(pd_0) from=$&pd_from to=$&row_4
  let pd_from = row_4 + 2n
  meas tran pd_lead_wake_max_v max v(pd_0) from=$&pd_from to=$&row_end
  echo "pd_follower_full_max_v = $&pd_follower_full_max_v"
  echo "pd_follower_min_v = $&pd_follower_min_v"
  echo "pd_lead_min_v = $&pd_lead_min_v"
  echo "pd_lead_wake_max_v = $&pd_lead_wake_max_v"
end

* ---------------------------------------------------------------------------
* Analog supply power of the pair
* ---------------------------------------------------------------------------
* Steady low-resolution rows are a skipped row and a converting row that
* wakes from its power-down (rows 3 and 4). Steady full-mode rows follow
* one another without a power-down, like column 0's row 2, whose analog
* runs exactly as in full mode. So lr_power_pct is the pair's average over
* rows 3 and 4 as a share of twice column 0's row-2 average, the pair over
* two full-mode rows. first_lr_power_pct takes rows 2 and 3 against the
* pair's row 1, the change from full mode after a long power-down. The
* figures are printed only when every signal conversion was found in its
* row, because a column that never flips keeps its main tail on.
let lead_supply = i(vmeter_0)
let follower_supply = i(vmeter_1)
let pair_supply = lead_supply + follower_supply
let lead_power = lead_supply * v(vdd)
let follower_power = follower_supply * v(vdd)
let pair_power = pair_supply * v(vdd)
if run_end > row_end & flip_full > row_1 & flip_follower_full > row_1 & flip_lr > row_2 & flip_wake > row_4
  meas tran full_pair_w avg pair_power from=$&row_1 to=$&row_2
  meas tran first_lr_pair_w avg pair_power from=$&row_2 to=$&row_4
  meas tran lr_pair_w avg pair_power from=$&row_3 to=$&row_end
  meas tran lead_full_w avg lead_power from=$&row_1 to=$&row_2
  meas tran lead_steady_w avg lead_power from=$&row_2 to=$&row_3
  meas tran lead_pd_w avg lead_power from=$&row_3 to=$&row_4
  meas tran lead_wake_w avg lead_power from=$&row_4 to=$&row_end
  meas tran follower_first_pd_w avg follower_power from=$&row_2 to=$&row_3
  meas tran follower_pd_w avg follower_power from=$&row_3 to=$&row_end
  let full_pair_power_uw = full_pair_w * 1e6
  let steady_full_pair_power_uw = 2 * lead_steady_w * 1e6
  let lr_pair_power_uw = lr_pair_w * 1e6
  let lead_full_power_uw = lead_full_w * 1e6
  let lead_steady_power_uw = lead_steady_w * 1e6
  let lead_pd_power_uw = lead_pd_w * 1e6
  let lead_wake_power_uw = lead_wake_w * 1e6
  let follower_first_pd_power_uw = follower_first_pd_w * 1e6
  let follower_pd_power_uw = follower_pd_w * 1e6
  let lr_power_pct = 100 * lr_pair_w / (2 * lead_steady_w)
  let first_lr_power_pct = 100 * first_lr_pair_w / full_pair_w
  echo "full_pair_power_uw = $&full_pair_power_uw"
  echo "steady_full_pair_power_uw = $&steady_full_pair_power_uw"
  echo "lr_pair_power_uw = $&lr_pair_power_uw"
  echo "lead_full_power_uw = $&lead_full_power_uw"
  echo "lead_steady_power_uw = $&lead_steady_power_uw"
  echo "lead_pd_power_uw = $&lead_pd_power_uw"
  echo "lead_wake_power_uw = $&lead_wake_power_uw"
  echo "follower_first_pd_power_uw = $&follower_first_pd_power_uw"
  echo "follower_pd_power_uw = $&follower_pd_power_uw"
  echo "lr_power_pct = $&lr_power_pct"
  echo "first_lr_power_pct = $&first_lr_power_pct"
end

* Supply currents for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata pair_supply.txt pair_supply lead_supply follower_supply
.endc
.end
