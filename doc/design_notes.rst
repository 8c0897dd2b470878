.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, causes and fixes
.. ---------------------------------------------------------------------------

=======================
wane-slope design notes
=======================

Each failure met while building the column is kept below with its cause
and its fix. Figures name the bench and corner that gave them. Each comes
from a `signoff sim` run of that bench on the schematic as it stood at that
step, so figures before a fix can't be reproduced from later commits. The
figures of the present design are those of the README, from the
`signoff run` of `make signoff` on commit a7d96aa.

1 Logic in the benches
======================

1.1 Cosimulated logic gave no outputs
-------------------------------------

With the row timer and three column controls behind one 41-bit output
vector, d_cosim ran Icarus without an error but every output stayed at 0.
The Icarus interface of d_cosim passes one 32-bit word a port, so bits
above the 32nd are lost, and the row timer's outputs sat at the top of the
vector. The cosimulated top now has one input vector of 15 bits and four
output ports of at most 12 bits (row controls, then one port a column).

1.2 Double clock edges at the bridge
------------------------------------

An adc_bridge with separate low and high thresholds let the slow clock
edge of the bench driver cross into the undefined band and back, which
the logic took as two edges. The bridge into the logic uses one threshold
at vddd/2.

2 Bench pixel
=============

2.1 Photodiode level left open by the operating point
-----------------------------------------------------

The first codes run (codes bench, tt) read column steps of 153, 193 and
232 mV for charges of 0.30, 0.50 and 0.70 fC, about 94 mV above what the
charge accounts for. The operating point leaves the pinned photodiode at
no defined level, and the first transfer moved its stray charge onto the
floating diffusion. The row sources now pulse the transfer gate over
cycles 5 to 20 while the reset gate is high, and photo charge is collected
from 0.6 us. The step is then 197 mV per fC with 9 mV at zero charge.

2.2 Floating diffusion droop
----------------------------

ngspice's default gmin across each junction on the floating diffusion
drooped it by about 0.8 mV/us, 2 LSB over a row. Whole-column decks set
gmin to 1e-15.

2.3 Slow charge transfer at ss_cold
-----------------------------------

In the first whole sign-off run, 6 of the 20 ss_cold samples of the window
bench gave no value, because the main flip came after the bench's end at
cycle 440. With some mismatch draws the bench pixel's minimum transfer
gate, driven to 1.7 V, empties the photodiode slowly, and the column line
kept falling through the signal ramp (the step read 76 to 125 mV for one
photo charge, and the main flipped as late as cycle 536). The window
figure does not depend on the step, so the bench now runs to cycle 600,
and every sample gives a value (77.7 to 91.6 clocks at ss_cold).

3 Current control
=================

3.1 End of sampling disturbed every bias line
---------------------------------------------

The first wake runs read 1.16 to 1.40 us (wake bench, all corners). The
sampling mirror hung on the reference diode node, and when sampling ended
its drain collapsed and stepped that node by about 10 mV, pulling every
bias current out of its 2% band. The sampling mirror now has its own
diode, whose current is cut two gate delays after the sample switches
open. Wake reads 0.90 us at tt, ss_cold and ff_hot, set by the end of
sampling at cycle 45.

3.2 Gating depth of 8% instead of 3%
------------------------------------

At 1 uA the tail sits in moderate inversion, so a 3% tail needs 0.19 to
0.24 V of gate lift, and Vd gave 0.157 V. Vd now takes 11 of the 80 um
resistor segments (about 0.25 V at tt) on an 800 fF reservoir. The gated
tail is 2.6% at tt, 1.8% at ss_cold and 3.7% at ff_hot (tail bench).

3.3 Power-down current from the Vd reservoir
--------------------------------------------

The larger Vd reservoir raised the power-down current to 94 to 125 nA at
ff_hot, because Vd decayed through its resistor with the C_B plates on it
and drew supply current through C_B for about 1 us. Vd is clamped to
ground in power-down, and the pd_current bench reads 0.57 nA at ff_hot.

3.4 Slow end of the wake timer
------------------------------

The wake timer node discharged slowly, so the start-up devices stayed
slightly on and moved the reference by about 1% while the tails were
sampled (held tail -1.1% at tt). The timer node is now pulled to ground
once the boost ends, and the held error is -0.2%.

3.5 Second-stage bias diode at a quarter current
------------------------------------------------

Cutting the second-stage bias diode from 1 uA to 0.25 uA to save power
made its line slew from vdd too slowly at wake (1.03 us at tt, 1.44 us at
ss_cold). It was put back to 1 uA. A pull-down during the wake boost
would allow the cut.

3.6 vx excursions on a gating step
----------------------------------

On a gating step vx moved -52/+61 mV at tt, -14/+49 mV at ss_cold and
-64/+75 mV at ff_hot, in runs made while the block was reworked whose
deck was not kept. Halving the Miller capacitor or doubling the
follower current cut the excursions by about 30% but took the vx loop's
phase margin at ff_hot to 50 to 57 degrees, under the 60-degree limit, so
neither was kept. This stays open.

3.7 Replica oscillating at the ramp top
---------------------------------------

With the ramp held still at its top, 32 mV above the auto-zero level, the
replica sits on its own threshold, and in the tail bench it oscillated
through vx (period about 250 ns, 40 mV on vx). The tail bench now steps
the ramp only 20 mV. The ramp falls through this point within a few
clocks in a conversion, and the codes and window rows are met, but no
bench holds the ramp at the replica's threshold with the whole column.
This stays open.

4 Comparators
=============

4.1 Auto-zero unsettled after power-down
----------------------------------------

The first whole-column codes run (codes bench, tt) read codes of 137, 0
and 0 for ideal codes of 113, 177 and 241. The floating input gates start
near 0 V after the operating point or a long power-down, and the column
falling at wake pulls the pixel-side gate lower still. Only the 1 uA tail
lifts about 1 pF a gate, about 0.5 V/us, against an auto-zero level near
0.85 V at tt. At the end of auto-zero the gates were still rising, and
the ramp node carried the charging current of six gates through its
source resistance (5.8 mV). About 45 mV of offset was frozen, so the
reset conversion never flipped (R saturated at 127) and the signal flips
came about 90 clocks late, after the deck's end for the two larger codes.
Starting auto-zero at cycle 5 instead of 50 was not enough, and
precharging the gates to vdd left too slow a discharge at ss_cold through
the minimum auto-zero switch. While sample is high, two long NMOS
followers (w 0.42, l 8) now lift each preamp's drains to about one
threshold below the sample drive, and two switches sized as the auto-zero
switches tie the gates to the drains. The mirror sinks any excess, and
auto-zero overwrites the switches' injection. With the gates started at
0 V, the gate level at the end of auto-zero differs from a start with
charged gates by 0.003 to 0.005 mV (az_precharge bench, all corners),
against 59 mV (ff_hot), 214 mV (ss_cold) and 184 mV (tt) before the fix.
The codes bench starts from discharged gates.

4.2 Full-scale error at ff_hot
------------------------------

With the column levels taken before each main flip, the full-scale bench
(960 LSB) read -8.1 LSB at tt, -4.9 LSB at ss_cold and -43.7 LSB at ff_hot.
Both parts of the error come from the pair's common source, which follows
the input gates down with the signal.

At ff_hot the gates fall from the auto-zero level of 1.06 V to about
0.62 V at full scale, and the common source to 1.24 V, only 0.18 V above
the mirror level. The second stage (NMOS of W/L 2) tripped 0.15 V above the
balance level, so the output-side device was in triode when out reached
the trip point. A DC sweep of one preamp and its second stage puts the
flip at a gate difference of 2.2 mV with the gates at 1.06 V and of
16.2 mV with the gates at 0.62 V (29 LSB). The NMOS is now W/L 16 and
trips within 30 mV of the balance level, and the flip point then moves by
less than 1.5 mV down to a gate level of 0.55 V.

That left about -5 LSB at every corner. While the pair is unbalanced, out
rose to the common source, and after each crossing it slewed down to the
trip point on the small difference current of the pair. The flip came 10
to 30 clocks after the crossing, and later after the reset level, where
out starts 0.4 to 0.5 V higher, than after a full-scale level. A
diode-connected NMOS (W/L 1) from out to vx now holds out about 0.12 V
above the mirror level while the pair is unbalanced, so both flips start
from the same level. It carries about 0.1 uA at the trip point, an offset
that cancels in double sampling, and it lowers the loop gain in auto-zero
to 15 to 18 dB.

