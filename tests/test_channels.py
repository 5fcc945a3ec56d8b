import re

import numpy as np
import pytest
import skrf

from voltlaunch import channels

NAMES = list(channels.CHANNELS)
F_REF = channels.REFERENCE_FREQUENCY


def loss_db(gain):
    return -20 * np.log10(np.abs(gain))


@pytest.mark.parametrize("name", NAMES)
def test_loss_at_reference_from_python(name):
    target = channels.CHANNELS[name].loss_db
    assert abs(loss_db(channels.sdd21(name, [F_REF])[0]) - target) < 0.5


@pytest.mark.parametrize("name", NAMES)
def test_loss_from_ngspice_ac(name, tmp_path):
    freqs = [10e6, 300e6, F_REF, 3e9]
    spice = channels.ngspice_sdd21(name, freqs, tmp_path)
    python = channels.sdd21(name, freqs)
    assert abs(loss_db(spice[2]) - channels.CHANNELS[name].loss_db) < 0.5

    # Same ladder both ways, so anything beyond rounding of the printed values is a writer bug
    assert np.max(np.abs(loss_db(spice) - loss_db(python))) < 0.01
    assert np.max(np.abs(np.angle(spice / python))) < 1e-3


def test_loss_grows_with_frequency():
    # Loss branches every third section make a Bragg band near 5.7 GHz, where the long
    # channel's loss stops growing, so the check ends at 4.5 GHz.
    freqs = np.linspace(10e6, 4.5e9, 200)
    for name in NAMES:
        assert np.all(np.diff(loss_db(channels.sdd21(name, freqs))) > 0)
    assert loss_db(channels.sdd21("long", [F_REF])) > loss_db(channels.sdd21("short", [F_REF]))


def test_pulse_ngspice_against_fft(tmp_path):
    # Tolerance 0.2 % of the peak. Trapezoidal integration at 1 ps and the wrap-around of the
    # 64 ns FFT window stay near 0.02 %, while a one-sample (1 ps) shift already gives
    # about 0.4 %, so a timing, scale or sign error fails.
    ui, edge, stop = 400e-12, 20e-12, 10e-9
    time, fft = channels.pulse_response("long", ui, edge=edge, step=1e-12, span=64e-9)
    spice_time, spice = channels.ngspice_pulse("long", ui, tmp_path, edge=edge, stop=stop, max_step=1e-12)
    window = time <= stop
    error = np.interp(time[window], spice_time, spice) - fft[window]
    peak = fft.max()
    assert np.max(np.abs(error)) < 2e-3 * peak

    shifted = np.interp(time[window] - 1e-12, spice_time, spice) - fft[window]
    assert np.max(np.abs(shifted)) > 2e-3 * peak


def test_pulse_with_source_mismatch(tmp_path):
    ui, edge, stop = 400e-12, 50e-12, 4e-9
    time, fft = channels.pulse_response("short", ui, source_resistance=30.0, edge=edge, step=1e-12)
    spice_time, spice = channels.ngspice_pulse("short", ui, tmp_path, source_resistance=30.0, edge=edge,
                                               stop=stop, max_step=1e-12)
    window = time <= stop
    error = np.interp(time[window], spice_time, spice) - fft[window]
    assert np.max(np.abs(error)) < 2e-3 * fft.max()


def test_pulse_area_and_delay():
    ui = 400e-12
    time, volts = channels.pulse_response("long", ui, amplitude=0.8, edge=50e-12, step=2e-12)
    dc = channels.transfer("long", [0.0])[0].real
    r_dc = sum(part.r_dc * part.length for part in channels.CHANNELS["long"].parts if isinstance(part, channels.Line))
    assert dc == pytest.approx(50 / (50 + 50 + r_dc), rel=1e-9)
    assert np.sum(volts) * (time[1] - time[0]) == pytest.approx(0.8 * ui * dc, rel=1e-6)

    # 35 cm of FR4 is about 2.3 ns, nothing arrives before 2 ns
    assert np.max(np.abs(volts[time < 2e-9])) < 1e-3 * volts.max()
    assert 2.2e-9 < time[np.argmax(volts)] < 3.2e-9


def test_source_resistance_scales_response():
    time, low = channels.pulse_response("short", 400e-12, source_resistance=25.0)
    _, high = channels.pulse_response("short", 400e-12, source_resistance=100.0)
    assert low.max() > 1.3 * high.max()


