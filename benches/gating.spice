gating: gated minus ungated code for the same photo charge
* ---------------------------------------------------------------------------
* gating.spice   one row, TM = 00 beside TM = 01
* ---------------------------------------------------------------------------
.include benches/row_sources.spice
.include benches/pixel.spice
.include analog/column.spice
* 1e15 ohm from every node to ground, 1 fA a volt, gives the diffusion
* nodes between two off devices a level. Without it the operating point
* failed at ss_cold and every event pass at t = 0 fell back to a transient
* solution, so that a codes run took over 30 minutes.
.option gmin=1e-15 rshunt=1e15

* A step near 100 LSB puts the replica flip below phase 128 and the main
* flip above it, so the gated count carries into the MSB latch.
.param charge = 0.23f

* ---------------------------------------------------------------------------
* Column 0 gated, column 1 ungated
* ---------------------------------------------------------------------------
Xpixel_0 vdd 0 col_0 pixel_reset pixel_tx pixel_select pixel charge={charge} t_expose=0.6u
Xcolumn_0 vdd 0 vddd col_0 ramp pd_0 sample precharge az skew gate_main_0 gate_rep_0
+ cmp_main_0 cmp_rep_0 column
Xpixel_1 vdd 0 col_1 pixel_reset pixel_tx pixel_select pixel charge={charge} t_expose=0.6u
Xcolumn_1 vdd 0 vddd col_1 ramp pd_1 sample precharge az skew gate_main_1 gate_rep_1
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

* ---------------------------------------------------------------------------
* Codes as numbers
* ---------------------------------------------------------------------------
Bcode_0 code_0 0 V = v(c0_0) + 2*v(c0_1) + 4*v(c0_2) + 8*v(c0_3) + 16*v(c0_4)
+ + 32*v(c0_5) + 64*v(c0_6) + 128*v(c0_7) + 256*v(c0_8) + 512*v(c0_9)
Bcode_1 code_1 0 V = v(c1_0) + 2*v(c1_1) + 4*v(c1_2) + 8*v(c1_3) + 16*v(c1_4)
+ + 32*v(c1_5) + 64*v(c1_6) + 128*v(c1_7) + 256*v(c1_8) + 512*v(c1_9)

.control
set num_threads=1
save col_0 col_1 code_0 code_1 cmp_main_0 cmp_main_1
* Runs to cycle 590. The latest main flip the deck can give and still
* read: the signal ramp starts at cycle 303, a reset count at its 127
* saturation, two synchroniser clocks and a step of about 97 LSB put it
* near cycle 529, and its code is read 8 clocks later.
tran 2n 11.85u

* Column levels before the transfer (cycle 262) and before the signal ramp
* (cycle 302)
meas tran reset_0  find v(col_0) at=5.2503u
meas tran signal_0 find v(col_0) at=6.0303u

* Each code is read 8 clocks after its column's main flip in the signal
* conversion, once the logic has latched it, so that a flip too late for
* that fails the read.
meas tran flip_gated   when v(cmp_main_0)=0.9 fall=1 from=6.1103u
meas tran flip_ungated when v(cmp_main_1)=0.9 fall=1 from=6.1103u
let latched_gated   = flip_gated + 8 * 20n
let latched_ungated = flip_ungated + 8 * 20n
meas tran code_gated   find v(code_0) at=$&latched_gated
meas tran code_ungated find v(code_1) at=$&latched_ungated

let ideal      = (reset_0 - signal_0) / 0.5e-3
let difference = code_gated - code_ungated
echo "ideal_lsb = $&ideal"
echo "code_gated_lsb = $&code_gated"
echo "code_ungated_lsb = $&code_ungated"
echo "mode_difference_lsb = $&difference"
.endc
.end
