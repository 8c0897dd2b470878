* ---------------------------------------------------------------------------
* current_control.spice   constant-gm bias, vx rail, tail sampling and gating
* ---------------------------------------------------------------------------
.subckt current_control vdd vss pd sample gate_main gate_rep vtail_main vtail_rep
+ vbp_main vbp_rep vbn vbc vx vxs

* ---------------------------------------------------------------------------
* Control logic
* ---------------------------------------------------------------------------
* Every logic device but the sample buffer is 1 um long to hold its ff_hot
* leakage down.

* power-down inverter
XLPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* sample buffer
* Short and wide, so the two halves of each sample switch open within 2 ns
* of each other. The held tail gates were disturbed for 8 to 11 ns after
* the end of sampling with the 0.42/1 devices.
XLSP1 smpb sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLSN1 smpb sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLSP2 smp  smpb   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLSN2 smp  smpb   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* delayed sample for the diode switch
* The diode current is cut two gate delays after the sample switches open,
* so a held gate never sees the diode node rise.
XLSP3 smpdb smp   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLSN3 smpdb smp   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLSP4 smpd  smpdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLSN4 smpd  smpdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* main channel enable, enm = nor(gate_main, pd)
XLMP1 enm_s gate_main vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLMP2 enm   pd        enm_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLMN1 enm   gate_main vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLMN2 enm   pd        vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLMP3 enmb  enm       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLMN3 enmb  enm       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* replica channel enable, enr = nor(gate_rep, pd)
XLRP1 enr_s gate_rep vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLRP2 enr   pd       enr_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLRN1 enr   gate_rep vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLRN2 enr   pd       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLRP3 enrb  enr      vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XLRN3 enrb  enr      vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* Constant-gm reference, PMOS pair at 6:1 density
* ---------------------------------------------------------------------------
* The core runs at 1 uA, four times a unit copy, so a nanoampere coupled
* into pg or nd from a node still slewing moves the copies four times less
* than in a core at unit current. The 6:1 ratio and 49 um segments put a
* unit copy within 1% of 0.25 uA at tt (7% lower at ss_cold, 6% higher at
* ff_hot). At 8:1 the large device, nearer moderate inversion, gave 19% more
* at tt.
XRP1a pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.5      as=0.58  ad=0.58  ps=4.58  pd=4.58   ; 4 units, 1 uA
XRP1b pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.5      as=0.58  ad=0.58  ps=4.58  pd=4.58
XRP1c pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.5      as=0.58  ad=0.58  ps=4.58  pd=4.58
XRP1d pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.5      as=0.58  ad=0.58  ps=4.58  pd=4.58
XRP2  nd pg rs  rs  sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=6 as=13.92 ad=13.92 ps=99.48 pd=99.48  ; 24 units wide
XRN1a nd nd vss vss sky130_fd_pr__nfet_01v8 w=1  l=2        as=0.29  ad=0.29  ps=2.58  pd=2.58   ; 4 units
XRN1b nd nd vss vss sky130_fd_pr__nfet_01v8 w=1  l=2        as=0.29  ad=0.29  ps=2.58  pd=2.58
XRN1c nd nd vss vss sky130_fd_pr__nfet_01v8 w=1  l=2        as=0.29  ad=0.29  ps=2.58  pd=2.58
XRN1d nd nd vss vss sky130_fd_pr__nfet_01v8 w=1  l=2        as=0.29  ad=0.29  ps=2.58  pd=2.58
XRN2a pg nd vss vss sky130_fd_pr__nfet_01v8 w=1  l=2        as=0.29  ad=0.29  ps=2.58  pd=2.58   ; 4 units
XRN2b pg nd vss vss sky130_fd_pr__nfet_01v8 w=1  l=2        as=0.29  ad=0.29  ps=2.58  pd=2.58
XRN2c pg nd vss vss sky130_fd_pr__nfet_01v8 w=1  l=2        as=0.29  ad=0.29  ps=2.58  pd=2.58
XRN2d pg nd vss vss sky130_fd_pr__nfet_01v8 w=1  l=2        as=0.29  ad=0.29  ps=2.58  pd=2.58

* reference resistor, three pairs of 49 um in series, the upper two pairs
* shorted in the boost
XRR1 vdd rb4 vss sky130_fd_pr__res_high_po w=0.35 l=49
XRR2 vdd rb4 vss sky130_fd_pr__res_high_po w=0.35 l=49
XRR3 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=49
XRR4 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=49
XRR5 rb5 rs  vss sky130_fd_pr__res_high_po w=0.35 l=49
XRR6 rb5 rs  vss sky130_fd_pr__res_high_po w=0.35 l=49

