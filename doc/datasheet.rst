=====================================================
wane-slope: 10-bit single-slope column ADC, SKY130
=====================================================

1 Function
==========

wane-slope is one column of a 10-bit column-parallel single-slope ADC for
an always-on, duty-cycled CMOS image sensor, on SKY130 at 1.8 V. A global
ramp falls one LSB (0.5 mV) a clock at 50 MHz. Two PMOS-input preamps with
capacitive auto-zero compare it with the column line. The replica preamp
is auto-zeroed with its output mirror at 1:1 and then run at 2:1, so it
crosses n*UT*ln2 (about 40 mV at the pins) before the main preamp. Until
it does, the main preamp's tail and the column's LSB counter are held
off. A reset conversion runs ungated before every signal conversion, and
the code is their difference (digital double sampling).

The column holds five analog blocks and the conversion control. They are
listed in the following table.

========================  ==============================  ======================
Block                     Contents                        Form
========================  ==============================  ======================
col_load                  cascoded NMOS sink, 2 uA        schematic
preamp (main, replica)    PMOS pair W/L 300 in weak       drawn, 3102 um2
                          inversion, 1 uA tail, skewed
                          mirror, output clamp
current_control           constant-gm reference, tail     drawn, 12248 um2
                          sampling on C_B with a drop
                          voltage, gating, vx and vxs
                          rails
second_stage (two)        gain stage, level restore,      schematic
                          output inverter
column_ctrl, row_timer    synchronisers, gated two-step   synthesised, sky130hd
                          count, double sampling, test
                          modes; row schedule
========================  ==============================  ======================

::

                      ramp
                         |
   pixel --SF-- col -----+--------------------+
                 |       |                    |
             col_load  +-v--------+      +----v-------+
              2 uA     | preamp   |      | preamp     |<-- skew (1:1, then 2:1)
                       | main     |      | replica    |
                       +----+-----+      +-----+------+
                            |                  |
                      second_stage       second_stage
                            | cmp_main         | cmp_rep
   current_control          v                  v
   (reference, C_B,    +-------------------------------+
    tail sampling,     | column_ctrl: 3-bit MSB latch, |--> code[9:0]
    gating, vx, vxs) <-| 7-bit LSB counter, CDS        |<-- TM[1:0]
       gate_main/rep   +-------------------------------+
                       | row_timer (global, 50 MHz)    |
                       +-------------------------------+

2 Pins and row timing
=====================

The analog column (analog/column.spice) has the following pins.

==============  =========  ==================================================
Pin             Direction  Function
==============  =========  ==================================================
vdd, vss        supply     analog supply, 1.7 to 1.9 V
vddd            supply     logic supply of the switch buffers
col             in         pixel column line
ramp            in         global ramp, 0.5 mV a clock falling
pd              in         power-down, high between rows
sample          in         tail and load gates sampled while high
precharge       in         preamp input gates precharged while high
az              in         auto-zero
skew            in         replica mirror at 2:1 while high
gate_main       in         main tail and second-stage load off while high
gate_rep        in         replica tail and second-stage load off while high
cmp_main        out        main comparator, falls at the crossing
cmp_rep         out        replica comparator, falls at its crossing
==============  =========  ==================================================

A row takes 1463 clocks (29.3 us at 50 MHz). row_timer drives the row
controls at the cycles given in the following table, counted from the
row's first clock.

=================  ==============  ==========================================
Control            Cycles          Purpose
=================  ==============  ==========================================
pd low             0 to 1462       column powered
sample             0 to 44         tails and column-load gate sampled
precharge          0 to 34         input gates lifted near auto-zero level
az                 50 to 99        preamps auto-zeroed at 1:1
skew               100 to 1454     replica at 2:1
reset ramp         125 to 252      reset conversion, 128 clocks, ungated
tx                 263 to 287      pixel transfer
signal ramp        303 to 1454     signal conversion, 1152 clocks, gated
=================  ==============  ==========================================

