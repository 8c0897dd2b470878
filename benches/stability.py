#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stability.py   loop gains of the auto-zero, rail and reference loops
# ---------------------------------------------------------------------------
# Each loop is opened at one device terminal in a copy of the netlist under
# test and measured with a Tian probe, with the real preamps, second stages
# and column load on the current control. The rails are measured with the
# preamps in auto-zero and with both preamps and second stages held at their
# trip point, and the second-stage rail also with the stages at a rail.
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wane_slope.loops import phase_margin, tian_loop  # noqa: E402
from wane_slope.netlist import open_terminal  # noqa: E402
from wane_slope.wrdata import read_wrdata  # noqa: E402

# ---------------------------------------------------------------------------
# Loops and their break points
# ---------------------------------------------------------------------------
# name: (subcircuit, gate net, channel nets, terminal moved, opened net)
BREAKS = {
    "az":  ("preamp",          "az", ("g2", "out"),   "out", "loop_az"),
    "vx":  ("current_control", "fd", ("vx", "vss"),   "fd",  "loop_vx"),
    "vxs": ("current_control", "fds", ("vxs", "vss"), "fds", "loop_vxs"),
    "ref": ("current_control", "nd", ("pg", "vss"),   "nd",  "loop_ref"),
}

# driver side of each break, as reached from the bench
DRIVER = {
    "az":  "out_main",
    "vx":  "xbias.fd",
    "vxs": "xbias.fds",
    "ref": "xbias.nd",
}

# Bench states: auto-zero, both stages at their trip point, both at a rail.
# trip is the second stages' gain node level as a share of the swing above
# vxs, held by a slow servo on the pixel-side gates.
STATES = {
    "autozero": {"az": 1, "skew": 0, "trip": None, "loops": ["az", "vx", "vxs", "ref"]},
    "trip":     {"az": 0, "skew": 1, "trip": 0.5,  "loops": ["vx", "vxs"]},
    "rail":     {"az": 0, "skew": 1, "trip": 0.05, "loops": ["vx", "vxs"]},
}

BENCH = """\
* ---------------------------------------------------------------------------
* Supply and controls
* ---------------------------------------------------------------------------
Vdd     vdd      0 {{vdd}}
Vpd     pd       0 0
Vsample sample_s 0 {{vdd}}
Rsample sample_s sample 1k
Vgm     gate_main 0 0
Vgr     gate_rep  0 0
Vaz     az_s     0 {az}
Raz     az_s     az 1k
Vpre    precharge 0 0
Vskew   skew     0 {skew}

* ramp buffer and follower output on the line capacitance
Vramp   ramp_s   0 1.0
Rramp   ramp_s   ramp 2k
Cramp   ramp     0 200f
Vpix    pix_s    0 0.9
Rpix    pix_s    col 17k
Ccol    col      0 300f

* ---------------------------------------------------------------------------
* Column blocks, each opened loop brought out as a port
* ---------------------------------------------------------------------------
Xbias  vdd 0 pd sample gate_main gate_rep vtail_main vtail_rep
+      vbp_main vbp_rep vbn vbc vx vxs loop_vx loop_vxs loop_ref current_control
Xload  col vbn vbc 0 col_load
Xmain  vdd 0 vx ramp col vtail_main az precharge 0    out_main loop_az preamp
Xrep   vdd 0 vx ramp col vtail_rep  az precharge skew out_rep  rep_az  preamp
Vrep   rep_az out_rep 0
Xsmain vdd 0 vxs out_main vbp_main pd cmp_main second_stage
Xsrep  vdd 0 vxs out_rep  vbp_rep  pd cmp_rep  second_stage
Cvx    vx       0 10f
Cvxs   vxs      0 10f
Ccm    cmp_main 0 5f
Ccr    cmp_rep  0 5f

* ---------------------------------------------------------------------------
* Probes, series source from driver to opened net, shunt into the driver
* ---------------------------------------------------------------------------
Vp_az   loop_az  out_main  dc 0 ac 0
Ip_az   0        out_main  dc 0 ac 0
Vp_vx   loop_vx  xbias.fd  dc 0 ac 0
Ip_vx   0        xbias.fd  dc 0 ac 0
Vp_vxs  loop_vxs xbias.fds dc 0 ac 0
Ip_vxs  0        xbias.fds dc 0 ac 0
Vp_ref  loop_ref xbias.nd  dc 0 ac 0
Ip_ref  0        xbias.nd  dc 0 ac 0
{hold}
"""