* power-down clamps
XRPD1 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRPD2 nd pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* Start-up and wake boost
* ---------------------------------------------------------------------------
* The timer node tmr is held high in power-down and at supply start (its cap
* goes to vdd), and a copy of the reference current discharges it once the
* reference runs. While it is high, the kick devices feed nd and pull pg, and
* the reference resistor is shorted down to one pair. The kick drain is pdb,
* so the kick draws nothing in power-down.
XST1a tmr   nd     vss vss sky130_fd_pr__nfet_01v8    w=1    l=2   as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 2 units discharge the timer
XST1b tmr   nd     vss vss sky130_fd_pr__nfet_01v8    w=1    l=2   as=0.29 ad=0.29 ps=2.58 pd=2.58
XST2 tmr    pdb    vdd vdd sky130_fd_pr__pfet_01v8    w=0.42 l=1   as=0.12 ad=0.12 ps=1.42 pd=1.42
XCT  tmr    vdd            sky130_fd_pr__cap_mim_m3_1 w=10   l=10                                   ; 200 fF, 0.25 to 0.4 us of boost
XST3 boostb tmr    vdd vdd sky130_fd_pr__pfet_01v8    w=0.42 l=1   as=0.12 ad=0.12 ps=1.42 pd=1.42
XST4 boostb tmr    vss vss sky130_fd_pr__nfet_01v8    w=0.42 l=1   as=0.12 ad=0.12 ps=1.42 pd=1.42
XST5 pdb    tmr    nd  vss sky130_fd_pr__nfet_01v8    w=0.42 l=4   as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long, kick near 1 uA
XST6 vdd    boostb rb5 vdd sky130_fd_pr__pfet_01v8    w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 3x current while shorted
XST7 pg     tmr    pd  vss sky130_fd_pr__nfet_01v8    w=0.42 l=4   as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long, kick near 1 uA

* timer snap
* Once tmr falls through the inverter threshold it is pulled to ground, so
* the kick devices stop at once and the timer sink leaves saturation early in
* the wake. A slow tail on tmr kept the kicks in subthreshold and stepped nd
* while the tails were still being sampled. The snap is off in power-down.
XST8 tmr boostb tsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XST9 tsn pdb    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* Drop voltage Vd for the C_B bottom plates
* ---------------------------------------------------------------------------
* A unit copy of the reference current in 11 segments of the reference
* resistor gives 11/8 of the pair's VSG difference, about 0.25 V at tt. Less
* than that leaves a tail in moderate inversion at 8% when gated.
XVP   vd   pg   vdd vdd sky130_fd_pr__pfet_01v8    w=2    l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; unit copy
XVR1  vd   vr1  vss     sky130_fd_pr__res_high_po  w=0.35 l=80
XVR2  vr1  vr2  vss     sky130_fd_pr__res_high_po  w=0.35 l=80
XVR3  vr2  vr3  vss     sky130_fd_pr__res_high_po  w=0.35 l=80
XVR4  vr3  vr4  vss     sky130_fd_pr__res_high_po  w=0.35 l=80
XVR5  vr4  vr5  vss     sky130_fd_pr__res_high_po  w=0.35 l=80
XVR6  vr5  vr6  vss     sky130_fd_pr__res_high_po  w=0.35 l=80
XVR7  vr6  vr7  vss     sky130_fd_pr__res_high_po  w=0.35 l=80
XVR8  vr7  vr8  vss     sky130_fd_pr__res_high_po  w=0.35 l=80
XVR9  vr8  vr9  vss     sky130_fd_pr__res_high_po  w=0.35 l=80
XVR10 vr9  vr10 vss     sky130_fd_pr__res_high_po  w=0.35 l=80
XVR11 vr10 vss  vss     sky130_fd_pr__res_high_po  w=0.35 l=80
XCVD  vd   vss          sky130_fd_pr__cap_mim_m3_1 w=20   l=20                                   ; 800 fF, dips 4% as a plate lifts