The clamp also cuts the preamp's gain at the trip point from 3400 to 360,
which widens the noise band. The noise bench reads 164 uV at 27 C and
173 uV at 85 C, against 117 uV and 126 uV before, so the 150 uV stretch
goal is now missed. A clamp of W/L 0.42 read 139 uV and 145 uV and also
met the full-scale row, but the wake bench then read 1.048 us at tt
against its 1 us limit, with the second-stage load line the last to
settle.

The output-side gate follows the ramp-side gate by about 25% during the
signal ramp, through the channel of the output-side device while it is in
triode. This charge returns by the crossing and adds no error.

The code errors of the full-scale bench at each step are listed in the
following table.

================================  ========  =========  =========
Circuit                           tt        ss_cold    ff_hot
================================  ========  =========  =========
Second-stage NMOS W/L 2           -8.1      -4.9       -43.7
Second-stage NMOS W/L 16          -5.3      -5.0       -5.0
W/L 16, clamp of W/L 1            -0.08     +0.84      +0.31
W/L 16, clamp of W/L 0.42         +0.10     -0.33      -0.51
================================  ========  =========  =========

At ss_cold the column line falls from 0.756 V to 0.283 V at full scale,
and to 0.268 V at its lowest, below the 0.3 V that the cascoded load
needs. The code error there is within its limit, so the load is unchanged.

4.3 Window close to its upper limit at ff_hot
---------------------------------------------

The window bench reads 84.9 clocks at tt, 82.0 at ss_cold and 90.4 at
ff_hot without mismatch, and 78.8 to 93.8 clocks over 20 seeds at each
corner. The limit is 32 to 96 clocks. ff_hot is above the design target
of 50 to 85 clocks and 2.2 clocks from the limit.

With the output clamp and the wider second-stage NMOS of 4.2, the window
bench reads 77.2 clocks at tt, 74.7 at ss_cold and 79.8 at ff_hot without
mismatch. Over 20 seeds at each corner it reads 71.0 to 82.8 clocks at tt,
67.3 to 84.6 at ss_cold and 74.4 to 88.5 at ff_hot (CI run on a1eaa2b),
inside the design target except at the top of ff_hot.

4.3.1 Main output dip at ungating
---------------------------------

After the output clamp of section 4.2, the first whole sign-off run read
windows of 5.3 to 6.3 clocks in 4 of 60 window samples (sample 18 at
every corner, sample 13 at tt), against 67 to 89 clocks in the others.
The main preamp's output dipped below the second stage's trip point while
its tail recovered from gating, and the window bench took that dip as the
main flip. column_ctrl never counts such a dip, because it arms the stop
only 16 clocks after ungating and after two high reads. The window bench
now takes the main flip as the logic does, from 16 clocks after ungating.
With the second stages on their own rail (section 6.1) the dip is gone.
The window bench now prints the time from ungating to the main output's
last return high, and it reads 0 clocks in all 60 samples on the
extracted core (CI run on commit 59063ab).

4.4 Code offset from the column read at fixed times
---------------------------------------------------

The codes bench first took its ideal code from the column line read at
cycles 260 and 302 and read -10.5 to -7.0 LSB at tt. The ramp's return
to its top at cycle 253 and the transfer kick the line through C_P, and
it had not settled at those reads (4 mV high at cycle 260). The bench now
takes each level as the mean over the 32 clocks before the main flip of
that conversion, which is what the comparator resolves, and reads -1.08
to -0.50 LSB at tt. The full-scale bench takes its levels the same way.

4.5 Coupling of the input gates
-------------------------------

The window at ff_hot read up to 93.1 clocks over 20 seeds, against a
design band of 38 to 90 clocks. The pair gives the planned offset at its
gates (32.0 to 32.7 mV), but the ramp and the column line reach the gates
through c = C/(C + C_gate) of only 0.78 to 0.82, so the pins see 38.5 to
40.8 mV. The offsets bench now prints c and the gate offset beside the
pin offset. Its vx model is a flipped-voltage follower with the current
control's devices, because a plain follower on a fixed sink let vx still
fall 37 mV/us at the end of auto-zero at ss_cold, which read as up to
2 mV of main offset.

The attempts are listed below, each on the extracted core unless stated.

- Couplings of 30 x 30 um (1.8 pF), schematic. The replica never tripped.
  The column line falls 0.3 to 0.7 V at the pixel reset release while the
  gates float, and 1 uA of tail can't restore a larger C_P within
  auto-zero. Couplings of 25 and 23 um lowered the window by 3 clocks but
  left the column unsettled at the end of auto-zero (bench step 123 mV
  instead of 86 mV at tt). Dropped.
- A scan of the pair at 1 pF (W 75 to 300, L 0.2 to 0.5) in the offsets
  deck, schematic. A smaller pair raises c but also its own gate offset,
  so the pin offset stays at 37 to 44 mV; the best, near 150/0.3, is 1.2
  to 1.4 mV lower at ff_hot. Screening only.
- Pair 150/0.3 (schematic) and 150/0.35 (drawn). The window fell to 76.8
  to 90.0 clocks at ff_hot, but full scale read +3.59 and +2.15 LSB at
  ff_hot: a shorter pair loses VSG, which is the headroom of the
  output-side device at a full-scale flip. With a mirror of 20/2 it read
  -2.08 LSB, with 15/1.5 -1.20 LSB, but one ff_hot seed read 96.6 clocks.
  Dropped.
- Pair 150/0.4, drawn. The same seed read 125.8 clocks: at ff_hot the
  gates sit near 1.07 V under a 1.9 V drive, a minimum auto-zero switch
  is below threshold, and a seed with a high threshold left the main
  gates 18 mV short of settled at the end of auto-zero. Auto-zero
  switches of W 2 pass about five times the current. Kept.

With the pair at 150/0.4 and the W 2 switches, c reads 0.824, 0.841 and
0.802 at tt, ss_cold and ff_hot (offsets bench, no mismatch), and the
window reads 70.3 to 91.4 clocks over 20 seeds a corner (CI run on
b91254f). Each gate is 157 fF against 185 fF at ff_hot, plus about 30 fF
of wiring, against about 1 pF of coupling, so 0.95 is out of reach
without a larger coupling, which the column reset drop forbids. The
replica offset row is held to 25 to 43 mV: with the delay differences of
the two preamps (-0.8, +1.2 and +3.5 clocks at ss_cold, tt and ff_hot),
38 to 90 clocks maps to 19.4 to 43.25 mV. The own row window_margin (38 to
90 clocks) misses at ff_hot, where 3 of 20 seeds read 90.1 to 91.4
clocks, and stands in signoff/pending. At ff_hot the seed spread
(2.45 clocks) comes mostly from the main comparator's delay and offset in
the column, not from the replica offset (0.77 mV).

4.6 Window near full scale
--------------------------

At ff_hot the window grows with the column step. Without mismatch the
window decks read 87.0 clocks at 172 LSB, 87.5 at 475 LSB, 88.6 at 862
LSB and 90.3 at 983 LSB, and 20 seeds at 983 LSB read 87.3 to 95.6
clocks, the widest on the seed with the largest step, 1046 LSB (signoff
sim on commit 201e3d0). The window_full_scale deck now takes 2.6 fC, a
step of 952 to 995 LSB, and make window_seeds runs it over 20 seeds a
corner outside CI: 75.6 to 85.2 clocks at tt, 72.5 to 81.8 at ss_cold and
86.7 to 93.3 at ff_hot on commit b6f6af0. The limit of 32 to 96 holds for
these seeds, and the own margin row window_full_scale_margin (38 to 90)
misses at ff_hot in 12 of 20 seeds.

Holding the main tail ungated moved the window by under 1 clock, so the
gating is not the cause. Auto-zero sets the pair's gates to its drains,
so at a full-scale flip the pair keeps a source-drain voltage of its VSG
less the gates' fall, c x 0.5 V, about 0.18 V at ff_hot. In the offsets
deck with both pins lowered by 0.5 V after auto-zero (extracted core,
ff_hot) the replica's offset rose by 1.35 mV and the main's fell by 0.86
mV, 4.4 clocks together; lowered by 0.4 V, by 0.44 and 0.16 mV.

