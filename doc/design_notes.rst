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
`signoff run` inside `.ci/run` on commit a1eaa2b.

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

7 Crossings of the ranges
=========================

Each block's shortest benches were run once at ss_cold and at the four
crossings of the specification's ranges, on the extracted preamp and
current control, by `make crossings` on the tree of commit 59063ab. The
crossings are ff_hot_low (ff, 1.7 V, 85 C), ss_cold_high (ss, 1.9 V,
-20 C, passives high), ss_cold_rc_low (ss, 1.7 V, -20 C, passives low) and
ff_hot_rc_high (ff, 1.9 V, 85 C, passives high). The results are listed in
the following table, with misses in capitals.

==================  =========  ==========  ============  ==============  ==============
Row (unit)          ss_cold    ff_hot_low  ss_cold_high  ss_cold_rc_low  ff_hot_rc_high
==================  =========  ==========  ============  ==============  ==============
wake (us)           MISS 1.950 0.906       MISS 1.291    0.915           0.909
tail_settling (%)   0.38       0.01        0.34          0.08            0.12
gated_share (%)     0.67       1.42        0.45          1.79            0.59
rail_settling (mV)  MISS 15.7  MISS 12.7   MISS 11.6     MISS 11.4       MISS 17.9
stability (deg)     85.8       80.5        83.5          86.4            84.8
tail_headroom (V)   0.189      0.230       0.195         0.188           0.235
startup (us)        1.96       1.56        1.73          1.67            1.60
az_from_pd (mV)     1.09       -0.12       -0.39         0.23            0.09
pd_current (nA)     0.30       0.78        0.32          0.42            0.74
replica offset (mV) 39.96      40.80       39.80         41.37           39.95
main offset (mV)    0.47       -0.12       0.32          -0.12           -0.08
gated_tail (%)      0.97       2.32        0.60          3.06            0.80
==================  =========  ==========  ============  ==============  ==============

No block stops working at a crossing. The wake row misses at ss_cold and
at ss, 1.9 V, -20 C (section 6.7), and the rail settling row misses at
every one of these corners (section 6.5). Both stand in signoff/pending.
The offsets are single runs without mismatch.

The table is from the tree of commit 59063ab, before the track order of
section 6.7, which brings the wake at ss, 1.9 V, -20 C to 0.91 us. The
crossings were not run again.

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
reports 0, which no healthy replica gives (32 to 96 clocks). The replica's
threshold lies up to 11 mV (22 LSB) above the ramp top at ff_hot (offset
42.9 mV against the 32 mV step), so a pixel step below that reads 0 as
well. The screen holds for pixel steps of 40 LSB or more.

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
