import numpy as np
import pytest

from voltlaunch import model, phases, ports, pulses, runs

UI = 400e-12


def known_pulse(time, delay, height=0.3, width=UI):
    """Raised-cosine pulse of a given height, centred on delay."""
    x = np.clip((time - delay) / width, -1, 1)
    return height * 0.5 * (1 + np.cos(np.pi * x))


def runs_for(launch, pulse_of, base_level=-0.4, ripple=0.01):
    """Far-end waveforms of the baseline and the three taps, each on its own time points."""
    base_time = np.linspace(0, 12e-9, 1501)
    baseline = base_level + ripple * np.sin(2 * np.pi * 1.25e9 * base_time)
    runs = {}
    for k, tap in enumerate(("pre", "main", "post")):
        time = np.sort(np.concatenate([np.linspace(0, 12e-9, 997), [3.3e-9, 7.1e-9]]))
        level = base_level + ripple * np.sin(2 * np.pi * 1.25e9 * time)
        runs[tap] = (time, level + 2 * pulse_of(time - launch, k))
    return (base_time, baseline), runs


def test_known_pulses_come_back_halved_and_shifted():
    launch = 2.5e-9
    heights = {0: 0.05, 1: 0.3, 2: 0.12}
    baseline, runs = runs_for(launch, lambda t, k: known_pulse(t, (3 + k) * UI, heights[k]))
    time, taps = pulses.extract(baseline, runs, launch, UI, 16)
    assert time[0] == 0
    assert np.allclose(np.diff(time), UI / pulses.SAMPLES_PER_UI)
    for k, tap in enumerate(("pre", "main", "post")):
        expected = known_pulse(time, (3 + k) * UI, heights[k])
        assert np.max(np.abs(taps[tap] - expected)) < 2e-3
        assert time[np.argmax(taps[tap])] == pytest.approx((3 + k) * UI, abs=UI / 32)
    assert np.max(taps["main"]) == pytest.approx(0.3, rel=0.01)


def test_swapped_baseline_flips_the_sign_and_fails_the_polarity_check():
    launch = 2.0e-9
    baseline, runs = runs_for(launch, lambda t, k: known_pulse(t, (3 + k) * UI))
    time, taps = pulses.extract(baseline, runs, launch, UI, 12)
    pulses.check_polarity(taps)
    swapped = {tap: (baseline[0], baseline[1]) for tap in runs}
    _, flipped = pulses.extract(runs["main"], swapped, launch, UI, 12)
    assert np.max(flipped["pre"]) < 0.01
    with pytest.raises(pulses.PulseError):
        pulses.check_polarity(flipped)


def test_window_outside_the_run_fails():
    baseline, runs = runs_for(2e-9, lambda t, k: known_pulse(t, 3 * UI))
    with pytest.raises(pulses.PulseError):
        pulses.extract(baseline, runs, 2e-9, UI, 40)


def test_garbled_waveform_fails():
    baseline, runs = runs_for(2e-9, lambda t, k: known_pulse(t, 3 * UI))
    time, diff = runs["main"]
    diff = diff.copy()
    diff[100] = np.nan
    with pytest.raises(pulses.PulseError):
        pulses.extract(baseline, {**runs, "main": (time, diff)}, 2e-9, UI, 12)
    with pytest.raises(pulses.PulseError):
        pulses.extract(baseline, {**runs, "main": (time[::-1], diff)}, 2e-9, UI, 12)
    with pytest.raises(pulses.PulseError):
        pulses.extract(baseline, {}, 2e-9, UI, 12)


def test_written_file_reads_back_in_the_fixed_format(tmp_path):
    launch = 2.0e-9
    baseline, runs = runs_for(launch, lambda t, k: known_pulse(t, (3 + k) * UI))
    time, taps = pulses.extract(baseline, runs, launch, UI, 12)
    path = model.write_pulses(tmp_path / "pulses_short.txt", time, taps, "short", "tt", UI, 301, 288)
    first, header = path.read_text().splitlines()[:2]
    assert first.startswith("# voltlaunch pulses channel=short corner=tt ui_s=4e-10 pu_code=301 pd_code=288")
    assert header == "time_s p_pre_v p_main_v p_post_v"
    assert pulses.main_peak(path) == pytest.approx(0.3, rel=0.01)


