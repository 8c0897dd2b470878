full_scale: double-sampled code near 1015 LSB, gated mode
* ---------------------------------------------------------------------------
* full_scale.spice   one column converting a 507 mV column step
* ---------------------------------------------------------------------------
.include benches/row_sources.spice
.include benches/pixel.spice
.include analog/column.spice
* 1e15 ohm from every node to ground, 1 fA a volt, gives the diffusion
* nodes between two off devices a level. Without it the operating point
* failed at ss_cold and every event pass at t = 0 fell back to a transient
* solution, so that a codes run took over 30 minutes.
.option gmin=1e-15 rshunt=1e15

* Photo charge for a column step near 507 mV (1015 LSB) at ss_cold, the
* corner of the largest step (about 1000 LSB at tt and 965 LSB at ff_hot).
* A larger step would reach the code's clamp of 1023 at ss_cold.
.param charge = 2.66f

* ---------------------------------------------------------------------------
* Column 0 at full scale
* ---------------------------------------------------------------------------
Xpixel_0 vdd 0 col_0 pixel_reset pixel_tx pixel_select pixel charge={charge} t_expose=0.6u
Xcolumn_0 vdd 0 vddd col_0 ramp pd_0 sample precharge az skew gate_main_0 gate_rep_0
+ cmp_main_0 cmp_rep_0 column

Vtm1_0 tm1_0 0 0
Vtm0_0 tm0_0 0 0

* Columns 1 and 2 of the logic are left idle, comparators held high
Vtm1_1 tm1_1 0 0
Vtm0_1 tm0_1 0 0
Vcm_1  cmp_main_1 0 {vddd}
Vcr_1  cmp_rep_1  0 {vddd}
Vtm1_2 tm1_2 0 0
Vtm0_2 tm0_2 0 0
Vcm_2  cmp_main_2 0 {vddd}
Vcr_2  cmp_rep_2  0 {vddd}

* Code as a number
Bcode_0 code_0 0 V = v(c0_0) + 2*v(c0_1) + 4*v(c0_2) + 8*v(c0_3) + 16*v(c0_4)
+ + 32*v(c0_5) + 64*v(c0_6) + 128*v(c0_7) + 256*v(c0_8) + 512*v(c0_9)

.control
set num_threads=1
save col_0 code_0 cmp_main_0
* Runs past the end of the signal ramp (cycle 1455) and the code latch
* after it. A 1 ns step: with 2 ns the error read 0.31 and 1.28 LSB at tt
* and ss_cold, with 1 ns 0.28 and 1.46, and with 0.5 ns 0.23 and 1.49
* (design notes 9).
tran 1n 29.23u

* Column level as each conversion resolves it: the mean over the 32 clocks
* before the main flip, and the lowest level during the signal ramp
meas tran flip_reset  when v(cmp_main_0)=0.9 fall=1 from=2.5503u
meas tran flip_signal when v(cmp_main_0)=0.9 fall=1 from=6.1103u
let reset_from = flip_reset - 0.64u
let signal_from = flip_signal - 0.64u
meas tran reset_0  avg v(col_0) from=$&reset_from to=$&flip_reset
meas tran signal_0 avg v(col_0) from=$&signal_from to=$&flip_signal
meas tran lowest_0 min v(col_0) from=6.1103u to=29.15u

* Code two clocks after the ramp end, by when the logic has latched the
* code of a main flip or, failing one, the clamp of 1023
meas tran code_0 find v(code_0) at=29.21u

* The ideal code saturates at 1023 like the converter. With mismatch the
* step spreads by about 2% (22 LSB at tt), and some seeds pass the top of
* the range.
let step_0 = (reset_0 - signal_0) / 0.5e-3
let ideal_0 = step_0
if ideal_0 > 1023
  let ideal_0 = 1023
end
let error_0 = code_0 - ideal_0
echo "column_reset_v = $&reset_0"
echo "column_signal_v = $&signal_0"
echo "column_lowest_v = $&lowest_0"
echo "column_step_lsb = $&step_0"
echo "code_lsb = $&code_0"
echo "ideal_lsb = $&ideal_0"
echo "code_error_lsb = $&error_0"
.endc
.end
