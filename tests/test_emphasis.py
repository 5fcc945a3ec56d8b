import math

import pytest

from voltlaunch import emphasis, model
from voltlaunch.emphasis import stored_presets


def test_ffe_off_has_no_deemphasis():
    found = emphasis.emphasis(model.FFE_OFF)
    assert found.deemphasis_db == pytest.approx(0.0, abs=1e-12)
    assert found.transition_vppd == pytest.approx(0.75)
    assert found.steady_vppd == pytest.approx(0.75)
    assert found.preshoot_db is None


def test_long_preset_by_hand():
    # 24 segments pull one way in the transition bit and 16 - 8 in a run: 1.8 V (24/24) 100/200
    found = emphasis.emphasis((0, 16, 8, 0))
    assert found.transition_vppd == pytest.approx(1.8)
    assert found.steady_vppd == pytest.approx(0.6)
    assert found.deemphasis_db == pytest.approx(-9.542, abs=1e-3)
    assert found.preshoot_db is None


def test_levels_follow_supply_and_leg_resistance():
    found = emphasis.emphasis((0, 17, 7, 0), vdd=1.89, rout=45.0)
    assert found.steady_vppd == pytest.approx(2 * 1.89 * 10 / 24 * 100 / 190)
    assert found.deemphasis_db == pytest.approx(20 * math.log10(10 / 24))


@pytest.mark.parametrize("preset, deemphasis_db, preshoot_db", [
    ((2, 16, 6, 0), 20 * math.log10(8 / 20), 20 * math.log10(12 / 8)),
    ((6, 16, 2, 0), 20 * math.log10(8 / 12), 20 * math.log10(20 / 8)),
])
def test_preshoot_where_pre_is_set(preset, deemphasis_db, preshoot_db):
    found = emphasis.emphasis(preset)
    assert found.deemphasis_db == pytest.approx(deemphasis_db)
    assert found.preshoot_db == pytest.approx(preshoot_db)
    assert found.preshoot_db > 0 > found.deemphasis_db


@pytest.mark.parametrize("preset", [(8, 8, 8, 0), (0, 12, 12, 0), (0, 16, 8, 1), (-1, 17, 8, 0)])
def test_presets_without_a_level_raise(preset):
    with pytest.raises(ValueError):
        emphasis.emphasis(preset)


def test_stored_presets_are_read_from_the_rtl():
    stored = stored_presets()
    assert tuple(stored["long"]) == (0, 16, 8, 0)
    assert tuple(stored["short"]) == (0, 17, 7, 0)


def test_missing_stored_presets_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        stored_presets(tmp_path / "tx_presets.svh")


@pytest.mark.parametrize("drop, repeat", [("LONG_POST", None), (None, "SHORT_MAIN")])
def test_garbled_stored_presets_raise(tmp_path, drop, repeat):
    lines = emphasis.PRESETS_SVH.read_text().splitlines()
    if drop:
        lines = [line for line in lines if drop not in line]
    if repeat:
        lines += [line for line in lines if repeat in line]
    path = tmp_path / "tx_presets.svh"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        stored_presets(path)


def test_the_table_holds_each_preset(capsys):
    assert emphasis.main([]) == 0
    text = capsys.readouterr().out
    assert "| long | 0 / 16 / 8 / 0 | 1800 mVppd | 600 mVppd | -9.54 dB | no pre tap |" in text
    assert "| short | 0 / 17 / 7 / 0 | 1800 mVppd | 750 mVppd | -7.60 dB | no pre tap |" in text
    assert "| FFE off | 0 / 10 / 0 / 7 | 750 mVppd | 750 mVppd | 0.00 dB | no pre tap |" in text


def test_the_table_fails_on_a_missing_file(tmp_path):
    assert emphasis.main(["--svh", str(tmp_path / "none.svh")]) == 1
