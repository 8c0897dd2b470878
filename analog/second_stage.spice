* ---------------------------------------------------------------------------
* second_stage.spice   gain stage, level restore and output inverter
* ---------------------------------------------------------------------------
.subckt second_stage vdd vss vxs in vbp pd out

* ---------------------------------------------------------------------------
* Common-source stage on vxs
* ---------------------------------------------------------------------------
* W/L 16 trips within 30 mV of the balance level. At full scale the common
* source of the pair sits only 0.2 V above the mirror at ff_hot, and a trip
* point 0.15 V above the balance level (W/L 2) put the output-side device in
* triode at the decision, 30 LSB early.
XMN   gain  in    vxs   vss   sky130_fd_pr__nfet_01v8 w=8    l=0.5      as=2.32  ad=2.32  ps=16.58 pd=16.58
* load copies the current-control diode, 1 uA
XMP   gain  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2        as=0.58  ad=0.58  ps=4.58  pd=4.58

* MIM load of 43 fF narrows the noise band at the trip point from 560 to
* 365 kHz (170 to 136 uV at tt, 27 C). It delays both flips by 2 to 3.5
* clocks, which double sampling takes out.
XCG   gain  vss   sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* Power-down parks the stage output on vxs, with the load already off. A clamp
* to ground would draw current from vxs through XMN whenever the input is high.
XMPD  gain  pd    vxs   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15     as=0.122 ad=0.122 ps=1.42  pd=1.42

* ---------------------------------------------------------------------------
* Level restore
* ---------------------------------------------------------------------------
* The stage swings from vxs to vdd. Its inverse is made on the vxs rail, and
* only PMOS devices see the vxs-referred levels, so no device is left half on
* when the input rests at vxs.
* The inverter is long at both ends. Its crossover current flows into vxs
* and lifts the stage's own source, a positive feedback that at 0.56 uA
* (W/L 0.84/0.15 over 0.42/0.5) outweighed the rail's follower at the trip
* point. Long devices cut that current several times over (by hand, to
* about 0.2 uA), and the codes moved back within 0.33 LSB at tt.
XMIP  gainb gain  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=4        as=0.122 ad=0.122 ps=1.42  pd=1.42
XMIN  gainb gain  vxs   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=2        as=0.122 ad=0.122 ps=1.42  pd=1.42

* cross-coupled NMOS pair is long so the PMOS pull-ups win at every corner.
* Devices that stand off in power-down are 0.5 um long to keep their leakage
* at 85 C to a few nA.
XMRA  high  gain  vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.5      as=1.16  ad=1.16  ps=8.58  pd=8.58
XMRB  low   gainb vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.5      as=1.16  ad=1.16  ps=8.58  pd=8.58
XMLA  high  low   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=2        as=0.122 ad=0.122 ps=1.42  pd=1.42
XMLB  low   high  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=2        as=0.122 ad=0.122 ps=1.42  pd=1.42

* ---------------------------------------------------------------------------
* Output inverter
* ---------------------------------------------------------------------------
* sized for a few fF of route and one buf_1 input
XMOP  out   low   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15     as=0.29  ad=0.29  ps=2.58  pd=2.58
XMON  out   low   vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.5      as=0.29  ad=0.29  ps=2.58  pd=2.58

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
Cgain  gain  vss  3f
Cgainb gainb vss  2f
Chigh  high  vss  2f
Clow   low   vss  2f

.ends second_stage
