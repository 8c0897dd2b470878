# wane-slope

wane-slope is one column of a 10-bit single-slope ADC for an always-on,
duty-cycled CMOS image sensor on SKY130 at 1.8 V. Two identical PMOS-input
preamps watch the same ramp and column line. The replica is auto-zeroed at
a 1:1 mirror and run at 2:1, so it trips n*UT*ln2 (about 35 mV at the
gates, 70 to 90 clocks with its delays) before the main one. Until it
trips, the main preamp's tail and the column's LSB counter are held off. A reset conversion always runs
ungated, and digital double sampling subtracts it from the signal
conversion. The analog blocks are hand-written SPICE on pfet_01v8,
nfet_01v8, cap_mim_m3_1 and res_high_po, and the conversion control is
synthesisable SystemVerilog. The preamp and the current control are drawn
in Magic from the kit's device generators and simulated after extraction.
A 2x2 sub-sampled low-resolution mode runs the columns in pairs: one
column of each pair (its lead) converts, the other (its follower) stays
in power-down and repeats its lead's code, and every second row is skipped, which brings a pair to 26% of its
full-mode power.

## 1 Block diagram

```
                      ramp (bench, 2 kohm)
                         |
   pixel --SF-- col -----+--------------------+
   (bench)       |       |                    |
             col_load  +-v--------+      +----v-------+
              2 uA     | preamp   |      | preamp     |<-- skew (1:1, then 2:1)
                       | main     |      | replica    |
                       +----+-----+      +-----+------+
                            |                  |
                      second_stage       second_stage
                            | cmp_main         | cmp_rep
   current_control          v                  v
   (constant-gm, C_B,  +-------------------------------+
    tail sampling,     | column_ctrl: 3-bit MSB latch, |--> code[9:0]
    gating, vx, vxs) <-| 7-bit LSB counter, CDS        |<-- TM[1:0]
       gate_main/rep   +-------------------------------+
                       | row_timer (global, 50 MHz)    |
                       +-------------------------------+
```

The blocks and their files are listed in the following table.

| Block | File | Layout |
|---|---|---|
| Column load, cascoded NMOS sink | analog/col_load.spice | schematic |
| Preamp, main and replica | analog/preamp.spice | layout/preamp.tcl, 3102 um2 |
| Current control | analog/current_control.spice | layout/current_control.tcl, 15965 um2 |
| Second stage, restore and inverter | analog/second_stage.spice | schematic |
| Column, joining the blocks | analog/column.spice | |
| Conversion control, low-resolution follower | rtl/column_ctrl.sv | |
| Row timing, skipped rows | rtl/row_timer.sv | |
| Real-number model of the column | model/column_model.sv | |
| Logic bench and reset test | tb/logic_bench.sv, tb/logic_reset_tb.sv | |
| Logic through the stock ORFS flow | flow/ | sky130hd |

The preamps' mirrors return to vx, and the second stages to vxs, a second
follower on the same replica stack, so that a second stage switching its
1 uA at a decision does not move the mirrors under both preamps. The
preamps precharge their input gates over cycles 0 to 34 of a row, from
row_timer's precharge output, and the tails are sampled over cycles 0 to
44. Auto-zero runs over cycles 50 to 99, skew rises at cycle 103 and the
bench's ramp steps up at cycle 106. The areas are the signoff figure CELL.area_um2. Pictures of both
layouts are in doc/figures (preamp_layout.png, current_control_layout.png),
made by `make figures` from the GDS that `make layout` writes.

## 2 Results