* Vd is clamped in power-down, where the plates sit on it. Left to decay
* through the resistor, it drew 100 nA from vdd through C_B for microseconds.
XVPD vd pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* The boost triples the copy current, so four segments carry Vd while the
* timer runs. Lifted by the boost, Vd fell back through its 1 us time constant
* into the end of sampling and coupled into pg and nd.
XVB  vr4 tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* Column load bias, vbn and vbc
* ---------------------------------------------------------------------------
XBS1  vbc pg  vdd vdd sky130_fd_pr__pfet_01v8   w=2    l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; 4 units, 1 uA
XBS2  vbc pg  vdd vdd sky130_fd_pr__pfet_01v8   w=2    l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBS3  vbc pg  vdd vdd sky130_fd_pr__pfet_01v8   w=2    l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBS4  vbc pg  vdd vdd sky130_fd_pr__pfet_01v8   w=2    l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBC1  vbc bc1 vss     sky130_fd_pr__res_high_po w=0.35 l=60                                   ; 4 x 60 um, 0.25 V above vbn
XBC2  bc1 bc2 vss     sky130_fd_pr__res_high_po w=0.35 l=60
XBC3  bc2 bc3 vss     sky130_fd_pr__res_high_po w=0.35 l=60
XBC4  bc3 bn  vss     sky130_fd_pr__res_high_po w=0.35 l=60
XBN   bn  bn  vss vss sky130_fd_pr__nfet_01v8   w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58  ; load finger, 1 uA
XBPD1 vbc pd  vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=1   as=0.12 ad=0.12 ps=1.42 pd=1.42
XBPD2 bn  pd  vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=1   as=0.12 ad=0.12 ps=1.42 pd=1.42

* column boost
* The column line starts the wake near 1.6 V, with 2.5 pF of preamp input
* caps on it, and must be down by the end of the precharge. A second timer
* starts when the boost ends and keeps a fixed PMOS current on the load
* diode for a further 0.2 to 0.3 us. The reference no longer lags the boost,
* so without it the column was still falling when the precharge ended, and
* at ss_cold the comparators did not flip.
XCC   ctm vdd          sky130_fd_pr__cap_mim_m3_1 w=6    l=6                                   ; 72 fF and 27 fF of wiring
XCU   ctm boostb vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCDa  ctm nd     vss vss sky130_fd_pr__nfet_01v8 w=1    l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 2 units
XCDb  ctm nd     vss vss sky130_fd_pr__nfet_01v8 w=1    l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCI1  cbb ctm    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCI2  cbb ctm    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCS1  ctm cbb    csn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; snap
XCS2  csn pdb    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBBa  xbb pd     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  ; off in power-down
XBBb  vbc cbb    xbb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* load gate sampled with the tails, so the reference noise stays off the line
XBSN  bn  smp  vbn vss sky130_fd_pr__nfet_01v8  w=0.42 l=1   as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long, hold leakage
XBSP  bn  smpb vbn vdd sky130_fd_pr__pfet_01v8  w=0.42 l=1   as=0.12 ad=0.12 ps=1.42 pd=1.42
XCBN  vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                          ; 200 fF hold, 3x the load gate
XBPD3 vbn pd  vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=1   as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* Second-stage load bias, vbp_main and vbp_rep
* ---------------------------------------------------------------------------
XPD  bp bp  vdd vdd sky130_fd_pr__pfet_01v8    w=2    l=2  as=0.58 ad=0.58 ps=4.58 pd=4.58  ; load device, 1 uA
XPS1 bp nd  vss vss sky130_fd_pr__nfet_01v8    w=1    l=2  as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 4 units, 1 uA
XPS2 bp nd  vss vss sky130_fd_pr__nfet_01v8    w=1    l=2  as=0.29 ad=0.29 ps=2.58 pd=2.58
XPS3 bp nd  vss vss sky130_fd_pr__nfet_01v8    w=1    l=2  as=0.29 ad=0.29 ps=2.58 pd=2.58
XPS4 bp nd  vss vss sky130_fd_pr__nfet_01v8    w=1    l=2  as=0.29 ad=0.29 ps=2.58 pd=2.58
XCBP bp vdd         sky130_fd_pr__cap_mim_m3_1 w=10   l=10                                  ; 200 fF, absorbs line switching
XPPD bp pdb vdd vdd sky130_fd_pr__pfet_01v8    w=0.42 l=1  as=0.12 ad=0.12 ps=1.42 pd=1.42

* line switches, gate charge only
XPMN  bp       enm  vbp_main vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPMP  bp       enmb vbp_main vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPMU  vbp_main enm  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPRN  bp       enr  vbp_rep  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPRP  bp       enrb vbp_rep  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPRU  vbp_rep  enr  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ---------------------------------------------------------------------------
* Tail sampling and gating
* ---------------------------------------------------------------------------
* sampling mirror bias
* The sampling mirror has its own diode. Its drain collapses when sampling
* ends, and the channel charge it returns stepped nd by 10 mV and every bias
* line by up to 20% for 0.3 us when it hung on nd.
XTB   nds pg  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; unit copy, 0.25 uA
XTN   nds nds vss vss sky130_fd_pr__nfet_01v8 w=1    l=2   as=0.29 ad=0.29 ps=2.58 pd=2.58  ; unit diode
XTNPD nds pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1   as=0.12 ad=0.12 ps=1.42 pd=1.42

