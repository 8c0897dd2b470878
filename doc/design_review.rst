.. ---------------------------------------------------------------------------
.. design_review.rst   review findings on the column plan
.. ---------------------------------------------------------------------------

=======================
wane-slope design review
=======================

1 Findings
==========

The plan was reviewed against the specification before design work, by
working concrete cases by hand (headroom, range, stability and start-up at
the worst corner, the logic's sequences, the CPU time of the longest run).
The window and headroom cases were then confirmed with DC runs of single
pfet_01v8 and nfet_01v8 devices at tt, ss_cold and ff_hot. The findings
and their fixes are listed in the following table. No limit of the
specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - n*UT*ln2 of a W/L 20/1 pair is 35 to 43 mV, and 200 fF couplings
       give c well below 0.9, so the window reaches 98 to 135 clocks at
       ff_hot against the 96-clock limit.
     - high
     - Pair in deep weak inversion (W/L near 300), C_R = C_P near 1 pF,
       70 clocks nominal.
     - window row, three corners with 20 seeds each
   * - 2
     - At ss_cold a W/L 20/1 pair needs 1.03 V VSG and the mirror 0.57 V,
       so the tail has 0.04 to 0.1 V on 1.7 V and sits in triode.
     - high
     - Wide pair with its n-well on the common source, mirror of W/L 10
       or more.
     - tail_headroom row (stability bench, every corner), codes row at
       ss_cold
   * - 3
     - At ff_hot a full-scale signal takes the pixel-side gate from
       0.45 V to ground, where its off auto-zero switch leaks for up to
       21 us (17 LSB or more).
     - high
     - Mirror and second stage return to vx from a replica stack (about
       0.65 V at ff_hot), rail-to-rail restore before the inverter.
     - full_scale row (960 LSB, every corner)
   * - 4
     - A fully gated main preamp lets its output fall to 0 V, and the
       auto-zero switch leaks about 80 pA (3 LSB at 224 LSB).
     - high
     - Tail gated to about 3% by the plate lift Vd = n*UT*ln32, second
       stage load switched off with it.
     - gating row, codes row at ff_hot
   * - 5
     - With a 1024-clock signal ramp and code = S - R, codes 992 to 1022
       never occur and a late flip wraps to code 0.
     - high
     - 1152-clock signal ramp, count modulo 1024 with the lap bit, clamps
       at 0 and 1023, counting stops at ramp end.
     - logic bench cases at codes 0 and 1023 and R of 0, 64 and 127;
       model DNL and INL rows (model not built yet)
   * - 6
     - A reset ramp starting 16 LSB above the auto-zero level finds the
       preamp near balance at the reset crossing but saturated at the
       signal crossing, so codes read up to 7 LSB high at ss_cold.
     - high
     - Both ramps start 64 LSB above the auto-zero level.
     - codes row at every corner
   * - 7
     - Power-down leaves the tail gates and C_B plates at vdd, and a
       slow reference needs 2.2 us to slew them at ss_cold.
     - high
     - C_B about four times the tail gate capacitance, boosted reference
       for the first 0.3 us, sample ending at clock 45.
     - wake row at every corner
   * - 8
     - At the edge that sees the synchronised replica flip, the count
       moves from p to p+1 while the column loads p, so gated codes read
       1 LSB low.
     - medium
     - Load {lap, msb_phase, lsb_phase} + 1 as one value.
     - logic bench case at each of the 128 phases, gating row
   * - 9
     - After ungating at ss_cold the main preamp takes about 116 ns to
       recover, so an 8-clock mask can read a false crossing.
     - medium
     - Stop armed after two high synchronised reads and never earlier
       than 16 clocks after ungating.
     - logic bench case with a slow recovery, codes row at ss_cold
   * - 10
     - One full row costs about 90 s of CPU, so 60 full-row window runs
       take about 90 CPU minutes.
     - medium
     - Window bench skips the reset conversion and ends at the main flip.
     - .ci/run prints its wall time

2 Second review
===============

A second reading of the plan and the specification, with no simulation,
raised the case below. It was run as a short simulation before the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - After a long power-down the preamp's input gates have leaked low,
       and only the 1 uA tail lifts about 1 pF a gate during the 1 us of
       auto-zero. Confirmed: from 0 V the gates ended auto-zero 59 mV
       (ff_hot) to 214 mV (ss_cold) short and still rising, and the
       first codes run lost its row.
     - high
     - While sample is high, followers lift each preamp's drains near
       the auto-zero level and switches tie the gates to them.
     - az_from_power_down row (az_precharge bench, every corner); codes
       bench starts from discharged gates