def test_streams_split_even_and_odd():
    even, odd = pulses.split_streams([1, 0, 1, 1, 0, 0])
    assert even == [1, 1, 0] and odd == [0, 1, 0]
    with pytest.raises(pulses.PulseError):
        pulses.split_streams([1, 0, 1])


def test_stream_edges_follow_the_words():
    text = " ".join(pulses.stream_pwl([0, 1, 1, 0], 1.8)).replace("+ ", "")
    values = text[len("PWL("):-1].split()
    points = [(float(values[j][:-1]), float(values[j + 1])) for j in range(0, len(values), 2)]
    rise = pulses.word_edge_ns(1)
    fall = pulses.word_edge_ns(3)
    assert points == [(0.0, 0.0), (pytest.approx(rise), 0.0), (pytest.approx(rise + phases.EDGE_NS), 1.8),
                      (pytest.approx(fall), 1.8), (pytest.approx(fall + phases.EDGE_NS), 0.0)]
    assert pulses.word_edge_ns(1) - pulses.word_edge_ns(0) == pytest.approx(2 * phases.UI_NS)


def test_one_tap_selects_every_segment_on_that_line_only():
    levels = pulses.one_tap_levels("POST_T")
    assert len(levels) == 2 * ports.SEGMENTS * len(ports.TAPS)
    for segment in range(ports.SEGMENTS):
        for tap in ports.TAPS:
            assert levels[f"S{segment}_{tap}"] == int(tap == "POST_T")
            assert levels[f"SB{segment}_{tap}"] == 1 - int(tap == "POST_T")


def test_select_buses_map_by_index_and_reject_bad_complements():
    sel = [0] * 144
    sel_b = [1] * 144
    sel[ports.select_index(5, "PRE_C")] = 1
    sel_b[ports.select_index(5, "PRE_C")] = 0
    levels = pulses.select_levels(sel, sel_b)
    assert levels["S5_PRE_C"] == 1 and levels["SB5_PRE_C"] == 0
    assert levels["S5_PRE_T"] == 0 and levels["S4_PRE_C"] == 0
    sel_b[0] = 0
    with pytest.raises(pulses.PulseError):
        pulses.select_levels(sel, sel_b)
    with pytest.raises(pulses.PulseError):
        pulses.select_levels(sel[:-1], sel_b[:-1])


def test_subckt_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt other A B\n.ends\n"
                    ".SUBCKT drv_out A B\n+ C D\n+ E rc=152\nx1 A B C res\n.ends\n")
    assert pulses.subckt_ports(path, "drv_out") == ["A", "B", "C", "D", "E"]
    with pytest.raises(pulses.PulseError):
        pulses.subckt_ports(path, "missing")


def fake_levels(tmp_path):
    """Level files with the real port names and nothing inside."""
    names = (list(pulses.TAP_LINES) + ["PADP", "PADN"] + ports.all_select_ports() + ports.trim_ports()
             + ["VPWR", "VGND"])
    (tmp_path / "drv_out.spice").write_text(
        "\n".join([".subckt drv_out " + " ".join(names[:10])] + ["+ " + " ".join(names[k:k + 10])
                  for k in range(10, len(names), 10)] + [".ends drv_out"]) + "\n")
    (tmp_path / "ffe_taps.spice").write_text(
        ".subckt ffe_taps E O CK CKB PRE_T PRE_C MAIN_T MAIN_C POST_T POST_C VDD VSS\n"
        "XRE_T E CKB CK RE_T VDD VSS tap_latch\nXEP_C RE_C CK CKB EP_C VDD VSS tap_latch\n"
        "XPRE_T RO_T E CK CKB PRE_T VDD VSS tap_mux\n.ends ffe_taps\n")
    return tmp_path


