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
crosses n*UT*ln2 (about 39 mV at the pins) before the main preamp. Until
it does, the main preamp's tail and the column's LSB counter are held
off. A reset conversion runs ungated before every signal conversion, and
the code is their difference (digital double sampling).

The column holds five analog blocks and the conversion control. They are
listed in the following table.

========================  ==============================  ======================
Block                     Contents                        Form
========================  ==============================  ======================
col_load                  cascoded NMOS sink, 2 uA        schematic
preamp (main, replica)    PMOS pair W/L 175 in weak       drawn, 3102 um2
                          inversion, 1 uA tail, skewed
                          mirror, output clamp
current_control           constant-gm reference, tail     drawn, 15965 um2
                          sampling on C_B with a drop
                          voltage, gating, vx and vxs
                          rails
second_stage (two)        gain stage, level restore,      schematic
                          output inverter
column_ctrl, row_timer    synchronisers, gated two-step   synthesised, sky130hd
                          count, double sampling, test
                          modes, low-resolution
                          follower; row schedule,
                          skipped rows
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
col             in         pixel column line, reset to about 0.75 V or
                           above (section 3)
ramp            in         global ramp, 0.5 mV a clock falling
pd              in         power-down, from column_ctrl's pd: high
                           between rows, in skipped rows and in a
                           low-resolution follower's rows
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
skew               103 to 1454     replica at 2:1
reset ramp         125 to 252      reset conversion, 128 clocks, ungated
tx                 263 to 287      pixel transfer
signal ramp        303 to 1454     signal conversion, 1152 clocks, gated
=================  ==============  ==========================================

The ramp steps 32 mV above its auto-zero level at cycle 106, three
clocks after skew rises, and stands there at the start of each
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
where stated. The figures come from make signoff on commit a7d96aa, on
the extracted preamp and current control with the second stage and the
column load as schematics. The rows near full scale over 20 seeds come
from make window_seeds and make full_scale_seeds on the same commit,
which CI does not run.

The figures hold for a column line that the pixel resets to about 0.75 V
or above at ss_cold, as the bench pixel does with its reset gate driven
to 3.0 V. Its column line resets to 0.77 V at ss_cold, 0.88 V at tt and
1.00 V at ff_hot without mismatch (full-scale and window decks near full
scale, design notes 4.2), and to 0.75 to 0.81 V at ss_cold over the 20
seeds of make window_seeds on commit a7d96aa. A
pixel that resets the column line lower, such as a 4T pixel with its
reset gate at vdd, has been seen to fail the first row after power-down
at the slow corner when hot: the reset conversion does not flip within
its 128 clocks and the codes read high. No bench of the project runs
such a pixel.