A narrower pair has the larger VSG. Screened in the offsets deck at
ff_hot on the schematic: W 50 to 90 at L 0.4 in fingers of 2.5, 5 and
10 um, and 75/0.5. Fingers of 2.5 um fall in a model bin with a steeper
subthreshold slope, 37.2 mV of offset at the gates at 75/0.4 against
34.9 mV in 5 um fingers, which takes back the gain in coupling. The pair
at 70/0.4 in 14 fingers of 5 um was drawn (halves of seven fingers in the
same quad and ring; DRC, LVS and the preamp's rows met, replica offset
34.8 to 42.1 mV). On the schematic it raised c from 0.82 to 0.90 and
halved the two offsets' movement with the pins 0.5 V lower. On the extracted core the window read
80.1 to 87.9 clocks at ff_hot over 20 seeds at 160 LSB (91.0 before) and
81.5 to 89.8 near full scale (93.3 before), and the wake 0.966 us at
ss_cold (0.983 us before).

The CI run on commit 9038499 then failed the start-up row at ff_hot, 7.37
us against 5 us (1.24 us before), and the pair went back to 150/0.4 on
commit b6f6af0. The start-up bench held az high, so both preamps sat in
auto-zero with their outputs at the balance level, which is the second
stage's trip point. At ff_hot the stage sat in its linear region (gain
node 0.889 V, between vxs at 0.44 V and vdd), and the latch hung
metastable: cmp_main rose from 0.1 mV at 2 us to 5.5 mV at 19.9 us, a
growth with a time constant of about 3.5 us. In the CI run it snapped at
7.37 us, its switching current dipped the supply by about 1 mV through
the bench's 10 ohm, and the tail probes read 2.1% low for about 0.3 ns.
The same deck with ten more vectors saved never flipped within 20 us and
read 1.24 us, so the time was set by numerical error. In silicon noise
resolves such a latch at once, and the logic holds az for 1 us a row.

The start-up bench now holds az high only for its operating point, which
sets the gates, and low in the transient, so the preamps compare the
bench's ramp and pixel shares of the supply (0.55 and 0.50 of vdd) and
both comparators hold a decided output from the ramp on. Start-up then
reads 1.25, 1.62 and 1.24 us at tt, ss_cold and ff_hot with either pair
(signoff sim of the startup deck on commit 4c12a68 and with the 70/0.4
pair), and the planted swapped-kick fault is still caught.

With the pair at 70/0.4 again (commit a7d96aa, make signoff and make
window_seeds on it) the window reads 73.1 to 82.4 clocks at tt, 69.8 to
77.5 at ss_cold and 80.1 to 87.9 at ff_hot over 20 seeds at 160 LSB, and
74.8 to 83.7, 70.8 to 78.3 and 81.5 to 89.8 near full scale (steps of 907
to 1019 LSB), inside 32 to 96 clocks and inside the 38 to 90 margin.
Without mismatch window_full_scale reads 80.1, 75.0 and 86.3 clocks. The
coupling reads 0.888 to 0.910 over the seeds, the replica offset 34.8 to
42.1 mV, the wake 0.966 us at ss_cold (0.983 us before) and the tail
headroom in auto-zero 0.170 V at ss_cold (0.206 V before, limit 0.15 V).

5 Noise
=======

The noise row reads 163.8 uV at 27 C and 172.8 uV at 85 C (noise bench,
tt). The stretch goal of 150 uV was met at 117.0 and 125.6 uV before the
output clamp of section 4.2, which cuts the preamp's gain at the trip
point from about 3400 to 360 and widens the noise bandwidth. A clamp of
W/L 0.42 kept the stretch goal (139 and 145 uV) but took the wake bench to
1.048 us at tt, over its 1 us limit, so the W/L 1 clamp was kept.

The noise band is narrowed instead at the second stage's gain node, which
no loop of auto-zero or of the wake passes through. Ideal capacitors of
15, 30, 60 and 120 fF added there in a copy of the noise deck read 153.8,
142.2, 126.2 and 107.1 uV at 27 C, against 170.0 uV without. A 43 fF MIM
capacitor (W = L = 4.3 um) from the gain node to ground narrows the band
at the trip point from 560 to 365 kHz, and the noise bench reads 136.3 uV
at 27 C and 140.3 uV at 85 C (signoff sim of the noise bench at tt), so
the stretch goal is met. The capacitor slows both flips. The main delay
after the crossing grows by 2.3 clocks at ff_hot and 3.5 clocks at
ss_cold (model bench, 10.9 to 11.8 clocks before and 13.2 to 14.1 clocks
after at ff_hot), and the window at ff_hot reads 83.7 to 93.1 clocks
against 83.3 to 92.9 clocks without it (signoff sim of the window bench at
ff_hot, 20 seeds, and the CI run on commit 6394518).

5.1 Reference noise on the column load
--------------------------------------

The noise bench first read 272 uV at 27 C and 334 uV at 85 C against the
300 uV limit. The load's gate followed the reference all the time, so the
noise of the reference resistors and bias devices modulated the 2 uA load,
and the follower's 26 kohm output resistance turned it into line noise of
about 240 uV after double sampling. The load's gate is now sampled on a
200 fF MIM capacitor with the tails and held through the row. The hold
drifts 0.05% over 5 us at ff_hot (about 33 uV on the line).

6 Rails, loops and the drawn core
=================================

The figures in this section come from `signoff sim` runs of single benches
made while the circuit was changed, on the schematic unless extracted is
stated. Section 6.9 names its own run.

6.1 Level restore pulling vx at the trip point
----------------------------------------------

The loop bench with the real preamps and second stages held at their trip
point read 40 degrees at tt and 42 at ff_hot for the vx loop, against 66
to 70 in auto-zero, and its low-frequency gain fell from 46 to 16 dB. At
the trip point the level restore's inverter passed 0.56 uA of crossover
current into vx, and that current rose with the gain node, so vx saw a
strong negative conductance. A larger Miller cap, a nulling resistor or a
load cap on vx did not lift the trip-point margin above 42 degrees while
the second stages sat on vx. The second stages now sit on a rail of their
own, vxs, from a second follower on the same replica stack, and the vx
loop reads 76 degrees or more at every state and corner (extracted).

6.2 Positive feedback through vxs
---------------------------------

On vxs the same crossover current lifted the stage's own source, a
positive feedback that outweighed the rail's follower at the trip point
(loop gain of the vxs follower under one at every frequency). Codes read
+0.33 to +1.26 LSB at tt. The inverter is now long at both ends (W/L
0.42/4 over 0.42/2), which by hand cuts its crossover current to about
0.2 uA, and the codes read -0.33 to +0.32 LSB at tt.

6.3 Codes at ss_cold with the separate rail
-------------------------------------------

With vxs from a follower at 0.5 uA the codes read +0.96 to +1.63 LSB at
ss_cold, against +0.06 to +0.71 LSB with the second stages back on vx.
At ss_cold both rails sit near 60 mV, their sinks are in triode, and vxs
moved with each second stage's 1 uA more than vx did. The vxs follower
now runs at 1 uA with a sink of W/L 2/3, which also puts vxs about 25 mV
below vx. With vxs matched to vx the codes read 0.3 LSB higher. The vx
sink was widened to W/L 2/3 as well (section 6.5), and the codes then
read -0.43 to +0.71 LSB over the three corners.

6.4 Window at ff_hot
--------------------

The separate rail moved the ff_hot window up by 3.5 clocks without
mismatch (79.8 to 83.3). A stronger output clamp (W/L 2) brought it back
to 79.6 but read +3.6 to +4.1 LSB at ss_cold, and a weaker one (W/L 0.42)
raised it to 85.9, so the W/L 1 clamp stays. The extracted window reads
73.8 to 92.8 clocks over 20 seeds a corner, 3.2 clocks under the limit at
ff_hot.

6.5 vx after a gating step
--------------------------

With the 1.35 pF Miller cap the vx follower took 320 ns to come within
10 mV after the main tail was ungated at tt (21 mV at ss_cold), because
fd had to move 65 mV through the cap. A sink of W/L 2/3 halves that move:
0.5 mV at tt and 2.7 mV at ff_hot, 11.7 mV at ss_cold on the schematic
and 15.7 mV extracted. ss_cold stays over its own 10 mV row.

6.6 Wake at ss_cold with the second stages on vxs
-------------------------------------------------

