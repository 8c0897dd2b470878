codes: double-sampled codes at 96, 160 and 224 LSB, gated mode
* ---------------------------------------------------------------------------
* codes.spice   three columns converting one row, TM = 00
* ---------------------------------------------------------------------------
.include benches/row_sources.spice
.include benches/pixel.spice
.include analog/column.spice
.option gmin=1e-15

* Photo charge per column, for column steps near 48, 80 and 112 mV
.param charge_0 = 0.245f
.param charge_1 = 0.408f
.param charge_2 = 0.571f

* ---------------------------------------------------------------------------
* Three columns in gated mode
* ---------------------------------------------------------------------------
Xpixel_0 vdd 0 col_0 pixel_reset pixel_tx pixel_select pixel charge={charge_0} t_expose=0.6u
Xcolumn_0 vdd 0 vddd col_0 ramp pd sample az skew gate_main_0 gate_rep_0
+ cmp_main_0 cmp_rep_0 column
Xpixel_1 vdd 0 col_1 pixel_reset pixel_tx pixel_select pixel charge={charge_1} t_expose=0.6u
Xcolumn_1 vdd 0 vddd col_1 ramp pd sample az skew gate_main_1 gate_rep_1
+ cmp_main_1 cmp_rep_1 column
Xpixel_2 vdd 0 col_2 pixel_reset pixel_tx pixel_select pixel charge={charge_2} t_expose=0.6u
Xcolumn_2 vdd 0 vddd col_2 ramp pd sample az skew gate_main_2 gate_rep_2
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

.control
set num_threads=1
save az pd sample ramp gate_main_0 gate_rep_0 xcolumn_0.out_main xcolumn_0.out_rep col_0 col_1 col_2 cmp_main_0 cmp_rep_0 cmp_main_1 cmp_rep_1 cmp_main_2 cmp_rep_2
+ code_0 code_1 code_2
* Runs to cycle 620, past the main flip of the largest code
tran 2n 12.45u
wrdata debug.txt v(col_0) v(cmp_main_0) v(cmp_rep_0) v(code_0) v(az) v(gate_main_0) v(gate_rep_0) v(ramp) v(pd) v(sample) v(xcolumn_0.out_main) v(xcolumn_0.out_rep)

* Column levels, just before the transfer (cycle 262) and before the signal
* ramp (cycle 302)
meas tran reset_0  find v(col_0) at=5.2503u
meas tran signal_0 find v(col_0) at=6.0303u
meas tran reset_1  find v(col_1) at=5.2503u
meas tran signal_1 find v(col_1) at=6.0303u
meas tran reset_2  find v(col_2) at=5.2503u
meas tran signal_2 find v(col_2) at=6.0303u

meas tran code_0 find v(code_0) at=12.44u
meas tran code_1 find v(code_1) at=12.44u
meas tran code_2 find v(code_2) at=12.44u

let ideal_0 = (reset_0 - signal_0) / 0.5e-3
let ideal_1 = (reset_1 - signal_1) / 0.5e-3
let ideal_2 = (reset_2 - signal_2) / 0.5e-3
let error_0 = code_0 - ideal_0
let error_1 = code_1 - ideal_1
let error_2 = code_2 - ideal_2

echo "code_lsb = $&code_0"
echo "ideal_lsb = $&ideal_0"
echo "code_error_lsb = $&error_0"
echo "code_lsb = $&code_1"
echo "ideal_lsb = $&ideal_1"
echo "code_error_lsb = $&error_1"
echo "code_lsb = $&code_2"
echo "ideal_lsb = $&ideal_2"
echo "code_error_lsb = $&error_2"
.endc
.end