# Out of auto-zero the floating gates need a DC path. The ramp-side gate is
# tied to its own drain level through 1 Gohm, and the pixel-side gate follows
# a servo behind a 1 F filter, which puts each second stage's gain node at
# the share of its swing set by trip. Neither acts above a few hundred hertz.
HOLD = """\
Egm   gm_e 0 vol='v(xmain.diode)'
Egr   gr_e 0 vol='v(xrep.diode)'
Rg1m  xmain.g1 gm_e 1e9
Rg1r  xrep.g1  gr_e 1e9
Esm   sm_e 0 vol='v(xmain.diode) - (v(xsmain.gain) - v(vxs) - {trip}*(v(vdd) - v(vxs)))'
Esr   sr_e 0 vol='v(xrep.diode) - (v(xsrep.gain) - v(vxs) - {trip}*(v(vdd) - v(vxs)))'
Rsm   sm_e sm_f 1k
Csm   sm_f 0 1
Rsr   sr_e sr_f 1k
Csr   sr_f 0 1
Rg2m  xmain.g2 sm_f 1e9
Rg2r  xrep.g2  sr_f 1e9
"""

SWEEP = "dec 40 1k 1g"


def deck(header, netlist, state, settings):
    hold = HOLD.format(trip=settings["trip"]) if settings["trip"] is not None else ""
    body = BENCH.format(az="{vdd}" if settings["az"] else "0",
                        skew="{vdd}" if settings["skew"] else "0", hold=hold)
    lines = [f"stability {state}", f".include {header}", f".include {netlist}", body,
             ".control", "set num_threads=1", "op",
             "let tail_vsd = v(vdd) - v(xmain.cs)",
             'echo "tail_vsd_v = $&tail_vsd"']
    for loop in settings["loops"]:
        probe_v, probe_i = f"vp_{loop}", f"ip_{loop}"
        driver, opened = DRIVER[loop], BREAKS[loop][4]
        lines += [f"alter @{probe_v}[acmag] = 1",
                  f"ac {SWEEP}",
                  f"let tv = -v({driver})/v({opened})",
                  "let tv_re = real(tv)",
                  "let tv_im = imag(tv)",
                  f"wrdata {state}_{loop}_v.txt tv_re tv_im",
                  f"alter @{probe_v}[acmag] = 0",
                  f"alter @{probe_i}[acmag] = 1",
                  f"ac {SWEEP}",
                  f"let ifwd = -i({probe_v})",
                  "let ti = -(ifwd - 1)/ifwd",
                  "let ti_re = real(ti)",
                  "let ti_im = imag(ti)",
                  f"wrdata {state}_{loop}_i.txt ti_re ti_im",
                  f"alter @{probe_i}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ratio(path):
    frequency, signals = read_wrdata(path)
    return frequency, signals[:, 0] + 1j * signals[:, 1]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    work = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Open every loop in one copy; each probe source closes it again at DC.
    for subckt, gate, channel, moved, new_net in BREAKS.values():
        netlist_text, _ = open_terminal(netlist_text, subckt, gate, channel, moved, new_net)
    netlist = work / "opened.spice"
    netlist.write_text(netlist_text)

    margins = {}
    for state, settings in STATES.items():
        path = work / f"stability_{state}.sp"
        path.write_text(deck(header, netlist, state, settings))
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=work,
                             capture_output=True, text=True, timeout=600)
        log = run.stdout + run.stderr
        (work / f"stability_{state}.log").write_text(log)
        if run.returncode != 0 or "Error" in log:
            sys.exit(f"ngspice failed on the {state} deck, see stability_{state}.log")
        if state == "autozero":
            for line in log.splitlines():
                if line.startswith("tail_vsd_v ="):
                    print(line)
        for loop in settings["loops"]:
            frequency, tv = read_ratio(work / f"{state}_{loop}_v.txt")
            frequency_i, ti = read_ratio(work / f"{state}_{loop}_i.txt")
            if not np.allclose(frequency, frequency_i):
                sys.exit(f"{state} {loop}: the two probe sweeps differ in frequency")
            margin, unity = phase_margin(frequency, tian_loop(tv, ti))
            margins[(state, loop)] = margin
            dc_gain_db = 20 * np.log10(abs(tian_loop(tv[:1], ti[:1])[0]))
            unity_text = f"{unity:.4g}" if unity else "none"
            print(f"loop {loop} {state}: unity {unity_text} Hz, gain at 1 kHz {dc_gain_db:.1f} dB")
            print(f"margin_{loop}_{state}_deg = {margin:.2f}")
            print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
