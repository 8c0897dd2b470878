# wane-slope

wane-slope is one column of a 10-bit single-slope ADC for an always-on,
duty-cycled CMOS image sensor on SKY130 at 1.8 V. Two identical PMOS-input
preamps watch the same ramp and column line. The replica is auto-zeroed at
a 1:1 mirror and run at 2:1, so it trips n*UT*ln2 (about 33 mV at the
gates, 74 to 94 clocks with its delays) before the main one. Until it trips, the main preamp's tail and
the column's LSB counter are held off. A reset conversion always runs
ungated, and digital double sampling subtracts it from the signal
conversion. The analog blocks are hand-written SPICE on pfet_01v8,
nfet_01v8, cap_mim_m3_1 and res_high_po, and the conversion control is
synthesisable SystemVerilog. The preamp and the current control are drawn
in Magic from the kit's device generators and simulated after extraction.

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
| Current control | analog/current_control.spice | layout/current_control.tcl, 12248 um2 |
| Second stage, restore and inverter | analog/second_stage.spice | schematic |
| Column, joining the blocks | analog/column.spice | |
| Conversion control | rtl/column_ctrl.sv | |
| Row timing | rtl/row_timer.sv | |
| Real-number model of the column | model/column_model.sv | |
| Logic bench and reset test | tb/logic_bench.sv, tb/logic_reset_tb.sv | |
| Logic through the stock ORFS flow | flow/ | sky130hd |

The preamps' mirrors return to vx, and the second stages to vxs, a second
follower on the same replica stack, so that a second stage switching its
1 uA at a decision does not move the mirrors under both preamps. The
preamps precharge their input gates over cycles 0 to 34 of a row, from
row_timer's precharge output, and the tails are sampled over cycles 0 to
44. The areas are the signoff figure CELL.area_um2. Pictures of both
layouts are in doc/figures (preamp_layout.png, current_control_layout.png),
made by `make figures` from the GDS that `make layout` writes.

## 2 Results

The figures below come from the `signoff run` of every configuration
inside `.ci/run`, on a clean clone of commit e530827 with an empty HOME
(wall time 27 min 16 s on 8 cores; verdicts SIGNOFF OPEN for the column, SIGNOFF PASS
for the preamp and the current control). Every column bench simulates the
extracted preamp and current control, with the second stage and the
column load as schematics. Each figure is the worst over the corners that
its row names (tt; ss_cold at 1.7 V and -20 C; ff_hot at 1.9 V and 85 C),
and over 20 mismatch seeds a corner where the row says so. The datasheet
(doc/datasheet.rst) gives the same table with its plots.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| column_tt and codes at 96, 160, 224 LSB (LSB) | within 2 | +0.01 to +0.49 | +0.24 to +0.85 | -0.36 to +0.52 | met |
| gating, gated minus ungated code (LSB) | within 1 | 0 | | | met |
| window, 20 seeds a corner (clocks) | 32 to 96 | 75.8 to 87.1 | 74.3 to 87.3 | 83.7 to 93.1 | met |
| tail_settling (%) | within 2 | -0.04 | +0.36 | -0.12 | met |
| wake (us) | at most 1 | 0.912 | 1.949 | 0.905 | missed at ss_cold, open |
| startup (us) | at most 5 | 1.54 | 1.90 | 1.38 | met |
| stability, every loop (deg) | at least 60 | 85.0 | 82.8 | 79.8 | met |
| noise, after double sampling, .noise estimate (uV) | at most 300 | 136.3 at 27 C, 140.3 at 85 C | | | met; stretch 150 met |
| power, all blocks on (uW) | at most 25 | 20.5 | | | met |
| pd_current (nA) | at most 50 | | | 0.83 | met |
| tail_headroom, own row (V) | at least 0.15 | 0.217 | 0.189 | 0.240 | met |
| full_scale at 960 LSB, own row (LSB) | within 2 | +0.28 | +1.46 | +0.47 | met |
| az_from_power_down, own row (mV) | within 5 | -0.05 | +1.00 | 0.00 | met |
| dark_codes, 9 to 25 LSB, own row (LSB) | within 2 | -0.15 to -0.02 | +0.01 to +0.23 | -1.25 to -0.03 | met |
| replica_chatter, releases in the ramp holds, own row | at most 0 | 0 | 0 | 0 | met |
| gated_share, main channel while gated, own row (%) | at most 10 | 1.10 | 0.67 | 1.74 | met |
| rail_settling, vx and vxs, own row (mV) | within 10 | 8.3 | 15.4 | 4.9 | missed at ss_cold, open |
| wake_high_supply, ss at 1.9 V and -20 C, own row (us) | at most 1 | | 0.911 | | met |
| main_recovery, dip after ungating, 20 seeds, own row (clocks) | at most 10 | 0 | 0 | 0 | met |
| preamp replica_offset, 20 seeds, block row (mV) | 25 to 45 | 37.9 to 41.5 | 37.4 to 41.9 | 39.9 to 42.9 | met |
| preamp main_offset, 20 seeds, block row (mV) | within 2 | -0.19 to +0.22 | -0.02 to +1.20 | -0.24 to -0.14 | met |
| current_control gated_tail, block row (%) | at most 10 | 1.80 | 1.00 | 2.85 | met |
| dnl, model (LSB) | within 0.5 | -0.12 | -0.12 | -0.12 | met |
| inl, model (LSB) | within 1 | +0.12 | -0.13 | -0.19 | met |
| model_agreement, model minus transistor window (clocks) | within 4 | -0.22 | -0.41 | -0.39 | met |
| toggle_cut at mid-scale, model, stretch (%) | at least 80 | 75.7 | 75.4 | 74.9 | stretch missed |
| model_window, own row (clocks) | 32 to 96 | 81.0 | | | met |
| window_report_dark, TM=10 report of a dark column, own row (clocks) | 0 | 0 | | | met |
| window_report_agreement, report minus window at 160 LSB, own row (clocks) | within 2 | +0.29 | | | met |
| logic_bench failures, checks, reset unknowns | 0, 100 min, 0 | 0, 794, 0 | | | met |
| flow setup and hold slack (ns), route violations | 0 min, 0 min, 0 | 10.45, 0.127, 0 | | | met |

Both drawn blocks pass DRC (the kit's KLayout deck and Magic's full
rules) and LVS, and their planted faults (a replica mirror that never
leaves 1:1, a crossed pair finger, a C_B plate driven the wrong way) are
each caught, as are the column's (the replica fault seen through the
model's window, and a lost carry from the LSB counter). The preamp
measures 3102 um2 and the current control 12248 um2. The stability figure
is the lowest phase margin of the auto-zero loop, the vx and vxs rails in
auto-zero, at the trip point and at a rail, and the reference loop (loop
gain below one at every frequency, reported as 180 degrees), each opened
at one device in a copy of the netlist under test with the real preamps
and second stages as loads. The noise figure is an estimate from .noise,
input-referred after double sampling, because ngspice has no periodic
noise analysis. The wake and rail settling rows are missed on the
extracted core at ss_cold, and signoff/pending gives their figures and the
attempts made. The window at ff_hot stands 2.9 clocks from its limit.
The runs at the crossings of the ranges (`make crossings`) are tabulated
in the design notes, from an earlier tree.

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
    make crossings  # short benches at the range crossings, outside CI
    make flow       # row_timer and column_ctrl through ORFS on sky130hd

.ci/run installs the Python packages it uses (numpy, scipy, pytest), runs
`make check`, prints the open items of signoff/pending and its own wall
time, and fails on SIGNOFF FAIL or SIGNOFF ERROR.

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
