"""Backplane channel model: scikit-rf line and generated SPICE ladder from one RLGC table."""

import argparse
import functools
import math
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares

from romux import ngspice

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "channel" / "backplane.toml"
UI = 401.9e-12
NYQUIST = 1.244e9

# key, scale to SI
SECTION_KEYS = {
    "length_mm": 1e-3,
    "inductance_self_nh_per_m": 1e-9,
    "inductance_mutual_nh_per_m": 1e-9,
    "capacitance_ground_pf_per_m": 1e-12,
    "capacitance_coupling_pf_per_m": 1e-12,
    "resistance_dc_ohm_per_m": 1.0,
    "skin_ohm_per_m_at_1ghz": 1.0,
    "loss_tangent": 1.0,
}
LADDER_KEYS = {"cell_mm": 1e-3, "loss_every_cells": 1}

# wideband Debye (Djordjevic-Sarkar) corners of the dielectric
DIELECTRIC_LOW_HZ = 1e4
DIELECTRIC_HIGH_HZ = 1e12
REFERENCE_HZ = 1e9

# band over which the ladder's skin and dielectric branches are fitted
FIT_LOW_HZ = 1e7
FIT_HIGH_HZ = 6e9
SKIN_BRANCHES = 4
DEBYE_BRANCHES = 3
# breakpoint threshold of the T lines, raised from 1 so that they rarely cut the step
LINE_REL = 10


class ChannelTableError(ValueError):
    pass


@dataclass(frozen=True)
class Section:
    name: str
    length: float
    l_self: float
    l_mutual: float
    c_ground: float
    c_coupling: float
    r_dc: float
    skin: float
    loss_tangent: float


@dataclass(frozen=True)
class Channel:
    sections: tuple
    cell: float
    loss_every: int
    lines: bool = False

    def pick(self, names=None):
        if names is None:
            return self.sections
        chosen = tuple(s for s in self.sections if s.name in names)
        if not chosen:
            raise ChannelTableError(f"no section named {', '.join(names)} in the channel table")
        return chosen


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ChannelTableError(f"{where}: '{key}' must be a number, got {value!r}")
    if not math.isfinite(value) or value < 0:
        raise ChannelTableError(f"{where}: '{key}' must be finite and not negative, got {value!r}")
    return float(value)


def load_table(path=TABLE):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ChannelTableError(f"{path}: not valid TOML ({error})") from None

    ladder = table.get("ladder")
    if not isinstance(ladder, dict):
        raise ChannelTableError(f"{path}: missing [ladder] table")
    for key in LADDER_KEYS:
        if key not in ladder:
            raise ChannelTableError(f"{path}: [ladder] is missing '{key}'")
    cell = _number(f"{path} [ladder]", "cell_mm", ladder["cell_mm"]) * 1e-3
    loss_every = ladder["loss_every_cells"]
    if isinstance(loss_every, bool) or not isinstance(loss_every, int) or loss_every < 1:
        raise ChannelTableError(f"{path} [ladder]: 'loss_every_cells' must be a positive integer")
    if cell <= 0:
        raise ChannelTableError(f"{path} [ladder]: 'cell_mm' must be positive")
    lines = ladder.get("lines", False)
    if not isinstance(lines, bool):
        raise ChannelTableError(f"{path} [ladder]: 'lines' must be true or false")

    raw = table.get("section")
    if not isinstance(raw, list) or not raw:
        raise ChannelTableError(f"{path}: no [[section]] entries")
    sections = []
    for index, entry in enumerate(raw):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise ChannelTableError(f"{path}: section {index + 1} has no name")
        where = f"{path} section {index + 1} ({name})"
        missing = [key for key in SECTION_KEYS if key not in entry]
        if missing:
            raise ChannelTableError(f"{where}: missing {', '.join(missing)}")
        unknown = sorted(set(entry) - set(SECTION_KEYS) - {"name"})
        if unknown:
            raise ChannelTableError(f"{where}: unknown key {', '.join(unknown)}")
        values = [_number(where, key, entry[key]) * scale for key, scale in SECTION_KEYS.items()]
        section = Section(name, *values)
        if section.length <= 0 or section.l_self <= 0 or section.c_ground <= 0:
            raise ChannelTableError(f"{where}: length, self inductance and ground capacitance must be positive")
        if section.l_mutual >= section.l_self:
            raise ChannelTableError(f"{where}: mutual inductance must be below self inductance")
        sections.append(section)
    return Channel(tuple(sections), cell, loss_every, lines)


