from pathlib import Path

import numpy as np
import pytest

from voltlaunch import measure, model, prbs

CASES = Path(__file__).parent / "cases"
SPU = 64
UI = 400e-12


def staircase(cursors, spu=SPU, lead=3):
    """A pulse that is flat over each UI, with the given cursor values."""
    return np.repeat(np.concatenate([np.zeros(lead), cursors, np.zeros(lead)]), spu)


def smooth_pulse(spu=SPU):
    """A raised-cosine-edged pulse with a pre-cursor and a long post-cursor tail, 12 UI long."""
    ui = np.arange(12 * spu) / spu
    return np.interp(ui, [0, 2, 3, 3.5, 4, 5, 6, 7, 12], [0, 0, 0.12, 0.55, 1.0, 0.42, 0.18, 0.05, 0])


def pulse_set(main, spu=SPU, ui=UI, corner="tt"):
    taps = model.shifted_taps(main, spu)
    time = np.arange(len(main)) * ui / spu
    return time, taps, {"channel": "test", "corner": corner, "ui_s": ui, "pu_code": 0, "pd_code": 0}


# pulse files

def test_pulse_file_round_trip(tmp_path):
    time, taps, _ = pulse_set(smooth_pulse())
    path = model.write_pulses(tmp_path / "pulses_long.txt", time, taps, "long", "ss", UI, 301, 122,
                              note="made by the test")
    read_time, read_taps, meta = model.read_pulses(path)
    assert meta["channel"] == "long" and meta["corner"] == "ss"
    assert meta["pu_code"] == 301 and meta["pd_code"] == 122
    assert meta["ui_s"] == pytest.approx(UI)
    assert meta["made"] == "made by the test"
    assert np.allclose(read_time, time, rtol=0, atol=1e-18)
    for tap in model.TAPS:
        assert np.allclose(read_taps[tap], taps[tap], rtol=1e-6, atol=1e-12)


def test_ideal_case_files_read():
    for channel in ("long", "short"):
        _, taps, meta = model.read_pulses(CASES / f"pulses_{channel}_ideal.txt")
        assert meta["channel"] == channel
        assert "channels.pulse_response" in meta["made"]
        # pre leads main by one UI and post trails it by one
        peaks = {tap: int(np.argmax(taps[tap])) for tap in model.TAPS}
        assert peaks["main"] - peaks["pre"] == 32
        assert peaks["post"] - peaks["main"] == 32


def good_text():
    lines = ["# voltlaunch pulses channel=long corner=tt ui_s=4e-10 pu_code=3 pd_code=4",
             "time_s p_pre_v p_main_v p_post_v"]
    for k in range(200):
        lines.append(f"{k * 25e-12:.6e} 0.0 {0.3 if 40 <= k < 56 else 0.0} 0.0")
    return lines


def write_lines(tmp_path, lines):
    path = tmp_path / "pulses.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_good_text_reads(tmp_path):
    time, taps, meta = model.read_pulses(write_lines(tmp_path, good_text()))
    assert len(time) == 200 and meta["pd_code"] == 4 and taps["main"].max() == 0.3


def test_missing_pulse_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_pulses(tmp_path / "pulses_long.txt")


def garble(lines, index, text):
    lines = list(lines)
    lines[index] = text
    return lines


