import re
import subprocess

import pytest

from voltlaunch import fetcards, kit


@pytest.fixture(scope="module")
def fets():
    return fetcards.read_kit(kit.pdk_root() / "sky130A/libs.tech/combined/continuous/models_fet.spice")


def header(tmp_path, corner="ff", mismatch=False):
    text = kit.corner_header(corner)
    if mismatch:
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


# numbers

@pytest.mark.parametrize("text, value", [("0.42", 0.42), ("420000u", 0.42), ("1meg", 1e6), ("2M", 2e-3),
                                         ("1e-6", 1e-6), ("-3k", -3e3), (".5", 0.5)])
def test_numbers_with_suffixes(text, value):
    assert fetcards.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{w}", "abc", "", "0,42", "1.2.3"])
def test_garbled_numbers_are_none(text):
    assert fetcards.number(text) is None


# the kit's subcircuits

def test_kit_cards_depend_on_width_and_fingers(fets):
    nfet = fets["sky130_fd_pr__nfet_01v8"]
    assert nfet.model == "nshort_model"
    assert len(nfet.cards) == 48
    assert {"w", "nf"} <= set(nfet.card_params())
    assert "l" not in nfet.card_params()


def test_kit_without_the_transistor_fails(tmp_path):
    path = tmp_path / "models_fet.spice"
    path.write_text(".subckt nokit_nfet d g s b\n.ends\n")
    with pytest.raises(fetcards.CardError, match="not in"):
        fetcards.read_kit(path)
    with pytest.raises(OSError):
        fetcards.read_kit(tmp_path / "missing.spice")


# instances

NETLIST = """* cell
.subckt cell a y vdd vss
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1 m=2
XN2 y a vss vss sky130_fd_pr__nfet_01v8 w=420000u
* held between a line and its continuation
+ l=150000u
XN3 y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XB a y inv
.ends
"""


def test_instances_become_m_elements_on_shared_sets(fets):
    cards = fetcards.Cards(fets)
    text = cards.netlist(NETLIST)
    lines = text.splitlines()
    assert cards.shared == 4 and cards.kept == 1
    assert len(cards.sets) == 3
    n1 = next(line for line in lines if line.startswith("MXN1 "))
    n2 = next(line for line in lines if line.startswith("MXN2 "))
    n3 = next(line for line in lines if line.startswith("MXN3 "))
    assert n1.split()[5] == n2.split()[5] == "vl_nfet_01v8_w0p42"
    assert n3.split()[5] == "vl_nfet_01v8_w0p84"
    assert n1.endswith(" m=2") and " m=" not in n2
    assert "l = {(0.15)}" in n2 and "ad = {(0.1)}" in n1 and "ad = {(0)}" in n2
    assert "delvto = {(sw_vth0_sky130_fd_pr__nfet_01v8+" in n1
    assert lines.index("* held between a line and its continuation") == lines.index(n2) + 1
    assert "XP2 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15" in lines
    assert "XB a y inv" in lines


def test_cards_carry_the_instance_width(fets):
    cards = fetcards.Cards(fets)
    cards.netlist(NETLIST)
    text = cards.text()
    assert text.count(".model vl_nfet_01v8_w0p42.") == 48
    assert text.count(".model vl_pfet_01v8_hvt_w1.") == 48
    narrow = next(line for line in text.splitlines() if line.startswith(".model vl_nfet_01v8_w0p42.1 "))
    wide = next(line for line in text.splitlines() if line.startswith(".model vl_nfet_01v8_w0p84.1 "))
    assert "rsh = {(89.1*(1)/(0.42)+443.5)}" in narrow
    assert "rsh = {(89.1*(1)/(0.84)+443.5)}" in wide


def test_unknown_instance_parameter_stays_on_the_kit(fets):
    cards = fetcards.Cards(fets)
    line = "XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nokit=1"
    assert cards.netlist(line).strip() == line
    assert cards.kept == 1 and cards.shared == 0


# decks

def deck_with(tmp_path, head):
    cell = tmp_path / "cell.spice"
    cell.write_text(NETLIST.replace("w={wp}", "w=2"))
    deck = tmp_path / "bench.sp"
    deck.write_text(f"* bench\n.include {head}\n.include {cell}\nxc in out vdd 0 cell\n.end\n")
    return deck, cell


def test_deck_includes_the_cards_after_its_header(tmp_path):
    deck, cell = deck_with(tmp_path, header(tmp_path))
    before = cell.read_text()
    cards = fetcards.share(deck)
    lines = deck.read_text().splitlines()
    assert lines[0] == "* bench"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2].endswith("fetcards/bench/cards.spice")
    copy = lines[3].split()[1]
    assert "MXN1 " in open(copy).read()
    assert cell.read_text() == before
    assert cards.shared == 5 and cards.kept == 0


def test_deck_with_mismatch_or_without_header_stays(tmp_path):
    deck, _ = deck_with(tmp_path, header(tmp_path, mismatch=True))
    text = deck.read_text()
    assert fetcards.share(deck) is None
    assert deck.read_text() == text
    deck, _ = deck_with(tmp_path, tmp_path / "cell.spice")
    assert fetcards.share(deck) is None


def test_missing_include_fails(tmp_path):
    deck, cell = deck_with(tmp_path, header(tmp_path))
    cell.unlink()
    with pytest.raises(fetcards.CardError, match="missing include"):
        fetcards.share(deck)


# the same operating point and edge on the kit's subcircuits and on shared cards

BENCH = """* inverter pair
.include {header}
.subckt inv a y vdd
XN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82 m=2
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XL y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
.ends
vdd vdd 0 1.8
vin a 0 pulse(0 1.8 50p 40p 40p 300p 800p)
x1 a b vdd inv
x2 b c vdd inv
c1 c 0 5f
.option klu reltol=1e-6 vntol=1e-9
.control
set num_threads=1
op
print v(b) v(c) i(vdd)
tran 1p 600p
meas tran tedge when v(c)=0.9 rise=1
.endc
.end
"""


def run_bench(folder, head, shared):
    folder.mkdir()
    deck = folder / "bench.sp"
    deck.write_text(BENCH.format(header=head))
    if shared:
        assert fetcards.share(deck).shared == 3
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(v\(\w\)|i\(vdd\)|tedge)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert set(values) == {"v(b)", "v(c)", "i(vdd)", "tedge"}, result.stdout + result.stderr
    return {key: float(value) for key, value in values.items()}


def test_shared_cards_give_the_kit_answer(tmp_path):
    head = header(tmp_path, "ff")
    kit_run = run_bench(tmp_path / "kit", head, shared=False)
    shared_run = run_bench(tmp_path / "shared", head, shared=True)
    assert 0.05 < kit_run["v(b)"] < 0.2 or 1.6 < kit_run["v(b)"] < 1.9
    for key in ("v(b)", "v(c)"):
        assert shared_run[key] == pytest.approx(kit_run[key], abs=1e-9)
    assert shared_run["i(vdd)"] == pytest.approx(kit_run["i(vdd)"], rel=1e-6, abs=1e-15)
    assert shared_run["tedge"] == pytest.approx(kit_run["tedge"], abs=1e-15)