With the starved inverter the wake bench read 1.03 us at ss_cold. The
precharge release at the end of sampling flipped both second stages,
whose gain nodes swung 1.5 V and pulled the shared load line bp through
the loads' gate capacitance. A bp reservoir of 800 fF read 1.026 us. The
precharge now ends at cycle 35, ten clocks before sampling, and the kick
has settled when sampling ends (0.90 us at all seven corners). The wake
bench first read the tails through the preamps' supply, which also
follows their common source, left wherever the precharge put the gates
until auto-zero. It now reads copies of the tail device at a fixed drain.

6.7 Extracted reference at ss_cold
----------------------------------

On the extracted current control the wake row reads 1.95 us at ss_cold.
The reference's gate line pg is still 2.3 mV off when sampling ends, and
the sampled tails and column-load gate keep that error (6%) until the
next sampling. Two causes add up. The reference is a positive-feedback
loop at 0.25 uA, and its slow mode (about 120 ns at ss_cold, extracted)
has 0.35 us after the end of the boost to settle from about three times
its current. On top of that, nodes that are still slewing when sampling
ends couple into pg and nd: the followers' gate nodes fd and fds, which
the boost drives to the rail, and Vd, which the boost lifts 0.9 V above
its level and which then falls through its 1 Mohm string. In a copy of
the extracted netlist without the coupling capacitors between pg, nd and
those nodes, the tails settle by 0.92 us (the second-stage load line
then leaves its band last, at 0.98 us).

The channel tracks of pg and nd now have supply or quiet neighbours
(pg next to vdd in the follower row, nd and pg away from Vd, vbc, xg and
bp), and a supply spine stands between the reference's resistor nodes and
the replica stack's source xa. pg's coupling to fd, fds and Vd fell from
1.7, 2.1 and 2.3 fF to 0.8, 1.5 and 0.9 fF. This brings the wake at ss,
1.9 V, -20 C from 1.29 us to 0.91 us (row wake_high_supply), but leaves
ss_cold at 1.95 us. The attempts below were made on single wake and
window runs, extracted, and none is kept.

- A 6x6 boost timer (80 fF) ends the boost earlier, and with the load's
  second-stage devices at W/L 1/1 and the level restore's NMOS on ground
  the wake reads 0.91 us at all four corners. But the column line, about
  2.5 pF with both C_P while the gates are precharged, is then still
  falling when the precharge ends. It pulls the preamp gates 0.6 V down,
  auto-zero can't bring them back, and in 12 of 60 window seeds one
  comparator never flips.
- A column-line boost with a timer of its own that feeds the load's bias
  diode. As a source follower from the timer node it stops at ss_cold
  once the timer falls within a threshold of the bias, and 6 of 20
  window seeds fail there. As a switched PMOS with a short timer it ends
  with the reference's boost, and 9 of 20 fail at ss_cold. With a timer
  long enough for the window (20 of 20 at ss_cold) it still runs when
  sampling ends, and the wake reads 1.3 to 1.95 us. Timers in between
  kick the reference when they end (0.98 to 1.02 us at ss_cold).
- The reference core at twice its current, with the copies unchanged (in
  a copy of the extracted netlist): the reference is in its band by
  0.92 us, but the sampled column-load gate is 5.6% off when sampling
  ends. With the tail diode at two and four times its current as well,
  the tails are in band at 0.96 to 0.97 us and the column load still is
  not.
- Three of the five segments of the vx drop string shorted during the
  boost: no change.

The new track order moved other rows as well. In a clean-clone CI run of
the circuits that commit 171abf1 holds, the codes at ss_cold read +0.65 to
+1.39 LSB (+0.18 to +0.76 LSB on 59063ab) and the full-scale code at tt
+1.72 LSB (+0.64 LSB). Both stay within 2 LSB. The cause was not traced.
With the gain-node capacitor of section 5 they read +0.39 to +0.96 LSB
and +0.84 LSB (CI run on commit 6394518), and with the digital clock of
the row benches (section 9.1) +0.24 to +0.85 LSB and +0.28 LSB, with
+1.46 LSB at full scale at ss_cold (CI run on commit e530827).

The level restore's NMOS on ground instead of vxs also removes a 48 mV
step of vxs at each flip, which kicks pg by 2% through the follower
gates. It is not kept, because vxs sits at 0.47 V at ff_hot, where that
NMOS would be half on while its input rests low.

6.8 Operating point at ss_cold
------------------------------

On the extracted core the codes bench at ss_cold did not finish within 30
minutes. Its operating point failed, and each event pass of the logic at
t = 0 fell back to a transient solution (29 of them in the first 4 us).
The nodes between two off devices, such as the preamp's unused mirror
leg and the tail switch's source, have no DC path at -20 C. The
whole-column decks add 1e15 ohm from every node to ground, and the
operating point then converges by gmin stepping.

6.9 Offsets bench
-----------------

The first offsets run read main residual offsets of +2.3 to +5.8 mV at
ss_cold. The bench's vx stack was still settling when auto-zero ended,
and the bench compared the output with its level at that moment. It now
compares the output against vx, and reads -0.24 to +1.20 mV over three
corners and 20 seeds (extracted).

6.10 Reference at four times the unit current
---------------------------------------------

The wake row read 1.949 us at ss_cold on the extracted core (section
6.7). The reference core now runs at 1 uA, four units on each side, with
a 6:1 density ratio and a resistor of three parallel pairs of 49 um
segments. A nanoampere coupled into pg or nd moves the copies four times
less than in a core at unit current. With 8:1 the large device, nearer
moderate inversion, gave 19% more current at tt, and 6:1 puts a unit copy
within 1% of 0.25 uA at tt (7% lower at ss_cold, 6% higher at ff_hot).
The boost shorts two of the three pairs. Vd stands on 4 of its 11
segments while the boost runs, so the boost no longer lifts it, and the
vx drop string is cut from vdd in power-down, where xg is now clamped to
ground. The old clamp held xg at vdd and pumped vx to about 1 V at the
power-down release, from which the vx loop slews down at only 0.37 V/us
through its Miller capacitor. The rails' shunt sinks are W/L 6/1 (vx) and
20/1 (vxs), and the sample buffer is W/L 1/0.5, which shortens the
disturbance of the held gates after sampling from 8 to 11 ns to 2 to
4 ns. A second timer (72 fF) starts when the boost ends and holds a fixed
PMOS current on the column-load diode for 0.2 to 0.3 us more. Without it
the faster reference let the column line still stand at 1.1 to 1.3 V when
the precharge ended at ss_cold, and the comparators never flipped. The
wake bench now prints ref_error_pct, the reference branch's error from
its final value when sampling ends.

The attempts, screened on the schematic with the extracted couplings of
the named nets and then run extracted, are listed below.

1. Core at four units, 6:1, 80 um segments, a 2x boost. The boost ended
   at 0.75 us at ss_cold, with tails 10.9% off. Dropped.
2. 8:1, two timer units, the Vd and vx drop strings shorted in the
   boost. The reference settled by 0.43 us, but vx stood 348 mV high at
   0.95 us. Dropped.
3. As 2 without the vx string short. No change, which placed the cause
   in vx pumped up through xg at the power-down release.
4. xg clamped to ground in power-down, string cut from vdd. Kept.
5. Rail sinks of W/L 20/1. vx and vxs settled by 0.9 us at every corner.
   Kept for vxs (vx at 6/1, section 6.11).
6. 6:1 with 74 um segments. Kept, later 49 um pairs.
7. The faster sample buffer. Kept.
8. A 3x boost with two timer units. Kept, but the column line was then
   still falling when the precharge ended at ss_cold.
9. Two inverter thresholds on one timer ramp. At ss_cold both fall
   between Vtn and vdd - |Vtp|. Dropped.
10. The separate column boost timer. Kept.
11. A 512 fF reservoir on the second-stage load line in place of 200 fF
    (schematic, ss_cold). 1.021 us against 1.013 us. Dropped.

