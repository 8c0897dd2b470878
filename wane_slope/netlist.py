# ---------------------------------------------------------------------------
# netlist.py   opening a loop at one device terminal
# ---------------------------------------------------------------------------
# The loop benches break a feedback loop at a device terminal in a copy of the
# netlist under test. The device is found by its gate and channel nets, which
# hold in the schematic and in the extracted netlist alike, so no instance
# name is needed. Drain and source are taken in either order, since an
# extractor may swap them.

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_terminal(text, subckt, gate, channel, moved, new_net):
    """Move one terminal of the matching MOS devices of a subcircuit to new_net.

    A device matches when its gate is on net gate and its drain and source
    are on the two nets of channel, in either order. moved names the net of
    the terminal to move: gate, or one of the channel nets. Every matching
    device is changed (a device drawn as several fingers is opened at each),
    and new_net is appended to the subcircuit's ports. Returns the new text
    and the number of devices changed, and fails if none matches.
    """
    if len(channel) != 2:
        raise ValueError("channel must name two nets")
    if moved != gate and moved not in channel:
        raise ValueError(f"{moved} is neither the gate nor a channel net")

    inside = False
    found_subckt = False
    changed = 0
    result = []
    for line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt" and len(tokens) > 1:
            inside = tokens[1] == subckt
            if inside:
                if new_net in tokens[2:]:
                    raise ValueError(f"{subckt} already has a port {new_net}")
                found_subckt = True
                line = line.rstrip() + " " + new_net
        elif keyword == ".ends":
            inside = False
        elif inside and len(tokens) >= 6 and tokens[0][0] in "xXmM" and tokens[5] in MOS_MODELS:
            drain, device_gate, source = tokens[1:4]
            if device_gate == gate and sorted((drain, source)) == sorted(channel):
                if moved == gate:
                    tokens[2] = new_net
                elif drain == moved:
                    tokens[1] = new_net
                else:
                    tokens[3] = new_net
                line = " ".join(tokens)
                changed += 1
        result.append(line)

    if not found_subckt:
        raise ValueError(f"no subcircuit {subckt} in the netlist")
    if changed == 0:
        raise ValueError(f"no device of {subckt} has gate {gate} and channel {channel}")
    return "\n".join(result) + "\n", changed
