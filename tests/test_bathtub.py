from pathlib import Path

import pytest

from voltlaunch import bathtub, model

CASES = Path(__file__).parent / "cases"


def test_plot_and_figures_of_the_ideal_long_pulses(tmp_path, capsys):
    out = tmp_path / "bathtub.png"
    status = bathtub.main([str(CASES / "pulses_long_ideal.txt"), "--preset", "0", "16", "8", "0",
                           "--caption", "ideal driver", "--out", str(out)])
    assert status == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    tub = model.preset_bathtub(CASES / "pulses_long_ideal.txt", model.Preset(0, 16, 8, 0))
    assert float(printed["width_1e6_ui"]) == pytest.approx(model.bathtub_width(tub, 1e-6), abs=1e-3)
    assert float(printed["width_1e12_ui"]) == pytest.approx(model.bathtub_width(tub, 1e-12), abs=1e-3)
    assert float(printed["width_1e12_ui"]) < float(printed["width_1e6_ui"])


@pytest.mark.parametrize("text", ["", "# voltlaunch pulses channel=long corner=tt\ntime_s p_pre_v p_main_v p_post_v\n"])
def test_garbled_or_missing_pulses_fail(tmp_path, text):
    path = tmp_path / "pulses_long.txt"
    if text:
        path.write_text(text)
    out = tmp_path / "bathtub.png"
    status = bathtub.main([str(path), "--preset", "0", "16", "8", "0", "--caption", "x", "--out", str(out)])
    assert status == 1
    assert not out.exists()


def test_preset_of_the_wrong_size_fails(tmp_path):
    out = tmp_path / "bathtub.png"
    status = bathtub.main([str(CASES / "pulses_long_ideal.txt"), "--preset", "0", "16", "8", "1",
                           "--caption", "x", "--out", str(out)])
    assert status == 1
    assert not out.exists()
