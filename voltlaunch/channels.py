"""The lane's own long and short channel models, as coupled differential RLGC ladders."""

import argparse
import math
import re
import resource
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from voltlaunch import prbs

LIGHT_SPEED = 299792458.0
REFERENCE_FREQUENCY = 1.25e9
PORT_IMPEDANCE = 50.0
PAD_CAPACITANCE = 200e-15
MIN_CUTOFF = 11e9
TOUCHSTONE_FREQUENCIES = np.arange(1, 2001) * 10e6
SKIN_BRANCHES = 4
DIELECTRIC_BRANCHES = 3
LOSS_GROUP = 3


@dataclass(frozen=True)
class Line:
    """Uniform coupled pair, values per line and per metre."""

    name: str
    length: float
    z_odd: float
    z_even: float
    er_odd: float
    er_even: float
    r_dc: float
    r_skin: float
    tan_delta: float


@dataclass(frozen=True)
class Lump:
    """Via, ball or connector as a pi of shunt C and coupled series L."""

    name: str
    inductance: float
    coupling: float
    capacitance: float


@dataclass(frozen=True)
class Channel:
    name: str
    loss_db: float
    parts: tuple


# Channel parameters
# r_skin is the nominal conductor loss at 1 GHz. The build scales it on every line of a
# channel by one factor so that the ladder, pads included, meets loss_db at 1.25 GHz.
MICROSTRIP = dict(z_odd=50.0, z_even=62.0, er_odd=2.9, er_even=3.3, r_dc=8.0, r_skin=350.0, tan_delta=0.02)
STRIPLINE = dict(z_odd=50.0, z_even=58.0, er_odd=4.0, er_even=4.0, r_dc=8.0, r_skin=350.0, tan_delta=0.02)
PACKAGE = dict(z_odd=45.0, z_even=55.0, er_odd=3.5, er_even=3.5, r_dc=40.0, r_skin=900.0, tan_delta=0.015)
VIA = dict(inductance=0.3e-9, coupling=0.2, capacitance=0.45e-12)
BALL = dict(inductance=0.4e-9, coupling=0.15, capacitance=0.4e-12)
CONNECTOR = dict(inductance=1.0e-9, coupling=0.25, capacitance=0.3e-12)

CHANNELS = {
    "long": Channel("long", 14.0, (
        Line("msa", 0.015, **MICROSTRIP),
        Lump("via1", **VIA),
        Line("sla", 0.14, **STRIPLINE),
        Lump("conn", **CONNECTOR),
        Line("slb", 0.18, **STRIPLINE),
        Lump("via2", **VIA),
        Line("msb", 0.015, **MICROSTRIP),
    )),
    "short": Channel("short", 4.0, (
        Line("pkg", 0.02, **PACKAGE),
        Lump("ball", **BALL),
        Line("ms", 0.05, **MICROSTRIP),
        Lump("conn", **CONNECTOR),
    )),
}


# Branch fits
# Skin effect is a series of parallel R-L branches fitted to (1+j) sqrt(f / 1 GHz) from
# 50 MHz to 10 GHz. Below 50 MHz the skin depth passes half the copper thickness, so the
# resistance falling towards r_dc there is wanted. Dielectric loss is a set of series R-C
# (Debye) branches fitted to a flat loss tangent from 100 MHz to 10 GHz.
@lru_cache(maxsize=None)
def skin_branches(count=4):
    """(resistance at unit r_skin, corner frequency) per branch."""
    freqs = np.logspace(np.log10(50e6), 10, 120)
    target = (1 + 1j) * np.sqrt(freqs / 1e9)

    def impedance(p):
        x = 1j * freqs[:, None] / np.exp(p[count:])
        return (np.exp(p[:count]) * x / (1 + x)).sum(axis=1)

    def residual(p):
        z = impedance(p)
        return np.concatenate([z.real / target.real - 1, z.imag / target.imag - 1])

    corners = np.logspace(7.7, 10.5, count)
    start = np.concatenate([np.log(np.sqrt(corners / 1e9)), np.log(corners)])
    fit = least_squares(residual, start)
    if not fit.success:
        raise RuntimeError("skin branch fit failed: " + fit.message)
    return tuple(zip(np.exp(fit.x[:count]), np.exp(fit.x[count:])))