The ramp stands 32 mV above its auto-zero level at the start of each
conversion. TM[1:0] is registered at the start of the reset ramp. TM[0]
disables gating. TM[1] replaces the code by the window report
(section 4).

In a gated conversion the LSB counter is loaded at the replica flip, and
the stop on the main flip is armed 16 clocks after the load. The arming
acts on the main output after its two-stage synchroniser, so the logic
ignores a main output dip that starts up to 14 clocks after ungating.

3 Electrical characteristics
============================

The following table gives every row of the specification and the
project's own rows with its limit and its worst figure over the corners
tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, passives high) and ff_hot
(ff, 1.9 V, 85 C, passives low), and over 20 mismatch seeds a corner
where stated. The figures come from the CI run on commit e530827, on the
extracted preamp and current control with the second stage and the
column load as schematics.

================================  ==============  ===============  =========  ==========
Parameter                         Limit           Worst            Corner     Netlist
================================  ==============  ===============  =========  ==========
Code error, 96 to 224 LSB         within 2 LSB    +0.85 LSB        ss_cold    extracted
Code error at 960 LSB             within 2 LSB    +1.46 LSB        ss_cold    extracted
Code error, dark, 9 to 26 LSB     within 2 LSB    -1.25 LSB        ff_hot     extracted
Gated minus ungated code          within 1 LSB    0                tt         extracted
Prediction window, 20 seeds       32 to 96 clk    93.1 clk         ff_hot     extracted
Main tail 100 ns after ungating   within 2%       +0.36%           ss_cold    extracted
Main output dip after ungating    10 clk max      0                all        extracted
Gated share of main channel       10% max         1.74%            ff_hot     extracted
Wake to ready for auto-zero       1 us max        1.949 us (MISS)  ss_cold    extracted
Wake at ss, 1.9 V, -20 C          1 us max        0.911 us         ss         extracted
Start-up from a supply ramp       5 us max        1.90 us          ss_cold    extracted
Phase margin, every loop          60 deg min      79.8 deg         ff_hot     extracted
vx and vxs settling               within 10 mV    15.4 mV (MISS)   ss_cold    extracted
Input-referred noise (estimate)   300 uV max      140.3 uV         tt, 85 C   extracted
Noise, stretch goal               150 uV max      140.3 uV         tt, 85 C   extracted
Analog power, all blocks on       25 uW max       20.5 uW          tt         extracted
Power-down current                50 nA max       0.83 nA          ff_hot     extracted
Tail headroom in auto-zero        0.15 V min      0.189 V          ss_cold    extracted
Auto-zero from power-down         within 5 mV     +1.00 mV         ss_cold    extracted
Replica releases at threshold     0               0                all        extracted
DNL, full ramp                    within 0.5 LSB  -0.12 LSB        all        model
INL, full ramp                    within 1 LSB    -0.19 LSB        ff_hot     model
Model minus transistor window     within 4 clk    -0.41 clk        ss_cold    model
LSB toggles cut at mid-scale      80% (stretch)   74.9%            ff_hot     model
TM=10 report, dark column         0               0                tt         extracted
TM=10 report minus window, 160    within 2 clk    +0.29 clk        tt         extracted
Logic bench failures              0               0                            logic
Logic bench checks                100 min         794                          logic
Outputs unknown after reset       0               0                            logic
Setup slack, slow and fast        0 ns min        10.45 ns         slow       flow
Hold slack, slow and fast         0 ns min        0.127 ns         fast       flow
Routing violations                0               0                            flow
================================  ==============  ===============  =========  ==========

The code error against the ideal code is shown in the following plot.

.. image:: figures/code_error.png

4 Prediction window and its screen
==================================

The replica flips 74 to 94 LSB clocks before the main preamp over every
corner and seed, as shown in the following plot. The window is its
offset at 2:1 (37 to 43 mV, section 5) in LSB, plus the difference of the
two flip delays.

.. image:: figures/window.png