def test_latch_states_hold_true_chain_low_and_complement_high(tmp_path, monkeypatch):
    monkeypatch.setattr(pulses, "LEVEL_DIR", fake_levels(tmp_path))
    text = " ".join(pulses.latch_states(1.8)).replace("+ ", "")
    assert text.startswith(".ic ")
    assert text == ".ic v(xtaps.xre_t.qi)=1.8 v(xtaps.xep_c.qi)=0"
    assert "xpre_t" not in text


def test_pulse_deck_runs_the_baseline_then_each_tap(tmp_path, monkeypatch):
    monkeypatch.setattr(pulses, "LEVEL_DIR", fake_levels(tmp_path))
    text, runs, launch = pulses.pulse_deck("tt", "short", tmp_path / "chan_short.spice", tmp_path / "h",
                                           [tmp_path / "cells"], 1.8, {"pu": 300, "pd": 7})
    assert runs == ["base", "pre", "main", "post"]
    assert launch == pytest.approx(pulses.launch_ns(0) * 1e-9)
    control = text[text.index(".control"):]
    assert control.count("tran ") == 4 and control.count("wrdata ") == 4
    blocks = control.split("* ")[1:]
    assert "@ve[pulse] = [ 0 0 " in blocks[0] and "reset" not in blocks[0]
    assert all(block.splitlines()[1] == "reset" for block in blocks[1:])
    for block, line in zip(blocks[1:], ("PRE_T", "MAIN_T", "POST_T")):
        assert "@ve[pulse] = [ 0 1.8 " in block
        assert f"alter vsel_S0_{line} dc = 1.8" in block and f"alter vsel_SB0_{line} dc = 0" in block
        assert "alter vsel_S23_MAIN_C dc = 0" in block
    # pull-up 300 has bits 2, 3, 5 and 8, each enable active low; pull-down 7 has bits 0 to 2
    assert "rtrim_PUB2 PUB2 0 " in text and "rtrim_PUB8 PUB8 0 " in text
    assert "rtrim_PUB0 PUB0 vpwr " in text and "rtrim_PUB4 PUB4 vpwr " in text
    assert "rtrim_PD2 PD2 vpwr " in text and "rtrim_PD3 PD3 0 " in text
    assert "xchan padp padn outp outn chan_short" in text and "rload outp outn 100" in text


def test_operating_points_skip_the_plain_newton_start(tmp_path, monkeypatch):
    monkeypatch.setattr(pulses, "LEVEL_DIR", fake_levels(tmp_path))
    text, _, _ = pulses.pulse_deck("ff", "long", tmp_path / "chan_long.spice", tmp_path / "h",
                                   [tmp_path / "cells"], 1.89, {"pu": 83, "pd": 89})
    head = text[:text.index(".control")].splitlines()
    assert ".option klu" in head and ".option noopiter" in head and ".option gminsteps=0" in head
    assert ".option noopiter" not in text[text.index(".control"):]
    # device bypass off where source stepping takes the operating point, on elsewhere
    assert runs.TRANSIENT_OPTIONS_NO_BYPASS in head and runs.TRANSIENT_OPTIONS not in head
    assert "bypass=0" in runs.TRANSIENT_OPTIONS_NO_BYPASS and "bypass=1" in runs.TRANSIENT_OPTIONS
    assert runs.TRANSIENT_OPTIONS_NO_BYPASS.replace("bypass=0", "bypass=1") == runs.TRANSIENT_OPTIONS
    warm, _, _ = pulses.pulse_deck("tt", "long", tmp_path / "chan_long.spice", tmp_path / "h",
                                   [tmp_path / "cells"], 1.8, {"pu": 83, "pd": 89}, cold=False)
    head = warm[:warm.index(".control")].splitlines()
    assert ".option noopiter" in head and not any("gminsteps" in line for line in head)
    assert runs.TRANSIENT_OPTIONS in head and not any("bypass=0" in line for line in head)


def test_static_control_head_keeps_the_plain_start_and_gmin_stepping():
    head = pulses.control_head()
    assert ".option klu" in head and not any("noopiter" in line or "gminsteps" in line for line in head)
    assert not any("bypass" in line for line in head)
    cold = pulses.control_head(cold=True)
    assert ".option gminsteps=0" in cold and ".option bypass=0" in cold


