* ---------------------------------------------------------------------------
* current_control.spice   constant-gm bias, vx rail, tail sampling and gating
* ---------------------------------------------------------------------------
.subckt current_control vdd vss pd sample gate_main gate_rep vtail_main vtail_rep
+ vbp_main vbp_rep vbn vbc vx

* ---------------------------------------------------------------------------
* Control logic
* ---------------------------------------------------------------------------
* power-down inverter
XLPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long channel for ff_hot leakage
XLPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* sample buffer
XLSP1 smpb sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long channel for ff_hot leakage
XLSN1 smpb sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLSP2 smp  smpb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLSN2 smp  smpb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* main channel enable, en_main = nor(gate_main, pd)
XLMP1 enm_s gate_main vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long channel for ff_hot leakage
XLMP2 enm   pd        enm_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLMN1 enm   gate_main vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLMN2 enm   pd        vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLMP3 enmb  enm       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLMN3 enmb  enm       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* replica channel enable, en_rep = nor(gate_rep, pd)
XLRP1 enr_s gate_rep  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long channel for ff_hot leakage
XLRP2 enr   pd        enr_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLRN1 enr   gate_rep  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLRN2 enr   pd        vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLRP3 enrb  enr       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLRN3 enrb  enr       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* Constant-gm reference, PMOS pair at 32:1 density
* ---------------------------------------------------------------------------
* The resistor holds the VSG difference of the pair at 32:1 density, and a
* matched copy of the resistor to ground carries the same current, so Vd
* equals that difference (0.18 V at tt with this kit's slope factor).
XRP1  pg  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; unit, 0.25 uA
XRP2  nd  pg  rs  rs  sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 as=18.56 ad=18.56 ps=132.64 pd=132.64  ; 32x unit width
XRN1  nd  nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; unit sink
XRN2  pg  nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; unit sink

* reference resistor, the first five segments shorted for the wake boost
XRR1  vdd rb1 vss sky130_fd_pr__res_high_po w=0.35 l=80  ; 8 x 80 um, 0.18 V at 0.25 uA
XRR2  rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRR3  rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRR4  rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRR5  rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRR6  rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRR7  rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=80
XRR8  rb7 rs  vss sky130_fd_pr__res_high_po w=0.35 l=80
Cwrs  rs  vss 5f

* power-down clamps
XRPD1 pg  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRPD2 nd  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cwpg  pg  vss 5f
Cwnd  nd  vss 5f

* ---------------------------------------------------------------------------
* Start-up and wake boost
* ---------------------------------------------------------------------------
* Timer node tmr is set high in power-down and at supply start (its cap goes
* to vdd), and is discharged by a copy of the reference current once the
* reference runs. While it is high the kick device feeds nd and the reference
* resistor is shorted down to a third (wake boost). The kick drain is pdb, so
* the kick draws nothing in power-down.
XST1  tmr nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; unit copy discharges the timer
XST2  tmr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCT   tmr vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 200 fF, about 0.25 us of boost
XST3  boostb tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XST4  boostb tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XST5  pdb tmr nd  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long, kick limited to about 1 uA
XST6  vdd boostb rb5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; shorts 5 of 8 segments, 2.7x current
XST7  pg  tmr pd  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long, kick limited to about 1 uA

* ---------------------------------------------------------------------------
* Drop voltage Vd for the C_B bottom plates
* ---------------------------------------------------------------------------
XVP   vd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; unit copy
XVR1  vd  vr1 vss sky130_fd_pr__res_high_po w=0.35 l=80  ; matched to the reference resistor
XVR2  vr1 vr2 vss sky130_fd_pr__res_high_po w=0.35 l=80
XVR3  vr2 vr3 vss sky130_fd_pr__res_high_po w=0.35 l=80
XVR4  vr3 vr4 vss sky130_fd_pr__res_high_po w=0.35 l=80
XVR5  vr4 vr5 vss sky130_fd_pr__res_high_po w=0.35 l=80
XVR6  vr5 vr6 vss sky130_fd_pr__res_high_po w=0.35 l=80
XVR7  vr6 vr7 vss sky130_fd_pr__res_high_po w=0.35 l=80
XVR8  vr7 vss vss sky130_fd_pr__res_high_po w=0.35 l=80
XCVD  vd  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 200 fF, holds Vd while a plate lifts

* ---------------------------------------------------------------------------
* Column load bias, vbn and vbc
* ---------------------------------------------------------------------------
XBS1  vbc pg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; 4 units, 1 uA
XBS2  vbc pg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBS3  vbc pg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBS4  vbc pg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBC1  vbc bc1 vss sky130_fd_pr__res_high_po w=0.35 l=60  ; 4 x 60 um, 0.25 V above vbn
XBC2  bc1 bc2 vss sky130_fd_pr__res_high_po w=0.35 l=60
XBC3  bc2 bc3 vss sky130_fd_pr__res_high_po w=0.35 l=60
XBC4  bc3 vbn vss sky130_fd_pr__res_high_po w=0.35 l=60
XBN   vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; contract sink diode, 1 uA
XBPD1 vbc pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBPD2 vbn pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cwvbn vbn vss 10f
Cwvbc vbc vss 10f

* ---------------------------------------------------------------------------
* Second-stage load bias, vbp_main and vbp_rep
* ---------------------------------------------------------------------------
XPD   bp  bp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; contract load diode, 1 uA
XPS1  bp  nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 4 units, 1 uA
XPS2  bp  nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPS3  bp  nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPS4  bp  nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCBP  bp  vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 200 fF, absorbs line switching
XPPD  bp  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

XPMN  bp enm  vbp_main vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; gate lines only
XPMP  bp enmb vbp_main vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPMU  vbp_main enm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPRN  bp enr  vbp_rep  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; gate lines only
XPRP  bp enrb vbp_rep  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPRU  vbp_rep enr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cwbpm vbp_main vss 10f
Cwbpr vbp_rep  vss 10f

* ---------------------------------------------------------------------------
* Tail sampling and gating
* ---------------------------------------------------------------------------
* tail diode, powered only while sampling
XTD   td  td  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  ; contract tail diode, 1 uA
XTS1  tds nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 4 units, 1 uA
XTS2  tds nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XTS3  tds nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XTS4  tds nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XTSW  td  smp tds vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; cuts the diode current outside sampling
XTPD  td  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* main tail gate, sample switch, C_B and plate driver
XSMN  td smp  vtail_main vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long channel, hold leakage
XSMP  td smpb vtail_main vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSMU  vtail_main pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCBM  vtail_main plm sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; 288 fF, about 4x tail gate plus wiring
XPLMG plm enm  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; short channel, plate back in a few ns
XPLMD plm enmb vd  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cwvtm vtail_main vss 10f

* replica tail gate, sample switch, C_B and plate driver
XSRN  td smp  vtail_rep vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long channel, hold leakage
XSRP  td smpb vtail_rep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSRU  vtail_rep pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCBR  vtail_rep plr sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; 288 fF, about 4x tail gate plus wiring
XPLRG plr enr  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; short channel, plate back in a few ns
XPLRD plr enrb vd  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cwvtr vtail_rep vss 10f

* ---------------------------------------------------------------------------
* vx rail, replica stack and flipped-voltage follower
* ---------------------------------------------------------------------------
* tail headroom drop, 0.2 V at 0.5 uA
XXR1  vdd xr1 vss sky130_fd_pr__res_high_po w=0.35 l=80  ; 5 x 80 um, 0.2 V at 0.5 uA
XXR2  xr1 xr2 vss sky130_fd_pr__res_high_po w=0.35 l=80
XXR3  xr2 xr3 vss sky130_fd_pr__res_high_po w=0.35 l=80
XXR4  xr3 xr4 vss sky130_fd_pr__res_high_po w=0.35 l=80
XXR5  xr4 xa  vss sky130_fd_pr__res_high_po w=0.35 l=80

* one side of the pair in auto-zero, body on its source
XXP   xg  xg  xa  xa  sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=30 as=43.5 ad=43.5 ps=317.4 pd=317.4  ; contract pair side, 0.5 uA
XXS1  xg  nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 2 units, 0.5 uA
XXS2  xg  nd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XXPD  xg  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cwxg  xg  vss 5f

* follower input, a mirror copy at 0.5 uA
XF1   fd  xg  vx  vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16  ; contract mirror device at 0.5 uA
XFB1  fd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; 2 units, 0.5 uA
XFB2  fd  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCFD  fd  vx  sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; 512 fF, 76 deg or more
XFPD  fd  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* shunt sink, gate straight from fd
* The Miller cap from fd to vx makes the sink answer a load step at once and
* sets the loop's dominant pole.
XSK   vx  fd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; W/L 1/3, saturated at ff_hot and strong in triode at ss_cold
XXPDV vx  pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cwvx  vx  vss 20f

.ends current_control