The wake row reads 0.964, 0.983 and 0.903 us at tt, ss_cold and ff_hot,
0.930 us at ss, 1.9 V, -20 C (CI run on b91254f), and 0.903 to 0.930 us
at the four crossings (section 7). ref_error_pct reads 0.013, 0.022 and
-0.005% at tt, ss_cold and ff_hot. The tails, the column load and the
reference are in their bands by 0.904 us. The 0.9 us margin (own row
wake_margin) is missed at tt and ss_cold. What leaves its band last is the
second-stage load line: after the precharge the preamp outputs drift
down through the second stages' trip point near 1.0 us, and the switching
stages kick the line by 4 to 6% through the load devices' gate
capacitance (a schematic run at ss_cold reads the load copy 5.5% low at
1.0 us and back within 0.2% by 1.2 us). A larger reservoir (attempt 11)
does not help, because the kick reaches the switched lines vbp_main and
vbp_rep before the line switches. The row stands in signoff/pending.
Note also that the bench cannot read below about 0.902 us, because the
2 to 4 ns disturbance after the sample switches open counts.

The core costs 3.2 uW: the power row reads 23.67 uW at tt against
20.5 uW (CI run on b91254f). The drawn current control grows from 12248
to 15965 um2.

6.11 Rail settling
------------------

The own row rail_settling read 15.4 mV at ss_cold (section 6.5), where
the vx sink sits in triode near 60 mV. The wider sinks of section 6.10
lower its triode resistance. With both sinks at W/L 20/1 the rail read
5.1 mV at ss_cold, but the ff_hot window over 20 seeds reached 98.0
clocks: at ff_hot a 20/1 vx sink leaves fd only 0.22 V above vx, the
follower's gain falls, and the nominal window moved from 88.2 to 91.9
clocks (a swap of XSK alone on the extracted netlist). With the vx sink
at 6/1 and the vxs sink at 20/1 the rail reads 2.9, 5.6 and 3.5 mV at tt,
ss_cold and ff_hot (CI run on b91254f) and 1.9 to 9.0 mV at the four
crossings, and every loop keeps 94.7 degrees or more.

6.12 Start-up bench
-------------------

The start-up bench judged each probe against its own average at the end
of the run, so a reference that never starts settled at once to its
leakage and passed. Each final current is now held within 10% of its
value at the running operating point of the same corner, from an
operating point with a nodeset on pg, and a probe outside that reads as
not started (the figure is then the end of the run). The loads are the
real preamps in auto-zero, the second stages and the column load on a
column line, and a second copy starts from a 10 us supply ramp (own row
startup_slow_supply, from the end of the ramp). The planted fault
kick_swapped gives the two kick devices each other's targets; the
reference then stays off at every corner and both rows read the end of
the run (20 and 10 us, scratch run of the startup bench on the patched
tree). With the real loads the start-up reads 1.25, 2.90 and 1.24 us at
tt, ss_cold and ff_hot (CI run on b91254f).

7 Crossings of the ranges
=========================

Each block's shortest benches, the codes and the window over 10 seeds
were run once at ss_cold and at the four crossings of the specification's
ranges, on the extracted preamp and current control, by `make crossings`
on a clean clone of commit b91254f. The crossings are ff_hot_low (ff,
1.7 V, 85 C), ss_cold_high (ss, 1.9 V, -20 C, passives high),
ss_cold_rc_low (ss, 1.7 V, -20 C, passives low) and ff_hot_rc_high (ff,
1.9 V, 85 C, passives high). The target stopped before the window runs
of the four crossings, because its filter for the window's rows did not
match their lines (mended in the Makefile); those four were run by the
same `signoff sim` command on the same tree. The results are listed in
the following table, with misses and runs that gave no value in
capitals.

====================  ===========  ===========  ============  ==============  ===============
Row (unit)            ss_cold      ff_hot_low   ss_cold_high  ss_cold_rc_low  ff_hot_rc_high
====================  ===========  ===========  ============  ==============  ===============
wake (us)             0.983        0.903        0.930         0.924           0.905
wake_margin (us)      MISS 0.983   MISS 0.903   MISS 0.930    MISS 0.924      MISS 0.905
tail_settling (%)     0.05         -0.05        0.00          -0.01           -0.10
gated_share (%)       1.76         0.24         1.34          2.42            1.29
rail_settling (mV)    5.6          4.2          4.6           1.8             9.0
stability (deg)       94.7         102.4        96.6          95.3            99.9
tail_headroom (V)     0.206        0.281        0.215         0.206           0.294
startup (us)          2.90         1.30         2.18          1.37            1.96
startup, 10 us ramp   0.36         0.15         0.19          0.16            0.75
az_from_pd (mV)       1.15         -0.01        0.02          -0.85           0.01
pd_current (nA)       0.89         1.40         0.92          0.91            1.43
codes (LSB)           0.44..1.11   0.33..0.77   NO VALUE (a)  -0.41..0.45     0.86..1.45 (b)
window, 10 seeds      73.7..80.9   78.2..86.3   72.7..82.1    76.0..86.5      80.4..86.7
replica offset (mV)   38.50        39.93        38.56         40.17           39.15
coupling c            0.841        0.821        0.840         0.807           0.837
main offset (mV)      -0.41        -0.23        -0.25         -0.25           -0.23
gated_tail (%)        3.19         3.12         2.36          4.38            2.14
====================  ===========  ===========  ============  ==============  ===============

The specification's wake row (1 us) holds at every crossing, but the
0.9 us margin does not (section 6.10). The offsets are single runs
without mismatch. The codes cells marked (a) and (b) were run again on
the later deck of section 7.1, by the same `signoff sim` command on the
benches and circuits of commit 56c09fd.

7.1 Codes at the two high-supply crossings
------------------------------------------

(a) At ss_cold_high the signoff command gives the codes row no value.
ngspice's Icarus shim prints "Error: time reversal (5.025e-08 to
5.0098e-08) in Icarus Shim VPI": the solver stepped back 0.15 ns past the
first clock edge after reset release, which the cosimulated logic had
already run, and the shim then waits for the solver to catch up and goes
on. The run itself completes, and its log reads codes of 95, 159 and 224
against 93.9, 158.0 and 223.3 LSB from the column levels, errors of
+1.12, +0.96 and +0.74 LSB (within the 2 LSB limit). The same stop hit
the cosimulated decks at tt while the current control was reworked, and
a resize of its column-boost timer pull-up took it away there (section
6.10), which did not remove its cause. It stands in the pending list as
a tool item, with these figures in its place.

(b) At ff_hot_rc_high the reset conversion flips at 4.91 us, 118 clocks
into its ramp against about 75 to 87 at the other crossings, so the
reset count stands 9 clocks from its 127 saturation. The 224 LSB
column, a 231 LSB step there, then flipped after the deck's last code
read. The codes, dark-codes and gating decks now run past the latest
flip that a saturated reset count and their largest step can give,
plus the 8-clock latch read (codes to cycle 690, dark codes to 480),
and the codes there read +0.86 to +1.45 LSB.

The late reset flip was traced in a copy of that run with the preamp
gates saved (the copy's solver steps differ, and it read its reset flip
at 4.86 us, 116 clocks). The gate precharge lifts the gates from their power-down
level and, through C_P, lifts the column line with them (to 2.0 V at
cycle 5). Only the column load pulls the line down, and at ff, 1.9 V,
85 C with capacitors high it still stands at 1.30 V when the precharge
lets go at cycle 35. The line then falls to the pixel's 1.0 V by cycle
47, and the floating main preamp gate on the column side follows it
down by 280 mV. Auto-zero has to lift that gate back by 350 mV through
its 1 pF coupling, and it is still rising 0.9 mV a clock when auto-zero
ends. That keeps the column line 9 mV above its level through C_P, and
leaves the stored balance 13 mV off at the gates. Both move the reset
flip about 25 mV (50 clocks) down the ramp. The shift is common to both
conversions, so the codes hold, but the reset count margin is small at
that crossing. It is the mechanism of section 6.7 in a milder form.
The column-line boosts tried there were dropped, and nothing new was
tried for it.

The tail bench's main channel reads 16.6 uA while on at ff_hot_low
(2.4 uA at tt), because its averaging window now follows the ramp step
of section 10.1 by three clocks and holds the main output's passage
through the second stage's trip point. gated_share there (0.24%) is
taken against that inflated current.

7.2 Crossings with the pair at 70/0.4
-------------------------------------

`make crossings` ran again on commit a7d96aa, with the pair of section
4.6, the precharge driver of section 11.2 and the start-up bench of section
4.6. Every row met except wake_margin, as listed in the following table.

