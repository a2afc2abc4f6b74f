# ==============================================================================
# channel.py    coupled package channel model and SPICE ladder
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
RLGC_PATH = ROOT / "channel" / "rlgc.toml"
SPICE_PATH = ROOT / "spice" / "channel.sp"
PLOT_PATH = ROOT / "doc" / "plots" / "channel_loss.png"

LINES = 3
VICTIM = 1
NEIGHBOURS = (0, 2)


class ChannelError(ValueError):
    pass


# ==============================================================================
# RLGC values
# ==============================================================================

REQUIRED = {
    "line": ("length",),
    "series": ("inductance_self", "inductance_mutual", "inductance_mutual_far",
               "resistance_dc", "skin_coefficient"),
    "shunt": ("capacitance_ground", "capacitance_mutual", "capacitance_mutual_far",
              "loss_tangent"),
    "ladder": ("segments", "skin_branches", "dielectric_branches", "fit_low", "fit_high"),
    "ports": ("impedance", "pad_capacitance"),
}


@dataclass(frozen=True)
class Rlgc:
    length: float
    inductance_self: float
    inductance_mutual: float
    inductance_mutual_far: float
    resistance_dc: float
    skin_coefficient: float
    capacitance_ground: float
    capacitance_mutual: float
    capacitance_mutual_far: float
    loss_tangent: float
    segments: int
    skin_branches: int
    dielectric_branches: int
    fit_low: float
    fit_high: float
    impedance: float
    pad_capacitance: float

    @property
    def inductance(self):
        self_, adjacent, far = self.inductance_self, self.inductance_mutual, self.inductance_mutual_far
        return np.array([[self_, adjacent, far],
                         [adjacent, self_, adjacent],
                         [far, adjacent, self_]])

    @property
    def capacitance(self):
        ground, adjacent, far = self.capacitance_ground, self.capacitance_mutual, self.capacitance_mutual_far
        return np.array([[ground + adjacent + far, -adjacent, -far],
                         [-adjacent, ground + 2 * adjacent, -adjacent],
                         [-far, -adjacent, ground + adjacent + far]])

    @property
    def skin_corner(self):
        # Frequency where the skin term of Z_int reaches the DC resistance
        return self.resistance_dc ** 2 / (2 * self.skin_coefficient ** 2)