The figures below come from the `signoff run` of every configuration
by `make signoff` on commit a7d96aa (verdicts SIGNOFF OPEN for the column,
SIGNOFF PASS for the preamp and the current control), and the rows over
20 seeds marked outside CI from `make window_seeds` and `make
full_scale_seeds` on the same commit. Every column bench
simulates the extracted preamp and current control, with the second stage
and the column load as schematics. Each figure is the worst over the
corners that its row names (tt; ss_cold at 1.7 V and -20 C; ff_hot at
1.9 V and 85 C), and over 20 mismatch seeds a corner where the row says
so. The datasheet (doc/datasheet.rst) gives the same table with its plots.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| column_tt and codes at 96, 160, 224 LSB (LSB) | within 2 | +0.08 to +0.53 | -0.43 to +0.27 | +0.42 to +0.87 | met |
| gating, gated minus ungated code (LSB) | within 1 | 0 | | | met |
| window, 20 seeds a corner (clocks) | 32 to 96 | 73.1 to 82.4 | 69.8 to 77.5 | 80.1 to 87.9 | met |
| tail_settling (%) | within 2 | +0.03 | -0.14 | +0.07 | met |
| wake, each bias current within 2% of final with the tail and load gates as sampled, vx and vxs not included (us) | at most 1 | 0.946 | 0.966 | 0.902 | met |
| startup, 1 us supply ramp (us) | at most 5 | 1.25 | 1.62 | 1.24 | met |
| stability, every loop (deg) | at least 60 | 100.8 | 95.0 | 99.2 | met |
| noise, after double sampling, .noise estimate (uV) | at most 300 | 125.8 at 27 C, 130.5 at 85 C | | | met; stretch 150 met |
| power, all blocks on (uW) | at most 25 | 23.63 | | | met |
| pd_current (nA) | at most 50 | | | 1.41 | met |
| tail_headroom, own row (V) | at least 0.15 | 0.216 | 0.170 | 0.257 | met |
| full_scale near 1015 LSB, read after the ramp end, own row (LSB) | within 2 | +1.04 | +1.13 | +1.08 | met |
| full_scale_seeds, the same over 20 seeds a corner, own row outside CI (LSB) | within 2 | 0.00 to +1.30 | +0.01 to +1.57; seed 18 reads 1023 | 0.00 to +2.53 | missed at ss_cold and ff_hot, open |
| window_full_scale, window at 950 to 1000 LSB, own row (clocks) | 32 to 96 | 80.1 | 75.0 | 86.3 | met |
| window_full_scale_seeds, the same over 20 seeds a corner, own row outside CI (clocks) | 32 to 96 | 74.8 to 83.7 | 70.8 to 78.3 | 81.5 to 89.8 | met |
| window_full_scale_margin, the same held to 38 to 90, own row outside CI (clocks) | 38 to 90 | 74.8 to 83.7 | 70.8 to 78.3 | 81.5 to 89.8 | met |
| az_from_power_down, own row (mV) | within 5 | +0.05 | -0.34 | +0.05 | met |
| dark_codes, 9 to 25 LSB, own row (LSB) | within 2 | -0.13 to -0.01 | -0.95 to -0.03 | -0.21 to 0.00 | met |
| replica_chatter, releases in the ramp holds, own row | at most 0 | 0 | 0 | 0 | met |
| gated_share, main channel while gated, own row (%) | at most 10 | 1.18 | 1.76 | 1.71 | met |
| rail_settling, vx and vxs, own row (mV) | within 10 | 2.4 | 4.7 | 3.5 | met |
| startup_slow_supply, end of a 10 us supply ramp, own row (us) | at most 5 | 0.15 | 0.23 | 0.11 | met |
| wake_high_supply, ss at 1.9 V and -20 C, own row (us) | at most 1 | | 0.923 | | met |
| wake_margin, own row (us) | at most 0.9 | 0.946 | 0.966 | 0.902 | missed, open |
| window_margin, 20 seeds a corner, own row (clocks) | 38 to 90 | 73.1 to 82.4 | 69.8 to 77.5 | 80.1 to 87.9 | met |
| main_recovery, dip after ungating, 20 seeds, own row (clocks) | at most 10 | 0 | 0 | 0 | met |
| preamp replica_offset, 20 seeds, block row (mV) | 25 to 43 | 36.2 to 41.5 | 34.8 to 40.4 | 37.3 to 42.1 | met |
| preamp main_offset, 20 seeds, block row (mV) | within 2 | -0.21 to -0.14 | -0.48 to -0.26 | -0.20 to -0.15 | met |
| current_control gated_tail, block row (%) | at most 10 | 2.74 | 3.19 | 2.79 | met |
| dnl, model (LSB) | within 0.5 | -0.12 | -0.12 | -0.12 | met |
| inl, model (LSB) | within 1 | -0.11 | +0.11 | +0.28 | met |
| model_agreement, model minus transistor window (clocks) | within 4 | -0.05 | -0.16 | +0.34 | met |
| toggle_cut at mid-scale, model, stretch (%) | at least 80 | 76.3 | 76.3 | 75.2 | stretch missed |
| model_window, own row (clocks) | 32 to 96 | 78.8 | | | met |
| window_report_dark, TM=10 report of a dark column read after the row, own row (clocks) | 0 | 0 | | | met |
| window_report_agreement, report minus window at 160 LSB, own row (clocks) | within 2 | +0.08 | | | met |
| logic_bench failures, checks, reset unknowns | 0, 100 min, 0 | 0, 1280, 0 | | | met |
| logic_lr, logic_lr_checks, low-resolution cases of the logic bench, own rows | 0, 400 min | 0, 478 | | | met |
| flow setup and hold slack (ns), route violations | 0 min, 0 min, 0 | 8.65, 0.130, 0 | | | met |
| gating_saving, row-average power saved by gating, one row at 512 LSB, own row (%) | at least 10 | 12.4 | | | met |
| lr_codes, lead's code error in low-resolution rows minus full mode, own row (LSB) | within 1 | +0.68 | | | met |
| lr_follower, follower's code minus its lead's, own row (LSB) | 0 | 0 | | | met |
| lr_power, pair in low-resolution mode, share of full mode, own row (%) | at most 27 | 25.9 | | | met |
| lr_toggles, pair's LSB toggles in low-resolution mode, share of full mode, model, own row (%) | 24 to 26 | 25.0 | | | met |