def test_netlist_elements(tmp_path):
    for name in NAMES:
        path = channels.build(name, tmp_path)
        text = path.read_text().splitlines()
        assert text[0].startswith("* ") and "voltlaunch.channels" in text[0]
        assert text[1] == f".subckt chan_{name} INP INN OUTP OUTN"
        assert text[-1] == f".ends chan_{name}"
        names = []
        for row in text[2:-1]:
            fields = row.split()
            assert re.fullmatch(r"[rlck]\w+", fields[0]), row
            assert len(fields) == 4, row
            names.append(fields[0])
            if fields[0][0] == "k":
                assert 0 < float(fields[3]) < 1, row
            else:
                assert float(fields[3]) > 0, row
        assert len(names) == len(set(names)) == channels.element_count(name)
        nodes = {field for row in text[2:-1] if row[0] != "k" for field in row.split()[1:3]}
        assert {"INP", "INN", "OUTP", "OUTN", "0"} <= nodes
        assert (tmp_path / f"chan_{name}.s4p").exists()


def test_pad_capacitance_at_both_ends(tmp_path):
    text = channels.build("short", tmp_path).read_text()
    for port in ("INP", "INN", "OUTP", "OUTN"):
        assert re.search(rf"^c\w+ {port} 0 2e-13$", text, re.M), port


def test_ladder_cutoff_and_sections():
    omega = 2 * np.pi * np.array([10e9])
    sections = 0
    for name in NAMES:
        for part in channels.CHANNELS[name].parts:
            if not isinstance(part, channels.Line):
                continue
            rows = channels.line_sections(part, channels.skin_scale(name))
            for series, shunt in rows:
                ind = series.impedance(omega, "odd").imag / omega
                cap = shunt.admittance(omega, "odd").imag / omega
                assert 1 / (np.pi * np.sqrt(ind * cap))[0] > 10e9
            if name == "long":
                sections += len(rows)
    assert 70 <= sections <= 90


def test_differential_impedance():
    omega = 2 * np.pi * np.array([F_REF])
    for name in NAMES:
        for part in channels.CHANNELS[name].parts:
            if isinstance(part, channels.Line):
                rows = channels.line_sections(part, channels.skin_scale(name))
                series = sum(s.impedance(omega, "odd") for s, _ in rows)
                shunt = sum(y.admittance(omega, "odd") for _, y in rows)
                z_diff = 2 * abs(np.sqrt(series / shunt))[0]
                assert z_diff == pytest.approx(2 * part.z_odd, rel=0.1), part.name
                if part.z_odd == 50.0:
                    assert 90 < z_diff < 110


def test_touchstone_matches_ladder(tmp_path):
    channels.build("long", tmp_path)
    network = skrf.Network(str(tmp_path / "chan_long.s4p"))
    freqs = network.f
    pick = [np.argmin(np.abs(freqs - f)) for f in (100e6, F_REF, 2.5e9)]
    mixed = network.copy()
    mixed.se2gmm(p=2)
    assert np.allclose(mixed.s[pick, 1, 0], channels.sdd21("long", freqs[pick]), rtol=1e-5)
    through_p = network.s[pick, 2, 0]
    assert np.all(np.abs(through_p) > np.abs(network.s[pick, 3, 0]))
    assert np.all(np.linalg.svd(network.s, compute_uv=False) <= 1 + 1e-9)


def test_unknown_channel_raises(tmp_path):
    with pytest.raises(KeyError):
        channels.build("nochannel", tmp_path)
    with pytest.raises(KeyError):
        channels.sdd21("nochannel", [F_REF])
    with pytest.raises(KeyError):
        channels.pulse_response("nochannel", 400e-12)
    assert not list(tmp_path.iterdir())


def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(RuntimeError):
        channels.run_ngspice("* broken\nx1 a b c d nochannel\n.control\nset num_threads=1\nrun\n.endc\n.end\n",
                             tmp_path)


def test_garbled_wrdata_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e-12 0.5\n2e-12\n")
    with pytest.raises(ValueError):
        channels.read_wrdata(path, 2)
    path.write_text("1e-12 0.5 0.1\n2e-12 0.4 0.1\n")
    with pytest.raises(RuntimeError):
        channels.read_wrdata(path, 2)
