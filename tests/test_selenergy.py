import numpy as np
import pytest

from voltlaunch import blocks, ports, pulses, selenergy

UI = selenergy.UI_NS
VDD = 1.8
CURRENTS = {"vsel": -2e-3, "vstage": -7.5e-3, "vmux": -3e-3, "vpwr": -1e-3}


def split_text():
    return selenergy.split_netlist(selenergy.DRIVER.read_text())


def instances(text):
    return [line.split() for line in selenergy.logical_lines(text) if line[:1] in ("X", "x")]


# bench copy of drv_out

def test_split_moves_every_selector_and_predriver():
    found = instances(split_text())
    for cell in selenergy.SPLIT_CELLS:
        supplies = [words[-3:-1] for words in found if words[-1] == cell]
        assert len(supplies) == 2 * ports.SEGMENTS
        assert all(pair == ["VSEL", "VGND"] for pair in supplies)
    stage = [words for words in found if words[-1] == "out_stage"]
    assert len(stage) == 1 and stage[0][-3:-1] == ["VPWR", "VGND"]


def test_split_ports_are_the_driver_ports_and_vsel(tmp_path):
    path = tmp_path / "drv_split.spice"
    path.write_text(split_text())
    lines, names = selenergy.split_instance(path)
    words = " ".join(line.lstrip("+ ") for line in lines).split()
    assert words[-4:] == ["vstage", "0", "vsel", "drv_split"]
    assert len(words) == len(names) + 3


def test_split_refuses_a_missing_predriver():
    text = selenergy.DRIVER.read_text().replace("XPREN7 YN7 PGN7 NGN7 VPWR VGND predrv\n", "")
    with pytest.raises(selenergy.EnergyError, match="moved"):
        selenergy.split_netlist(text)


def test_split_refuses_a_selector_on_another_supply():
    text = selenergy.DRIVER.read_text().replace("YP3 VPWR VGND seg_sel", "YP3 VGND VPWR seg_sel")
    with pytest.raises(selenergy.EnergyError, match="XSELP3"):
        selenergy.split_netlist(text)


def test_split_refuses_another_vpwr_user():
    text = selenergy.DRIVER.read_text().replace(".ends drv_out", "rleak PADP VPWR 1meg\n.ends drv_out")
    with pytest.raises(selenergy.EnergyError, match="rleak"):
        selenergy.split_netlist(text)


# figures

def pad_waves(bits, delay_ui, currents=CURRENTS, sign=1.0):
    """Pads carrying bits from delay_ui after the launch, 20 ps edges, constant supply currents."""
    start = pulses.launch_ns(0) + delay_ui * UI
    times, values = [0.0], [-0.3 * sign]
    level = -0.3 * sign
    for index, bit in enumerate(bits):
        new = (0.3 if bit else -0.3) * sign
        edge = start + index * UI
        times += [edge, edge + 0.02]
        values += [level, new]
        level = new
    stop = start + (len(bits) + blocks.MAX_FLIGHT_UI + 2) * UI
    times.append(stop)
    values.append(level)
    time = np.array(times) * 1e-9
    waves = {"time": time, "v(padp)": np.array(values) / 2, "v(padn)": -np.array(values) / 2}
    for source, current in currents.items():
        waves[f"i({source})"] = np.full(time.size, current)
    return waves


def test_window_holds_two_prbs7_periods():
    start, stop = selenergy.window_ns(10.0)
    assert start == pytest.approx(10.0 + 16 * UI)
    assert stop - start == pytest.approx(254 * UI)


def test_supply_energies_of_known_currents():
    waves = pad_waves([1, 0] * 20, 2)
    energies = selenergy.supply_energies(waves, VDD, (5.0, 5.0 + 10 * UI), 10)
    # constant current times VDD over one UI a bit
    assert energies["sel"] == pytest.approx(1e12 * VDD * 2e-3 * UI * 1e-9, rel=1e-9)
    assert energies["stage"] == pytest.approx(1e12 * VDD * 7.5e-3 * UI * 1e-9, rel=1e-9)
    assert energies["muxes"] == pytest.approx(1e12 * VDD * 3e-3 * UI * 1e-9, rel=1e-9)
    assert energies["taps"] == pytest.approx(1e12 * VDD * 1e-3 * UI * 1e-9, rel=1e-9)


