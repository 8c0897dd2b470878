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

3 Review of the first landing
=============================

The landed column was read again against the specification, with short
runs of single benches and of the codes bench with dark pixels. The cases
found are listed in the following table, with the second reading's cases
2 to 4 of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The wake bench read 1.188 us at ss, 1.9 V, -20 C. The end of
       sampling and precharge dipped vx by 61 mV and rang, and the swing
       of both second-stage gain nodes reached the shared load line bp.
     - high
     - Second stages on a rail of their own (vxs), a damped vx follower,
       precharge ending at cycle 35, ten clocks before sampling. The
       schematic then read 0.90 us at all seven corners and crossings.
       Extracted, the case read 1.29 us until the reference's tracks got
       quiet neighbours (0.91 us). ss_cold at 1.7 V still misses on the
       extracted core (its reference settles after sampling ends), which
       stays open.
     - wake row, own row wake_high_supply at ss_cold with 1.9 V
   * - 13
     - The vx loop was judged with diode stand-ins. With the preamps and
       second stages at their trip point it had 40 to 42 degrees and its
       low-frequency gain fell from 46 to 16 dB, because the level
       restore's crossover current flowed into vx.
     - high
     - Loop bench opens each loop in a copy of the netlist under test and
       probes it with the real blocks in auto-zero, at the trip point
       and at a rail. Second stages on vxs, restore inverter starved,
       20 kohm in series with a 1.35 pF Miller cap. 76 degrees or more,
       extracted.
     - stability row; own rows rail_settling and replica_chatter
   * - 14
     - Nothing failed with the main tail never gated (Vd at 0 or the
       plate switch open): tail_settling read 0%, the gating row compared
       equal codes.
     - high
     - Own row gated_share (main preamp and second-stage supply while
       gated, at most 10%, every corner) and the current control's own
       row gated_tail, with the planted plate fault aimed at it.
     - gated_share, gated_tail, fault plate_swapped
   * - 15
     - Dark pixels (column steps of 12 to 25 LSB) are converted ungated
       with the replica already tripped, and read -1.22 LSB at tt and
       -1.33 LSB at ff_hot.
     - medium
     - Own row dark_codes at zero charge and two small charges, every
       corner. The same run holds the replica near its threshold while
       the ramp stands at its top.
     - dark_codes, replica_chatter
   * - 16
     - The window bench's operating point converged only by ngspice's
       transient fallback; at ss_cold on the extracted core the codes
       bench's did too, once for each event pass at t = 0, and timed out.
     - medium
     - 1e15 ohm from every node to ground (rshunt) in the whole-column
       decks, which gives the nodes between two off devices a level.
     - every whole-column row at ss_cold
   * - 17
     - The main output dip after ungating was kept out of the count only
       by the 16-clock arming mask, with no figure on its length.
     - medium
     - The window bench prints the time from ungating to the main
       output's last return high, every corner and seed, extracted.
     - own row main_recovery, at most 12 clocks (reads 0 in every seed
       since the second stages left vx)
   * - 18
     - Second reading, case 2: a flip delay that depends on the signal.
     - high
     - Fixed in the first landing by the preamp output clamp, which holds
       out at one level before each crossing.
     - full_scale row
   * - 19
     - Second reading, case 3: nothing fails if the main tail is never
       gated.
     - high
     - As finding 14.
     - gated_share, gated_tail
   * - 20
     - Second reading, case 4: the TM=10 window report reads about
       64 + code + 2 in the dark, and a replica stuck tripped reads as a
       healthy one.
     - medium
     - The report gives the reserved value 0 when the replica is tripped
       at the first signal clock, and the screen uses a pixel step like
       the 160 LSB of the report row (design notes 8.3).
     - logic bench (dark replica cases); own rows window_report_dark
       and window_report_agreement on transistors

4 Model and logic
=================

The model bench, the logic bench and the arming mask were read again
against the rows that judge them, with single runs of the model bench at
each corner and scratch runs of the logic bench. The cases found are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Case
     - Severity
     - Fix
     - Covering test
   * - 21
     - The model bench read each column step when the ramp starts, while
       the bench's column was still settling by up to 1 mV. The settling
       was taken for preamp delay, bowed the fitted delay by 1.2 clocks
       over the ramp, and gave an INL of 1.06 LSB at ff_hot.
     - high
     - The step is read at each preamp's flip, as the codes bench does
       (design notes 8.1).
     - inl row, every corner; pytest of the step reader
   * - 22
     - The logic bench drove the real logic from a behavioural comparator
       pair, not from the model.
     - medium
     - The logic bench and the reset test run the real-number model,
       whose main output dip after ungating is a parameter.
     - logic_bench, logic_checks and logic_reset rows
   * - 23
     - Every recovery case started its dip at ungating, so a 2-clock
       arming mask passed the bench as well as the 16-clock one.
     - medium
     - Cases with a dip after a short high. The mask covers dips that
       start up to 14 clocks after ungating, because the stop arms on
       the synchronised output, and the main_recovery row now allows
       10 clocks.
     - pytest with the mask cut to 2 clocks (22 failures); main_recovery
       row
   * - 24
     - A model that holds its main output high between ramps reads a
       main preamp that is already low at the ramp top one count late.
     - low
     - Both model outputs take their level at the ramp top from their
       crossing.
     - logic bench case "reset main low at ramp start"