At TM=10 the code gives the window in LSB clocks on 7 bits, saturating at
127. A replica that is already tripped at the first clock of the signal
ramp reports 0, which no healthy replica gives. Because the replica's
threshold lies up to 22 LSB above the ramp top, a pixel step of less than
that also reads 0. A production screen on the window report therefore
needs pixel steps of 40 LSB or more, and reads a stuck or dead replica as
0 or 127. On transistors with the real logic at tt, a dark column reports 0
and a column at 160 LSB reports 82, against a window of 81.71 clocks on its
comparator outputs.

5 Offsets after auto-zero
=========================

The following table gives the offsets of the drawn preamp, input-referred
at the pins, over 20 mismatch seeds at each corner (CI run on e530827).

==========  =====================  ====================
Corner      Replica at 2:1 (mV)    Main residual (mV)
==========  =====================  ====================
tt          37.9 to 41.5           -0.19 to +0.22
ss_cold     37.4 to 41.9           -0.02 to +1.20
ff_hot      39.9 to 42.9           -0.24 to -0.14
==========  =====================  ====================

6 Noise
=======

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The main comparator is held at its crossing with the auto-zero
and sample switches open, its .noise output at the second-stage gain node
is referred to the column line by the flat-band gain, and the spectrum is
weighted by the double-sampling transfer (4 sin^2(pi f T) with T = 5 us).
The pixel's own noise is excluded. The estimate is 136.3 uV rms at 27 C
and 140.3 uV at 85 C, against 300 uV and the 150 uV stretch goal. A 43 fF
load on each second stage's gain node sets the noise band (365 kHz at the
trip point). The density at the input and after double sampling is shown
in the following plot.

.. image:: figures/noise_density.png

7 Power
=======

The following table gives the supply current in each phase at tt. The
on and gated figures are measured; the row average is computed from them.

=====================================  ============  ======================
Phase                                  Current       Source
=====================================  ============  ======================
Power-down (ff_hot, 85 C)              0.83 nA       pd_current row
All blocks on                          11.36 uA      power row (20.5 uW)
Main preamp and second stage, on       2.07 uA       tail bench
Same, gated                            1.1% of on    gated_share row
=====================================  ============  ======================

At mid-scale (code 512) the main channel is gated for about 496 clocks
before the replica flip and, with the replica channel, for about 576
clocks after the main flip, out of 1463. Taking the replica channel at the
main's 2.07 uA, gating saves about 2.3 uA of the 11.36 uA, so the row
average is about 9.0 uA (16.3 uW) at mid-scale.

8 Settling
==========

The main tail returns within 2% of its final current within 100 ns of
ungating at every corner, as the following plot shows.

.. image:: figures/tail_recovery.png

After power-down the bias currents are ready for auto-zero within 0.91 us
at tt, ff_hot and ss at 1.9 V and -20 C. At ss_cold the sampled tails keep
a 4 to 5% error until the next sampling, as the following plot shows
(section 10).

.. image:: figures/wake.png

9 Layout
========

The preamp measures 50.5 x 61.4 um (3102 um2) and the current control
74.6 x 164.2 um (12248 um2). Both pass the kit's KLayout DRC deck, Magic's
full rules and LVS. The layouts are shown below.

.. image:: figures/preamp_layout.png

.. image:: figures/current_control_layout.png

10 Known limitations
====================

- Wake at ss_cold misses 1 us on the extracted core (1.95 us). The
  reference's slow mode settles after the boost, and slewing nodes couple
  into its gate line, so the tails are sampled 2.3 mV off.
- vx and vxs settle to 15.4 mV at ss_cold 16 clocks after a gating step,
  against 10 mV.
- The prediction window at ff_hot stands 2.9 clocks from its 96-clock
  limit.
- The LSB-counter toggle cut at mid-scale is 74.9 to 75.7%, short of the
  80% stretch goal. The reset conversion, which is never gated, gives 132
  of the 294 toggles of a gated row.
- The second stage and the column load are not drawn. The noise figure is
  an estimate from .noise.