GARBLED = {
    "empty": lambda lines: [],
    "no magic": lambda lines: garble(lines, 0, "# pulses channel=long corner=tt ui_s=4e-10 pu_code=3 pd_code=4"),
    "missing code": lambda lines: garble(lines, 0, "# voltlaunch pulses channel=long corner=tt ui_s=4e-10 pu_code=3"),
    "bad ui": lambda lines: garble(lines, 0, "# voltlaunch pulses channel=long corner=tt ui_s=fast pu_code=3 pd_code=4"),
    "negative ui": lambda lines: garble(lines, 0, "# voltlaunch pulses channel=long corner=tt ui_s=-4e-10 pu_code=3 pd_code=4"),
    "float code": lambda lines: garble(lines, 0, "# voltlaunch pulses channel=long corner=tt ui_s=4e-10 pu_code=3.5 pd_code=4"),
    "no column header": lambda lines: [lines[0]] + lines[2:],
    "swapped columns": lambda lines: garble(lines, 1, "time_s p_main_v p_pre_v p_post_v"),
    "three columns": lambda lines: garble(lines, 50, "1.25e-09 0.0 0.3"),
    "text value": lambda lines: garble(lines, 50, "1.2e-09 0.0 abc 0.0"),
    "nan": lambda lines: garble(lines, 50, "1.2e-09 0.0 nan 0.0"),
    "uneven step": lambda lines: garble(lines, 50, "1.21e-09 0.0 0.3 0.0"),
    "too short": lambda lines: lines[:60],
    "too coarse": lambda lines: lines[:2] + lines[2::4],
    "all zero": lambda lines: lines[:2] + [f"{k * 25e-12:.6e} 0 0 0" for k in range(200)],
    "baseline offset": lambda lines: lines[:2] + [f"{k * 25e-12:.6e} 0.0 {0.3 if 40 <= k < 56 else 0.04} 0.0"
                                                  for k in range(200)],
    "unsettled end": lambda lines: lines[:-1] + ["4.975000e-09 0.0 0.03 0.0"],
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_pulse_file_fails(tmp_path, name):
    path = write_lines(tmp_path, GARBLED[name](good_text()))
    with pytest.raises(ValueError):
        model.read_pulses(path)


# peak-distortion eye

def test_known_worst_case_eye():
    eye = model.peak_distortion(staircase([0.1, 1.0, 0.3, -0.2]), SPU)
    assert eye.height == pytest.approx(2 * (1.0 - 0.6))
    assert eye.width == pytest.approx(1.0, abs=1 / SPU)


def test_known_eye_of_a_ramp():
    # a triangle of 2 UI base with a post-cursor step: cursors 1 - |x| and |x| beside the
    # peak, plus 0.25 a UI later, so EH(x) = 2 (1 - 2|x| - 0.25 ...) is known at every phase
    ui = np.arange(8 * SPU) / SPU
    triangle = np.interp(ui, [0, 2, 3, 4, 8], [0, 0, 1, 0, 0])
    eye = model.peak_distortion(triangle, SPU)
    assert eye.height == pytest.approx(2.0)
    assert eye.width == pytest.approx(1.0, abs=2 / SPU)

    # x from 0 to 0.5: main 1 - x, pre x, so EH = 2 (1 - 2x) - 2 * 0.25 * (1 - x) for the
    # step 0.25 (1 - |x|) one UI after the peak, and zero at x = 3/7
    tail = 0.25 * np.interp(ui, [0, 3, 4, 5, 8], [0, 0, 1, 0, 0])
    eye = model.peak_distortion(triangle + tail, SPU)
    assert eye.height == pytest.approx(1.5, abs=1e-9)
    assert eye.width == pytest.approx(2 * 3 / 7, abs=2 / SPU)


def test_flipped_cursor_sign_counts_the_same():
    plus = model.peak_distortion(staircase([1.0, 0.3]), SPU)
    minus = model.peak_distortion(staircase([1.0, -0.3]), SPU)
    assert plus.height == pytest.approx(1.4)
    assert minus.height == pytest.approx(1.4)
    assert model.peak_distortion(-staircase([1.0, 0.3]), SPU).height == pytest.approx(1.4)


def test_closed_eye_has_no_width():
    eye = model.peak_distortion(staircase([0.6, 1.0, 0.6]), SPU)
    assert eye.height < 0
    assert eye.width == 0.0


def test_tap_signs_of_a_preset():
    main = smooth_pulse()
    taps = model.shifted_taps(main, SPU)
    h = model.combine(taps, model.Preset(2, 16, 6, 0))
    expected = (16 * taps["main"] - 2 * taps["pre"] - 6 * taps["post"]) / 24
    assert np.allclose(h, expected)
    # de-emphasis opens this eye, so a post tap that adds instead would show
    wrong = (16 * taps["main"] - 2 * taps["pre"] + 6 * taps["post"]) / 24
    assert model.peak_distortion(h, SPU).height > model.peak_distortion(wrong, SPU).height + 0.1


def test_ideal_channel_ffe_off_gives_launched_swing():
    # one UI rectangle: half of (one high among lows minus all low) through an ideal channel
    vdd = 1.8
    rectangle = staircase([vdd / 2])
    taps = model.shifted_taps(rectangle, SPU)
    h = model.combine(taps, model.FFE_OFF)
    swing = model.launched_swing(model.FFE_OFF.net(), vdd, 50.0)
    assert swing == pytest.approx(0.75)
    assert model.peak_distortion(h, SPU).height == pytest.approx(swing)
    time = np.arange(len(rectangle)) * UI / SPU
    pulses = (time, taps, {"ui_s": UI})
    eye = model.sequence_eye(pulses, model.FFE_OFF, prbs.prbs7(160))
    assert eye.height == pytest.approx(swing, rel=1e-3)


def test_bad_pulse_refused():
    with pytest.raises(ValueError):
        model.peak_distortion(np.array([0.0, np.nan] * SPU * 4), SPU)
    with pytest.raises(ValueError):
        model.peak_distortion(np.ones(SPU), SPU)
    with pytest.raises(ValueError):
        model.combine({"pre": np.ones(4), "main": np.ones(5), "post": np.ones(4)}, model.FFE_OFF)


# eye of a bit sequence

def test_sequence_eye_of_known_cursors():
    # PRBS7 holds every pattern of three bits, so the worst case of the cursors is reached
    main = staircase([0.1, 1.0, 0.3], lead=3)
    time = np.arange(len(main)) * UI / SPU
    pulses = (time, {"pre": 0 * main, "main": main, "post": 0 * main}, {"ui_s": UI})
    eye = model.sequence_eye(pulses, (0, 24, 0, 0), prbs.prbs7(200))
    assert eye.height == pytest.approx(2 * (1.0 - 0.4), rel=1e-6)
    assert eye.width > 0.95
    assert eye.bits == 200 - 8 - 8


def test_sequence_eye_matches_peak_distortion_when_every_pattern_is_sent():
    # h spans under nine UI and PRBS9 holds every pattern of nine bits but all zeros
    pulses = pulse_set(smooth_pulse())
    preset = model.Preset(0, 18, 4, 1)
    eye = model.sequence_eye(pulses, preset, prbs.prbs9(540))
    peak = model.preset_eye(model.on_grid(pulses), preset)
    assert eye.height == pytest.approx(peak.height, rel=0.01)
    assert eye.width == pytest.approx(peak.width, abs=0.03)


def test_superposition_starts_from_all_low():
    h = staircase([0.2, 1.0, 0.4])
    waveform = model.superpose(h, SPU, [0, 0, 0, 0, 0, 0, 0, 0, 0, 0])
    # every bit low: the constant -(0.2 + 1.0 + 0.4) once the memory has filled
    assert np.allclose(waveform[:10 * SPU], -1.6)
    waveform = model.superpose(h, SPU, [1] * 12)
    assert waveform[10 * SPU] == pytest.approx(1.6)


def test_compare_gives_percent_errors():
    pulses = pulse_set(smooth_pulse())
    preset = model.Preset(0, 18, 4, 1)
    bits = prbs.prbs7(300)
    own = model.sequence_eye(pulses, preset, bits, count=250)
    transistor = measure.EyeOpening(own.height * 1.25, own.width * 0.8, own.bits)
    agreement = model.compare(pulses, preset, bits, transistor)
    assert agreement.model.bits == 250
    assert agreement.height_error_pct == pytest.approx(20.0, rel=1e-6)
    assert agreement.width_error_pct == pytest.approx(25.0, rel=1e-6)
    with pytest.raises(ValueError):
        model.compare(pulses, preset, bits, measure.EyeOpening(-0.01, 0.0, 250))
    with pytest.raises(ValueError):
        model.compare(pulses, preset, bits[:100], transistor)


# statistical eye

def test_statistical_eye_without_isi_is_swing_less_noise():
    spu = 256
    amplitude = 0.375
    h = staircase([amplitude], spu=spu)
    eye = model.statistical_eye(h, spu, UI, jitter_s=0.0)
    closure = 2 * amplitude - eye.height
    assert model.q_of(1e-6) == pytest.approx(4.753, abs=1e-3)
    assert closure == pytest.approx(2 * 4.753 * 2e-3, rel=0.03)


def test_statistical_eye_counts_isi():
    # two cursors of 0.2 beside 1.0: the worst case is met one time in four, far above 1e-6
    h = staircase([0.2, 1.0, 0.2], spu=128)
    eye = model.statistical_eye(h, 128, UI, jitter_s=0.0)
    assert eye.height == pytest.approx(2 * (1.0 - 0.4) - 2 * 4.753 * 2e-3, rel=0.01)


def test_statistical_eye_jitter_closes_a_steep_edge():
    # Random data changes at half the bit boundaries, so an early or late sample errs with
    # half the jitter tail: each edge moves in by Q(2e-6) sigma.
    spu = 512
    edge = np.interp(np.arange(8 * spu) / spu, [0, 3, 3.005, 3.995, 4, 8], [0, 0, 0.4, 0.4, 0, 0])
    clean = model.statistical_eye(edge, spu, UI, jitter_s=0.0)
    jittered = model.statistical_eye(edge, spu, UI, jitter_s=2e-12)
    expected = 2 * model.q_of(2e-6) * 2e-12 / UI
    assert clean.width == pytest.approx(0.99, abs=0.01)
    assert clean.width - jittered.width == pytest.approx(expected, rel=0.08)
    assert jittered.height == pytest.approx(clean.height, abs=2e-3)


def test_statistical_eye_refuses_bad_settings():
    h = staircase([1.0])
    with pytest.raises(ValueError):
        model.statistical_eye(h, SPU, UI, noise_v=0.0)
    with pytest.raises(ValueError):
        model.statistical_eye(h, SPU, UI, ber=0.7)


# bathtub

def gaussian_tail(x):
    from scipy.special import erfc
    return 0.5 * erfc(x / np.sqrt(2))


def test_bathtub_without_isi_is_the_noise_tail():
    spu = 256
    amplitude, noise = 0.375, 0.075
    tub = model.bathtub(staircase([amplitude], spu=spu), spu, UI, jitter_s=0.0, noise_v=noise)
    centre = int(np.argmin(np.abs(tub.phase_ui)))
    assert tub.phase_ui[centre] == pytest.approx(0.0)
    assert tub.ber[centre] == pytest.approx(gaussian_tail(amplitude / noise), rel=0.01)
    assert tub.phase_ui[0] == pytest.approx(-0.5) and tub.phase_ui[-1] == pytest.approx(0.5)


def test_bathtub_of_a_triangle_is_known_at_every_phase():
    # cursors 1 - |x| and |x| at phase x: a one errs when the neighbour is -1 and the noise
    # beats 1 - 2|x|, or when it is +1 and the noise beats 1
    spu, noise = 128, 0.1
    ui = np.arange(8 * spu) / spu
    triangle = np.interp(ui, [0, 2, 3, 4, 8], [0, 0, 1, 0, 0])
    tub = model.bathtub(triangle, spu, UI, jitter_s=0.0, noise_v=noise)
    for x in (-0.4, -0.25, -0.1, 0.1, 0.25, 0.4):
        k = int(np.argmin(np.abs(tub.phase_ui - x)))
        phase = abs(tub.phase_ui[k])
        expected = 0.5 * gaussian_tail((1 - 2 * phase) / noise) + 0.5 * gaussian_tail(1 / noise)
        assert tub.ber[k] == pytest.approx(expected, rel=0.02)

    # the walls rise towards both edges of the UI, from 0.1875 UI out, where the ratio is
    # well above the rounding floor of the FFT (about 1e-15)
    centre = int(np.argmin(np.abs(tub.phase_ui)))
    step = int(round(1 / 16 / (tub.phase_ui[1] - tub.phase_ui[0])))
    right = tub.ber[centre + 3 * step::step]
    left = tub.ber[centre - 3 * step::-step]
    assert len(right) == len(left) == 6
    assert np.all(np.diff(right) > 0) and np.all(np.diff(left) > 0)
    assert tub.ber[0] > 1e-3 and tub.ber[-1] > 1e-3

    # width where 0.5 Q((1 - 2|x|) / noise) stays below the ratio
    for ber in (1e-6, 1e-12):
        expected = 1 - noise * model.q_of(2 * ber)
        assert model.bathtub_width(tub, ber) == pytest.approx(expected, abs=2 / spu)
        left, right = model.bathtub_opening(tub, ber)
        assert left == pytest.approx(-expected / 2, abs=2 / spu)
        assert right == pytest.approx(expected / 2, abs=2 / spu)

    # both neighbours low close this eye one time in four
    closed = model.bathtub(staircase([0.6, 1.0, 0.6], spu=spu), spu, UI, jitter_s=0.0, noise_v=noise)
    assert closed.ber.min() > 0.2
    assert model.bathtub_opening(closed, 1e-3) is None and model.bathtub_width(closed, 1e-3) == 0.0


def test_long_figure_at_1e6_of_a_box_pulse(tmp_path):
    # A one-UI box with edges of 1/64 UI: without jitter the eye is open from crossing to
    # crossing, and 2 ps RMS moves each edge in by Q(2e-6) sigma.
    from voltlaunch import corner
    lines = ["# voltlaunch pulses channel=long corner=tt ui_s=4e-10 pu_code=3 pd_code=4",
             "time_s p_pre_v p_main_v p_post_v"]
    for k in range(800):
        lines.append(f"{k * 6.25e-12:.6e} 0.0 {0.6 if 192 <= k < 256 else 0.0} 0.0")
    path = write_lines(tmp_path, lines)
    out = corner.long_model(path, model.FFE_OFF, "tt")
    expected = 1 - 2 * model.q_of(2e-6) * model.JITTER_RMS_S / UI
    assert out["model_ew_long_1e6_ui"] == pytest.approx(expected, abs=2e-3)
    assert out["model_eh_long_1e6_mv"] == pytest.approx(2e3 * (0.6 * 10 / 24 - model.q_of(1e-6) * 2e-3), rel=2e-3)


def test_bathtub_agrees_with_the_statistical_eye_width():
    pulses = CASES / "pulses_long_ideal.txt"
    preset = model.Preset(0, 16, 8, 0)
    tub = model.preset_bathtub(pulses, preset)
    eye = model.preset_statistical_eye(pulses, preset)
    assert model.bathtub_width(tub, 1e-6) == pytest.approx(eye.width, abs=0.01)
    assert model.bathtub_width(tub, 1e-12) < model.bathtub_width(tub, 1e-6)


@pytest.mark.parametrize("name", ["text value", "swapped columns", "too short"])
def test_bathtub_of_a_garbled_pulse_file_fails(tmp_path, name):
    path = write_lines(tmp_path, GARBLED[name](good_text()))
    with pytest.raises(model.PulseFileError):
        model.preset_bathtub(path, model.FFE_OFF)


def test_bathtub_of_a_missing_pulse_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.preset_bathtub(tmp_path / "pulses_long.txt", model.FFE_OFF)


# preset search

def lossy(corner, scale=1.0, tail=1.0):
    ui = np.arange(14 * SPU) / SPU
    main = scale * np.interp(ui, [0, 2, 3, 4, 5, 6, 7, 8, 14],
                             [0, 0, 0.1, 1.0, 0.5 * tail, 0.25 * tail, 0.1 * tail, 0.03, 0])
    return pulse_set(main, corner=corner)


def test_search_answer_does_not_depend_on_order():
    corners = {"tt": lossy("tt"), "ss": lossy("ss", 0.8, 1.3), "ff": lossy("ff", 1.1, 0.8)}
    candidates = [model.Preset(0, 16, 6, 1), model.Preset(0, 14, 4, 3), model.Preset(1, 16, 5, 1),
                  model.Preset(0, 20, 4, 0), model.FFE_OFF]
    for objective in ("width", "height"):
        first = model.search(corners, objective, candidates, held=None)
        second = model.search(dict(reversed(list(corners.items()))), objective, candidates[::-1], held=None)
        assert first.preset == second.preset
        assert first.worst == second.worst
        assert first.own_best == second.own_best


def test_search_picks_the_better_of_two_in_both_orders():
    corners = {"tt": lossy("tt")}
    good, weak = model.Preset(0, 16, 8, 0), model.Preset(0, 24, 0, 0)
    for objective in ("width", "height"):
        for candidates in ([good, weak], [weak, good]):
            assert model.search(corners, objective, candidates, held=None).preset == good


def test_search_takes_the_worst_corner():
    # light de-emphasis is best at tt, but the ss pulse with its long tail needs more;
    # the choice must follow the worst corner, and each corner's own best is reported
    light, heavy = model.Preset(0, 19, 3, 1), model.Preset(0, 16, 8, 0)
    corners = {"tt": lossy("tt", tail=0.5), "ss": lossy("ss", tail=1.4)}
    alone_tt = model.search({"tt": corners["tt"]}, "height", [light, heavy], held=None)
    alone_ss = model.search({"ss": corners["ss"]}, "height", [light, heavy], held=None)
    assert alone_tt.preset == light and alone_ss.preset == heavy
    for order in (corners, dict(reversed(list(corners.items())))):
        for candidates in ([light, heavy], [heavy, light]):
            choice = model.search(order, "height", candidates, held=None)
            assert choice.preset == heavy
            assert choice.own_best["tt"][0] == light
            assert choice.own_best["ss"][0] == heavy
            assert choice.worst.height == pytest.approx(min(f.height for f in choice.corners.values()))


def test_inverted_preset_never_wins():
    # pre -15 against main 9 gives the same |h| shape with the data inverted and a UI early
    corners = {"tt": lossy("tt")}
    inverted, upright = model.Preset(15, 9, 0, 0), model.Preset(0, 9, 15, 0)
    grid = model.on_grid(corners["tt"])
    assert model.preset_eye(grid, inverted).height < 0
    assert model.peak_distortion(model.combine(grid.taps, inverted), SPU).height > 0
    for candidates in ([inverted, model.FFE_OFF], [model.FFE_OFF, inverted]):
        assert model.search(corners, "height", candidates, held=None).preset == model.FFE_OFF
    assert model.preset_statistical_eye(corners["tt"], inverted).height < 0
    assert model.sequence_eye(corners["tt"], inverted, prbs.prbs7(200)).height < 0
    assert model.preset_eye(grid, upright).height < model.preset_eye(grid, model.FFE_OFF).height


def test_search_is_exhaustive_and_holds_the_swing():
    allocations = list(model.presets())
    assert len(allocations) == len(set(allocations))
    assert all(p.pre + p.main + p.post + 2 * p.cancel == 24 and p.main >= 8 for p in allocations)
    assert model.Preset(16, 8, 0, 0) in allocations and model.Preset(0, 8, 0, 8) in allocations
    choice = model.search({"tt": lossy("tt")}, "width")
    assert model.swing_ok(model.FFE_OFF)
    assert model.swing_ok(model.Preset(0, 11, 1, 6))
    assert not model.swing_ok(model.Preset(0, 15, 9, 0))
    assert not model.swing_ok(model.Preset(0, 12, 0, 6))
    assert model.HELD["width"](model.Preset(0, 15, 9, 0))


def test_ffe_off_preset_and_segment_count():
    assert model.FFE_OFF == model.Preset(0, 10, 0, 7)
    assert model.SEGMENTS == 24


def test_best_preset_in_both_orders():
    spu = 16
    ui = np.arange(8 * spu) / spu
    main = np.interp(ui, [0, 2, 3, 4, 5, 8], [0, 0, 1.0, 0.45, 0.15, 0])
    pulses = model.shifted_taps(main, spu)
    good, weak = model.Preset(0, 18, 6, 0), model.Preset(0, 24, 0, 0)
    first, (width, height) = model.best_preset(pulses, spu, candidates=[good, weak])
    second, _ = model.best_preset(pulses, spu, candidates=[weak, good])
    assert first == second == good
    assert width > 0.5 and height > 0


def test_ffe_off_swing_range():
    low, high = model.swing_range(model.FFE_OFF.net())
    assert low == pytest.approx(0.6786, abs=1e-4)
    assert high == pytest.approx(0.8289, abs=1e-4)
    assert model.swing_range(12)[1] > 0.9
    assert model.swing_range(8)[0] < 0.65


def test_preset_counts_must_sum_to_24():
    with pytest.raises(ValueError):
        model.Preset(2, 16, 6, 1)
    assert model.FFE_OFF.net() == 10
    assert model.FFE_OFF.segments().count("MAIN_T") == 17
    assert model.FFE_OFF.segments().count("MAIN_C") == 7


# stored presets

def corner_files(folder):
    """The ideal case pulses at tt, a slower and smaller copy at ss, a faster one at ff."""
    from scipy.ndimage import gaussian_filter1d
    for corner, (scale, blur) in {"tt": (1.0, 0), "ss": (0.85, 6), "ff": (1.1, 0)}.items():
        (folder / corner).mkdir(parents=True)
        for channel in ("long", "short"):
            time, taps, meta = model.read_pulses(CASES / f"pulses_{channel}_ideal.txt")
            changed = {tap: scale * (gaussian_filter1d(taps[tap], blur) if blur else taps[tap]) for tap in taps}
            model.write_pulses(folder / corner / f"pulses_{channel}.txt", time, changed, channel, corner,
                               meta["ui_s"], 0, 0, note=f"test copy of the ideal pulses at {corner}")


def test_presets_written_for_the_worst_corner(tmp_path, capsys):
    from voltlaunch import presets
    corner_files(tmp_path / "pulses")
    svh, doc = tmp_path / "tx_presets.svh", tmp_path / "presets.md"
    status = presets.main(["--from-pulses", str(tmp_path / "pulses"), "--svh", str(svh), "--doc", str(doc)])
    assert status == 0

    lines = svh.read_text().splitlines()
    assert lines[0].startswith("// generated by python3 -m voltlaunch.presets")
    stored = {}
    for line in lines[2:]:
        name, value = line.removeprefix("localparam logic [4:0] ").removesuffix(";").split(" = 5'd")
        stored[name] = int(value)
    assert len(lines) == 10

    loaded = presets.read_all(presets.existing(tmp_path / "pulses", presets.CORNERS))
    for channel, objective in (("long", "width"), ("short", "height")):
        choice = model.search(loaded[channel], objective)
        prefix = channel.upper()
        assert tuple(stored[f"{prefix}_{name}"] for name in ("PRE", "MAIN", "POST", "CANCEL")) == choice.preset
        # the blurred ss pulses are the worst corner of both channels
        assert choice.worst == choice.corners["ss"]
    text = doc.read_text()
    assert text.startswith("<!-- generated by python3 -m voltlaunch.presets")
    assert "not all simulated on transistors" in text
    assert "long_worst_width_ui = " in capsys.readouterr().out


def test_presets_fail_without_pulses(tmp_path):
    from voltlaunch import presets
    svh = tmp_path / "tx_presets.svh"
    status = presets.main(["--from-pulses", str(tmp_path / "none"), "--svh", str(svh),
                           "--doc", str(tmp_path / "presets.md")])
    assert status == 1
    assert not svh.exists()


def test_presets_refuse_a_pulse_file_of_another_corner(tmp_path):
    from voltlaunch import presets
    corner_files(tmp_path / "pulses")
    (tmp_path / "pulses" / "ss" / "pulses_long.txt").write_text(
        (tmp_path / "pulses" / "ff" / "pulses_long.txt").read_text())
    with pytest.raises(presets.PresetError):
        presets.read_all(presets.existing(tmp_path / "pulses", presets.CORNERS))


def test_preset_figures_of_a_channel():
    path = CASES / "pulses_long_ideal.txt"
    stored = model.Preset(0, 16, 8, 0)
    out = model.preset_figures(path, stored, "tt", "long", "width")
    eye = model.preset_eye(model.on_grid(path), stored)
    assert out["pd_eh_long_mv"] == pytest.approx(1e3 * eye.height)
    assert out["pd_ew_long_ui"] == pytest.approx(eye.width)
    own = model.Preset(*(out[f"own_long_{tap}"] for tap in ("pre", "main", "post", "cancel")))
    assert sum(own[:3]) + 2 * own[3] == model.SEGMENTS
    assert out["own_long_pd_ew_ui"] >= out["pd_ew_long_ui"] - model.WIDTH_TOLERANCE_UI
    assert not any(name.startswith(("pd_eh_short", "own_short")) for name in out)


def test_preset_figures_missing_pulse_file_fails(tmp_path):
    with pytest.raises((FileNotFoundError, model.PulseFileError)):
        model.preset_figures(tmp_path / "none.txt", model.Preset(0, 16, 8, 0), "tt", "long", "width")
