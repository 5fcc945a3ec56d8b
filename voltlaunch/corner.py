"""Corner benches of the lane, run by the sign-off command at each corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

from voltlaunch import (blocks, channels, logicsim, measure, memory, model, parts, phases, ports, prbs,
                        pulses, runs, trimcodes)
from voltlaunch.runs import BenchError, run

ROOT = Path(__file__).resolve().parent.parent
UI_NS = phases.UI_NS
RESET_WORDS = 1
RUN_AFTER_WORD_NS = 134.0
SAMPLES_PER_UI = 32
SUPPLY_RAMP_NS = 0.5
MAX_LATENCY_UI = 80
SENT_BITS = 14 * 32
MAX_FLIGHT_UI = 24
PHASE_STEPS = 16
EYE_FIRST_BIT = 8
LEVELS = ("mux16to8", "mux8to4", "mux4to2", "ffe_taps", "drv_out", "tx_lane")
PROBES = ("d0", "xlane.d8_0", "xlane.d4_0", "xlane.e")

# vectors that a lane deck writes, in its column order
LANE_VECTORS = (["v(outp)", "v(outn)", "v(padp)", "v(padn)", "i(vlane)", "v(ckword)"]
                + [f"v({probe})" for probe in PROBES])
SKEW_SECTIONS = 10
SKEW_OHM = 50.0


# codes and selects as the logic finds them

def select_lines(selects):
    """Static selects of every segment, each tied to a bench rail through 1 kohm."""
    lines = []
    for segment in range(ports.SEGMENTS):
        for tap in ports.TAPS:
            index = ports.select_index(segment, tap)
            for name, bus in ((f"S{segment}_{tap}", "sel"), (f"SB{segment}_{tap}", "sel_b")):
                rail = "vdd_bench" if selects[bus][index] else "0"
                lines.append(f"r{name.lower()} {name} {rail} 1k")
    return lines


def trim_lines(codes):
    lines = []
    for name, level in zip(ports.trim_ports(), ports.trim_levels(codes["pu"], codes["pd"])):
        lines.append(f"r{name.lower()} {name} {'vdd_bench' if level else '0'} 1k")
    return lines


def stored_selects(which, workdir):
    selects = logicsim.preset_selects(which, workdir)
    if not selects["sum_ok"]:
        raise BenchError(f"stored {which} preset {selects['counts']} does not use 24 segments")
    return selects


def word_edge_ns(shift_ns=None):
    """Word 0 is loaded at the word-clock rising edge that follows the reset release."""
    return phases.first_rise("CKWORD", shift_ns) + RESET_WORDS * phases.PERIOD_NS["CKWORD"]


def level_paths():
    return [ROOT / "spice" / "levels" / f"{level}.spice" for level in LEVELS]


def skew_line(delay_ps, sections=SKEW_SECTIONS, impedance=SKEW_OHM):
    """Lossless line of the given delay from padn to chan_inn as a lumped LC ladder.

    An ngspice T element needs time steps below its delay. At the lane's 25 ps ceiling a 5 ps
    T line either stalled on breakpoints or, with rel=10, rang by a volt at the pad, so the
    line is drawn as ten LC sections with half capacitors at its ends (cutoff about 640 GHz
    for 5 ps). On the behavioural lane it matched a T line run at a 2.5 ps ceiling."""
    inductance = impedance * delay_ps / sections
    capacitance = 1e3 * delay_ps / impedance / sections
    nodes = ["padn"] + [f"skew{k}" for k in range(1, sections)] + ["chan_inn"]
    lines = [f"cskew0 padn 0 {capacitance / 2:g}f"]
    for k in range(sections):
        lines.append(f"lskew{k + 1} {nodes[k]} {nodes[k + 1]} {inductance:g}p")
        share = 0.5 if k == sections - 1 else 1.0
        lines.append(f"cskew{k + 1} {nodes[k + 1]} 0 {capacitance * share:g}f")
    return lines


def lane_deck(env, codes, selects, channel_path, vvp, stop_ns, shift_ns=None, levels=None, channel="long",
              skew_n_ps=None):
    """Deck of the whole lane; skew_n_ps puts a lossless 50 ohm line of that delay in leg N
    between the pad and the channel (node chan_inn)."""
    vdd = env["vdd"]
    release = word_edge_ns(shift_ns) - phases.PERIOD_NS["CKWORD"] / 2
    lines = [
        f"* voltlaunch whole lane, {channel} channel, {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {env['stdcells']}",
    ]
    lines += [f".include {path}" for path in (levels or level_paths())]
    lines += [f".include {channel_path}", ""]
    lines += [
        "* supplies, ramped because the run starts from zero without an operating point",
        f"vlane vdd_lane 0 PWL(0 0 {SUPPLY_RAMP_NS}n {vdd})",
        f"vbench vdd_bench 0 PWL(0 0 {SUPPLY_RAMP_NS}n {vdd})",
        "",
        "* bench phases through their source resistance",
    ]
    for name in phases.PERIOD_NS:
        node = name.lower()
        lines.append(f"v{node} {node}_src 0 {phases.pulse_line(name, vdd, shift_ns)}")
        lines.append(f"r{node} {node}_src {node} {phases.SOURCE_OHM}")
    lines.append(f"vrst rst_src 0 PWL(0 0 {release:.4f}n 0 {release + phases.EDGE_NS:.4f}n {vdd})")
    lines.append(f"rrst rst_src rst_n {phases.SOURCE_OHM}")
    lines += ["", "* 32:16 stage in Icarus, vectors most significant bit first"]
    lines += [
        "aclocks [rst_n ckword ck156] [drst dckword dck156] bridge_in",
        f".model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        "acosim [drst dckword dck156] [" + " ".join(f"q{j}" for j in reversed(range(16))) + "] ser32",
        runs.cosim_model("ser32", vvp, "10p"),
        "aout [" + " ".join(f"q{j}" for j in range(16)) + "] ["
        + " ".join(f"b{j}" for j in range(16)) + "] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
        "input_load=0 t_rise=50p t_fall=50p)",
    ]
    for j in range(16):
        lines.append(f"xbuf{j} b{j} 0 0 vdd_lane vdd_lane d{j} sky130_fd_sc_hd__buf_2")
    lines += ["", "* lane"]
    lines.append("xlane " + " ".join(f"d{j}" for j in range(16)) + " ck156 ck312 ck625 ck1250 padp padn")
    lines.append("+ " + " ".join(ports.all_select_ports()))
    lines.append("+ " + " ".join(ports.trim_ports()) + " vdd_lane 0 tx_lane")
    lines += select_lines(selects) + trim_lines(codes)
    vectors = list(LANE_VECTORS)
    if skew_n_ps is None:
        lines += ["", "* channel and far-end load",
                  f"xchan padp padn outp outn chan_{channel}"]
    else:
        lines += ["", "* extra delay in leg N, channel and far-end load",
                  *skew_line(skew_n_ps),
                  f"xchan padp chan_inn outp outn chan_{channel}"]
        vectors.append("v(chan_inn)")
    lines += ["rload outp outn 100", ""]
    # KLU and the pulse decks' step ceiling; the operating point is skipped because gmin
    # stepping on this netlist took minutes. XSPICE bridges cut trtol to 1 unless xtrtol is set, which
    # tightens the step of the whole analog netlist for the sake of the bridges.
    lines += [
        ".option klu",
        runs.TRANSIENT_OPTIONS,
        ".save " + " ".join(vectors),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "set xtrtol=7",
        "option noinit",
        f"tran 10p {stop_ns:.3f}n 0 {pulses.MAX_STEP_PS}p uic",
        "rusage all",
        "wrdata lane.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


# figures from the waveforms

def grid_phase(time_ns, diff, start_ns):
    """Bit boundary phase of a differential waveform, the circular mean of its crossings."""
    mask = time_ns >= start_ns
    crossings, _ = measure.crossings(time_ns[mask], diff[mask], 0.0)
    if len(crossings) < 20:
        raise BenchError(f"only {len(crossings)} crossings after {start_ns} ns")
    angle = 2 * np.pi * np.asarray(crossings) / UI_NS
    return (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * UI_NS / (2 * np.pi)


def stage_arrival(time_ns, voltage, vdd, lines, bits, after_ns):
    """Arrival of word 0's first bit on line 0 of a stage with the given number of lines."""
    first_one = next(k for k in range(len(bits) // lines) if bits[lines * k])
    edge = measure.arrival_time(time_ns, voltage - vdd / 2, after_ns, rising=True)
    return edge - first_one * lines * UI_NS


def aligned(time_ns, diff, first_ns, stop_ns, sent, max_offset):
    """Samples on a UI grid from first_ns; returns (slot of s[0], errors, bits compared)."""
    count = int((stop_ns - first_ns) / UI_NS)
    compared = count - max_offset
    if compared < 32:
        raise BenchError(f"only {count} slots between {first_ns:.2f} and {stop_ns:.2f} ns")
    received = measure.sample_bits(time_ns, diff, first_ns, UI_NS, count)
    # the received stream plays the long sequence here, so the offset is the slot of s[0]
    return measure.align_and_compare(received, sent[:compared], max_offset)


def word_time_ns(shift_ns=None):
    """Mid-edge of the word clock that loads word 0, where latency counts from."""
    return word_edge_ns(shift_ns) + phases.EDGE_NS / 2


def noise_window(t_pad, last_ns):
    """Window of the common-mode, skew and energy figures from the pad time of s[0]; returns
    (start, stop) in ns and the whole bits in it."""
    bits = int((last_ns - t_pad) / UI_NS) - 2
    return (t_pad + 2 * UI_NS, t_pad + (2 + bits) * UI_NS), bits


def common_mode(time_ns, v_p, v_n, window):
    """AC RMS of (v_p + v_n)/2 in mV, and the P/N skews in ps over a window with the sense of
    P's transition at each."""
    noise = measure.ac_rms(time_ns, (v_p + v_n) / 2, *window) * 1e3
    skews, senses = measure.pn_skew_senses(time_ns, v_p, v_n, *window, UI_NS)
    return noise, 1e3 * np.asarray(skews), senses


def figures(env, waves, sent, stop_ns, shift_ns=None):
    time_ns = waves["time"] * 1e9
    vdd = env["vdd"]
    t_word = word_time_ns(shift_ns)
    near = waves["v(padp)"] - waves["v(padn)"]
    far = waves["v(outp)"] - waves["v(outn)"]
    last_ns = stop_ns - UI_NS
    out = {}

    # near end: bit grid, alignment and latency
    boundary = grid_phase(time_ns, near, t_word)
    first_slot = boundary + UI_NS * np.ceil((t_word - boundary) / UI_NS)
    slot, near_errors, _ = aligned(time_ns, near, first_slot + UI_NS / 2, last_ns, sent, MAX_LATENCY_UI)
    t_pad = first_slot + slot * UI_NS
    out["near_bit_errors"] = near_errors
    out["latency_ui"] = measure.latency_ui(t_word, t_pad, UI_NS)
    out["arrival_pad_ns"] = t_pad - t_word

    # stage arrivals of word 0's first bit
    for probe, name, lines in zip(PROBES, ("d16", "d8", "d4", "e"), (16, 8, 4, 2)):
        arrival = stage_arrival(time_ns, waves[f"v({probe})"], vdd, lines, sent, t_word)
        out[f"arrival_{name}_ns"] = arrival - t_word

    # far end: a phase scan, sampled at the centre of the clean phases as a BERT would
    scan = []
    for step in range(PHASE_STEPS):
        phase = t_pad + step * UI_NS / PHASE_STEPS
        scan.append((phase,) + tuple(aligned(time_ns, far, phase, last_ns, sent, MAX_FLIGHT_UI)))
    phase, slot, errors, compared = scan[measure.centre_of_fewest([entry[2] for entry in scan])]
    out["bit_errors"] = errors
    out["bits_compared"] = compared
    out["far_sample_ns"] = phase + slot * UI_NS - t_word
    out["clean_phases"] = sum(1 for entry in scan if entry[2] == 0)

    # far-end eye with the sent bits
    t_ref = phase - UI_NS / 2 + slot * UI_NS
    eye = measure.eye_opening(time_ns, far, UI_NS, t_ref, t_ref + EYE_FIRST_BIT * UI_NS, last_ns,
                              bits=sent[:int((last_ns - t_ref) / UI_NS) + 1])
    out["eye_width_ui"] = eye.width
    out["eye_height_mv"] = eye.height * 1e3
    out["eye_bits"] = eye.bits
    out["eye"] = eye

    # common mode, P/N skew, energy
    window, bits_in_window = noise_window(t_pad, last_ns)
    out["cm_noise_mv"], skews, senses = common_mode(time_ns, waves["v(padp)"], waves["v(padn)"], window)
    out["pn_skew_ps"] = measure.largest_magnitude(skews)
    out["pn_skew_transitions"] = len(skews)
    # what a fixed trim of the rising against the falling path, or of one leg, can take out
    out["pn_edge_offset_ps"], out["pn_leg_offset_ps"] = measure.skew_offsets(skews, senses)
    energy = measure.energy_per_bit(waves["time"], waves["i(vlane)"], vdd,
                                    window[0] * 1e-9, window[1] * 1e-9, bits_in_window)
    out["energy_pj_per_bit"] = energy * 1e12
    return out


def compile_rtl(workdir):
    vvp = workdir / "lane_source.vvp"
    sources = [ROOT / "rtl" / "tx_prbs.sv", ROOT / "rtl" / "tx_ser32.sv", ROOT / "tb" / "lane_source.sv"]
    run(["iverilog", "-g2012", "-s", "lane_source", "-o", str(vvp), *map(str, sources)], workdir,
        workdir / "iverilog.log", 300)
    return vvp


def model_agreement(pulse_path, counts, sent, transistor_eye):
    """Model eye of the bits the transistors folded, and its error against them in percent."""
    agreement = model.compare(pulse_path, counts, sent, transistor_eye, first=EYE_FIRST_BIT)
    return {
        "model_eye_height_mv": agreement.model.height * 1e3,
        "model_eye_width_ui": agreement.model.width,
        "model_eh_error_pct": agreement.height_error_pct,
        "model_ew_error_pct": agreement.width_error_pct,
    }


def long_model(pulse_path, stored, corner_name):
    """Long-channel model eye with the stored preset, its estimate at 1e-6, and this corner's own
    best preset for information."""
    out = {"main_peak_long_mv": 1e3 * pulses.main_peak(pulse_path)}
    out.update(model.preset_figures(pulse_path, stored, corner_name, "long", "width"))
    stat = model.preset_statistical_eye(pulse_path, stored)
    out["model_eh_long_1e6_mv"] = 1e3 * stat.height
    out["model_ew_long_1e6_ui"] = stat.width
    return out


def short_model(pulse_path, stored, corner_name):
    """Short-channel model figures with the stored preset, and this corner's own best preset for
    information."""
    out = {"main_peak_short_mv": 1e3 * pulses.main_peak(pulse_path)}
    out.update(model.preset_figures(pulse_path, stored, corner_name, "short", "height"))
    return out


def model_figures(env, waves, stop_ns, shift_ns, pulse_path, counts, channel):
    """Waveform figures of a lane run, the model's agreement with its eye, and the channel's model
    figures with the stored preset."""
    sent = prbs.prbs7(SENT_BITS)
    out = figures(env, waves, sent, stop_ns, shift_ns)
    out.update(model_agreement(pulse_path, counts, sent, out.pop("eye")))
    channel_model = long_model if channel == "long" else short_model
    out.update(channel_model(pulse_path, model.Preset(*counts), env["corner"]))
    return out


def lane(env, channel, shift_ns=None, with_model=True, skew_n_ps=None):
    """Whole transistor lane on one channel with that channel's stored preset.

    with_model=False leaves out the channel's pulse deck and the model figures (the margin scan and
    the skew run read none of them); skew_n_ps is passed to lane_deck."""
    workdir = Path(env["dir"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spent = parts.snapshot()
    pulse_part = f"pulses_{channel}"

    with parts.part("codes"):
        codes, warm = trimcodes.probed_codes(workdir, env["corner"], env["header"], env["netlist"], env["vdd"])
        selects = stored_selects(channel, workdir)
    channel_path = channels.build(channel, workdir)
    vvp = compile_rtl(workdir)
    stop_ns = word_edge_ns(shift_ns) + RUN_AFTER_WORD_NS

    def whole_lane():
        text, vectors = lane_deck(env, codes, selects, channel_path, runs.cosim_image(vvp, workdir), stop_ns,
                                  shift_ns, channel=channel, skew_n_ps=skew_n_ps)
        deck = workdir / f"lane_{channel}.sp"
        deck.write_text(text)
        _, reversals = runs.ngspice(deck, workdir, memory.LANE_GB, memory.LANE_PRIORITY)
        return measure.read_wrdata(workdir / "lane.txt", vectors), reversals

    def channel_pulses():
        return pulses.simulate(workdir, env["corner"], codes, channel, env["header"], [env["netlist"]],
                               env["vdd"], priority=memory.LANE_PRIORITY, cold=not warm)

    if not with_model:
        with parts.part("lane"):
            waves, reversals = whole_lane()
        with parts.part("figures"):
            out = figures(env, waves, prbs.prbs7(SENT_BITS), stop_ns, shift_ns)
            out.pop("eye")
        out.update(parts.cpu_figures(spent, ("codes", "lane", "figures")))
        return lane_settings(out, codes, selects, reversals)

    # the pulse deck runs beside the lane when the machine has room for it
    done = parts.side_by_side([("lane", whole_lane), (pulse_part, channel_pulses)], workers=2,
                              side_gb=memory.DRIVER_GB, priority=memory.LANE_PRIORITY)
    waves, reversals = done["lane"]

    with parts.part("figures"):
        out = model_figures(env, waves, stop_ns, shift_ns, done[pulse_part], selects["counts"], channel)
    out.update(parts.cpu_figures(spent, ("codes", pulse_part, "lane", "figures")))
    return lane_settings(out, codes, selects, reversals)


def lane_settings(out, codes, selects, reversals):
    pre, main, post, cancel = selects["counts"]
    out.update({
        "trim_pu": codes["pu"],
        "trim_pd": codes["pd"],
        "preset_pre": pre,
        "preset_main": main,
        "preset_post": post,
        "preset_cancel": cancel,
        "cosim_time_reversals": reversals,
    })
    return out


def lane_long(env, shift_ns=None, with_model=True):
    return lane(env, "long", shift_ns, with_model)


def lane_short(env, shift_ns=None):
    return lane(env, "short", shift_ns)


BENCHES = {"lane_long": lane_long, "lane_short": lane_short, "blocks": blocks.blocks}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="voltlaunch-bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    return runs.bench_main(args.bench, lambda: BENCHES[args.bench](runs.environment()))


if __name__ == "__main__":
    sys.exit(main())
