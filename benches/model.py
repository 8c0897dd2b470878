#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   block runs, model parameters and the model's figures
# ---------------------------------------------------------------------------
"""Real-number model bench of the column.

At the corner that signoff sets, the script simulates on transistors (the
netlists signoff gives, so the drawn blocks are extracted):
  offsets   the preamps' offsets after auto-zero (benches/offsets.spice)
  noise     the .noise estimate after double sampling (benches/noise.spice)
  window    the whole column at three photo charges (benches/window.spice)
It fits each preamp's delay after its crossing against the crossing, runs
model/column_model.sv with those parameters in Icarus, and prints the
model's figures.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wane_slope.codes import dnl_inl  # noqa: E402
from wane_slope.figures import read_figures  # noqa: E402

# Ramp and row, as row_timer and the window deck set them
LSB_V       = 0.5e-3
RAMP_STEP_V = 32e-3
CLOCK_S     = 20e-9
RAMP_FROM_S = 50.25e-9 + 125 * CLOCK_S

# Photo charges of the window runs, about 40 and 230 mV of column step and
# near full scale (1000 LSB) at tt, to which the delays are fitted. The
# window bench's own charge is run as well and held out of the fit, so the
# model's window is checked against a transistor run that it was not built
# from. Each run ends at its armed main flip, and at the latest at these
# times: about 4 us after the main flip at the slowest corner, the end of
# the ramp for the top charge, and where the window bench stops.
TOP_CHARGE    = 2.65
FIT_CHARGES   = (0.2, 1.2, TOP_CHARGE)
WINDOW_CHARGE = 0.44
WINDOW_STOPS  = {0.2: "10u", 1.2: "18u", TOP_CHARGE: "25.6u", WINDOW_CHARGE: "12.05u"}
WINDOW_DECK   = "benches/window.spice"
WINDOW_BODY   = "benches/window_body.spice"

# The delays are those of the preamps, so the main flip is taken from the
# replica flip on, not from where the logic arms its stop. A main output
# that flips with the replica (a replica left at 1:1) is then still timed.
# Each crossing is taken from the column level at that preamp's flip, as
# the codes bench does. The column is still settling by up to 1 mV when the
# ramp starts, and its level there put that settling into the delays.
WINDOW_SWAPS  = (("let main_from = t_rep + 19 * 20n", "let main_from = t_rep"),
                 ('echo "window_clocks = $&window"',
                  'echo "window_clocks = $&window"\n'
                  "meas tran col_at_main find v(col) at=$&t_main\n"
                  "meas tran col_at_rep find v(col) at=$&t_rep"))

# Density sweep, levels to an LSB, and rows for the noise check
PER_CODE   = 8
DENSITY_PARTS = 4
NOISE_ROWS = 200
MID_SCALE_V = 512 * LSB_V

MODEL_SOURCES = ("rtl/row_timer.sv", "rtl/column_ctrl.sv",
                 "model/column_model.sv", "model/model_tb.sv")

_INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)
_CHARGE = re.compile(r"^(\s*\.param\s+charge\s*=\s*)\S+\s*$", re.IGNORECASE)
_TRAN = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def read_in(lines, root, inline):
    """The lines with each include named in inline replaced by its file's lines."""
    result = []
    for line in lines:
        include = _INCLUDE.match(line)
        if include and include.group(2) in inline:
            path = Path(root) / include.group(2)
            if not path.is_file():
                raise ValueError(f"no {include.group(2)} under {root}")
            result += read_in(path.read_text().splitlines(), root, inline)
        else:
            result.append(line)
    return result