* tail diode, powered only while sampling
XTD  td  td   vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=2    as=1.16 ad=1.16 ps=8.58 pd=8.58  ; tail device, 1 uA
XTS1 tds nds  vss vss sky130_fd_pr__nfet_01v8 w=1    l=2    as=0.29 ad=0.29 ps=2.58 pd=2.58  ; 4 units, 1 uA
XTS2 tds nds  vss vss sky130_fd_pr__nfet_01v8 w=1    l=2    as=0.29 ad=0.29 ps=2.58 pd=2.58
XTS3 tds nds  vss vss sky130_fd_pr__nfet_01v8 w=1    l=2    as=0.29 ad=0.29 ps=2.58 pd=2.58
XTS4 tds nds  vss vss sky130_fd_pr__nfet_01v8 w=1    l=2    as=0.29 ad=0.29 ps=2.58 pd=2.58
XTSW td  smpd tds vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XTPD td  pdb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    as=0.12 ad=0.12 ps=1.42 pd=1.42

* main tail gate, sample switch, C_B and plate driver
XSMN  td         smp  vtail_main vss sky130_fd_pr__nfet_01v8    w=0.42 l=1    as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long, hold leakage
XSMP  td         smpb vtail_main vdd sky130_fd_pr__pfet_01v8    w=0.42 l=1    as=0.12 ad=0.12 ps=1.42 pd=1.42
XSMU  vtail_main pdb  vdd        vdd sky130_fd_pr__pfet_01v8    w=0.42 l=1    as=0.12 ad=0.12 ps=1.42 pd=1.42
XCBM  vtail_main plm                 sky130_fd_pr__cap_mim_m3_1 w=12   l=12                                    ; 288 fF, 4x tail gate plus wiring
XPLMG plm        enm  vss        vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; plate back in a few ns
XPLMD plm        enmb vd         vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* replica tail gate, sample switch, C_B and plate driver
XSRN  td        smp  vtail_rep vss sky130_fd_pr__nfet_01v8    w=0.42 l=1    as=0.12 ad=0.12 ps=1.42 pd=1.42  ; long, hold leakage
XSRP  td        smpb vtail_rep vdd sky130_fd_pr__pfet_01v8    w=0.42 l=1    as=0.12 ad=0.12 ps=1.42 pd=1.42
XSRU  vtail_rep pdb  vdd       vdd sky130_fd_pr__pfet_01v8    w=0.42 l=1    as=0.12 ad=0.12 ps=1.42 pd=1.42
XCBR  vtail_rep plr                sky130_fd_pr__cap_mim_m3_1 w=12   l=12                                    ; 288 fF, 4x tail gate plus wiring
XPLRG plr       enr  vss       vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; plate back in a few ns
XPLRD plr       enrb vd        vss sky130_fd_pr__nfet_01v8    w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---------------------------------------------------------------------------
* vx rail, replica stack and flipped-voltage follower
* ---------------------------------------------------------------------------
* tail headroom drop, 5 x 80 um, 0.2 V at 0.5 uA
* The string is cut from vdd in power-down, where xg sits at ground, and one
* segment carries the tripled current of the boost. xg held at vdd pushed vx
* to 1 V at the power-down release, and the vx loop then slewed it back down
* at 0.4 V/us through its Miller cap.
XXT  xt  pd     vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XXB  xr4 boostb xt  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XXR1 xt  xr1 vss sky130_fd_pr__res_high_po w=0.35 l=80
XXR2 xr1 xr2 vss sky130_fd_pr__res_high_po w=0.35 l=80
XXR3 xr2 xr3 vss sky130_fd_pr__res_high_po w=0.35 l=80
XXR4 xr3 xr4 vss sky130_fd_pr__res_high_po w=0.35 l=80
XXR5 xr4 xa  vss sky130_fd_pr__res_high_po w=0.35 l=80