====================  ===========  ===========  ============  ==============  ===============
Row (unit)            ss_cold      ff_hot_low   ss_cold_high  ss_cold_rc_low  ff_hot_rc_high
====================  ===========  ===========  ============  ==============  ===============
wake (us)             0.966        0.903        0.923         0.907           0.903
wake_margin (us)      MISS 0.966   MISS 0.903   MISS 0.923    MISS 0.907      MISS 0.903
tail_settling (%)     -0.14        0.03         -0.09         -0.02           0.02
gated_share (%)       1.76         0.19         1.33          2.40            1.30
rail_settling (mV)    4.7          3.5          3.9           1.4             9.0
stability (deg)       95.0         100.8        96.4          95.7            99.9
tail_headroom (V)     0.170        0.243        0.178         0.169           0.256
startup (us)          1.62         1.30         1.49          1.37            1.35
startup, 10 us ramp   0.23         0.16         0.20          0.16            0.20
az_from_pd (mV)       -0.34        -0.00        0.03          -0.15           -0.02
pd_current (nA)       0.86         1.37         0.90          0.87            1.41
codes (LSB)           -0.43..0.27  0.19..0.58   0.77..1.13    0.64..0.92      -0.06..0.75
window, 10 seeds      70.8..77.2   77.2..83.4   70.8..77.5    72.5..79.5      79.1..86.3
replica offset (mV)   37.51        39.12        37.56         38.45           38.70
coupling c            0.910        0.900        0.910         0.888           0.909
main offset (mV)      -0.35        -0.18        -0.20         -0.21           -0.18
gated_tail (%)        3.19         3.12         2.36          4.38            2.14
====================  ===========  ===========  ============  ==============  ===============

At ss_cold_high the codes deck now gives its row a value: the shim's time
reversal of section 7.1 (a) did not occur in this run, and its tool row
leaves the pending list. Its cause in the solver's step control was not
removed. At ff_hot_rc_high the reset conversion flips at 4.84 us, 115
clocks into its ramp, 13 clocks from the saturation of the reset count.

8 Model, logic and flow
=======================

8.1 Real-number model
---------------------

model/column_model.sv holds the real row_timer and column_ctrl, and
replaces the analog blocks by their equations. The ramp starts a
conversion 32 mV above its auto-zero level and falls one LSB (0.5 mV) a
clock. A preamp with offset V_os crosses when the column has fallen by D
since auto-zero at

    n = (32 mV + D - V_os) / LSB   clocks after the ramp start,

and its output falls a delay d(n) later. The replica's V_os is its offset
at 2:1 (n*UT*ln2 and its mismatch, 40 mV at tt), the main's is its
residual after auto-zero. d(n) is straight between three crossings and
flat outside them. Each conversion adds a Gaussian offset of
sigma/sqrt(2) to each preamp, from a seeded sequence, where sigma is the
.noise estimate after double sampling. A gated main preamp decides no
earlier than 5 clocks after it is ungated, the 100 ns of the tail
settling row. This figure is taken from that row, not measured by the
model bench.

The model bench (benches/model.py) runs at each corner on the netlists
that signoff gives, so the preamp and current control are extracted. It
runs the offsets deck, the noise deck, and the window deck at photo
charges of 0.2, 1.2 and 2.3 fC (column steps of about 40, 235 and
470 mV), from which the delays are found. A fourth window run at the
window bench's own charge (0.44 fC) is held out, and the model's window at
that step is compared with it. The code density test sweeps the column
step uniformly from -4 to 1040 LSB at 8 levels an LSB with the noise off,
so each code's width is known to 1/8 LSB, and the noise is judged by the
noise row. The transition levels go to the package's DNL and INL
function.

The first model fitted a straight delay to three steps between 38 and
85 mV (signoff sim of the model bench at tt). Extended to full scale it shortened the main delay by 16 clocks,
and codes 1021 to 1023 never appeared. The fit points now span the ramp.

The model's INL then read 1.06 LSB at ff_hot, against 1 LSB. The main
delay bowed over the ramp (13.0, 12.0 and 13.1 clocks at steps of 37, 237
and 429 mV). The bow was in the bench, not in the preamp. The step was
read when the ramp starts, 180 ns after the transfer ends, and the
bench's column is still settling there by 1.0, 0.3 and 0.65 mV at these
three steps (a run of the three window decks at ff_hot that wrote the
column line). The rest of that settling was taken for delay. The codes
bench already takes the column level up to the flip. The model bench
now reads the column at each preamp's flip. The main delays become 10.9,
11.4 and 11.8 clocks, and the INL reads -0.18 LSB at ff_hot, -0.17 LSB
at tt and -0.14 LSB at ss_cold (signoff sim of the model bench at each
corner, extracted preamp and current control).

The toggle cut at mid-scale misses its 80% stretch goal (75 to 76%). A
scratch copy of the model's testbench that also counts the reset
conversion's toggles gives 294 LSB-counter toggles a gated row, of which
132 come from the reset conversion, which is never gated, against 1280
ungated (preamp offsets of 0 and 40 mV, no delays). The goal allows 256.
It would need a window of about 62 clocks, below the 65 clocks that
n*UT*ln2 alone gives at 2:1, or a reset conversion that counts for fewer
clocks. No change was made for it.

8.2 Logic bench
---------------

tb/logic_bench.sv runs the real-number model, with its real row_timer
and column_ctrl. Each row sets the model's column levels and offsets so
that each preamp falls 0.4 clock into a chosen ramp count, with no delay
and no noise. Its 794 checks (CI run on commit 6394518) cover the 128 LSB load phases, the lap bit,
the clamps at codes 0 and 1023, reset counts of 0, 64 and 127, the four
test modes, power-down during a conversion and the dark replica.
tb/logic_reset_tb.sv counts unknown outputs after reset (none).

The main output dip after ungating is a model parameter (its start and
its length). The main_recovery row reads no dip on transistors, so the
model bench leaves it at zero, and the logic bench sets it. Dips that
start at ungating (0 to 40 clocks long) only delay the arming, because
the stop needs two high reads first, so they could not tell a 16-clock
mask from a 2-clock one. Dips that follow a short high (1 to 14 clocks)
can, and a copy of column_ctrl with the mask cut to 2 clocks fails 22
checks (pytest). The stop arms 16 clocks after the load on the
synchronised output, which lags the comparator by two clocks. A dip that
starts 15.4 clocks after ungating is counted (a scratch run of the
bench), so the logic ignores dips that start up to 14 clocks after
ungating. The main_recovery row now allows 10 clocks, 4 short of that.

A model that held its main output high between ramps read the case of a
main preamp already low at the ramp top one count late. Both outputs now
take their level at the ramp top from their crossing.

8.3 Window report
-----------------

At TM=10 the code gives the window in LSB clocks on 7 bits. A replica
that is already tripped at the first clock of the signal ramp now
reports 0, which no healthy replica gives (32 to 96 clocks). A pixel
step too small for the replica to release before the signal ramp reads 0
as well, and at tt steps of 40 LSB and somewhat more have been seen to
read 0. The screen therefore uses a step like the 160 LSB of the report
row.

benches/window_report.spice converts one row of three columns on
transistors with the real logic (d_cosim) at TM=10: a dark one and two
at 160 and 224 LSB. At tt (CI run on commit 6394518) the dark
column reads 0, and the column at 160 LSB reads 81 against a window of
81.71 clocks measured on its comparator outputs in the same run.

8.4 Flow
--------

flow/ runs row_timer and one column_ctrl through the kit's stock ORFS
flow on sky130hd at 50 MHz, with the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty files, a 5% derate and a hold margin of
0.1 ns. benches/flow.py reads the slack of each corner from the flow's
final report and the violation count after detailed routing.

9 Run time
==========

.ci/run on a clean clone of commit 6394518 took 44 min 57 s on this
host, with 17010 s of user time over its 8 cores, against the 30 minutes
wanted. The same benches, without the gain-node capacitor and the logic
bench around the model, took 24 min 43 s in the CI run of the tree of
commit 171abf1 on the host of that session. The column's spec group
took 36 min, and its runs added up to 31 min of 8 runs at once, so it
was bound by the total run time and not by the order of the runs.

9.1 The analog clock of the row benches
---------------------------------------