def deck_body(text, root, charge_fc=None, stop=None, swaps=(), inline=()):
    """A bench deck without its title line, with its includes made absolute.

    The includes named in inline (paths as the deck writes them) are read
    in first, so that their lines can be swapped. charge_fc replaces the
    deck's '.param charge' line, stop the end time of its tran line, and
    each (old, new) of swaps a whole line; each must exist when it is given.
    """
    lines = text.splitlines()
    if not lines:
        raise ValueError("empty deck")
    body, charged, stopped = [], False, False
    swapped = {old: False for old, _ in swaps}
    for line in read_in(lines[1:], root, inline):
        for old, new in swaps:
            if line.strip() == old:
                line, swapped[old] = new, True
        include = _INCLUDE.match(line)
        if include:
            path = Path(include.group(2))
            if not path.is_absolute():
                path = Path(root) / path
            line = f"{include.group(1)}{path}"
        elif charge_fc is not None and _CHARGE.match(line):
            line = f"{_CHARGE.match(line).group(1)}{charge_fc}f"
            charged = True
        elif stop is not None and _TRAN.match(line):
            match = _TRAN.match(line)
            line = f"{match.group(1)}{stop}{match.group(3)}"
            stopped = True
        body.append(line)
    if charge_fc is not None and not charged:
        raise ValueError("the deck has no '.param charge' line")
    if stop is not None and not stopped:
        raise ValueError("the deck has no tran line")
    missing = [old for old, found in swapped.items() if not found]
    if missing:
        raise ValueError(f"the deck has no line {missing[0]!r}")
    return "\n".join(body) + "\n"


def run_deck(name, body, header, netlist, work):
    path = Path(work) / f"model_{name}.sp"
    path.write_text(f"model {name}\n.include {header}\n.include {netlist}\n{body}")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True,
                         text=True)
    log = run.stdout + run.stderr
    (Path(work) / f"model_{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {name}, see model_{name}.log")
    return log


def figures_of(log, name):
    values = read_figures(log, [name])[name]
    if not values:
        raise ValueError(f"no value of {name}")
    return values


def one_figure(log, name):
    values = read_figures(log, [name])[name]
    if len(values) != 1:
        raise ValueError(f"expected one value of {name}, found {len(values)}")
    return values[0]


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
def crossing_clocks(step_v, offset_v):
    """Clocks after the ramp start at which a preamp with this offset crosses."""
    return (RAMP_STEP_V + step_v - offset_v) / LSB_V


def flip_delay(flip_s, step_v, offset_v):
    """Clocks from a preamp's crossing to its output falling."""
    return (flip_s - RAMP_FROM_S) / CLOCK_S - crossing_clocks(step_v, offset_v)


def preamp_steps(log):
    """Column steps in V at the main and replica flips of a window run.

    Each is the column level when auto-zero ends less its level at that
    preamp's flip.
    """
    reset_v = one_figure(log, "reset_level")
    steps = (reset_v - one_figure(log, "col_at_main"), reset_v - one_figure(log, "col_at_rep"))
    if not all(np.isfinite(steps)):
        raise ValueError("the column steps must be finite")
    return steps


def delay_points(crossings, delays):
    """Three (crossing, delay) points in rising crossing, for the model."""
    crossings = np.asarray(crossings, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if crossings.size != 3 or delays.size != 3:
        raise ValueError("the model takes exactly three crossings, each with a delay")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(delays))):
        raise ValueError("crossings and delays must be finite")
    order = np.argsort(crossings)
    crossings, delays = crossings[order], delays[order]
    if np.any(np.diff(crossings) <= 0):
        raise ValueError("the crossings must differ")
    return list(zip(crossings.tolist(), delays.tolist()))


def delay_plusargs(name, points):
    arguments = []
    for index, (crossing, delay) in enumerate(points):
        arguments += [f"+{name}_at{index}={crossing:.6f}", f"+{name}_delay{index}={delay:.6f}"]
    return arguments