def test_supply_energies_refuse_a_missing_current():
    waves = pad_waves([1, 0] * 20, 2)
    del waves["i(vstage)"]
    with pytest.raises(selenergy.EnergyError, match="vstage"):
        selenergy.supply_energies(waves, VDD, (5.0, 9.0), 10)


def test_figures_find_the_window_from_the_pads():
    sent = selenergy.sequence()
    out = selenergy.figures(pad_waves(sent, 3), VDD, sent)
    assert out["pad_bit_errors"] == 0
    # the window starts at the centre of bit 16 at the pads, 3 UI after its launch
    centre = pulses.launch_ns(0) + (3 + 16.5) * UI
    assert abs(out["window_start_ns"] - centre) <= UI / 4
    assert out["window_stop_ns"] - out["window_start_ns"] == pytest.approx(254 * UI)
    assert out["sel_pj_per_bit"] == pytest.approx(1e12 * VDD * 2e-3 * UI * 1e-9, rel=1e-6)
    assert out["stage_pj_per_bit"] == pytest.approx(1e12 * VDD * 7.5e-3 * UI * 1e-9, rel=1e-6)


def test_figures_refuse_inverted_pads():
    sent = selenergy.sequence()
    with pytest.raises(selenergy.EnergyError, match="errors"):
        selenergy.figures(pad_waves(sent, 3, sign=-1.0), VDD, sent)


def test_figures_refuse_a_supply_that_absorbs():
    sent = selenergy.sequence()
    currents = dict(CURRENTS, vsel=2e-3)
    with pytest.raises(ValueError, match="sign"):
        selenergy.figures(pad_waves(sent, 3, currents), VDD, sent)


def test_deck_has_four_supplies_and_one_thread(tmp_path):
    path = tmp_path / "drv_split.spice"
    path.write_text(split_text())
    taps = tmp_path / "taps_split.spice"
    taps.write_text(selenergy.split_taps_netlist(selenergy.TAPS.read_text()))
    levels = pulses.one_tap_levels("MAIN_T")
    text, vectors = selenergy.energy_deck("tt", "hdr.spice", ["cells.spice"], path, taps, VDD,
                                          {"pu": 100, "pd": 200}, levels, selenergy.sequence(), cold=False)
    for source in ("vsel", "vstage", "vmux", "vpwr"):
        assert f"\n{source} {source} 0 1.8\n" in text
        assert f"i({source})" in vectors
    assert "\nxtaps e o ck ckb pre_t pre_c main_t main_c post_t post_c vpwr 0 vmux taps_split\n" in text
    assert f".include {taps}" in text
    assert "set num_threads=1" in text


# bench copy of ffe_taps

def test_taps_copy_moves_the_six_final_muxes_only():
    text = selenergy.split_taps_netlist(selenergy.TAPS.read_text())
    found = instances(text)
    muxes = [words for words in found if words[-1] == "tap_mux"]
    assert len(muxes) == 6 and all(words[-3:-1] == ["VMUX", "VSS"] for words in muxes)
    assert sorted(words[-4] for words in muxes) == sorted(pulses.TAP_LINES)
    others = [words for words in found if words[-1] != "tap_mux"]
    assert len(others) == 12 and all(words[-3:-1] == ["VDD", "VSS"] for words in others)
    assert ".ends taps_split" in text and "ffe_taps" not in text.split("\n", 1)[1]


def test_taps_copy_refuses_a_missing_mux():
    text = selenergy.TAPS.read_text().replace("XPOST_C ROP_C EP_C CK CKB POST_C VDD VSS tap_mux\n", "")
    with pytest.raises(selenergy.EnergyError, match="5 muxes"):
        selenergy.split_taps_netlist(text)


def test_taps_copy_refuses_a_mux_on_another_supply():
    text = selenergy.TAPS.read_text().replace("MAIN_T VDD VSS tap_mux", "MAIN_T VSS VDD tap_mux")
    with pytest.raises(selenergy.EnergyError, match="XMAIN_T"):
        selenergy.split_taps_netlist(text)


def test_taps_instance_refuses_other_ports(tmp_path):
    path = tmp_path / "taps_split.spice"
    path.write_text(selenergy.split_taps_netlist(selenergy.TAPS.read_text()).replace(" VSS VMUX", " VMUX VSS", 1))
    with pytest.raises(selenergy.EnergyError, match="ports"):
        selenergy.taps_instance(path)