================================  ==============  ===============  =========  ==========
Parameter                         Limit           Worst            Corner     Netlist
================================  ==============  ===============  =========  ==========
Code error, 96 to 224 LSB         within 2 LSB    +0.87 LSB        ff_hot     extracted
Code error near 1015 LSB          within 2 LSB    +1.13 LSB        ss_cold    extracted
Code error near 1015, 20 seeds    within 2 LSB    1023 LSB (MISS)  ss_cold    extracted
Code error, dark, 9 to 26 LSB     within 2 LSB    -0.95 LSB        ss_cold    extracted
Gated minus ungated code          within 1 LSB    0                tt         extracted
Prediction window, 20 seeds       32 to 96 clk    87.9 clk         ff_hot     extracted
Window margin, 20 seeds           38 to 90 clk    87.9 clk         ff_hot     extracted
Window near 950 to 1000 LSB       32 to 96 clk    86.3 clk         ff_hot     extracted
Window near full scale, 20 seeds  32 to 96 clk    89.8 clk         ff_hot     extracted
Its margin, 20 seeds              38 to 90 clk    89.8 clk         ff_hot     extracted
Main tail 100 ns after ungating   within 2%       -0.14%           ss_cold    extracted
Main output dip after ungating    10 clk max      0                all        extracted
Gated share of main channel       10% max         1.76%            ss_cold    extracted
Wake, bias currents within 2%     1 us max        0.966 us         ss_cold    extracted
Wake margin                       0.9 us max      0.966 us (MISS)  ss_cold    extracted
Wake at ss, 1.9 V, -20 C          1 us max        0.923 us         ss         extracted
Start-up from a 1 us ramp         5 us max        1.62 us          ss_cold    extracted
Start-up after a 10 us ramp       5 us max        0.23 us          ss_cold    extracted
Phase margin, every loop          60 deg min      95.0 deg         ss_cold    extracted
vx and vxs settling               within 10 mV    4.7 mV           ss_cold    extracted
Input-referred noise (estimate)   300 uV max      130.5 uV         tt, 85 C   extracted
Noise, stretch goal               150 uV max      130.5 uV         tt, 85 C   extracted
Analog power, all blocks on       25 uW max       23.63 uW         tt         extracted
Power-down current                50 nA max       1.41 nA          ff_hot     extracted
Tail headroom in auto-zero        0.15 V min      0.170 V          ss_cold    extracted
Auto-zero from power-down         within 5 mV     -0.34 mV         ss_cold    extracted
Replica releases at threshold     0               0                all        extracted
DNL, full ramp                    within 0.5 LSB  -0.12 LSB        all        model
INL, full ramp                    within 1 LSB    +0.28 LSB        ff_hot     model
Model minus transistor window     within 4 clk    +0.34 clk        ff_hot     model
LSB toggles cut at mid-scale      80% (stretch)   75.2%            ff_hot     model
TM=10 report, dark column         0               0                tt         extracted
TM=10 report minus window, 160    within 2 clk    +0.08 clk        tt         extracted
Logic bench failures              0               0                            logic
Logic bench checks                100 min         1280                         logic
Outputs unknown after reset       0               0                            logic
Low-resolution logic failures     0               0                            logic
Low-resolution logic checks       400 min         478                          logic
Setup slack, slow and fast        0 ns min        8.65 ns          slow       flow
Hold slack, slow and fast         0 ns min        0.130 ns         fast       flow
Routing violations                0               0                            flow
Gating saving, row at 512 LSB     10% min         12.4%            tt         extracted
Low-resolution code change        within 1 LSB    +0.68 LSB        tt         extracted
Follower minus lead code          0               0                tt         extracted
Low-resolution power share        27% max         25.9%            tt         extracted
Low-resolution LSB toggles        24 to 26%       25.0%            tt         model
================================  ==============  ===============  =========  ==========

The code error against the ideal code is shown in the following plot.

.. image:: figures/code_error.png

4 Prediction window and its screen
==================================

The replica flips 69.8 to 87.9 LSB clocks before the main preamp over
every corner and seed at a 160 LSB step (make signoff on commit
a7d96aa), as shown in the following plot, and 70.8 to 89.8 clocks at
steps of 907 to 1019 LSB (make window_seeds on the same commit). The
window is its offset at 2:1 (35 to 42 mV, section 5) in LSB, plus the
difference of the two flip delays. The ramp and the column line reach
the pair's gates through a coupling of 0.89 to 0.91, so the 32 to 37 mV
at the gates reads 35 to 42 mV at the pins. Near full scale the pair
keeps less source-drain voltage and the window at ff_hot is about 2
clocks wider than at 160 LSB (design notes 4.6).

.. image:: figures/window.png

At TM=10 the code gives the window in LSB clocks on 7 bits, saturating at
127. A replica that is already tripped at the first clock of the signal
ramp reports 0, which no healthy replica gives. A pixel step too small
for the replica to release before the signal ramp also reads 0, and at
tt steps of 40 LSB and somewhat more have been seen to read 0. A
production screen on the window report therefore uses a pixel step like
the 160 LSB of the report row, where the report is within 2 clocks of
the window, and reads a stuck or dead replica as 0 or 127. The report is
written at the main flip, or at the ramp end when the main never flips,
so it is read after the row. On transistors
with the real logic at tt, a dark column reports 0 and the report of a
column at 160 LSB is 0.08 clocks over the window measured on its
comparator outputs.

5 Offsets after auto-zero
=========================

The following table gives the offsets of the drawn preamp, input-referred
at the pins, over 20 mismatch seeds at each corner (make signoff on
commit a7d96aa).

==========  =====================  ====================
Corner      Replica at 2:1 (mV)    Main residual (mV)
==========  =====================  ====================
tt          36.2 to 41.5           -0.21 to -0.14
ss_cold     34.8 to 40.4           -0.48 to -0.26
ff_hot      37.3 to 42.1           -0.20 to -0.15
==========  =====================  ====================

6 Noise
=======

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The main comparator is held at its crossing with the auto-zero
and sample switches open, its .noise output at the second-stage gain node
is referred to the column line by the flat-band gain, and the spectrum is
weighted by the double-sampling transfer (4 sin^2(pi f T) with T = 5 us).
The pixel's own noise is excluded. The estimate is 125.8 uV rms at 27 C
and 130.5 uV at 85 C (make signoff on commit a7d96aa), against 300 uV
and the 150 uV stretch goal. A 43 fF load on each second stage's gain node sets the noise band (365 kHz at the
trip point). The density at the input and after double sampling is shown
in the following plot.