# ---------------------------------------------------------------------------
# Model figures
# ---------------------------------------------------------------------------
def density_transitions(levels, codes, first, last):
    """Transition levels from a uniform sweep of the input (code density).

    The level at which the code steps up to k is first + (last - first)
    times the share of samples below code k, for every k from one above the
    lowest code seen to the highest. A code never seen inside that range
    gives two equal levels, so it reads as a DNL of -1.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    if levels.size == 0 or levels.size != codes.size:
        raise ValueError("levels and codes must be non-empty and of one length")
    if not last > first:
        raise ValueError("the sweep must rise")
    if np.any(levels < first) or np.any(levels > last):
        raise ValueError("a level lies outside the sweep")
    if np.any(codes != np.round(codes)) or np.any(codes < 0):
        raise ValueError("codes must be whole numbers, zero or more")
    codes = codes.astype(int)
    lowest, highest = codes.min() + 1, codes.max()
    if highest - lowest < 2:
        raise TooFewCodes("the sweep gives fewer than four codes")
    counts = np.bincount(codes, minlength=highest + 1)
    below = np.cumsum(counts)[lowest - 1:highest]
    return first + (last - first) * below / codes.size


class TooFewCodes(ValueError):
    """A sweep whose codes leave no DNL to measure beyond the missing ones."""


def toggle_cut_pct(gated, ungated):
    if gated < 0 or ungated <= 0:
        raise ValueError("toggle counts must be positive")
    return 100.0 * (1.0 - gated / ungated)


def toggle_share_pct(low, full):
    """Toggles of a low-resolution pair as a share of the pair in full mode."""
    if low < 0 or full <= 0:
        raise ValueError("toggle counts must be positive")
    return 100.0 * low / full


def run_model(plusargs, work, build):
    run = subprocess.run(["vvp", "-n", str(build)] + plusargs, cwd=work,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0 or "FATAL" in log.upper() or "$finish called" not in log:
        raise RuntimeError(f"model run failed ({' '.join(plusargs)}):\n{log}")
    return log


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    work.mkdir(parents=True, exist_ok=True)

    # Transistor runs, one ngspice process each: offsets after auto-zero,
    # the noise estimate, and the whole column at four photo charges
    window_text = (ROOT / WINDOW_DECK).read_text()
    decks = {"offsets": deck_body((ROOT / "benches/offsets.spice").read_text(), ROOT),
             "noise": deck_body((ROOT / "benches/noise.spice").read_text(), ROOT)}
    for charge in FIT_CHARGES + (WINDOW_CHARGE,):
        decks[f"window_{charge:.2f}fC"] = deck_body(window_text, ROOT, charge_fc=charge,
                                                    stop=WINDOW_STOPS[charge], swaps=WINDOW_SWAPS,
                                                    inline=(WINDOW_BODY,))
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(run_deck, name, body, header, netlist, work)
                   for name, body in decks.items()}
        logs = {name: future.result() for name, future in futures.items()}

    rep_offset_v = one_figure(logs["offsets"], "replica_offset_mv") * 1e-3
    main_offset_v = one_figure(logs["offsets"], "main_offset_mv") * 1e-3
    noise_v = one_figure(logs["noise"], "noise_uv") * 1e-6
    print(f"rep_offset_mv = {rep_offset_v * 1e3:.3f}")
    print(f"main_offset_mv = {main_offset_v * 1e3:.3f}")
    print(f"noise_uv = {noise_v * 1e6:.2f}")

    main_cross, main_delay, rep_cross, rep_delay = [], [], [], []
    transistor_window = transistor_step = None
    for charge in FIT_CHARGES + (WINDOW_CHARGE,):
        log = logs[f"window_{charge:.2f}fC"]
        main_step_v, rep_step_v = preamp_steps(log)
        t_main = one_figure(log, "t_main")
        t_rep = one_figure(log, "t_rep")
        if charge == WINDOW_CHARGE:
            transistor_window = (t_main - t_rep) / CLOCK_S
            transistor_step = main_step_v
            continue
        main_cross.append(crossing_clocks(main_step_v, main_offset_v))
        main_delay.append(flip_delay(t_main, main_step_v, main_offset_v))
        rep_cross.append(crossing_clocks(rep_step_v, rep_offset_v))
        rep_delay.append(flip_delay(t_rep, rep_step_v, rep_offset_v))
        print(f"step {main_step_v * 1e3:.2f} mV: main delay {main_delay[-1]:.2f} clocks, "
              f"replica delay {rep_delay[-1]:.2f} clocks")
    main_points = delay_points(main_cross, main_delay)
    rep_points = delay_points(rep_cross, rep_delay)

    # Model
    build = work / "column_model.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(build)]
                                 + [str(ROOT / source) for source in MODEL_SOURCES],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")
    parameters = ([f"+rep_offset_v={rep_offset_v:.6e}", f"+main_offset_v={main_offset_v:.6e}",
                   f"+lsb_v={LSB_V:.6e}", f"+ramp_step_v={RAMP_STEP_V:.6e}", "+seed=7"]
                  + delay_plusargs("main", main_points) + delay_plusargs("rep", rep_points))

    # Window at the held-out charge, noise off
    log = run_model(parameters + ["+noise_v=0", "+mode=window",
                                  f"+drop_v={transistor_step:.6e}"], work, build)
    model_window = one_figure(log, "window_clocks")
    print(f"transistor_window_clocks = {transistor_window:.3f}")
    print(f"window_clocks = {model_window:.3f}")
    print(f"window_error_clocks = {model_window - transistor_window:.3f}")

    # Code density over every code. Noise is off here, so that PER_CODE
    # levels an LSB resolve each code's width to 1/PER_CODE LSB; the noise
    # row judges the noise.
    with ThreadPoolExecutor(max_workers=DENSITY_PARTS) as pool:
        futures = [pool.submit(run_model, parameters + [
            "+noise_v=0", "+mode=density", f"+per_code={PER_CODE}",
            f"+part={part}", f"+parts={DENSITY_PARTS}", f"+out={work / f'density_{part}.txt'}"],
            work, build) for part in range(DENSITY_PARTS)]
        log = "".join(future.result() for future in futures)
    firsts, lasts = set(figures_of(log, "first_v")), set(figures_of(log, "last_v"))
    totals = set(figures_of(log, "samples"))
    if len(firsts) != 1 or len(lasts) != 1 or len(totals) != 1:
        raise ValueError("the density parts disagree on their sweep")
    first, last = firsts.pop(), lasts.pop()
    data = np.vstack([np.loadtxt(work / f"density_{part}.txt", ndmin=2)
                      for part in range(DENSITY_PARTS)])
    if data.shape[1] != 2 or data.shape[0] != int(totals.pop()):
        raise ValueError("the density files do not hold one level and code a row")
    print(f"lowest_code = {int(data[:, 1].min())}")
    print(f"highest_code = {int(data[:, 1].max())}")
    try:
        linearity = dnl_inl(density_transitions(data[:, 0], data[:, 1], first, last))
    except TooFewCodes as error:
        # A converter that never leaves a few codes misses every other one,
        # so its DNL is -1. No INL line is printed, which fails that row,
        # and the window figures above stay readable.
        print(f"model bench: {error}; every other code is missing")
        print("dnl_lsb = -1.0000")
    else:
        print(f"dnl_lsb = {linearity.worst_dnl:.4f}")
        print(f"inl_lsb = {linearity.worst_inl:.4f}")

    # Code spread with the noise on, at mid-scale
    log = run_model(parameters + [f"+noise_v={noise_v:.6e}", "+mode=repeat",
                                  f"+drop_v={MID_SCALE_V:.6e}", f"+rows={NOISE_ROWS}"],
                    work, build)
    codes = read_figures(log, ["code"])["code"]
    if len(codes) != NOISE_ROWS:
        raise ValueError(f"expected {NOISE_ROWS} codes from the noise rows, found {len(codes)}")
    print(f"code_noise_lsb = {np.std(codes):.3f}")

    # LSB-counter toggles at mid-scale, gated against ungated, and of a
    # lead and its follower over a converting and a skipped low-resolution
    # row against the pair over two full-mode rows
    log = run_model(parameters + ["+noise_v=0", "+mode=toggles",
                                  f"+drop_v={MID_SCALE_V:.6e}"], work, build)
    cut = toggle_cut_pct(one_figure(log, "toggles_gated"), one_figure(log, "toggles_ungated"))
    print(f"toggle_cut_pct = {cut:.2f}")
    share = toggle_share_pct(one_figure(log, "toggles_lr_pair"),
                             one_figure(log, "toggles_full_pair"))
    print(f"lr_toggle_share_pct = {share:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"model bench: {error}")
