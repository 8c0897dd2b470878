.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, causes and fixes
.. ---------------------------------------------------------------------------

=======================
wane-slope design notes
=======================

Each failure met while building the column is kept below with its cause
and its fix. Figures name the bench and corner that gave them.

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

On a gating step vx moves -52/+61 mV at tt, -14/+49 mV at ss_cold and
-64/+75 mV at ff_hot. Halving the Miller capacitor or doubling the
follower current cut the excursions by about 30% but took the vx loop's
phase margin at ff_hot to 50 to 57 degrees, under the 60-degree limit, so
neither was kept. This stays open.