.. image:: figures/noise_density.png

7 Power
=======

The following table gives the supply current in each phase at tt. The
on and gated figures are measured.

=====================================  ============  ======================
Phase                                  Current       Source
=====================================  ============  ======================
Power-down (ff_hot, 85 C)              1.41 nA       pd_current row
All blocks on                          13.13 uA      power row (23.63 uW)
Main preamp and second stage, on       2.89 uA       tail bench
Same, gated                            1.2% of on    gated_share row
=====================================  ============  ======================

The row-average power of one column over a full-mode row at a 512 LSB
step, from power-down, is given in the following table (row_power deck
at tt, make signoff on commit a7d96aa, column load through the pixel included, switch
drivers on vddd not included).

=====================================  ============  ======================
Row at code 512                        Power         Energy a step
=====================================  ============  ======================
Gated (TM=00)                          20.00 uW      0.572 pJ
Ungated (TM=01)                        22.83 uW      0.652 pJ
=====================================  ============  ======================

The energy a step is the row's energy (power times the 29.26 us row)
over 1024 codes. The main channel is gated for 510 clocks before the
replica flip and, with the replica channel, for 562 clocks after the main
flip, out of 1463, and saves 2.11 to 2.18 uA while gated. Gating thus
saves 12.4% of the ungated row, against the 17.6% that the
replica-comparator paper reads, because the blocks it turns off carry
about 17% of the row current. The column load (2 uA through the pixel),
the current control and the wake (about 24.5 uA for 50 clocks, from a
copy of the row_power deck with an average over each phase) are never
gated. The reference core at four times the unit current, which holds
the wake, costs 3.2 uW of the all-on power.

8 Settling
==========

The main tail returns within 2% of its final current within 100 ns of
ungating at every corner, as the following plot shows.

.. image:: figures/tail_recovery.png

After power-down each bias current is within 2% of its final value, with
the tail and load gates as sampled, within 0.946, 0.966 and 0.902 us at
tt, ss_cold and ff_hot, and within 0.923 us at ss, 1.9 V, -20 C (make
signoff on commit a7d96aa). The vx and vxs rails are not part of this
figure. The reference, the sampled
tails and the column load are within 2% by 0.905 us, and the reference
is within 0.03% of its final current when sampling ends. The last to
settle is the second-stage load line, kicked when the second stages
switch near 1 us, as the following plot shows (section 11).

.. image:: figures/wake.png

9 Layout
========

The preamp measures 50.5 x 61.4 um (3102 um2) and the current control
91.9 x 173.9 um (15965 um2). Both pass the kit's KLayout DRC deck, Magic's
full rules and LVS. The layouts are shown below.

.. image:: figures/preamp_layout.png

.. image:: figures/current_control_layout.png

10 Low-resolution mode
======================

The column array can run a 2x2 sub-sampled low-resolution mode, after
the 1/4 mode of the configurable-pixel paper (section on pixel
sub-sampling). Of each 2x2 block of pixels one is converted, and its code
stands for all four, so a block costs one conversion a frame instead of
four. The columns work in pairs. A pair's lead column converts as in
full mode, gated, double sampled and with TM honoured. Its neighbour, the
follower, keeps its analog blocks in power-down for the whole row, does
not clock its counters, and repeats its lead's code. row_timer skips
every second row. The mode uses the following pins.

==============  ===========  =========  ==========================================
Pin             Block        Direction  Function
==============  ===========  =========  ==========================================
lr              row_timer    in         low-resolution mode, taken at each row's
                                        first clock
lr_row          row_timer    out        lr as taken for the row, to every
                                        column_ctrl's lr
lead            column_ctrl  in         strap, high on the converting column of
                                        a pair
code_in[9:0]    column_ctrl  in         code of the pair's lead column
pd_row          column_ctrl  in         row_timer's pd
pd              column_ctrl  out        the column's power-down, pd_row or (lr
                                        and not lead), to the column's pd pin
==============  ===========  =========  ==========================================

row_timer takes lr at each row's first clock and follows it while idle,
so a change of lr in mid-row reaches lr_row when row_timer goes idle
after that row, or at the next row's first clock when rows run back to
back. A follower's code output switches to its lead's code as soon as
lr_row rises, and at once when lr rises while row_timer is idle. The
codes of the last full-mode row are therefore read before lr is raised.
The rows run as given in the following table.