5 Drawn core
============

The tree with the drawn preamp and current control, the model, the logic's
flow and the datasheet was read again as a design review, with the
window, codes, offsets and wake decks run at the cases named below (the
review of the drawn core in the design review of the column plan). The
cases found and their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Case
     - Severity
     - Fix
     - Covering test
   * - 25
     - The wake row read 1.949 us at ss_cold on the extracted core
       (0.94 us on the schematic). A reference core of 0.25 uA turned 1 to
       2 fF of coupling from nodes still slewing at the end of sampling
       (the followers' gates, and Vd, lifted 0.9 V by the boost) into a
       6% error of the sampled tails.
     - high
     - Reference core at four times the unit current with a 6:1 density
       ratio, Vd and the vx stack kept off the boost, xg clamped to
       ground in power-down, a column boost timer after the reference
       boost (design notes 6.10). The wake bench prints the reference's
       own error at the end of sampling.
     - wake row, every corner; wake_high_supply; wake at the four
       crossings (make crossings); own row wake_margin (0.9 us, open)
   * - 26
     - The window read 93.1 clocks over 20 seeds at ff_hot, because the
       coupling of the input gates was 0.80 to 0.84 against the planned
       0.95, and the preamp's own row admitted 45 mV.
     - high
     - Pair at L 0.4, auto-zero switches of W 2, the offsets bench prints
       the coupling, and the replica offset row is held to 25 to 43 mV
       (design notes 4.5).
     - window row, 20 seeds a corner; own rows window_margin (38 to 90
       clocks, 20 seeds) and window_full_scale (950 to 1000 LSB); preamp
       replica_offset row
   * - 27
     - The start-up bench judged each probe against its own average at
       the end of the run, so a reference that never starts passed.
     - high
     - Each final current is held within 10% of its value at the running
       operating point of the corner, the loads are the real preamps,
       second stages and column load, and a 10 us supply ramp is added.
     - startup row and own row startup_slow_supply; planted fault
       kick_swapped (kick devices with their targets swapped)
   * - 28
     - The full-scale deck stopped at cycle 1400, short of a flip above
       about 1000 LSB, and the model's delay was flat beyond 936 LSB.
     - medium
     - Full-scale deck near 1015 LSB to the end of the ramp at every
       corner, read after the latch; model fit point near 1000 LSB;
       make full_scale_seeds over 20 seeds a corner (design notes 10.2).
     - full_scale row; inl and model_agreement rows; full_scale_seeds
       target, recorded with its misses
   * - 29
     - The TM=10 dark report was read at 12.44 us, before a conversion
       that never stops writes 127, so the reset value 0 passed a
       replica that never trips.
     - medium
     - The report is read after the row ends.
     - window_report_dark row; scratch run with the replica held high
       reads 127 (design notes 10.3); logic bench case
   * - 30
     - The codes were read at a fixed 12.44 us, and a 237 LSB step at ff,
       1.7 V, 85 C flips 3 clocks before that.
     - medium
     - Each code is read 8 clocks after its own signal main flip, in a
       run long enough for the latest flip that a reset count at its 127
       saturation and the deck's largest step can give; the same in the
       dark-code and gating decks (design notes 7.1).
     - codes, dark_codes and gating rows; codes at the crossings
   * - 31
     - row_timer ended az and raised skew on one edge, and the ramp
       stepped on it too, so the faster buffer decided how much of the
       2:1 step auto-zero cancelled.
     - medium
     - az ends at cycle 100, skew rises at 103 and the ramp steps at 106,
       in row_timer, the row sources, the model and every bench that
       copies the schedule.
     - logic bench schedule checks; window, codes and offsets rows
   * - 32
     - make convert on a clean clone stopped for want of the layouts that
       column.toml simulates.
     - high
     - make convert builds the layouts itself.
     - .ci/run runs make convert on a clean clone of the commit
   * - 33
     - The datasheet omitted the column-line level its figures assume and
       the wake's band, gave a false step for the window screen and
       overstated when an lr change acts.
     - low
     - Datasheet sections 2, 3, 4, 8 and 10 state them.
     - none; text only
   * - 34
     - No bench held the window near full scale over mismatch, where it
       is widest: 93.3 clocks at ff_hot, 950 LSB.
     - medium
     - Own rows over 20 seeds outside CI; pair at W/L 70/0.4, 89.8
       clocks; the start-up bench's comparators no longer sit metastable
       in auto-zero (design notes 4.6).
     - make window_seeds; window_full_scale_seeds and _margin rows