def internal_impedance(r_dc, skin, freq):
    """Conductor impedance per metre: r_dc at DC, skin * (1+j) * sqrt(f / 1 GHz) well above."""
    freq = np.asarray(freq, dtype=float)
    return np.sqrt(r_dc ** 2 + 2j * skin ** 2 * freq / REFERENCE_HZ)


def dielectric_shape(freq, loss_tangent):
    """Complex capacitance relative to its value at 1 GHz (real part 1, imaginary -tan d there)."""
    def debye(f):
        return np.log((DIELECTRIC_HIGH_HZ + 1j * f) / (DIELECTRIC_LOW_HZ + 1j * f))

    reference = debye(REFERENCE_HZ)
    return 1 + loss_tangent * (debye(np.asarray(freq, dtype=float)) - reference.real) / -reference.imag


def mode_line(section, freq, mode="odd"):
    """Propagation constant and characteristic impedance of one conductor in the odd or even mode."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    shape = dielectric_shape(freq, section.loss_tangent)
    if mode == "odd":
        inductance = section.l_self - section.l_mutual
        capacitance = section.c_ground + 2 * section.c_coupling
    elif mode == "even":
        inductance = section.l_self + section.l_mutual
        capacitance = section.c_ground
    else:
        raise ValueError(f"mode must be 'odd' or 'even', not {mode!r}")
    series = internal_impedance(section.r_dc, section.skin, freq) + 1j * omega * inductance
    shunt = 1j * omega * capacitance * shape
    return np.sqrt(series * shunt), np.sqrt(series / shunt)


def differential_network(channel, freq, names=None):
    """Differential (100 ohm reference) two-port of the cascaded sections."""
    frequency = skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz")
    networks = []
    for section in channel.pick(names):
        gamma, odd = mode_line(section, frequency.f, "odd")
        media = skrf.media.DefinedGammaZ0(frequency, z0_port=100, z0=2 * odd, gamma=gamma)
        networks.append(media.line(section.length, "m", name=section.name))
    return skrf.network.cascade_list(networks)


def _skin_terms(freq, corners, weights):
    ratio = 1j * freq[:, None] / corners[None, :]
    return (weights * ratio / (1 + ratio)).sum(axis=1)


def _debye_terms(freq, corners, weights):
    return (weights / (1 + 1j * freq[:, None] / corners[None, :])).sum(axis=1)


def _fit_terms(terms, target, freq, count, weight, offset=False, scale=1.0):
    """Least-squares fit of `count` first-order terms with free corners and positive weights.

    Several spreads of starting corners are tried, because a single start often parks a term at zero weight.
    """
    def unpack(params):
        constant = params[-1] if offset else 0.0
        return np.exp(params[:count]), np.exp(params[count:2 * count]), constant

    def residual(params):
        corners, weights, constant = unpack(params)
        error = (terms(freq, corners, weights) + constant - target) * scale
        return np.concatenate([error.real, error.imag])

    best = None
    for low in np.geomspace(FIT_LOW_HZ / 10, FIT_LOW_HZ * 3, 3):
        for high in np.geomspace(FIT_HIGH_HZ / 3, FIT_HIGH_HZ * 10, 3):
            start = np.concatenate([np.log(np.geomspace(low, high, count)), np.full(count, np.log(weight)),
                                    [1.0] if offset else []])
            with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
                fitted = least_squares(residual, start, x_scale="jac")
            if np.isfinite(fitted.cost) and (best is None or fitted.cost < best.cost):
                best = fitted
    return unpack(best.x)


def _fit_grid():
    return np.union1d(np.geomspace(FIT_LOW_HZ, FIT_HIGH_HZ, 100), np.linspace(FIT_LOW_HZ, FIT_HIGH_HZ, 200))


@functools.lru_cache(maxsize=None)
def skin_branches(r_dc, skin):
    """Parallel R-L pairs per metre, placed in series after r_dc, that follow the internal impedance.

    The error is weighed in ohms, as it enters the propagation constant, so the fit holds best where the loss is high.
    """
    freq = _fit_grid()
    target = internal_impedance(r_dc, skin, freq) - r_dc
    corners, resistance, _ = _fit_terms(_skin_terms, target, freq, SKIN_BRANCHES, 0.4 * skin, scale=1 / skin)
    return tuple((r, r / (2 * np.pi * corner)) for r, corner in zip(resistance, corners))


def skin_ladder_impedance(freq, branches):
    freq = np.asarray(freq, dtype=float)
    corners = np.array([r / (2 * np.pi * l) for r, l in branches])
    return _skin_terms(freq, corners, np.array([r for r, _ in branches]))


@functools.lru_cache(maxsize=None)
def debye_branches(loss_tangent):
    """Plain capacitance plus series R-C branches following the dielectric's complex capacitance.

    Returns the plain part and (capacitance, resistance) pairs, all per farad of table capacitance.
    """
    freq = _fit_grid()
    target = dielectric_shape(freq, loss_tangent)
    corners, weights, plain = _fit_terms(_debye_terms, target, freq, DEBYE_BRANCHES, loss_tangent, offset=True,
                                         scale=freq / REFERENCE_HZ / loss_tangent)
    return plain, tuple((c, 1 / (2 * np.pi * f * c)) for c, f in zip(weights, corners))


def debye_ladder_shape(freq, plain, pairs):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    total = np.full_like(omega, plain, dtype=complex)
    for capacitance, resistance in pairs:
        total += capacitance / (1 + 1j * omega * resistance * capacitance)
    return total


def ladder_steps(channel, names=None):
    """Ladder as a walk from tx to rx: ('cap' | 'ind' | 'loss', section, metres)."""
    steps = []
    for section in channel.pick(names):
        count = max(1, math.ceil(section.length / channel.cell - 1e-9))
        delta = section.length / count
        sizes = [min(channel.loss_every, count - first) for first in range(0, count, channel.loss_every)]
        # series and shunt loss of a group of cells is lumped at its middle
        for size in sizes:
            for position in range(size):
                if position == size // 2:
                    steps.append(("loss", section, size * delta))
                steps.append(("cap", section, delta / 2))
                steps.append(("ind", section, delta))
                steps.append(("cap", section, delta / 2))
    return steps


def ladder_sdd21(channel, freq, names=None):
    """Differential S21 (100 ohm reference) of the ladder, evaluated exactly in the odd mode."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    a, b, c, d = (np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex),
                  np.zeros_like(omega, dtype=complex), np.ones_like(omega, dtype=complex))

    def series(z):
        nonlocal a, b, c, d
        b, d = a * z + b, c * z + d

    def shunt(y):
        nonlocal a, b, c, d
        a, c = a + b * y, c + d * y

    for kind, section, value in ladder_steps(channel, names):
        odd_c = section.c_ground + 2 * section.c_coupling
        plain, pairs = debye_branches(section.loss_tangent)
        if kind == "cap":
            shunt(1j * omega * odd_c * plain * value)
        elif kind == "ind":
            series(1j * omega * (section.l_self - section.l_mutual) * value)
        else:
            shunt(1j * omega * odd_c * debye_ladder_shape(freq, 0.0, pairs) * value)
            skin = skin_branches(section.r_dc, section.skin)
            series((section.r_dc + skin_ladder_impedance(freq, skin)) * value)
    return 2 / (a + b / 50 + c * 50 + d)