@lru_cache(maxsize=None)
def dielectric_branches(count=3):
    """(capacitance per unit C tan_delta, corner frequency) per branch."""
    freqs = np.logspace(8, 10, 100)
    omega = 2 * np.pi * freqs

    def residual(p):
        tau = 1 / (2 * np.pi * np.exp(p[count:]))
        g = (np.exp(p[:count]) * omega[:, None] ** 2 * tau / (1 + (omega[:, None] * tau) ** 2)).sum(axis=1)
        return g / omega - 1

    start = np.concatenate([np.log(np.full(count, 2.0)), np.log(np.logspace(8.3, 9.7, count))])
    fit = least_squares(residual, start)
    if not fit.success:
        raise RuntimeError("dielectric branch fit failed: " + fit.message)
    return tuple(zip(np.exp(fit.x[:count]), np.exp(fit.x[count:])))


# Ladder stages, values per line
@dataclass(frozen=True)
class Series:
    name: str
    resistance: float
    inductance: float
    mutual: float
    skin: tuple = ()

    def impedance(self, omega, mode):
        sign = -1 if mode == "odd" else 1
        z = self.resistance + 1j * omega * (self.inductance + sign * self.mutual)
        for r, l in self.skin:
            z = z + 1j * omega * l * r / (r + 1j * omega * l)
        return z


@dataclass(frozen=True)
class Shunt:
    name: str
    ground: float
    mutual: float = 0.0
    dielectric: tuple = ()

    def admittance(self, omega, mode):
        c = self.ground + (2 * self.mutual if mode == "odd" else 0.0)
        y = 1j * omega * c
        for r, cap in self.dielectric:
            y = y + 1j * omega * cap / (1 + 1j * omega * r * cap)
        return y