SOURCE_STEPPING = "Note: Starting source stepping\nNote: Source stepping completed\n"


def test_operating_points_reached_by_newton_gmin_or_source_stepping_pass():
    pulses.check_operating_points("")
    pulses.check_operating_points(SOURCE_STEPPING + "Total iterations = 264\n")
    pulses.check_operating_points("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("fallback", [
    "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n",
    "Note: Transient op started\n",
    "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
    "Note: True gmin stepping completed\n",
    "warning: Source Stepping Failed\n",
])
def test_operating_points_past_source_stepping_fail(fallback):
    with pytest.raises(pulses.PulseError):
        pulses.check_operating_points(SOURCE_STEPPING + fallback, "deck.log")


def test_driver_ports_must_match_the_shared_names(tmp_path, monkeypatch):
    monkeypatch.setattr(pulses, "LEVEL_DIR", fake_levels(tmp_path))
    lines, names = pulses.driver_lines()
    assert lines[0].startswith("xdrv pre_t pre_c main_t main_c post_t post_c padp padn S0_PRE_T")
    assert lines[-1].endswith("PD8 vpwr 0 drv_out")
    text = (tmp_path / "drv_out.spice").read_text()
    (tmp_path / "drv_out.spice").write_text(text.replace(" PD8", ""))
    with pytest.raises(pulses.PulseError):
        pulses.driver_lines()
    (tmp_path / "drv_out.spice").write_text(text.replace(" PD8", " PD8 PD9"))
    with pytest.raises(pulses.PulseError):
        pulses.driver_lines()


def simulate_inputs(tmp_path, monkeypatch):
    """Fake levels and channel, and a header and cell file, for pulses.simulate."""
    monkeypatch.setattr(pulses, "LEVEL_DIR", fake_levels(tmp_path))
    monkeypatch.setattr(pulses.channels, "build", lambda channel, folder: folder / f"chan_{channel}.spice")
    header, cells = tmp_path / "h.spice", tmp_path / "cells.spice"
    header.write_text("* h\n")
    cells.write_text("* cells\n")
    return header, cells


def test_simulate_books_its_deck_and_writes_the_tap_pulses(tmp_path, monkeypatch):
    header, cells = simulate_inputs(tmp_path, monkeypatch)
    launch = pulses.launch_ns(0) * 1e-9
    time = np.linspace(0, launch + 20 * UI, 4001)
    heights = {"base": 0.0, "pre": 0.1, "main": 0.6, "post": 0.2}
    booked = []

    def ngspice(deck, workdir, gb, priority):
        booked.append((deck.name, gb, priority))
        for run, height in heights.items():
            bump = height * np.exp(-((time - launch - 2 * UI) / UI) ** 2)
            rows = np.column_stack([time, 0.9 + bump, 0.9 - bump])
            np.savetxt(workdir / f"pulses_short_{run}.txt", rows, header="time v(outp) v(outn)", comments="")
        return SOURCE_STEPPING, 0

    monkeypatch.setattr(pulses.runs, "ngspice", ngspice)
    path = pulses.simulate(tmp_path / "run", "tt", {"pu": 208, "pd": 216}, "short", header, [cells], 1.8,
                           priority=0)
    assert booked == [("pulses_short.sp", pulses.memory.DRIVER_GB, 0)]
    _, taps, meta = model.read_pulses(path)
    assert meta["corner"] == "tt" and meta["channel"] == "short"
    # a tap pulse is half the differential change against the baseline
    assert max(taps["main"]) == pytest.approx(0.6, abs=1e-3)
    assert max(taps["post"]) == pytest.approx(0.2, abs=1e-3)


def test_simulate_refuses_an_operating_point_past_source_stepping(tmp_path, monkeypatch):
    header, cells = simulate_inputs(tmp_path, monkeypatch)
    monkeypatch.setattr(pulses.runs, "ngspice",
                        lambda deck, workdir, gb, priority: ("Warning: source stepping failed\n", 0))
    with pytest.raises(pulses.PulseError, match="source stepping failed"):
        pulses.simulate(tmp_path / "run", "ff", {"pu": 83, "pd": 89}, "short", header, [cells], 1.89)