def load_rlgc(path=RLGC_PATH):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise ChannelError(f"RLGC file not found: {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ChannelError(f"RLGC file {path} does not parse: {error}") from None

    values = {}
    for section, keys in REQUIRED.items():
        group = table.get(section)
        if not isinstance(group, dict):
            raise ChannelError(f"RLGC file {path} lacks section [{section}]")
        for key in keys:
            value = group.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ChannelError(f"RLGC file {path}: [{section}] {key} must be a number, got {value!r}")
            if not math.isfinite(value) or value < 0:
                raise ChannelError(f"RLGC file {path}: [{section}] {key} = {value} is out of range")
            values[key] = value

    for key in ("segments", "skin_branches", "dielectric_branches"):
        if values[key] != int(values[key]) or values[key] < 1:
            raise ChannelError(f"RLGC file {path}: {key} must be a positive integer")
        values[key] = int(values[key])
    for key in ("length", "inductance_self", "resistance_dc", "skin_coefficient",
                "capacitance_ground", "impedance", "fit_low"):
        if values[key] == 0:
            raise ChannelError(f"RLGC file {path}: {key} must be above zero")
    if values["fit_high"] <= values["fit_low"]:
        raise ChannelError(f"RLGC file {path}: fit_high must exceed fit_low")

    rlgc = Rlgc(**values)
    if np.linalg.eigvalsh(rlgc.inductance).min() <= 0:
        raise ChannelError(f"RLGC file {path}: inductance matrix is not positive definite")
    return rlgc


# ==============================================================================
# Frequency model
# ==============================================================================

def internal_impedance(rlgc, f):
    """Per-unit-length internal impedance: R_dc at DC, k*sqrt(f)*(1+j) above the skin corner."""
    return rlgc.resistance_dc * np.sqrt(1 + 1j * np.asarray(f, dtype=float) / rlgc.skin_corner)


def ground_admittance(rlgc, f):
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return rlgc.capacitance_ground * omega * (1j + rlgc.loss_tangent)


def admittance_matrix(rlgc, f, pads=False, cscale=1.0):
    """Six-port Y of the coupled lines, ports a0 a1 a2 b0 b1 b2."""
    # DC is taken at 1 Hz because ZY vanishes there and its modes are undefined
    f = np.maximum(np.atleast_1d(np.asarray(f, dtype=float)), 1.0)
    omega = 2 * np.pi * f
    identity = np.eye(LINES)
    length = rlgc.length
    result = np.empty((len(f), 2 * LINES, 2 * LINES), dtype=complex)

    for index, (frequency, w) in enumerate(zip(f, omega)):
        series = internal_impedance(rlgc, frequency) * identity + 1j * w * rlgc.inductance
        shunt = 1j * w * rlgc.capacitance + rlgc.loss_tangent * w * rlgc.capacitance_ground * identity

        # Chain matrix from the modes of ZY
        eigenvalues, vectors = np.linalg.eig(series @ shunt)
        inverse = np.linalg.inv(vectors)
        gamma = np.sqrt(eigenvalues)
        cosh = vectors @ np.diag(np.cosh(gamma * length)) @ inverse
        sinc = vectors @ np.diag(np.sinh(gamma * length) / gamma) @ inverse
        # D = A^T holds for symmetric Z and Y and avoids inverting Y, which vanishes at DC
        a = cosh
        b = sinc @ series
        c = shunt @ sinc
        d = cosh.T

        b_inverse = np.linalg.inv(b)
        result[index, :LINES, :LINES] = d @ b_inverse
        result[index, :LINES, LINES:] = c - d @ b_inverse @ a
        result[index, LINES:, :LINES] = -b_inverse
        result[index, LINES:, LINES:] = b_inverse @ a

    if pads:
        result += 1j * omega[:, None, None] * rlgc.pad_capacitance * cscale * np.eye(2 * LINES)
    return result


def network(rlgc=None, f=None, pads=False, cscale=1.0, termination=None):
    """scikit-rf six-port of the channel, ports a0 a1 a2 b0 b1 b2.

    Every port is referred to the line impedance, except the victim's receive
    port, which is referred to termination when it is given.
    """
    rlgc = rlgc or load_rlgc()
    if f is None:
        f = np.linspace(10e6, 40e9, 4000)
    frequency = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")
    y = admittance_matrix(rlgc, frequency.f, pads, cscale)
    z0 = np.full(2 * LINES, float(rlgc.impedance))
    if termination is not None:
        if not termination > 0:
            raise ChannelError(f"receive termination must be positive, got {termination}")
        z0[LINES + VICTIM] = termination
    s = skrf.network.y2s(y, z0=z0)
    return skrf.Network(frequency=frequency, s=s, z0=z0, name="channel")


def victim_s21(rlgc=None, f=None, pads=False, cscale=1.0):
    net = network(rlgc, f, pads, cscale)
    return net.f, net.s[:, LINES + VICTIM, VICTIM]


def loss_db(rlgc=None, frequency=4e9):
    _, s21 = victim_s21(rlgc, [frequency])
    return float(-20 * np.log10(abs(s21[0])))


# ==============================================================================
# Pulse responses
# ==============================================================================

@dataclass(frozen=True)
class PulseResponse:
    time: np.ndarray
    victim: np.ndarray
    crosstalk: dict


def trapezoid(time, width, edge, start):
    """Pulse of unit height, `width` between 50 % points, linear edges of `edge` (0-100 %)."""
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return rise - fall


def pulse_response(ui, rlgc=None, edge=20e-12, dt=0.5e-12, span=4e-9, start=50e-12,
                   pads=False, cscale=1.0, termination=None):
    """Receiver-end voltages for a one-UI pulse of 1 V EMF behind the port impedance.

    victim is v(b1) for the pulse on a1. crosstalk[n] is v(b1) for the same pulse
    on neighbour a<n>, every other port terminated. b1 is terminated in
    termination (the line impedance when None), every other port in the line
    impedance.
    """
    rlgc = rlgc or load_rlgc()
    count = int(round(span / dt))
    time = np.arange(count) * dt
    source = trapezoid(time, ui, edge, start)
    f = np.fft.rfftfreq(count, dt)
    net = network(rlgc, f, pads, cscale, termination)
    z0 = np.real(net.z0[0])

    def through(port):
        # EMF behind z_j launches a_j = EMF/(2 sqrt(z_j)), and a matched load
        # sees v_i = sqrt(z_i) b_i
        receive = LINES + VICTIM
        transfer = net.s[:, receive, port] * np.sqrt(z0[receive] / z0[port]) / 2
        return np.fft.irfft(np.fft.rfft(source) * transfer, count)

    return PulseResponse(time, through(VICTIM), {port: through(port) for port in NEIGHBOURS})


# ==============================================================================
# Ladder fit
# ==============================================================================

def fit_band(rlgc, count=400):
    return np.geomspace(rlgc.fit_low, rlgc.fit_high, count)


def skin_ladder(rlgc):
    """R_k || L_k blocks and an added series inductance that, behind R_dc, match internal_impedance.

    The pole span is picked from a fixed grid by the worst relative error over the fit band.
    """
    f = fit_band(rlgc)
    target = internal_impedance(rlgc, f)
    weight = 1 / np.abs(target)
    best = None

    for low in np.geomspace(rlgc.fit_low / 3, rlgc.fit_low * 20, 12):
        for high in np.geomspace(rlgc.fit_high / 20, rlgc.fit_high * 5, 12):
            poles = np.geomspace(low, high, rlgc.skin_branches)
            basis = np.hstack([(1j * f[:, None] / poles) / (1 + 1j * f[:, None] / poles),
                               2j * np.pi * f[:, None]])
            scaled = basis * weight[:, None]
            residual = (target - rlgc.resistance_dc) * weight
            solution = np.linalg.lstsq(np.vstack([scaled.real, scaled.imag]),
                                       np.concatenate([residual.real, residual.imag]), rcond=None)[0]
            if solution.min() <= 0:
                continue
            error = np.max(np.abs(basis @ solution - residual / weight) * weight)
            if best is None or error < best[0]:
                best = (error, poles, solution)

    if best is None:
        raise ChannelError("skin-effect fit found no all-positive ladder, change skin_branches or the fit band")
    _, poles, solution = best
    resistance = solution[:-1]
    return list(zip(resistance, resistance / (2 * np.pi * poles))), solution[-1]


def dielectric_ladder(rlgc):
    """C0 plus series R_k-C_k branches matching ground_admittance over the fit band.

    The conductance is fitted first, relative, because it is only tan(delta) of the
    susceptance. The pole span is picked from a fixed grid by the worst relative error
    of the conductance in the top decade of the band, where the dielectric loss counts,
    and C0 matches the capacitance over that decade.
    """
    f = fit_band(rlgc)
    omega = 2 * np.pi * f[:, None]
    target = ground_admittance(rlgc, f)
    upper = f >= rlgc.fit_high / 10
    best = None

    for low in np.geomspace(rlgc.fit_low, rlgc.fit_high, 12):
        for high in np.geomspace(rlgc.fit_high / 4, rlgc.fit_high * 20, 12):
            if high <= low:
                continue
            tau = 1 / (2 * np.pi * np.geomspace(low, high, rlgc.dielectric_branches))
            branches = 1j * omega / (1 + 1j * omega * tau)
            relative = branches.real / target.real[:, None]
            capacitance = np.linalg.lstsq(relative, np.ones(len(f)), rcond=None)[0]
            if capacitance.min() <= 0:
                continue
            error = np.max(np.abs(relative[upper] @ capacitance - 1))
            if best is None or error < best[0]:
                best = (error, tau, branches, capacitance)

    if best is None:
        raise ChannelError("dielectric fit found no all-positive ladder, change dielectric_branches or the fit band")
    _, tau, branches, capacitance = best
    c_zero = float(np.mean(((target.imag - branches.imag @ capacitance) / omega[:, 0])[upper]))
    return c_zero, list(zip(tau / capacitance, capacitance))


# ==============================================================================
# SPICE ladder
# ==============================================================================

def number(value):
    return f"{value:.6g}"


def element(name, first, second, value):
    return f"{name:<11} {first:<10} {second:<10} {value}"


def ladder_deck(rlgc=None):
    rlgc = rlgc or load_rlgc()
    segments = rlgc.segments
    step = rlgc.length / segments
    skin, internal = skin_ladder(rlgc)
    series_inductance = rlgc.inductance_self + internal
    c_zero, dielectric = dielectric_ladder(rlgc)
    couplings = [(0, 1, rlgc.inductance_mutual, rlgc.capacitance_mutual),
                 (1, 2, rlgc.inductance_mutual, rlgc.capacitance_mutual),
                 (0, 2, rlgc.inductance_mutual_far, rlgc.capacitance_mutual_far)]

    def node(line, k):
        if k == 0:
            return f"a{line}"
        if k == segments:
            return f"b{line}"
        return f"n{line}_{k}"

    rule = "* " + "=" * 78
    lines = [
        rule,
        "* channel.sp    package channel ladder, from python3 -m microburst.channel",
        rule,
        "",
        f"* {segments} pi segments of {number(step * 1e3)} mm, lines 0 1 2, line 1 is the victim.",
        "* Values come from channel/rlgc.toml. Edit that file and rerun the command above.",
        "",
        rule,
        "* Coupled lines",
        rule,
        ".subckt channel a0 a1 a2 b0 b1 b2",
    ]

    for k in range(segments):
        lines += ["", f"* segment {k}"]
        for line in range(LINES):
            head = f"{line}_{k}"
            inner = [f"s{head}_{j}" for j in range(len(skin) + 1)]
            lines.append(element(f"R{head}", node(line, k), inner[0], number(rlgc.resistance_dc * step)))
            for j, (resistance, inductance) in enumerate(skin):
                lines.append(element(f"RS{head}_{j}", inner[j], inner[j + 1], number(resistance * step)))
                lines.append(element(f"LS{head}_{j}", inner[j], inner[j + 1], number(inductance * step)))
            lines.append(element(f"L{head}", inner[-1], node(line, k + 1), number(series_inductance * step)))
        for first, second, mutual, _ in couplings:
            if mutual > 0:
                lines.append(element(f"K{first}{second}_{k}", f"L{first}_{k}", f"L{second}_{k}",
                                     number(mutual / series_inductance)))

    for k in range(segments + 1):
        share = 0.5 if k in (0, segments) else 1.0
        lines += ["", f"* node {k}"]
        for line in range(LINES):
            head = f"{line}_{k}"
            lines.append(element(f"C{head}", node(line, k), "0", number(c_zero * step * share)))
            for j, (resistance, capacitance) in enumerate(dielectric):
                lines.append(element(f"RD{head}_{j}", node(line, k), f"d{head}_{j}",
                                     number(resistance / (step * share))))
                lines.append(element(f"CD{head}_{j}", f"d{head}_{j}", "0", number(capacitance * step * share)))
        for first, second, _, mutual in couplings:
            if mutual > 0:
                lines.append(element(f"CM{first}{second}_{k}", node(first, k), node(second, k),
                                     number(mutual * step * share)))

    lines += [
        ".ends channel",
        "",
        rule,
        "* Pad and ESD capacitance, one end",
        rule,
        ".subckt pads p0 p1 p2",
    ]
    for line in range(LINES):
        lines.append(element(f"CP{line}", f"p{line}", "0", f"'{number(rlgc.pad_capacitance * 1e15)}f*cscale'"))
    lines += [".ends pads", ""]
    return "\n".join(lines)


def element_count(deck):
    count = 0
    inside = False
    for line in deck.splitlines():
        if line.startswith(".subckt channel"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line[:1].isalpha():
            count += 1
    return count


def write_deck(rlgc=None, path=SPICE_PATH):
    deck = ladder_deck(rlgc)
    Path(path).write_text(deck)
    return deck


# ==============================================================================
# ngspice runs
# ==============================================================================

def run_ngspice(deck, folder):
    """Run one batch ngspice job in `folder`, single-threaded, and return its output."""
    if shutil.which("ngspice") is None:
        raise ChannelError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    if done.returncode != 0 or "error" in output.lower():
        raise ChannelError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return output


@dataclass(frozen=True)
class LadderAc:
    f: np.ndarray
    s21: np.ndarray
    near: np.ndarray
    far: np.ndarray
    loss_4ghz_db: float


def ladder_ac(folder, spice_path=SPICE_PATH, start=1e8, stop=2e10, points=50):
    """Ladder victim S21 and NEXT and FEXT from neighbour 0, 50 ohm ports, pads excluded."""
    deck = f"""channel ladder ac
.include {Path(spice_path).resolve()}
X1 a0 a1 a2 b0 b1 b2 channel
VS0 s0 0 dc 0 ac 0
VS1 s1 0 dc 0 ac 1
VS2 s2 0 dc 0 ac 0
RA0 s0 a0 50
RA1 s1 a1 50
RA2 s2 a2 50
RB0 b0 0 50
RB1 b1 0 50
RB2 b2 0 50
.control
ac lin 1 4e9 4e9
wrdata spot.txt v(b1)
ac dec {points} {start} {stop}
wrdata victim.txt v(b1)
alter VS1 ac=0
alter VS0 ac=1
ac dec {points} {start} {stop}
wrdata neighbour.txt v(a1) v(b1)
.endc
.end
"""
    run_ngspice(deck, folder)
    folder = Path(folder)
    spot = np.loadtxt(folder / "spot.txt", ndmin=2)
    victim = np.loadtxt(folder / "victim.txt")
    neighbour = np.loadtxt(folder / "neighbour.txt")

    # Port voltage doubled gives S for a 1 V source behind 50 ohm
    loss = -20 * np.log10(2 * abs(complex(spot[0, 1], spot[0, 2])))
    return LadderAc(f=victim[:, 0],
                    s21=2 * (victim[:, 1] + 1j * victim[:, 2]),
                    near=2 * (neighbour[:, 1] + 1j * neighbour[:, 2]),
                    far=2 * (neighbour[:, 4] + 1j * neighbour[:, 5]),
                    loss_4ghz_db=float(loss))


# ==============================================================================
# Plot
# ==============================================================================

def plot_loss(rlgc, ladder, path=PLOT_PATH):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    net = network(rlgc, np.geomspace(1e8, 2e10, 400))
    f = net.f

    def db(x):
        return 20 * np.log10(np.abs(x))

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    axis.semilogx(f / 1e9, db(net.s[:, 4, 1]), color="C0", label="victim S21, scikit-rf")
    axis.semilogx(ladder.f / 1e9, db(ladder.s21), "--", color="C1", label="victim S21, ladder")
    axis.semilogx(f / 1e9, db(net.s[:, 1, 0]), color="C2", label="NEXT from line 0, scikit-rf")
    axis.semilogx(ladder.f / 1e9, db(ladder.near), "--", color="C3", label="NEXT, ladder")
    axis.semilogx(f / 1e9, db(net.s[:, 4, 0]), color="C4", label="FEXT from line 0, scikit-rf")
    axis.semilogx(ladder.f / 1e9, db(ladder.far), "--", color="C5", label="FEXT, ladder")
    loss = loss_db(rlgc)
    axis.plot([4], [-loss], "ko")
    axis.annotate(f"{loss:.2f} dB at 4 GHz", (4, -loss), textcoords="offset points", xytext=(8, 6))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("magnitude (dB)")
    axis.set_xlim(0.1, 20)
    axis.set_ylim(-60, 2)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ==============================================================================
# Regeneration
# ==============================================================================

def main():
    rlgc = load_rlgc()
    deck = write_deck(rlgc)
    with tempfile.TemporaryDirectory() as folder:
        ladder = ladder_ac(folder)
    plot_loss(rlgc, ladder)

    print(f"wrote {SPICE_PATH.relative_to(ROOT)} ({element_count(deck)} elements)")
    print(f"wrote {PLOT_PATH.relative_to(ROOT)}")
    print(f"loss at 4 GHz: scikit-rf {loss_db(rlgc):.3f} dB, ladder {ladder.loss_4ghz_db:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
