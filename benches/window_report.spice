window_report: TM=10 window report of a dark column and of one at 160 LSB
* ---------------------------------------------------------------------------
* window_report.spice   TM=10 report of a dark and a lit column
* ---------------------------------------------------------------------------
.include benches/row_sources.spice
.include benches/pixel.spice
.include analog/column.spice
* 1e15 ohm from every node to ground, 1 fA a volt, gives the diffusion
* nodes between two off devices a level. Without it the operating point
* failed at ss_cold and every event pass at t = 0 fell back to a transient
* solution, so that a codes run took over 30 minutes.
.option gmin=1e-15 rshunt=1e15

* Photo charge per column: dark, and a column step of 160 LSB at tt
.param charge_0 = 0
.param charge_1 = 0.399f

* ---------------------------------------------------------------------------
* Two columns in gated mode
* ---------------------------------------------------------------------------
Xpixel_0 vdd 0 col_0 pixel_reset pixel_tx pixel_select pixel charge={charge_0} t_expose=0.6u
Xcolumn_0 vdd 0 vddd col_0 ramp pd_0 sample precharge az skew gate_main_0 gate_rep_0
+ cmp_main_0 cmp_rep_0 column
Xpixel_1 vdd 0 col_1 pixel_reset pixel_tx pixel_select pixel charge={charge_1} t_expose=0.6u
Xcolumn_1 vdd 0 vddd col_1 ramp pd_1 sample precharge az skew gate_main_1 gate_rep_1
+ cmp_main_1 cmp_rep_1 column

Vtm1_0 tm1_0 0 {vddd}
Vtm0_0 tm0_0 0 0
Vtm1_1 tm1_1 0 {vddd}
Vtm0_1 tm0_1 0 0

* Column 2 of the logic is left idle, comparators held high
Vtm1_2 tm1_2 0 0
Vtm0_2 tm0_2 0 0
Vcm_2  cmp_main_2 0 {vddd}
Vcr_2  cmp_rep_2  0 {vddd}

* Codes as numbers, from the logic's 0/1 outputs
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
save cmp_main_1 cmp_rep_1 code_0 code_1
* Runs past the end of the signal ramp (cycle 1455) and the latch after it.
* A conversion whose main flip never stops the count writes its report only
* there, so a report read earlier could be the register's reset value.
tran 2n 29.23u

* Reports two clocks after the ramp end. Column 0 is dark, so its replica is
* tripped before the signal ramp, and it must read 0. A replica that never
* trips reads 127.
let column = 0
while column < 2
  meas tran report find v(code_$&column) at=29.21u
  echo "report_$&column = $&report"
  let column = column + 1
end
meas tran dark_report find v(code_0) at=29.21u
echo "dark_report_clocks = $&dark_report"

* Window of column 1 (160 LSB) on the transistors, as the window bench
* takes it, against its report
meas tran t_rep when v(cmp_rep_1)=0.9 fall=1 from=6.1103u
let main_from = t_rep + 19 * 20n
meas tran t_main when v(cmp_main_1)=0.9 fall=1 from=$&main_from
meas tran report_160 find v(code_1) at=29.21u
let window = (t_main - t_rep) / 20n
let error = report_160 - window
echo "window_clocks = $&window"
echo "report_clocks = $&report_160"
echo "report_error_clocks = $&error"
.endc
.end