Cause. The codes, dark-code, full-scale, gating and window-report decks
share benches/row_sources.spice, whose 50 MHz clock was a pulse source
with 0.5 ns edges. It drives nothing but the logic's input bridge, yet
each of its four corners a cycle was a solver breakpoint. The codes deck
at tt took 28.7k timepoints over 12.45 us in the CI run on 6394518. A
copy with the clock made in the digital domain (a d_osc, as the window
bench already had) took 7.2k timepoints and 201 s, against about 1000 s
(scratch runs; the three-column deck cut to 4.5 us took 250 s and 69 s).
An earlier estimate here, that a column cost about twice as much again
for each column beside it, compared decks over the same timepoints; the
timepoints were the cost.

Fix. row_sources.spice makes the clock with a d_osc, held low until
45 ns. A free-running d_osc at t = 0 made the operating point fail at
ss_cold: every event pass at t = 0 fell back to a transient operating
point, and the codes deck at ss_cold ran for over 25 minutes (signoff run
on the working tree, stopped). With the clock held low in reset, as the
analog clock was, the first gmin step converges (scratch run, ss_cold).
The first edge after reset release stays at 50.25 ns; pd falls at
51.35 ns against 51.41 ns before.

The figures move by what the solver's step allows. The codes at tt read
+0.12, +0.39 and -0.08 LSB with the digital clock and +0.15, +0.40 and
-0.07 LSB with the analog one. The column line reads 0.8 to 1.2 mV higher
at both samples, so the double-sampled step moves by less than 0.3 mV.
With a 1 ns step the codes move by about 0.1 LSB (tt +0.23, +0.50,
+0.04; ss_cold +0.76, +0.54, +0.18 against +0.85, +0.65, +0.24 at 2 ns)
and the dark codes by 0.03 LSB (ff_hot -1.29 against -1.25), so those
decks keep their 2 ns step. The full-scale error moved most: 0.31 and
1.28 LSB at tt and ss_cold with a 2 ns step, 0.28 and 1.46 with 1 ns,
0.23 and 1.49 with 0.5 ns, against 0.84 and 0.78 with the analog clock
in the CI run on 6394518. Its limit is 2 LSB, so the full-scale deck now
runs with a 1 ns step. All of these are scratch runs on copies of the
signoff run's decks.

9.2 Other cuts
--------------

- The model bench's density runs spent 60% of their time in the
  testbench's toggle count, a loop at every clock edge. It now counts in
  the toggles mode only; a 1/32 share of the density test took 4.9 s
  against 12.7 s in scratch runs of the model alone, with the same
  codes, and the toggle counts are unchanged (294 gated, 1280 ungated at
  512 LSB, scratch runs).
- The window bench stops once the main output is low, 17 clocks after
  the replica is seen, which is no earlier than the arming of the main
  flip that it measures. A scratch run of tt sample 1 took 39.5 s against
  48.5 s with the same window (80.84 clocks); the 20 samples at tt of a
  signoff sim run read 75.74 to 87.08 clocks, as in the CI run on 6394518 (75.8 to 87.1).
- `make signoff` runs the three configurations at once, so that the
  preamp's and the current control's runs fill the cores that the
  column's last long runs leave idle.
- Earlier: the own rows of the longest benches come first, and the model
  bench stops each window run about 4 us after its main flip. ngspice's
  KLU solver stops at the first nanoseconds with a time step too small.

9.3 Result
----------

.ci/run on a clean clone of commit e530827, with an empty HOME, took
27 min 16 s with 11240 s of user time, against 44 min 57 s and 17010 s
on 6394518. The column's spec group took 1403 s and its faults 184 s;
the preamp and the current control ran beside it. The figures moved as
9.1 says: codes +0.24 to +0.85 LSB at ss_cold, full scale +1.46 LSB at
ss_cold, dark codes -1.25 LSB at ff_hot, TM=10 report minus window +0.29
clocks at tt; every other row reads within 0.01 of its figure on 6394518.

.ci/run on a clean clone of commit b91254f, with the longer full-scale,
codes and window-report decks, the window deck near full scale, the
start-up deck with two loaded copies and make convert on a clean clone
beside the checks, took 16 min 38 s on this host.

.ci/run on a clean clone of commit 0a1a6c3, with the row_power deck (one
row of two columns, 230 s at tt) and the low-resolution deck (four
rows of a pair, 602 s), took 22 min 23 s.

10 Benches that can fail
========================

10.1 Auto-zero release and skew
-------------------------------

row_timer ended az and raised skew on one clock edge, and the ramp
stepped on that edge too, so the faster of the buffers decided how much
of the 2:1 step auto-zero cancelled. az now ends at cycle 100, skew rises
at 103 and the ramp steps 64 LSB at 106, with the reset ramp still at
125, in row_timer, the row sources, the model (which runs the real
row_timer) and the window, tail and power decks. The logic bench checks
the new schedule, and fails 5 of its checks with the old row_timer
(scratch run). The power deck averaged cycles 110 to 124, where the main
output now crosses the second stage's trip point at cycles 115 to 120
and draws about 17 uA (23.90 uW at tt); it now averages cycles 125 to
139.

10.2 Top of the range
---------------------

