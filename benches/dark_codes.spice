dark_codes: double-sampled codes of dark pixels, replica held at its threshold
* ---------------------------------------------------------------------------
* dark_codes.spice   three dark columns converting one row, TM = 00
* ---------------------------------------------------------------------------
.include benches/row_sources.spice
.include benches/pixel.spice
.include analog/column.spice
* 1e15 ohm from every node to ground, 1 fA a volt, gives the diffusion
* nodes between two off devices a level. Without it the operating point
* failed at ss_cold and every event pass at t = 0 fell back to a transient
* solution, so that a codes run took over 30 minutes.
.option gmin=1e-15 rshunt=1e15

* No photo charge and two small ones, for column steps of about 9 to 25 LSB.
* The replica's threshold (33 to 44 mV) then lies near the 32 mV ramp top,
* where the ramp holds over cycles 100 to 125 and 253 to 303, so these
* columns also hold the replica at its threshold while the ramp stands.
.param charge_0 = 0
.param charge_1 = 0.02f
.param charge_2 = 0.04f

* ---------------------------------------------------------------------------
* Three columns in gated mode
* ---------------------------------------------------------------------------
Xpixel_0 vdd 0 col_0 pixel_reset pixel_tx pixel_select pixel charge={charge_0} t_expose=0.6u
Xcolumn_0 vdd 0 vddd col_0 ramp pd_0 sample precharge az skew gate_main_0 gate_rep_0
+ cmp_main_0 cmp_rep_0 column
Xpixel_1 vdd 0 col_1 pixel_reset pixel_tx pixel_select pixel charge={charge_1} t_expose=0.6u
Xcolumn_1 vdd 0 vddd col_1 ramp pd_1 sample precharge az skew gate_main_1 gate_rep_1
+ cmp_main_1 cmp_rep_1 column
Xpixel_2 vdd 0 col_2 pixel_reset pixel_tx pixel_select pixel charge={charge_2} t_expose=0.6u
Xcolumn_2 vdd 0 vddd col_2 ramp pd_2 sample precharge az skew gate_main_2 gate_rep_2
+ cmp_main_2 cmp_rep_2 column

Vtm1_0 tm1_0 0 0
Vtm0_0 tm0_0 0 0
Vtm1_1 tm1_1 0 0
Vtm0_1 tm0_1 0 0
Vtm1_2 tm1_2 0 0
Vtm0_2 tm0_2 0 0

* Codes as numbers, from the logic's 0/1 outputs
Bcode_0 code_0 0 V = v(c0_0) + 2*v(c0_1) + 4*v(c0_2) + 8*v(c0_3) + 16*v(c0_4)
+ + 32*v(c0_5) + 64*v(c0_6) + 128*v(c0_7) + 256*v(c0_8) + 512*v(c0_9)
Bcode_1 code_1 0 V = v(c1_0) + 2*v(c1_1) + 4*v(c1_2) + 8*v(c1_3) + 16*v(c1_4)
+ + 32*v(c1_5) + 64*v(c1_6) + 128*v(c1_7) + 256*v(c1_8) + 512*v(c1_9)
Bcode_2 code_2 0 V = v(c2_0) + 2*v(c2_1) + 4*v(c2_2) + 8*v(c2_3) + 16*v(c2_4)
+ + 32*v(c2_5) + 64*v(c2_6) + 128*v(c2_7) + 256*v(c2_8) + 512*v(c2_9)

* The row starts from a long power-down, in which the preamps' input gates
* have leaked to ground
.ic v(xcolumn_0.xmain.g1)=0 v(xcolumn_0.xmain.g2)=0
+   v(xcolumn_0.xrep.g1)=0  v(xcolumn_0.xrep.g2)=0
+   v(xcolumn_1.xmain.g1)=0 v(xcolumn_1.xmain.g2)=0
+   v(xcolumn_1.xrep.g1)=0  v(xcolumn_1.xrep.g2)=0
+   v(xcolumn_2.xmain.g1)=0 v(xcolumn_2.xmain.g2)=0
+   v(xcolumn_2.xrep.g1)=0  v(xcolumn_2.xrep.g2)=0

.control
set num_threads=1
save col_0 col_1 col_2 cmp_main_0 cmp_main_1 cmp_main_2 code_0 code_1 code_2
+ cmp_rep_0 cmp_rep_1 cmp_rep_2
* Runs to cycle 480. The latest main flip the deck can give and still
* read: the signal ramp starts at cycle 303, a reset count at its 127
* saturation, two synchroniser clocks and a step of about 25 LSB put it
* near cycle 457, and its code is read 8 clocks later.
tran 2n 9.65u
wrdata replica.txt cmp_rep_0 cmp_rep_1 cmp_rep_2

* Column level as each conversion resolves it: the mean over the 32 clocks
* before the main flip. Reading it at fixed times catches the kick of the
* ramp's return to its top and the comparators' own swings instead.
* Each code is read 8 clocks after its main flip, once the logic has
* latched it, so that a flip too late for that fails the read.
let window = 0.64u
let latch_time = 8 * 20n
let column = 0
while column < 3
  meas tran flip_reset when v(cmp_main_$&column)=0.9 fall=1 from=2.5503u
  meas tran flip_signal when v(cmp_main_$&column)=0.9 fall=1 from=6.1103u
  let reset_from = flip_reset - window
  let signal_from = flip_signal - window
  meas tran reset_level avg v(col_$&column) from=$&reset_from to=$&flip_reset
  meas tran signal_level avg v(col_$&column) from=$&signal_from to=$&flip_signal
  let latched = flip_signal + latch_time
  meas tran code find v(code_$&column) at=$&latched
  let ideal = (reset_level - signal_level) / 0.5e-3
  let error = code - ideal
  echo "code_lsb = $&code"
  echo "ideal_lsb = $&ideal"
  echo "code_error_lsb = $&error"
  let column = column + 1
end
.endc
.end
