# ==============================================================================
# decks.py    shared pieces of the bench decks
# ==============================================================================

from pathlib import Path

from . import ngspice

CODE_BITS = 11
TRIM_BITS = 6

# ------------------------------------------------------------------------------
# Integration setting
# ------------------------------------------------------------------------------
# Every deck that carries a ring uses this setting. Halving the step from 2 ps to
# 1 ps moves a ring by less than 0.05 % with trapezoidal integration, where gear
# at 3 ps runs 0.28 % slow.

METHOD = "trap"
STEP = "2p"


def integration():
    return f".option method={METHOD}\n"


def tran(stop, step=STEP):
    return f".tran 0.5p {stop:.4e} 0 {step}\n"


# ------------------------------------------------------------------------------
# Coarse steps through a quiet stretch
# ------------------------------------------------------------------------------
# With no maximum step on .tran, ngspice caps the step at the print step, or at
# a fiftieth of the run once nostepsizelimit is set, and it reads that choice
# again on every resume. A deck that stops at each end of a quiet stretch can
# therefore take its active parts at the 2 ps cap and the stretch on the
# truncation-error control alone. The stop times are breakpoints, and the first
# step after a stretch is a tenth of the last one inside it, above the cap, so
# a stretch must end in quiet time. One that starts at 0 begins with the run.

def stepped_tran(stop):
    return f".tran {STEP} {stop:.4e}\n"


def quiet_stretches(windows):
    """Control lines that run the deck with the cap lifted through each (start, end) window, in order."""
    lines, running, last = [], False, 0.0
    for start, end in windows:
        if start < 0 or start >= end or (running and start <= last):
            raise ValueError(f"quiet stretches must follow each other in time, got {start:.4e} to {end:.4e} "
                             f"after {last:.4e}")
        if start > 0:
            lines += [f"stop when time > {start:.6e}", "resume" if running else "run", "delete all"]
            running = True
        lines += ["set nostepsizelimit", f"stop when time > {end:.6e}", "resume" if running else "run",
                  "delete all", "unset nostepsizelimit"]
        running, last = True, end
    if not running:
        raise ValueError("no quiet stretch given")
    return "\n".join(lines + ["resume"]) + "\n"


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
# With the edge toggles of rstgen and ddel in the deck, gmin and source stepping
# both fail, and a transient started after them fails too. The operating point
# is therefore taken from a transient of 2 ns alone, with the supplies as given.
# ngspice's own fallback steps 100 ns and fails. The 2 ns are needed: after 0.5
# or 1 ns a toggle of ddel sits in its other state at ss. At a 10 ps step the
# lane starts with every stored node as at 2 ps (within 13 mV, internal stack
# nodes only, at ss, tt and ff) and the narrow-pulse deck prints the same
# widths to 0.001 ps, but since hdel's s2d outputs carry cross-coupled
# pull-downs the lane's operating point fails at ff at 10 ps (and over 3 ns),
# so the step is 5 ps; at 20 ps it fails everywhere. This line goes in the
# control section ahead of the run.

OPERATING_POINT = "optran 0 0 0 5p 2n 0\n"


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def deck_head(corner, title, without=()):
    """Title, corner header, corner netlist and every composite but those named in without."""
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{path}"' for path in ngspice.composites() if path.stem not in without]
    return "\n".join(lines) + "\n"


def tie(node, level, name=None):
    """A static control line through 1 kohm, as a pad or register would drive it."""
    name = name or node
    return f"rtie_{name} {'vhigh' if level else 'vlow'} {node} 1k\n"


def code_lines(prefix, code, width):
    return "".join(tie(f"{prefix}{bit}", (code >> bit) & 1) for bit in range(width))


def rails():
    return "vrx vddrx 0 {vdd}\nvhi vhigh 0 {vdd}\nvlo vlow 0 0\n"


def transmitter(pwl_victim, pwl_neighbours):
    lines = [f"vtx1 txs1 0 {pwl_victim}", "rtx1 txs1 a1 50"]
    for index, pwl in zip((0, 2), pwl_neighbours):
        lines += [f"vtx{index} txs{index} 0 {pwl}", f"rtx{index} txs{index} a{index} 50"]
    lines += ["xpadtx a0 a1 a2 pads", "xline a0 a1 a2 b0 b1 b2 channel", "xpadrx b0 b1 b2 pads"]
    for index in (0, 2):
        lines += [f"rtu{index} b{index} vhigh 100", f"rtd{index} b{index} 0 100"]
    return "\n".join(lines) + "\n"


def reference(vref):
    return f"vrefs vrefs 0 {vref:.5f}\nrref vrefs vref 2k\ncref vref 0 200f\n"


# ------------------------------------------------------------------------------
# Divider load
# ------------------------------------------------------------------------------
# ck reaches only div32's clock gate, and everything after the gate's inverter
# is isolated from it. OSDI devices are evaluated at every iteration whether they
# switch or not, so the decks carry the corner's own div32 cut to the devices on
# ck, on the gate's nets and on that inverter (ring A at code 845, tt, counting:
# +0.0001 % against the whole divider, in two thirds of the time).

DIVIDER_GATE = "div32_gate"
RAIL_NETS    = {"vdd", "vss", "0"}


def subcircuit(netlist_text, name):
    """Ports and element lines of one .subckt of a netlist, continuation lines joined."""
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, body = None, []
    for line in lines:
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                ports = [word for word in words[2:] if "=" not in word]
        elif words[0].lower().startswith(".ends"):
            return ports, body
        else:
            body.append(line)
    if ports is None:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    raise ValueError(f"the subcircuit {name} has no .ends")


def gate_of_divider(netlist_text, clock="ck", output="q"):
    """div32 of the netlist cut to its clock gate and the inverter after it, q held low."""
    ports, body = subcircuit(netlist_text, "div32")
    for port in (clock, output):
        if port not in ports:
            raise ValueError(f"div32 has no port {port}: {' '.join(ports)}")
    devices = [line for line in body if line[0] in "NnMm"]
    terminals = {line: line.split()[1:5] for line in devices}
    gate = [line for line in devices if clock in terminals[line]]
    if not gate:
        raise ValueError(f"no device of div32 is on {clock}")
    inner = {net for line in gate for net in terminals[line]} - RAIL_NETS - set(ports)
    kept = [line for line in devices if set(terminals[line]) & (inner | {clock})]
    nets = {net for line in kept for net in terminals[line]} - RAIL_NETS - set(ports)
    loads = [line for line in body if line[0] in "Cc" and line.split()[1] in nets]
    text = [f".subckt {DIVIDER_GATE} {' '.join(ports)}", *kept, *loads, f"rclear {output} vss 1k",
            f".ends {DIVIDER_GATE}"]
    return "\n".join(text) + "\n"


def divider_gate(corner):
    return gate_of_divider(Path(corner.netlist).read_text())