Both drawn blocks pass DRC (the kit's KLayout deck and Magic's full
rules) and LVS, and their planted faults (a replica mirror that never
leaves 1:1, a crossed pair finger, a C_B plate driven the wrong way) are
each caught, as are the column's (the replica fault seen through the
model's window, start-up kick devices with their targets swapped, a
lost carry from the LSB counter, and a low-resolution follower that
never powers down). The preamp measures 3102 um2 and the
current control 15965 um2. The stability figure is the lowest phase
margin of the auto-zero loop, the vx and vxs rails in auto-zero, at the
trip point and at a rail, and the reference loop (loop gain below one at
every frequency, reported as 180 degrees), each opened at one device in a
copy of the netlist under test with the real preamps and second stages as
loads. The noise figure is an estimate from .noise, input-referred after
double sampling, because ngspice has no periodic noise analysis. One own
row that holds a margin inside the specification's limits is missed: the
wake is 0.946 and 0.966 us at tt and ss_cold against 0.9 us.
signoff/pending gives its figures and the attempts made. The window near
full scale over 20 seeds a corner (`make window_seeds`, outside CI) reads
at most 89.8 clocks, at ff_hot, inside both its 96-clock limit and the
90-clock margin. The runs at
the crossings of the ranges (`make crossings`, every row met but the
wake margin) and the full-scale run over 20 seeds (`make
full_scale_seeds`) on commit a7d96aa are tabulated in the design notes.
The full-scale row over seeds misses: 3 of 20 ff_hot seeds read +2.25
to +2.53 LSB, and one ss_cold seed's reset conversion never flips, as
signoff/pending gives.

The low-resolution mode and the gating are judged on whole rows with the
real logic, at a 512 LSB step at tt, in the same run. One column
averages 20.04 uW over a gated full-mode row and 22.84 uW ungated, so a
conversion step costs 0.573 pJ gated and 0.653 pJ ungated (the row's
energy over 29.26 us, divided by 1024). A lead and its follower average
10.36 uW over a skipped row and the converting row after it, 26.3% of
the 39.31 uW that they draw over two full-mode rows, so the conversion of
a 2x2 block costs 606 pJ, or 0.59 pJ a step.

## 3 Commands

The test command is `make check`: it runs the pytest suite (measurement
code and the Icarus bench of the conversion control), then `signoff run`
whole on every configuration in signoff/. `make convert` is the main job.
It converts three pixel levels at the typical corner and prints their
codes as a table.

    make            # logic images for d_cosim and the logic bench
    make layout     # GDS of the drawn blocks in build/layout/, from Magic
    make figures    # layout pictures in doc/figures/, from the GDS (KLayout)
    make plots RUN="CI run on ..." RUN_BUILD=...   # datasheet plots from one run's build/signoff (matplotlib)
    make convert    # three codes at tt
    make check      # pytest, then signoff run on signoff/*.toml
    make crossings  # short benches, the codes and the window at the range crossings, outside CI
    make full_scale_seeds  # full-scale deck over 20 seeds a corner, outside CI
    make window_seeds      # window near full scale over 20 seeds a corner, outside CI
    make flow       # row_timer and column_ctrl through ORFS on sky130hd

.ci/run installs the Python packages it uses (numpy, scipy, pytest), runs
`make convert` on a clean clone of the commit beside `make check`, prints
the open items of signoff/pending and its own wall time, and fails on
SIGNOFF FAIL or SIGNOFF ERROR, or when `make convert` fails.

## 4 Sign-off

The project needs the machine's sign-off command, `signoff`, with ngspice
(with d_cosim), Icarus Verilog, Magic, Netgen, KLayout and Python 3 on the
path. signoff/column.toml includes an exact copy of the specification's
limits (signoff/column.limits.toml), and signoff/preamp.toml and
signoff/current_control.toml, of kind analog, include the copies of their
own limit files, hold the drawn blocks' DRC, LVS and extraction, one row
on each block alone and the planted layout faults. The configurations in
crossings/ add the crossings of the supply, temperature and passive
ranges, and are run only by `make crossings`. The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. Until every row is met the
verdict is SIGNOFF OPEN, and signoff/pending lists each row not met yet,
with its best figure, and each part of the specification not built yet.