* one side of the pair in auto-zero, body on its source
XXP  xg xg  xa  xa  sky130_fd_pr__pfet_01v8 w=150  l=0.5 nf=30 as=43.5 ad=43.5 ps=317.4 pd=317.4  ; pair side, 0.5 uA
XXS1 xg nd  vss vss sky130_fd_pr__nfet_01v8 w=1    l=2         as=0.29 ad=0.29 ps=2.58  pd=2.58   ; 2 units, 0.5 uA
XXS2 xg nd  vss vss sky130_fd_pr__nfet_01v8 w=1    l=2         as=0.29 ad=0.29 ps=2.58  pd=2.58
XXPD xg pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1         as=0.12 ad=0.12 ps=1.42  pd=1.42

* follower input, a mirror copy at 0.5 uA
XF1  fd  xg vx  vss sky130_fd_pr__nfet_01v8    w=10   l=1   nf=2 as=2.9  ad=2.9  ps=21.16 pd=21.16  ; mirror device
XFB1 fd  pg vdd vdd sky130_fd_pr__pfet_01v8    w=2    l=0.5      as=0.58 ad=0.58 ps=4.58  pd=4.58   ; 2 units, 0.5 uA
XFB2 fd  pg vdd vdd sky130_fd_pr__pfet_01v8    w=2    l=0.5      as=0.58 ad=0.58 ps=4.58  pd=4.58
XFPD fd  pd vss vss sky130_fd_pr__nfet_01v8    w=0.42 l=1        as=0.12 ad=0.12 ps=1.42  pd=1.42

* Miller compensation with a nulling resistor
* The preamps' mirror gates hang on vx through 1/gm of their diodes, which
* puts a pole-zero doublet near 2 MHz. A plain 512 fF cap left 49 degrees at
* ff_hot with the preamps at their trip point. 20 kohm in series adds a
* zero under the doublet.
XRZ  fd  fz vss     sky130_fd_pr__res_high_po  w=0.35 l=18                                           ; 20 kohm
XCFD fz  vx         sky130_fd_pr__cap_mim_m3_1 w=26   l=26                                           ; 1.35 pF, 70 deg or more

* shunt sink, gate straight from fd
* The Miller cap from fd to vx makes the sink answer a load step at once and
* sets the loop's dominant pole. At W/L 6 the sink keeps most of its gm with
* vx 60 mV above ground at ss_cold, so fd moves little on a 1 uA step. At
* W/L 2/3 it sat in triode there and vx was 15 mV off 16 clocks after
* ungating. W/L 20 settled vx as well but left fd 0.22 V above vx at ff_hot,
* where the follower's gain fell and the window rose by 4 clocks.
XSK   vx fd  vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58
XXPDV vx pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---------------------------------------------------------------------------
* Second-stage rail vxs, a second follower on the same replica stack
* ---------------------------------------------------------------------------
* The second stages switch 1 uA each at a decision. On vx that step moved
* the mirrors under both preamps and fed back into their decisions, so the
* stages sit on a rail of their own. The follower runs at twice the vx
* follower's current, which puts vxs about 25 mV below vx. With vxs at the
* vx level the codes at ss_cold read 0.3 LSB higher.
XF2  fds xg vxs vss sky130_fd_pr__nfet_01v8    w=10   l=1   nf=2 as=2.9  ad=2.9  ps=21.16 pd=21.16  ; mirror device at 1 uA
XFB3 fds pg vdd vdd sky130_fd_pr__pfet_01v8    w=2    l=0.5      as=0.58 ad=0.58 ps=4.58  pd=4.58   ; 4 units, 1 uA
XFB4 fds pg vdd vdd sky130_fd_pr__pfet_01v8    w=2    l=0.5      as=0.58 ad=0.58 ps=4.58  pd=4.58
XFB5 fds pg vdd vdd sky130_fd_pr__pfet_01v8    w=2    l=0.5      as=0.58 ad=0.58 ps=4.58  pd=4.58
XFB6 fds pg vdd vdd sky130_fd_pr__pfet_01v8    w=2    l=0.5      as=0.58 ad=0.58 ps=4.58  pd=4.58
XFPS fds pd vss vss sky130_fd_pr__nfet_01v8    w=0.42 l=1        as=0.12 ad=0.12 ps=1.42  pd=1.42
XCFS fds vxs        sky130_fd_pr__cap_mim_m3_1 w=16   l=16                                           ; 512 fF
XSKS vxs fds vss vss sky130_fd_pr__nfet_01v8   w=20   l=1  nf=4  as=2.9  ad=2.9  ps=21.16 pd=21.16  ; weak inversion at ss_cold
XXPDS vxs pd vss vss sky130_fd_pr__nfet_01v8   w=1    l=1        as=0.29 ad=0.29 ps=2.58  pd=2.58

.ends current_control