The full-scale deck stopped at cycle 1400, short of a flip above about
1000 LSB. It now converts 2.66 fC (steps of 1002, 1012 and 967 LSB at tt,
ss_cold and ff_hot, the pixel's gain differing by corner) and runs to
cycle 1458, with the code read two clocks after the ramp end. The ideal
code saturates at 1023 as the converter does, and the unclamped step is
printed. Charges of 2.62 and 2.68 fC were tried (steps short of 1015, and
ss_cold 4 LSB from saturation). The model's top fit charge moves from 2.3
to 2.65 fC (500, 513 and 484 mV), and its delay table's top point to 1060
clocks; at 471 mV the window deck near full scale gives a main delay of
19.22 clocks against 19.28 interpolated, so no fourth fit run was added.

At ss_cold the column line falls to 0.24 V at full scale, under the
load's 0.35 V floor, and the row is met (+0.89 LSB). With mismatch the
full-scale step spreads by 2 to 3% at tt and ff_hot: near 2.3 fC the bench
pixel's transfer becomes incomplete as the floating diffusion nears the
photodiode. No row misses for it, so the bench pixel is unchanged.

`make full_scale_seeds` runs the full-scale deck over 20 seeds at
ss_cold, tt and ff_hot (sweeps/column.toml). Its row misses at ff_hot on
the tree of commit b91254f: 12 of the 20 ff_hot seeds read more than
+2 LSB. The errors of seeds 1 to 20 are listed in the following table
(signoff sim of sweeps/column.toml, -j 5, on a clean clone of b91254f).

========  ==========================================================================
Corner    Code error near 1015 LSB, seeds 1 to 20 (LSB)
========  ==========================================================================
ss_cold   -0.13 +1.02 +1.40 +0.45 +0.79 +0.23 +0.91 +1.33 +0.84 +0.90
          +1.17 +0.88 +0.37 +1.60 +0.09 +1.16 +1.04 +1.26 +0.40 +1.38
tt        +1.33 +0.83 +1.60 +0.29 +0.60 +0.72 -0.00 +0.78 +0.41 +0.14
          +1.33 +1.06 +0.62 +1.15 -0.00 +0.22 +1.19 +1.29 +0.57 +0.87
ff_hot    +2.08 +1.72 +3.53 +1.24 +2.58 +1.93 +2.35 +3.85 +0.80 +1.97
          +2.29 +0.87 +2.57 +3.92 -0.00 +2.15 +1.19 +2.64 +3.03 +2.67
========  ==========================================================================

Seeds that read -0.00 have steps above 1023 LSB, where the code and the
ideal both saturate. The same target on the tree of commit 26e2395, with
the earlier preamp (pair at L 0.5) and current control, read 3 of 20
ff_hot seeds outside (+2.06 to +2.37 LSB) and all ss_cold and tt seeds
inside. At ff_hot the column line stays at 0.48 to 0.53 V, so the load's
headroom is not the cause; the preamp's flip point moves as its gates
fall towards 0.6 V at full scale (section 4.2), and the shorter pair of
section 4.5, with less VSG, moves it further. This stays open: the own
row full_scale holds only the nominal point (+1.90 LSB at ff_hot).

The same target on commit a7d96aa, with the pair at 70/0.4 (section 4.6)
and the precharge driver of section 11.2, reads 0.00 to +2.53 LSB at ff_hot
(3 of 20 seeds over 2 LSB, +2.25 to +2.53), 0.00 to +1.30 at tt, and
+0.01 to +1.57 at ss_cold except seed 18, whose reset conversion never
flips. There the main preamp's gates were still 55 mV apart and falling
1.5 mV a clock when auto-zero ended, after the precharge had left them
100 mV apart, so auto-zero ended over 32 mV from settled and the reset
ramp never reached the crossing. The code saturates at 1023, and the
bench, which then finds only the signal flip, reads an error of 1023
LSB. The same seed on commit 4c12a68, with the pair at 150/0.4, flipped
in neither conversion (signoff sim of sweeps/column.toml at ss_cold), so
the failure predates the pair change. No ss_cold seed failed on
b91254f, whose netlist, and so whose draws, differ. It stands in signoff/pending, with no
attempt made yet. The signoff command's environment matters here: the
same deck run by ngspice without signoff's .spiceinit flips at cycle 217
and reads +4.0 LSB.

10.3 Window report after the row
--------------------------------

The dark TM=10 report was read at 12.44 us, but a conversion that never
stops writes 127 only at the ramp end, so the register's reset value 0
passed a replica that never trips. The deck now runs to cycle 1458 and
reads both reports at 29.21 us. Its third column, which no figure read,
is left out, which pays for the longer run. In a scratch copy of the
deck with column 0's replica output held high, the report reads 0 at
12.44 us and 127 at 29.21 us, so window_report_dark misses as it must.

10.4 Codes read after the latch
-------------------------------

Each code of the codes, dark-code and gating decks is read 8 clocks
after that column's own signal main flip, and the codes deck runs to
cycle 660. At ff, 1.7 V, 85 C the 224 LSB column flips at cycle 622,
after the old read at 12.44 us (cycle 619.6). A flip that comes later
than the run now fails the measurement.

10.5 Window near full scale
---------------------------

window.spice is a shared body (window_body.spice) with two thin decks,
at 0.44 fC and at 2.6 fC. The own row window_full_scale reads 80.1, 75.0
and 86.3 clocks at tt, ss_cold and ff_hot at column steps of 986, 994 and
952 LSB (make signoff on commit a7d96aa).

10.6 Model bench on a stuck converter
-------------------------------------

With the planted replica fault, the replica trips about when the main
crosses, the window shrinks to 16 clocks and the logic never arms the
main stop, so every code of the density sweep is 1023. The model bench
stopped there with an error, which voided its window figure as well, and
the fault run read no change of the model_window row. The bench now
prints a DNL of -1 for such a sweep, and no INL (which fails that row),
and its window figures stand (model_window 16.0 clocks at tt, scratch
run on the patched tree).

10.7 Main command on a clean clone
----------------------------------

`make convert` stopped on a clean clone for want of the layouts that
column.toml simulates. It now depends on them, and .ci/run runs it on a
clean clone of the commit beside the checks (2 min 33 s alone).

11 Low-resolution mode
======================

11.1 Where lr is registered
---------------------------

column_ctrl cannot see a row boundary between rows that run back to
back, because row_timer holds pd_row low across it. A column that
registered lr itself could only take it at the reset ramp, 125 clocks
into the row, and a follower's power-down must hold from the row's
first clock. row_timer therefore registers lr once for every column
(lr_row) at the first clock of each row and follows lr while it is
idle, and column_ctrl takes lr_row as its lr. A follower's pd is
pd_row or lr_row, so at a row start from idle only pd_row moves, and
the OR gate never sees one input rise as the other falls. The skip
parity is kept across idle time, so a frame that pauses between its
rows still converts every second one. It is cleared by reset and by a
full-mode row.

11.2 Precharge in a follower's rows
-----------------------------------

The first run of the low-resolution deck (signoff sim at tt, three rows)
found a follower drawing about 6.3 uA over cycles 0 to 34 of its
converting row (3.9 pC). The gate precharge is a row control from
row_timer, so it pulsed in a column that was in power-down, and the
preamps' precharge followers drew from vdd. The column's precharge
driver is now an AND with its own pd inverted (sky130_fd_sc_hd__and2b_2
in place of the buffer). The follower's power, averaged over its
converting and skipped rows, fell from 0.24 to 0.11 uW in the same deck.
In the four-row deck it reads 0.21 uW over the converting row, most of
which is its turn-off at the row start, and 0.015 uW in the rows after
it (CI run on 0a1a6c3). The sample and auto-zero switches still close in
a follower's rows, and the first run's currents put about 0.4 pC a row
on them, which is left.

A lead's precharge still rises and falls with the row control, through a
different gate. The codes at ss_cold read 91, 154 and 217 on b91254f, 91,
153 and 217 on 0a1a6c3, and 91, 153 and 216 on 0a1a6c3 with the buffer
put back (signoff sim of the codes deck at ss_cold). Their column levels
moved by 0.3 to 0.4 LSB between b91254f and 0a1a6c3, where the row
sources also changed, so the code errors moved by up to 1 LSB as codes
crossed a quantisation step, to -0.26 to +0.24 LSB. What moved the levels
was not isolated further.

11.3 Pixel of a skipped row
---------------------------

A skipped row transfers nothing, so the bench pixel's charge of that row
adds to the next converted row. The row sources take a second emptying
pulse, which the low-resolution deck places where the skipped row would
have transferred. At 15 clocks it left part of the charge, and the row
after the skipped row read a step of 518.8 LSB against 511.8 LSB in the
full-mode row (signoff sim of the four-row deck at tt). As long as the
row's transfer (25 clocks) it reads 511.9 LSB (CI run on 0a1a6c3).

The step also moves by a fraction of an LSB from row to row, because the
pixel's reset level does (0.880, 0.878 and 0.878 V in the deck's three
converting rows). The lr_codes row therefore compares each row's code
error against its own step, not the bare codes. The bare codes read 512,
511 and 512 (CI run on 0a1a6c3).

11.4 Power of the mode
----------------------

A converting row that wakes from power-down costs more than one that
follows a converting row (20.54 against 19.66 uW at tt, CI run on
0a1a6c3), because the
column draws about 24.5 uA over the 50-clock wake (a copy of the
row_power deck at tt with an average over each phase). In
steady low-resolution mode every conversion wakes, and in steady full
mode none does, so the deck runs four rows (full mode, then a
converting, a skipped and a converting low-resolution row) and lr_power
takes the last two against twice a lead's converting row that followed
a converting row. That reads 26.3% (CI run on 0a1a6c3). The first
low-resolution rows after
full mode, against the full-mode row that starts the deck from
power-down, read 25.0%. Of the 26.3%, the wake adds 1.1 points to the
25% of one conversion in four column-rows, and the power-down rows 0.2
points.

11.5 Saving of the gating
-------------------------

The row_power deck runs one full-mode row from power-down at a 512 LSB
step in two columns, gated (TM=00) and ungated (TM=01). The gated column
averages 20.04 uW and the ungated one 22.84 uW, a saving of 12.3%,
against the 17.6% that the replica-comparator paper reads (CI run on
0a1a6c3). The main channel is gated for 1072 of the 1463 clocks, and gating
saves 2.11 uA while only the main tail is off and 2.16 uA once both are,
so 12.3% is what the duty gives. The blocks that gating turns off carry
about 17% of this column's row current. The column load through the
pixel (2 uA), the current control with its reference at four times the
unit current, and the 24.5 uA of the wake are never gated. The floor of
the gating_saving row follows from the window's 96-clock limit and the
gated share's 10% limit, 0.9 x 2.11 uA for 1056 clocks, which is 10.8%
of the ungated row, so the floor is 10%.

11.6 Logic bench and model
--------------------------

Icarus's $countones gave 6146 toggles of a gated row instead of 294 in
the model's testbench (scratch runs of the toggles mode at tt). A per-bit loop counts them now. The testbench's
follower column is clocked through a gate, one simulation step after the
lead, so a reset release and a start made on the rising edge reached the
two columns at different edges. Both now change between edges, and the
noise, density and window outputs of the model bench are the same as
before. The reset test started with a full-mode row, so a row_timer
without a reset of its low-resolution parity gave no unknown output. Its
first row is now a low-resolution row, and the same copy gives 134
unknown outputs (a scratch run of the reset test on that copy). A missing reset of the skip flag itself never reaches
an output, because the flag is rewritten at every row start before it
is used.
