* ---------------------------------------------------------------------------
* preamp.spice   auto-zeroed PMOS-input preamp with skewed mirror
* ---------------------------------------------------------------------------
.subckt preamp vdd vss vx ramp pix vtail az precharge skew out

* ---------------------------------------------------------------------------
* Tail and input pair
* ---------------------------------------------------------------------------
* tail copies the current-control diode, 1 uA
XMT   cs    vtail vdd   vdd   sky130_fd_pr__pfet_01v8 w=4   l=2   as=1.16  ad=1.16  ps=8.58  pd=8.58

* W/L 175 in 5 um fingers. Auto-zero sets the gates to the drains, so at a
* full-scale flip the pair keeps a source-drain voltage of its VSG less the
* gates' fall with the column line, c x 0.5 V. At W 150 that left about
* 0.18 V at ff_hot: near full scale the replica's offset rose and the main's
* fell, and the window grew by 3.2 clocks from 172 to 983 LSB. At W 70 VSG is
* higher by n UT ln(150/70), about 35 mV, the two offsets move half as far,
* and the smaller gates raise c from 0.82 to 0.90 (offsets deck, schematic,
* ff_hot). Fingers of 2.5 um fall in a model bin with a steeper subthreshold
* slope, 37 mV of offset at the gates against 35 mV at 5 um, so the fingers
* stay 5 um wide.
* L 0.4 rather than 0.5 cuts the gate capacitance that the couplings divide
* against, at the same offset at the gates. A shorter pair loses VSG, and
* L 0.35 put the full-scale flip 1.5 LSB late at ff_hot.
* n-well on the common source lowers VSG by the body effect, for tail headroom
* at ss_cold
* drawn as two halves of 7 fingers in a common-centroid quad, each half
* ending on a drain stripe, so 8 drain and 7 source stripes of 0.29 um
XM1   diode g1    cs    cs    sky130_fd_pr__pfet_01v8 w=70  l=0.4 nf=14 as=10.15 ad=11.6  ps=74.06 pd=84.64
XM2   out   g2    cs    cs    sky130_fd_pr__pfet_01v8 w=70  l=0.4 nf=14 as=10.15 ad=11.6  ps=74.06 pd=84.64

* ---------------------------------------------------------------------------
* Mirror on vx with switched second leg
* ---------------------------------------------------------------------------
* W/L 10 keeps VGS low enough for tail headroom at the slow corner
XM3   diode diode vx    vss   sky130_fd_pr__nfet_01v8 w=10  l=1   nf=2  as=2.9   ad=2.9   ps=21.16 pd=21.16
XM4   out   diode vx    vss   sky130_fd_pr__nfet_01v8 w=10  l=1   nf=2  as=2.9   ad=2.9   ps=21.16 pd=21.16
XM4b  out   diode leg   vss   sky130_fd_pr__nfet_01v8 w=10  l=1   nf=2  as=2.9   ad=2.9   ps=21.16 pd=21.16

* output clamp
* Holds out about 0.12 V above the mirror level while the pair is unbalanced,
* so each flip starts from the same output level. Left free, out rose to the
* common source, which falls with the signal, and a full-scale flip came
* 5 LSB sooner after the crossing than the reset flip. At W/L 1 the clamp
* carries 0.1 uA at the second stage's trip point in both conversions.
XMK   out   out   vx    vss   sky130_fd_pr__nfet_01v8 w=1   l=1         as=0.29  ad=0.29  ps=2.58  pd=2.58

* skew switch sits at the source end, so its charge goes into vx and its
* 0.3 mV drop at 0.33 uA moves the offset by well under 1 mV
XMS   leg   skew  vx    vss   sky130_fd_pr__nfet_01v8 w=1   l=0.15      as=0.29  ad=0.29  ps=2.58  pd=2.58

* ---------------------------------------------------------------------------
* Auto-zero switches
* ---------------------------------------------------------------------------
* one each side, so their injection is common-mode
* At ff_hot the gates sit near 1.07 V under a 1.9 V drive, where a minimum
* switch is below threshold and a seed with a high threshold left the main
* gates 18 mV from settled at the end of auto-zero (window 126 clocks).
* W 2 passes about five times the current with half the threshold spread.
XSR   g1    az    diode vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15     as=0.58  ad=0.58  ps=4.58  pd=4.58
XSP   g2    az    out   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15     as=0.58  ad=0.58  ps=4.58  pd=4.58

* ---------------------------------------------------------------------------
* Gate precharge while the tail is sampled
* ---------------------------------------------------------------------------
* After a long power-down the gates have leaked low, and the tail alone
* can't lift 1 pF each within auto-zero. While precharge is high, a follower
* lifts each drain to a threshold below its gate drive, within 0.1 V of the
* auto-zero level at every corner, and the mirror sinks the excess. The gates
* are tied to the drains meanwhile, so the kick from the common source at
* wake is sunk as well.

* long followers still fill 1 pF in 0.2 us, and leave under 0.5 uA each in
* the mirror when they let go. The release still kicks vx, so the precharge
* ends ten clocks before the tails' sampling does.
XQR   vdd   precharge diode vss sky130_fd_pr__nfet_01v8 w=0.42 l=8      as=0.122 ad=0.122 ps=1.42  pd=1.42
XQP   vdd   precharge out   vss sky130_fd_pr__nfet_01v8 w=0.42 l=8      as=0.122 ad=0.122 ps=1.42  pd=1.42

* minimum switches, open 300 ns before auto-zero starts,
* which overwrites their injection
XPR   g1    precharge diode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   as=0.122 ad=0.122 ps=1.42  pd=1.42
XPP   g2    precharge out   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   as=0.122 ad=0.122 ps=1.42  pd=1.42

* ---------------------------------------------------------------------------
* Input couplings
* ---------------------------------------------------------------------------
* equal MIM couplings near 1 pF, top plate on the gate, listed first
XCR   g1    ramp  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCP   g2    pix   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends preamp