def _value(number):
    return f"{number:.6g}"


def spice_subckt(channel, names=None, name="channel"):
    """Coupled RLGC ladder, or T lines between its loss lumps, as `.subckt name txp txn rxp rxn` about node 0."""
    lines = [f".subckt {name} txp txn rxp rxn"]
    counter = {"l": 0, "c": 0, "r": 0, "k": 0, "t": 0}

    def element(kind, *fields):
        counter[kind] += 1
        lines.append(f"{kind}{counter[kind]} " + " ".join(fields))

    steps = ladder_steps(channel, names)
    last = sum(1 for kind, _, _ in steps if kind != "cap")

    def at(side, index):
        if index == 0:
            return f"tx{side}"
        if index == last:
            return f"rx{side}"
        return f"{side}{index}"

    if channel.lines:
        return line_subckt(steps, lines, element, name)

    # plain capacitance is summed per node and written last
    ground = {}
    coupling = {}
    node = 0
    current = None
    for kind, section, value in steps:
        if section is not current:
            current = section
            lines.append(f"* {section.name}")
        plain, _ = debye_branches(section.loss_tangent)
        here = {side: at(side, node) for side in "pn"}
        there = {side: at(side, node + 1) for side in "pn"}
        if kind == "cap":
            ground[node] = ground.get(node, 0.0) + section.c_ground * plain * value
            coupling[node] = coupling.get(node, 0.0) + section.c_coupling * plain * value
        elif kind == "ind":
            for side in "pn":
                element("l", here[side], there[side], _value(section.l_self * value))
            if section.l_mutual > 0:
                element("k", f"l{counter['l'] - 1}", f"l{counter['l']}",
                        _value(section.l_mutual / section.l_self))
            node += 1
        else:
            loss_lump(section, value, here, there, element)
            node += 1

    for index in sorted(ground):
        element("c", at("p", index), "0", _value(ground[index]))
        element("c", at("n", index), "0", _value(ground[index]))
        if coupling[index] > 0:
            element("c", at("p", index), at("n", index), _value(coupling[index]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def loss_lump(section, value, here, there, element):
    _, pairs = debye_branches(section.loss_tangent)
    for branch, (capacitance, resistance) in enumerate(pairs):
        for side, other, share in (("p", "0", section.c_ground), ("n", "0", section.c_ground),
                                   ("p", here["n"], section.c_coupling)):
            if share <= 0:
                continue
            tap = f"{here[side]}{'c' if other != '0' else ''}d{branch}"
            element("r", here[side], tap, _value(resistance / (share * value)))
            element("c", tap, other, _value(capacitance * share * value))
    skin = skin_branches(section.r_dc, section.skin)
    for side in "pn":
        chain = [here[side]] + [f"{here[side]}s{branch}" for branch in range(len(skin))] + [there[side]]
        element("r", chain[0], chain[1], _value(section.r_dc * value))
        for branch, (resistance, inductance) in enumerate(skin):
            ends = chain[branch + 1], chain[branch + 2]
            element("r", *ends, _value(resistance * value))
            element("l", *ends, _value(inductance * value))


def line_subckt(steps, lines, element, name):
    """The ladder with each lossless stretch between loss lumps as one T line a conductor.

    Each conductor's line has the odd mode's impedance and delay, so the common mode travels as the odd mode
    does. The far end and the model see the odd mode alone.
    """
    walk = []
    for kind, section, value in steps:
        if kind == "cap":
            continue
        if kind == "ind" and walk and walk[-1][0] == "ind" and walk[-1][1] is section:
            walk[-1] = ("ind", section, walk[-1][2] + value)
        else:
            walk.append((kind, section, value))

    def at(side, index):
        if index == 0:
            return f"tx{side}"
        if index == len(walk):
            return f"rx{side}"
        return f"{side}{index}"

    current = None
    for index, (kind, section, value) in enumerate(walk):
        if section is not current:
            current = section
            lines.append(f"* {section.name}")
        here = {side: at(side, index) for side in "pn"}
        there = {side: at(side, index + 1) for side in "pn"}
        if kind == "ind":
            plain, _ = debye_branches(section.loss_tangent)
            inductance = section.l_self - section.l_mutual
            capacitance = (section.c_ground + 2 * section.c_coupling) * plain
            impedance = math.sqrt(inductance / capacitance)
            delay = value * math.sqrt(inductance * capacitance)
            for side in "pn":
                element("t", here[side], "0", there[side], "0", f"z0={_value(impedance)}", f"td={_value(delay)}",
                        f"rel={LINE_REL:g}")
        else:
            loss_lump(section, value, here, there, element)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


FAR_END = """.subckt far_end rxp rxn
rterm rxp rxn 100
cpadp rxp 0 200f
cpadn rxn 0 200f
.ends far_end
"""


def spice_text(channel):
    sections = " + ".join(f"{s.name} {s.length * 1e3:g} mm" for s in channel.sections)
    return f"* channel ladder: {sections}\n" + spice_subckt(channel) + "\n" + FAR_END


def terminated_transfer(network, freq=None, source_ohm=50.0, load_ohm=50.0, near_pad=0.0, far_pad=0.0):
    """Far-end differential voltage over the source's open-circuit differential voltage.

    Resistances and pad capacitances are per side. With network None the channel is a through.
    """
    if network is None:
        freq = np.asarray(freq, dtype=float)
        abcd = np.broadcast_to(np.eye(2, dtype=complex), (freq.size, 2, 2)).copy()
    else:
        freq = network.f
        abcd = network.a
    omega = 2 * np.pi * freq
    source, load = 2 * source_ohm, 2 * load_ohm

    def shunt(capacitance):
        matrix = np.broadcast_to(np.eye(2, dtype=complex), (freq.size, 2, 2)).copy()
        matrix[:, 1, 0] = 1j * omega * capacitance / 2
        return matrix

    total = shunt(near_pad) @ abcd @ shunt(far_pad)
    a, b, c, d = total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1]
    return load / (a * load + b + source * (c * load + d))


def pulse_response(freq, transfer, ui=UI, rise=40e-12, step=1e-12):
    """Response to a one-UI trapezoid of unit height with linear edges of `rise` (0 to 100 %).

    `freq` must be an even grid of k * df (k = 1, 2, ...); the transfer is taken as real at DC
    and zero above the last point. The pulse starts rising at t = 0.
    """
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.ndim != 1 or freq.size < 8 or freq.shape != transfer.shape:
        raise ValueError("pulse_response needs matching 1-d arrays of frequency and transfer")
    spacing = freq[0]
    if spacing <= 0 or not np.allclose(np.diff(freq), spacing, rtol=1e-6):
        raise ValueError("pulse_response needs an even frequency grid starting at one step")
    count = int(round(1 / (spacing * step)))
    bins = count // 2 + 1
    grid = np.arange(bins) * spacing
    response = np.zeros(bins, dtype=complex)
    used = min(freq.size, bins - 1)
    response[1:used + 1] = transfer[:used]
    response[0] = abs(transfer[0])
    source = ui * np.sinc(grid * ui) * np.sinc(grid * rise) * np.exp(-1j * np.pi * grid * (ui + rise))
    pulse = np.fft.irfft(response * source, n=count) / step
    return np.arange(count) * step, pulse


def run_ngspice(deck, folder):
    try:
        return ngspice.run(folder, "deck", deck, init="set num_threads=1\n")
    except ngspice.SpiceError as error:
        raise RuntimeError(f"ngspice failed: {error}") from None


def ladder_bench(channel, title, sources, analysis, names=None):
    """Deck of the ladder between 50 ohm per side at both ends, driven by sources on sp and sn."""
    return "\n".join([
        f"* {title}",
        spice_subckt(channel, names),
        *sources,
        "rsp sp txp 50",
        "rsn sn txn 50",
        "xchannel txp txn rxp rxn channel",
        "rlp rxp 0 50",
        "rln rxn 0 50",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *analysis,
        ".endc",
        ".end",
    ]) + "\n"


def ngspice_sdd21(channel, freq_start, freq_stop, points, names=None, folder=None):
    """Differential S21 of the generated ladder from an ngspice .ac run, 50 ohm per side at both ends."""
    deck = ladder_bench(channel, "ladder sdd21", ["vp sp 0 dc 0 ac 0.5", "vn sn 0 dc 0 ac 0.5 180"],
                        [f"ac lin {points} {freq_start:g} {freq_stop:g}", "wrdata sdd21.txt v(rxp)-v(rxn)"],
                        names)
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        run_ngspice(deck, scratch)
        data = np.loadtxt(Path(scratch) / "sdd21.txt")
    data = np.atleast_2d(data)
    # differential source of 1 V open circuit, so Sdd21 is twice the far-end voltage
    return data[:, 0], 2 * (data[:, 1] + 1j * data[:, 2])


def plot(path, channel):
    """Insertion-loss figure; this is what generates doc/channel_loss.png."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(10e6, 5e9, 500)
    whole = differential_network(channel, freq)
    trace = differential_network(channel, freq, ["trace"])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(trace.s[:, 1, 0])), label="trace (scikit-rf)")
    axes.plot(freq / 1e9, 20 * np.log10(np.abs(whole.s[:, 1, 0])), label="whole channel (scikit-rf)")
    if shutil.which("ngspice"):
        ladder_freq, ladder = ngspice_sdd21(channel, 100e6, 5e9, 50)
        axes.plot(ladder_freq / 1e9, 20 * np.log10(np.abs(ladder)), "k.", markersize=4,
                  label="whole channel (ngspice ladder)")
    loss = 20 * np.log10(abs(differential_network(channel, [NYQUIST], ["trace"]).s[0, 1, 0]))
    axes.plot([NYQUIST / 1e9], [loss], "rx", markersize=9)
    axes.annotate(f"trace {loss:.1f} dB at 1.244 GHz", (NYQUIST / 1e9, loss), textcoords="offset points",
                  xytext=(8, 8))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss Sdd21 (dB)")
    axes.set_xlim(0, 5)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m romux.channel")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--spice", help="write the channel and far_end subcircuits here")
    parser.add_argument("--plot", help="write the insertion-loss plot here (PNG)")
    args = parser.parse_args(argv)
    if not args.spice and not args.plot:
        parser.error("give --spice or --plot")
    try:
        channel = load_table(args.table)
    except (OSError, ChannelTableError) as error:
        raise SystemExit(f"channel table: {error}")
    if args.spice:
        Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
        Path(args.spice).write_text(spice_text(channel))
    if args.plot:
        plot(args.plot, channel)


if __name__ == "__main__":
    sys.exit(main())