==============================  ==================  ==================  ==============
Row                             Lead                Follower            Codes
==============================  ==================  ==================  ==============
Full mode                       converts            converts            new, each own
First low-resolution row        converts            power-down          new, follower
                                                                        repeats lead
Next low-resolution row         power-down          power-down          held
(skipped)
Low-resolution rows after it    alternate converting and skipped rows
==============================  ==================  ==================  ==============

In a skipped row pd stays high from its first clock to its last, and no
other row control or ramp count moves. The row that follows a converting
low-resolution row is skipped, also across idle time between rows, and
the first low-resolution row after full mode converts. Because the gate
precharge is a row control, each column masks it with its own pd, so a
follower draws no precharge current.

The average analog power of a pair in each mode at tt is given in the
following table (low-resolution deck, four rows at a 512 LSB step, make
signoff on commit a7d96aa).
Steady full-mode rows follow one another without a power-down, and in
steady low-resolution mode every conversion wakes from the power-down of
the skipped row before it.

=============================================  ============  ==========
Pair, average over two rows                    Power         Share
=============================================  ============  ==========
Full mode, rows back to back                   39.22 uW      100%
Low resolution, skipped and converting rows    10.16 uW      25.9%
=============================================  ============  ==========

The share is at most 27% (the paper reads 2.7 of 9.8 mW). One conversion
in four column-rows gives 25%, the wake from power-down adds 0.7 points
and the power-down rows 0.2 points. The first low-resolution rows after
full mode, whose conversion needs no wake, read 24.9% of a full-mode row
that starts from power-down. A follower draws 0.014 uW in
power-down. The pair's supply current over the four rows, averaged over
each clock, is shown in the following plot.

.. image:: figures/lr_supply.png

A lead column's code error at a 512 LSB step is +0.25 LSB in full mode,
+0.93 LSB in the first low-resolution row and +0.09 LSB in the row after
a skipped row, and the follower repeats each of these codes exactly,
from its latch to the end of the last row. The LSB counter of the pair toggles
25.0% as often in low-resolution mode as in full mode (model). These
figures come from make signoff on commit a7d96aa.

11 Known limitations
====================

- The wake meets 1 us but not the 0.9 us margin at tt (0.946 us) and
  ss_cold (0.966 us). The second-stage load line is kicked by 4 to 6%
  when the second stages switch as the preamp outputs drift after the
  precharge.
- The prediction window at ff_hot reaches 87.9 clocks over 20 seeds at
  160 LSB and 89.8 clocks at 907 to 1019 LSB (make window_seeds on
  commit a7d96aa), 6.2 clocks from its 96-clock limit and 0.2 clocks
  inside the 90-clock margin. Near full scale the pair keeps less
  source-drain voltage and the window grows with the step (design notes
  4.6). The coupling of the input gates is 0.89 to 0.91, against 0.95
  planned.
- Near 1015 LSB the code reads +1.04 to +1.13 LSB without mismatch, but
  over 20 seeds a corner (make full_scale_seeds on commit a7d96aa) 3 of
  20 ff_hot seeds read +2.25 to +2.53 LSB, and at ss_cold one seed's
  reset conversion never flips, because the main preamp's auto-zero
  after the precharge ends over 32 mV from settled; that code saturates
  at 1023 (design notes 10.2).
- At ff, 1.9 V, 85 C with passives high the reset conversion flips 115
  clocks into its 128-clock ramp, 13 clocks from the saturation of the
  reset count. The column line is still falling from the gate precharge
  when the precharge ends, and auto-zero has not finished lifting the
  gates back (design notes 7.1). The codes there read -0.06 to +0.75
  LSB (make crossings on commit a7d96aa).
- The LSB-counter toggle cut at mid-scale is 75.2 to 76.3%, short of the
  80% stretch goal. The reset conversion, which is never gated, gives over
  40% of the toggles of a gated row (design notes 8.1).
- The second stage and the column load are not drawn. The noise figure is
  an estimate from .noise.
- The low-resolution mode and the gating saving are simulated at tt only,
  at one step of 512 LSB. A follower's sample and auto-zero switches
  still close in its rows, about 0.4 pC a row.
- Gating saves 12.4% of a full-mode row, not the 17.6% of the
  replica-comparator paper, because the column load, the current control
  and the wake, which gating does not touch, draw most of the row's
  current.
