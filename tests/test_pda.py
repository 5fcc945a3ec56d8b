import numpy as np
import pytest

from voltlaunch import pda

SPU = 16


def staircase(cursors, spu=SPU, lead=3):
    """A pulse that is flat over each UI, with the given cursor values."""
    return np.repeat(np.concatenate([np.zeros(lead), cursors, np.zeros(lead)]), spu)


def test_known_worst_case_eye():
    heights = pda.peak_distortion(staircase([0.1, 1.0, 0.3, -0.2]), SPU)
    assert np.allclose(heights, 2 * (1.0 - 0.6))
    assert pda.eye_width_ui(heights) == pytest.approx(1.0)


def test_flipped_cursor_sign_counts_the_same():
    plus = pda.peak_distortion(staircase([1.0, 0.3]), SPU)
    minus = pda.peak_distortion(staircase([1.0, -0.3]), SPU)
    assert np.allclose(plus, minus)
    assert np.allclose(plus, 1.4)


def test_inverted_pulse_gives_same_eye():
    assert np.allclose(pda.peak_distortion(-staircase([1.0, 0.3]), SPU), 1.4)


def test_closed_eye_has_no_width():
    heights = pda.peak_distortion(staircase([0.6, 1.0, 0.6]), SPU)
    assert np.all(heights < 0)
    assert pda.eye_width_ui(heights) == 0.0


def test_width_interpolates_edges():
    heights = np.array([-1.0, 1.0, 1.0, 1.0, -1.0, -1.0, -1.0, -1.0])
    # two crossings half way between samples: 2 full steps plus two halves
    assert pda.eye_width_ui(heights) == pytest.approx(3.0 / 8)


def test_preset_counts_must_sum_to_24():
    with pytest.raises(ValueError):
        pda.Preset(2, 16, 6, 1)
    assert pda.FFE_OFF.net() == 10
    assert pda.FFE_OFF.segments().count("MAIN_T") == 17


def test_presets_compared_in_both_orders():
    ui = np.arange(8 * SPU) / SPU
    main = np.interp(ui, [0, 2, 3, 4, 5, 8], [0, 0, 1.0, 0.45, 0.15, 0])
    pulses = pda.shifted_taps(main, SPU)
    good, weak = pda.Preset(0, 18, 6, 0), pda.Preset(0, 24, 0, 0)
    first, _ = pda.best_preset(pulses, SPU, candidates=[good, weak])
    second, _ = pda.best_preset(pulses, SPU, candidates=[weak, good])
    assert first == second == good


def test_garbled_pulse_is_refused():
    with pytest.raises(ValueError):
        pda.peak_distortion(np.array([0.0, np.nan] * SPU * 4), SPU)
    with pytest.raises(ValueError):
        pda.peak_distortion(np.ones(SPU), SPU)
    with pytest.raises(ValueError):
        pda.combine({"pre": np.ones(4), "main": np.ones(5), "post": np.ones(4)}, pda.FFE_OFF)