def line_sections(line, skin_scale):
    """Series and shunt stage of every section of one line."""
    skin = [(line.r_skin * skin_scale * r, f) for r, f in skin_branches(SKIN_BRANCHES)]
    debye_unit = dielectric_branches(DIELECTRIC_BRANCHES)
    ratio = 1j * REFERENCE_FREQUENCY
    internal = sum((r * ratio / f / (1 + ratio / f)).imag for r, f in skin) / (2 * np.pi * REFERENCE_FREQUENCY)
    delay_odd = math.sqrt(line.er_odd) / LIGHT_SPEED
    delay_even = math.sqrt(line.er_even) / LIGHT_SPEED
    ind_odd = line.z_odd * delay_odd
    ind_even = line.z_even * delay_even
    cap_odd = delay_odd / line.z_odd
    cap_even = delay_even / line.z_even
    debye = [(line.tan_delta * cap_odd * c, f) for c, f in debye_unit]
    extra_cap = sum((c / (1 + ratio / f)).real for c, f in debye)
    if ind_even <= ind_odd or cap_odd <= cap_even:
        raise ValueError(f"line {line.name}: needs z_even above z_odd with odd-mode capacitance above even")

    # The loss branches of a group of sections sit on its middle section. That section's
    # plain L and C give up the branches' reactive part at the reference frequency, so the
    # impedance stays even along the line, and groups shrink until its L and C keep a
    # quarter of their plain value.
    count = math.ceil(max(delay_odd, delay_even) * line.length * math.pi * MIN_CUTOFF)
    step = line.length / count
    group = LOSS_GROUP
    while group > 1 and min((ind_odd - group * internal) / ind_odd, (cap_even - group * extra_cap) / cap_even) < 0.25:
        group -= 1
    if min(ind_odd - group * internal, cap_even - group * extra_cap) <= 0:
        raise ValueError(f"line {line.name}: loss branches leave a non-positive L or C")

    out = []
    for members in np.array_split(np.arange(count), math.ceil(count / group)):
        span = len(members) * step
        for i in members:
            lossy = i == members[len(members) // 2]
            out.append((
                Series(
                    f"{line.name}_{i}",
                    line.r_dc * span if lossy else 0.0,
                    (ind_odd + ind_even) / 2 * step - (internal * span if lossy else 0.0),
                    (ind_even - ind_odd) / 2 * step,
                    tuple((r * span, r * span / (2 * np.pi * f)) for r, f in skin) if lossy else (),
                ),
                Shunt(
                    f"{line.name}_{i}",
                    cap_even * step - (extra_cap * span if lossy else 0.0),
                    (cap_odd - cap_even) / 2 * step,
                    tuple((1 / (2 * np.pi * f * c * span), c * span) for c, f in debye) if lossy else (),
                ),
            ))
    return out


def stages(channel, skin_scale):
    """The ladder as a flat list of stages from the near-end pads to the far-end pads."""
    out = [Shunt("padin", PAD_CAPACITANCE)]
    for part in channel.parts:
        if isinstance(part, Line):
            for series, shunt in line_sections(part, skin_scale):
                out += [series, shunt]
        else:
            half = part.capacitance / 2
            out.append(Shunt(part.name + "a", half))
            out.append(Series(part.name, 0.0, part.inductance, part.coupling * part.inductance))
            out.append(Shunt(part.name + "b", half))
    out.append(Shunt("padout", PAD_CAPACITANCE))
    return out


def abcd(stage_list, freqs, mode):
    """Cascaded ABCD of one mode as (m, log_scale), the matrix being m * exp(log_scale).

    Far above the ladder cutoff the entries grow past the float range, so the cascade is
    renormalised after every stage.
    """
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    m = np.zeros((omega.size, 2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    log_scale = np.zeros(omega.size)
    for stage in stage_list:
        if isinstance(stage, Series):
            z = stage.impedance(omega, mode)
            m[:, :, 1] = m[:, :, 1] + m[:, :, 0] * z[:, None]
        else:
            y = stage.admittance(omega, mode)
            m[:, :, 0] = m[:, :, 0] + m[:, :, 1] * y[:, None]
        peak = np.abs(m).max(axis=(1, 2))
        m /= peak[:, None, None]
        log_scale += np.log(peak)
    return m, log_scale


def s_from_abcd(cascade, z0=PORT_IMPEDANCE):
    """S matrix of a reciprocal 2-port from abcd()."""
    m, log_scale = cascade
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    den = a + b / z0 + c * z0 + d
    s = np.empty_like(m)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / den
    s[:, 1, 0] = s[:, 0, 1] = 2 * np.exp(-log_scale) / den
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / den
    return s


def channel_params(name):
    if name not in CHANNELS:
        raise KeyError(f"unknown channel {name!r}, known: {', '.join(CHANNELS)}")
    return CHANNELS[name]


@lru_cache(maxsize=None)
def skin_scale(name):
    """Factor on r_skin that puts SDD21 of the ladder on the target at 1.25 GHz."""
    channel = channel_params(name)
    freq = np.array([REFERENCE_FREQUENCY])

    def excess(scale):
        s21 = s_from_abcd(abcd(stages(channel, scale), freq, "odd"))[0, 1, 0]
        return -20 * np.log10(abs(s21)) - channel.loss_db

    if excess(0.25) >= 0 or excess(2.0) <= 0:
        raise ValueError(f"channel {name}: loss target {channel.loss_db} dB out of the fit range")
    return brentq(excess, 0.25, 2.0, xtol=1e-9)


def ladder(name):
    return stages(channel_params(name), skin_scale(name))


def sdd21(name, freqs):
    """Differential insertion gain (100 ohm reference) of the generated ladder."""
    return s_from_abcd(abcd(ladder(name), freqs, "odd"))[:, 1, 0]


def s4p(name, freqs=TOUCHSTONE_FREQUENCIES):
    """Single-ended 4-port network (INP, INN, OUTP, OUTN, 50 ohm each) of the ladder."""
    import skrf

    stage_list = ladder(name)
    odd = s_from_abcd(abcd(stage_list, freqs, "odd"))
    even = s_from_abcd(abcd(stage_list, freqs, "even"))
    s = np.empty((len(freqs), 4, 4), dtype=complex)
    for a in range(2):
        for b in range(2):
            for x in range(2):
                for y in range(2):
                    sign = 1 if x == y else -1
                    s[:, 2 * a + x, 2 * b + y] = (even[:, a, b] + sign * odd[:, a, b]) / 2
    frequency = skrf.Frequency.from_f(np.asarray(freqs), unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=PORT_IMPEDANCE, name="chan_" + name)


def transfer(name, freqs, source_resistance=PORT_IMPEDANCE):
    """Far-end differential voltage over the differential source voltage, 100 ohm load."""
    m, log_scale = abcd(ladder(name), freqs, "odd")
    load = PORT_IMPEDANCE
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    return load * np.exp(-log_scale) / (a * load + b + source_resistance * (c * load + d))


def pulse_response(name, ui, source_resistance=PORT_IMPEDANCE, amplitude=1.0, edge=0.0, step=None, span=64e-9):
    """Far-end differential response to a one-UI pulse, by inverse FFT of the ladder's response.

    The source pulse is a trapezoid starting at t = 0, rising over edge, with a half-height width
    of ui and a differential height of amplitude. Returns (time, voltage).
    """
    step = ui / 64 if step is None else step
    count = 2 * int(round(span / step / 2))
    freqs = np.fft.rfftfreq(count, step)
    pulse = amplitude * ui * np.sinc(freqs * ui) * np.sinc(freqs * edge) * np.exp(-1j * np.pi * freqs * (ui + edge))
    voltage = np.fft.irfft(transfer(name, freqs, source_resistance) * pulse, count) / step
    return np.arange(count) * step, voltage


# SPICE writer
def value(x):
    return f"{x:.6g}"


def netlist(name, command):
    """Text of the .subckt of one channel and its element count."""
    lines = [f"* chan_{name}, generated by {command}", ".subckt chan_" + name + " INP INN OUTP OUTN"]
    node = {"p": "INP", "n": "INN"}
    stage_list = ladder(name)
    last = max(i for i, stage in enumerate(stage_list) if isinstance(stage, Series))
    elements = 0
    for index, stage in enumerate(stage_list):
        tag = stage.name
        if isinstance(stage, Shunt):
            for side in "pn":
                lines.append(f"c{tag}{side} {node[side]} 0 {value(stage.ground)}")
                elements += 1
                for k, (r, c) in enumerate(stage.dielectric):
                    inner = f"{tag}{side}d{k}"
                    lines.append(f"r{tag}{side}d{k} {node[side]} {inner} {value(r)}")
                    lines.append(f"c{tag}{side}d{k} {inner} 0 {value(c)}")
                    elements += 2
            if stage.mutual:
                lines.append(f"c{tag}m {node['p']} {node['n']} {value(stage.mutual)}")
                elements += 1
            continue

        ends = {"p": "OUTP", "n": "OUTN"} if index == last else {side: f"{tag}{side}" for side in "pn"}
        for side in "pn":
            chain = []
            if stage.resistance:
                chain.append(("r", "", stage.resistance))
            chain.append(("l", "", stage.inductance))
            for k, (r, l) in enumerate(stage.skin):
                chain.append(("s", str(k), (r, l)))
            here = node[side]
            for j, (kind, k, val) in enumerate(chain):
                there = ends[side] if j == len(chain) - 1 else f"{tag}{side}{j}"
                if kind == "s":
                    lines.append(f"r{tag}{side}s{k} {here} {there} {value(val[0])}")
                    lines.append(f"l{tag}{side}s{k} {here} {there} {value(val[1])}")
                    elements += 2
                else:
                    lines.append(f"{kind}{tag}{side} {here} {there} {value(val)}")
                    elements += 1
                here = there
            node[side] = ends[side]
        if stage.mutual:
            lines.append(f"k{tag} l{tag}p l{tag}n {value(stage.mutual / stage.inductance)}")
            elements += 1
    if node != {"p": "OUTP", "n": "OUTN"}:
        raise RuntimeError(f"channel {name}: ladder does not end at the output ports")
    lines.append(".ends chan_" + name)
    return "\n".join(lines) + "\n", elements


def build(name, out_dir, command=None):
    """Write chan_<name>.spice and chan_<name>.s4p into out_dir, return the .spice path."""
    command = command or f"voltlaunch.channels.build({name!r}, {str(out_dir)!r})"
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    text, _ = netlist(name, command)
    path = out / f"chan_{name}.spice"
    path.write_text(text)
    touchstone = s4p(name).write_touchstone(return_string=True, skrf_comment=False,
                                            format_spec_A="{:.7g}", format_spec_B="{:.7g}")
    header = f"! chan_{name}, generated by {command}\n! ports INP INN OUTP OUTN, 50 ohm each\n"
    (out / f"chan_{name}.s4p").write_text(header + touchstone)
    return path


def element_count(name):
    return netlist(name, "")[1]


# ngspice runs
def run_ngspice(deck, work_dir):
    """Run a deck in batch mode and return the CPU seconds of the ngspice process."""
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    deck_path = work / "deck.cir"
    deck_path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.cir"], cwd=work,
                            capture_output=True, text=True, timeout=1800)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = (work / "ngspice.log").read_text() if (work / "ngspice.log").exists() else ""
    bad = [row for row in log.splitlines() if re.search(r"\berror\b|not found|singular|aborted", row, re.I)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {work}: rc {result.returncode}, {bad[:3]} {result.stderr[-500:]}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def read_wrdata(path, columns, rows=2):
    """Columns of a wrdata file written with wr_singlescale, at least rows long."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < rows or data.shape[1] != columns:
        raise RuntimeError(f"{path}: expected {columns} columns, got shape {data.shape}")
    return data.T


def ngspice_sdd21(name, freqs, work_dir):
    """SDD21 of the generated netlist from an ngspice AC run (list of frequencies)."""
    work = Path(work_dir)
    spice = build(name, work)
    deck = f"""* sdd21 of chan_{name}
.include {spice.resolve()}
xchan sp sn fp fn chan_{name}
vp srcp 0 dc 0 ac 0.5
vn srcn 0 dc 0 ac 0.5 180
rsp srcp sp {PORT_IMPEDANCE}
rsn srcn sn {PORT_IMPEDANCE}
rlp fp 0 {PORT_IMPEDANCE}
rln fn 0 {PORT_IMPEDANCE}
.control
set num_threads=1
set wr_singlescale
"""
    # One single-point AC run per frequency, so each lands exactly on the asked value.
    for i, f in enumerate(freqs):
        deck += f"ac lin 1 {value(f)} {value(f)}\nwrdata ac{i}.txt real(v(fp)-v(fn)) imag(v(fp)-v(fn))\n"
    deck += ".endc\n.end\n"
    run_ngspice(deck, work)
    out = []
    for i, f in enumerate(freqs):
        freq, re_part, im_part = read_wrdata(work / f"ac{i}.txt", 3, rows=1)
        if not np.isclose(freq[0], f, rtol=1e-6):
            raise RuntimeError(f"ngspice AC point {freq[0]} Hz, asked {f} Hz")
        out.append(2 * (re_part[0] + 1j * im_part[0]))
    return np.array(out)


def ngspice_pulse(name, ui, work_dir, source_resistance=PORT_IMPEDANCE, amplitude=1.0, edge=20e-12,
                  stop=20e-9, max_step=1e-12):
    """Far-end differential pulse response of the netlist from an ngspice transient."""
    work = Path(work_dir)
    spice = build(name, work)
    half = amplitude / 2
    corners = [(0, 0), (edge, 1), (ui, 1), (ui + edge, 0)]
    pwl_p = " ".join(f"{value(t)} {value(half * v)}" for t, v in corners)
    pwl_n = " ".join(f"{value(t)} {value(-half * v)}" for t, v in corners)
    deck = f"""* pulse response of chan_{name}
.include {spice.resolve()}
xchan sp sn fp fn chan_{name}
vp srcp 0 pwl({pwl_p})
vn srcn 0 pwl({pwl_n})
rsp srcp sp {value(source_resistance)}
rsn srcn sn {value(source_resistance)}
rload fp fn {2 * PORT_IMPEDANCE}
.save v(fp) v(fn)
.tran {value(max_step)} {value(stop)} 0 {value(max_step)}
.control
set num_threads=1
set wr_singlescale
run
wrdata pulse.txt v(fp)-v(fn)
.endc
.end
"""
    run_ngspice(deck, work)
    return read_wrdata(work / "pulse.txt", 2)


def transient_cost(name, work_dir, bits=400, ui=400e-12, edge=50e-12, max_step=2e-12):
    """CPU seconds of an ngspice PRBS7 transient of the channel alone (50 ohm per side source)."""
    work = Path(work_dir)
    spice = build(name, work)
    points = []
    level = None
    for i, bit in enumerate(prbs.prbs7(bits)):
        v = 0.5 if bit else -0.5
        if v != level:
            t = i * ui
            points += [(t, -v if level is not None else v), (t + edge, v)]
            level = v
    pwl_p = " ".join(f"{value(t)} {value(v)}" for t, v in points)
    pwl_n = " ".join(f"{value(t)} {value(-v)}" for t, v in points)
    stop = bits * ui
    deck = f"""* transient cost of chan_{name}
.include {spice.resolve()}
xchan sp sn fp fn chan_{name}
vp srcp 0 pwl({pwl_p})
vn srcn 0 pwl({pwl_n})
rsp srcp sp {PORT_IMPEDANCE}
rsn srcn sn {PORT_IMPEDANCE}
rload fp fn {2 * PORT_IMPEDANCE}
.save v(fp) v(fn)
.tran {value(max_step)} {value(stop)} 0 {value(max_step)}
.control
set num_threads=1
set wr_singlescale
run
wrdata far.txt v(fp)-v(fn)
.endc
.end
"""
    seconds = run_ngspice(deck, work)
    time, _ = read_wrdata(work / "far.txt", 2)
    if time[-1] < stop * 0.999:
        raise RuntimeError(f"transient stopped at {time[-1]} s of {stop} s")
    return seconds


# Plot
def plot_loss(path, command):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    freqs = np.logspace(7, np.log10(5e9), 400)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name in CHANNELS:
        ax.semilogx(freqs / 1e9, 20 * np.log10(abs(sdd21(name, freqs))), label=f"chan_{name}")
    for channel in CHANNELS.values():
        ax.plot(REFERENCE_FREQUENCY / 1e9, -channel.loss_db, "k+", ms=8)
    ax.axvline(REFERENCE_FREQUENCY / 1e9, color="gray", lw=0.8, ls="--")
    ax.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda x, _: f"{x:g}"))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB)")
    ax.set_title("voltlaunch channel models, SDD21 of the generated ladders (+ targets)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.text(0.01, 0.01, "made by " + command, fontsize=6, color="dimgray")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m voltlaunch.channels")
    parser.add_argument("--out", required=True, help="output folder for the .spice and .s4p files")
    parser.add_argument("--plot", help="also write the SDD21 plot to this PNG")
    parser.add_argument("--timing", action="store_true",
                        help="also time a 160 ns PRBS7 transient of each channel in ngspice")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m voltlaunch.channels"] + argv)

    print(f"{'channel':8} {'elements':>8} {'scale':>7} {'SDD21 at 1.25 GHz':>18}")
    for name in CHANNELS:
        path = build(name, args.out, command)
        loss = -20 * np.log10(abs(sdd21(name, [REFERENCE_FREQUENCY])[0]))
        print(f"{name:8} {element_count(name):8d} {skin_scale(name):7.3f} {loss:15.3f} dB  {path}")
        for max_step in (10e-12, 2e-12) if args.timing else ():
            with tempfile.TemporaryDirectory(dir=args.out) as work:
                seconds = transient_cost(name, work, max_step=max_step)
            print(f"{name:8} ngspice 160 ns PRBS7 transient, {max_step * 1e12:.0f} ps maximum step: {seconds:.1f} CPU s")
    if args.plot:
        plot_loss(args.plot, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
