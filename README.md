# wane-slope

wane-slope is one column of a 10-bit single-slope ADC for an always-on,
duty-cycled CMOS image sensor on SKY130 at 1.8 V. Two identical PMOS-input
preamps watch the same ramp and column line. The replica is auto-zeroed at
a 1:1 mirror and run at 2:1, so it trips n*UT*ln2 (about 33 mV, 70 to 90
clocks) before the main one. Until it trips, the main preamp's tail and
the column's LSB counter are held off. A reset conversion always runs
ungated, and digital double sampling subtracts it from the signal
conversion. The analog blocks are hand-written SPICE on pfet_01v8,
nfet_01v8, cap_mim_m3_1 and res_high_po, and the conversion control is
synthesisable SystemVerilog.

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
   (constant-gm, C_B   +-------------------------------+
    tail sampling,     | column_ctrl: 3-bit MSB latch, |--> code[9:0]
    gating, vx)  <-----| 7-bit LSB counter, CDS        |<-- TM[1:0]
       gate_main/rep   +-------------------------------+
                       | row_timer (global, 50 MHz)    |
                       +-------------------------------+
```

The blocks and their files are listed in the following table.

| Block | File |
|---|---|
| Column load, cascoded NMOS sink | analog/col_load.spice |
| Preamp, main and replica | analog/preamp.spice |
| Current control | analog/current_control.spice |
| Second stage, restore and inverter | analog/second_stage.spice |
| Column, joining the blocks | analog/column.spice |
| Conversion control | rtl/column_ctrl.sv |
| Row timing | rtl/row_timer.sv |

## 2 Results

RESULTS_TABLE

## 3 Commands

The test command is `make check`: it runs the pytest suite (measurement
code and the Icarus bench of the conversion control), then `signoff run`
whole on every configuration in signoff/. `make convert` is the main job.
It converts three pixel levels at the typical corner and prints their
codes as a table.

    make            # logic images for d_cosim and the logic bench
    make convert    # three codes at tt
    make check      # pytest, then signoff run on signoff/*.toml

.ci/run installs the Python packages it uses (numpy, scipy, pytest), runs
`make check`, prints the open items of signoff/pending and its own wall
time, and fails on SIGNOFF FAIL or SIGNOFF ERROR.

## 4 Sign-off

The project needs the machine's sign-off command, `signoff`, with ngspice
(with d_cosim), Icarus Verilog and Python 3 on the path. signoff/column.toml
includes an exact copy of the specification's limits
(signoff/column.limits.toml). The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. Until every row is met the
verdict is SIGNOFF OPEN, and signoff/pending lists each row not met yet,
with its best figure, and each part of the specification not built yet.
