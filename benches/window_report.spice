window_report: TM=10 window report of a dark column and of one at 160 LSB
* ---------------------------------------------------------------------------
* window_report.spice   TM=10 report of a dark and two lit columns
* ---------------------------------------------------------------------------
.include benches/row_sources.spice
.include benches/pixel.spice
.include analog/column.spice
* 1e15 ohm from every node to ground, 1 fA a volt, gives the diffusion
* nodes between two off devices a level. Without it the operating point
* failed at ss_cold and every event pass at t = 0 fell back to a transient
* solution, so that a codes run took over 30 minutes.
.option gmin=1e-15 rshunt=1e15

* Photo charge per column: dark, and column steps of 160 and 224 LSB at tt
.param charge_0 = 0
.param charge_1 = 0.399f
.param charge_2 = 0.5625f

* ---------------------------------------------------------------------------
* Three columns in gated mode
* ---------------------------------------------------------------------------
Xpixel_0 vdd 0 col_0 pixel_reset pixel_tx pixel_select pixel charge={charge_0} t_expose=0.6u
Xcolumn_0 vdd 0 vddd col_0 ramp pd sample precharge az skew gate_main_0 gate_rep_0
+ cmp_main_0 cmp_rep_0 column
Xpixel_1 vdd 0 col_1 pixel_reset pixel_tx pixel_select pixel charge={charge_1} t_expose=0.6u
Xcolumn_1 vdd 0 vddd col_1 ramp pd sample precharge az skew gate_main_1 gate_rep_1
+ cmp_main_1 cmp_rep_1 column
Xpixel_2 vdd 0 col_2 pixel_reset pixel_tx pixel_select pixel charge={charge_2} t_expose=0.6u
Xcolumn_2 vdd 0 vddd col_2 ramp pd sample precharge az skew gate_main_2 gate_rep_2
+ cmp_main_2 cmp_rep_2 column

Vtm1_0 tm1_0 0 {vddd}
Vtm0_0 tm0_0 0 0
Vtm1_1 tm1_1 0 {vddd}
Vtm0_1 tm0_1 0 0
Vtm1_2 tm1_2 0 {vddd}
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
save cmp_main_0 cmp_main_1 cmp_main_2 cmp_rep_0 cmp_rep_1 cmp_rep_2 code_0 code_1 code_2
tran 2n 12.45u

* Report of each column at the end of the row. Column 0 is dark, so its
* replica is tripped before the signal ramp, and it must read 0.
let column = 0
while column < 3
  meas tran report find v(code_$&column) at=12.44u
  echo "report_$&column = $&report"
  let column = column + 1
end
meas tran dark_report find v(code_0) at=12.44u
echo "dark_report_clocks = $&dark_report"

* Window of column 1 (160 LSB) on the transistors, as the window bench
* takes it, against its report
meas tran t_rep when v(cmp_rep_1)=0.9 fall=1 from=6.1103u
let main_from = t_rep + 19 * 20n
meas tran t_main when v(cmp_main_1)=0.9 fall=1 from=$&main_from
meas tran report_160 find v(code_1) at=12.44u
let window = (t_main - t_rep) / 20n
let error = report_160 - window
echo "window_clocks = $&window"
echo "report_clocks = $&report_160"
echo "report_error_clocks = $&error"
.endc
.end
