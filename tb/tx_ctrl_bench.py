"""cocotb testbench of tx_ctrl, with the calibration comparator answered from the segment R tables."""

import os
import random
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer

from voltlaunch import prbs, rtables
from voltlaunch.ports import SEGMENTS, TAPS, select_index

ROOT = Path(__file__).resolve().parent.parent
TABLES = Path(os.environ.get("LOGIC_RTABLES", rtables.CASES))

ADDR_CONTROL, ADDR_SHORT, ADDR_LONG, ADDR_TRIM, ADDR_STATUS, ADDR_CODES = range(6)
PRESET_SHORT, PRESET_LONG, PRESET_OFF = range(3)
PATTERN_PRBS7, PATTERN_PRBS9, PATTERN_CLOCK, PATTERN_EIGHTS, PATTERN_USER = range(5)
IDLE, RESET, CAL, LOAD, ENABLE, DATA, FAIL = range(7)

R_REF = 1200.0
R_OUT_OF_RANGE = 600.0
BRING_UP_CLOCKS = 4000

# calibration controls of the replica, the reference switch and the comparator
FRONT_END = ("rep_pu_en", "rep_pd_en", "zq_en", "tap_sel", "cmp_clk", "cal_busy")
QUIET_WITHIN = 3
QUIET_CLOCKS = 600
ALL_SELECTS = (1 << SEGMENTS * len(TAPS)) - 1

# idle set: cancel pairs only, segments 0 to 11 on +main and 12 to 23 on -main
IDLE_SELECTS = sum(1 << select_index(segment, "MAIN_T" if segment < 12 else "MAIN_C") for segment in range(SEGMENTS))


def stored_presets():
    text = (ROOT / "rtl" / "tx_presets.svh").read_text()
    values = dict(re.findall(r"localparam logic \[4:0\] (\w+) = 5'd(\d+);", text))
    return {which: tuple(int(values[f"{which}_{tap}"]) for tap in ("PRE", "MAIN", "POST", "CANCEL"))
            for which in ("SHORT", "LONG")}


def preset_word(pre, main, post, cancel):
    return pre | main << 8 | post << 16 | cancel << 24


def expected_selects(pre, main, post, cancel):
    """Reference map of leg P, with the idle set when the counts do not add up to 24."""
    if pre + main + post + 2 * cancel != SEGMENTS:
        return IDLE_SELECTS
    taps = ["PRE_C"] * pre + ["MAIN_T"] * (main + cancel) + ["MAIN_C"] * cancel + ["POST_C"] * post
    return sum(1 << select_index(segment, tap) for segment, tap in enumerate(taps))


def legal_presets():
    for cancel in range(SEGMENTS // 2 + 1):
        for pre in range(SEGMENTS - 2 * cancel + 1):
            for main in range(SEGMENTS - 2 * cancel - pre + 1):
                yield pre, main, SEGMENTS - 2 * cancel - pre - main, cancel


def segments_with_two_on(selects):
    mask = (1 << len(TAPS)) - 1
    return [segment for segment in range(SEGMENTS)
            if bin((selects >> (segment * len(TAPS))) & mask).count("1") > 1]


def tap_counts(selects):
    """Selects on for each tap line, over all 24 segments."""
    return {tap: sum((selects >> select_index(segment, tap)) & 1 for segment in range(SEGMENTS)) for tap in TAPS}


def idle_problems(dut):
    """What keeps sel and sel_b from being the idle set, empty when they are."""
    sel, sel_b = int(dut.sel.value), int(dut.sel_b.value)
    problems = []
    counts = tap_counts(sel)
    if counts != {"PRE_T": 0, "PRE_C": 0, "MAIN_T": 12, "MAIN_C": 12, "POST_T": 0, "POST_C": 0}:
        problems.append(f"selects on a tap {counts}")
    if sel != IDLE_SELECTS:
        problems.append("not the idle set")
    if sel_b != sel ^ ALL_SELECTS:
        problems.append("sel_b not the complement of sel")
    return problems


class SelectWatch:
    """Every change of sel and sel_b, checked for a segment with two selects on across the change.

    A segment that moves from one tap to another on a single edge overlaps in
    hardware, because its two selects switch with different delays, so the
    selects before and after each change are checked together.
    """

    def __init__(self, dut):
        self.dut = dut
        self.history = [int(dut.sel.value)]
        self.overlaps = []
        self.mismatches = []
        self.tasks = [cocotb.start_soon(self.watch(dut.sel, "sel", True)),
                      cocotb.start_soon(self.watch(dut.sel_b, "sel_b", False)),
                      cocotb.start_soon(self.complement())]

    async def watch(self, signal, label, on):
        previous = int(signal.value) if on else int(signal.value) ^ ALL_SELECTS
        while True:
            await signal.value_change
            value = int(signal.value) if on else int(signal.value) ^ ALL_SELECTS
            if segments_with_two_on(previous | value):
                self.overlaps.append((label, previous, value))
            if on:
                self.history.append(value)
            previous = value

    async def complement(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_word)
            await ReadOnly()
            if int(dut.sel.value) ^ int(dut.sel_b.value) != ALL_SELECTS:
                self.mismatches.append(int(dut.sel.value))

    def finish(self):
        for task in self.tasks:
            task.cancel()
        assert not self.overlaps, f"{len(self.overlaps)} times a segment had two selects on"
        assert not self.mismatches, f"sel_b not the complement of sel at {len(self.mismatches)} clocks"


class Comparator:
    """Replica node and StrongARM decision from the R tables of one corner."""

    def __init__(self, dut, corner="tt", r_ref=R_REF):
        self.dut = dut
        self.table = rtables.read_table(rtables.table_path(corner, TABLES))
        self.r_ref = r_ref
        self.answering = True
        self.decisions = 0
        self.task = cocotb.start_soon(self.run())

    def node(self):
        dut = self.dut
        conductance = {"pu": 0.0, "ref": 0.0, "pd": 0.0}
        if int(dut.rep_pu_en.value):
            conductance["pu"] = 1 / self.table["pu"][int(dut.pu_trim.value)]
        if int(dut.zq_en.value):
            conductance["ref"] = 1 / self.r_ref
        if int(dut.rep_pd_en.value):
            conductance["pd"] = 1 / self.table["pd"][int(dut.pd_trim.value)]
        total = sum(conductance.values())
        return conductance["pu"] / total if total else 0.0

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            self.decisions += 1
            await Timer(2, "ns")
            if not self.answering:
                continue
            tap = self.table["tap2"] if int(dut.tap_sel.value) else self.table["tap1"]
            dut.cmp_q.value = int(self.node() > tap)
            await Timer(1, "ns")
            dut.cmp_valid.value = 1
            await FallingEdge(dut.cmp_clk)
            await Timer(2, "ns")
            dut.cmp_valid.value = 0

    def expected_codes(self, pu_found):
        """Codes that a search MSB first reaches with this comparator's decisions, the pull-down
        against the pull-up found.

        The segment's code is split, coarse bits on top, so the nearest code over all 512 can lie
        in another coarse setting than the one the search decides on.
        """
        pu, pd = self.table["pu"], self.table["pd"]
        expected_pu = search(lambda code: self.r_ref / (pu[code] + self.r_ref) <= self.table["tap1"])
        expected_pd = search(lambda code: pd[code] / (pu[pu_found] + pd[code]) > self.table["tap2"])
        return expected_pu, expected_pd


def search(keep, bits=9):
    code = 0
    for bit in reversed(range(bits)):
        if keep(code | 1 << bit):
            code |= 1 << bit
    return code


class Lane:
    def __init__(self, dut):
        self.dut = dut

    async def reset(self):
        dut = self.dut
        cocotb.start_soon(Clock(dut.clk_word, 12.8, "ns").start())
        cocotb.start_soon(Clock(dut.clk_half, 6.4, "ns").start())
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.tx_word.value = 0
        dut.cmp_valid.value = 0
        dut.cmp_q.value = 0
        await ClockCycles(dut.clk_word, 4)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk_word, 4)

    async def write(self, addr, value):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_addr.value = addr
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_word)
        dut.reg_write.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_addr.value = addr
        await Timer(1, "ns")
        return int(dut.reg_rdata.value)

    async def control(self, enable=1, pattern=PATTERN_PRBS7, preset=PRESET_SHORT, recal=0):
        await self.write(ADDR_CONTROL, enable | pattern << 1 | preset << 4 | recal << 8)

    async def wait_state(self, states, clocks=BRING_UP_CLOCKS):
        dut = self.dut
        for _ in range(clocks):
            await RisingEdge(dut.clk_word)
            await ReadOnly()
            if int(dut.seq_state.value) in states:
                return int(dut.seq_state.value)
        raise AssertionError(f"sequencer still in state {int(dut.seq_state.value)} after {clocks} clocks")

    async def halves(self, count):
        """d16 at the middle of each half-word slot, from the clock after the call."""
        dut = self.dut
        found = []
        for _ in range(count):
            await RisingEdge(dut.clk_half)
            found.append(int(dut.d16.value))
        return found

    async def words_sent(self, count):
        """Words rebuilt from d16 from the first non-zero half on, low half first."""
        halves = await self.halves(2 * count + 16)
        first = next((index for index, half in enumerate(halves) if half), None)
        assert first is not None, "d16 stayed at zero"
        halves = halves[first:first + 2 * count]
        assert len(halves) == 2 * count, "too few halves after the first word"
        return [halves[2 * index] | halves[2 * index + 1] << 16 for index in range(count)]

    async def bring_up(self, pattern=PATTERN_PRBS7, preset=PRESET_SHORT):
        await self.control(enable=1, pattern=pattern, preset=preset)
        state = await self.wait_state({DATA, FAIL})
        assert state == DATA, "bring-up ended in FAIL"


async def start(dut, corner="tt", r_ref=R_REF):
    lane = Lane(dut)
    await lane.reset()
    return lane, Comparator(dut, corner, r_ref)


def codes_near_expected(dut, comparator):
    """Both trim codes within one step of what the comparator model expects."""
    expected_pu, expected_pd = comparator.expected_codes(int(dut.pu_trim.value))
    assert abs(int(dut.pu_trim.value) - expected_pu) <= 1
    assert abs(int(dut.pd_trim.value) - expected_pd) <= 1


# Reset

@cocotb.test()
async def reset_values(dut):
    lane, _ = await start(dut)
    stored = stored_presets()
    assert await lane.read(ADDR_SHORT) == preset_word(*stored["SHORT"])
    assert await lane.read(ADDR_LONG) == preset_word(*stored["LONG"])
    assert await lane.read(ADDR_CONTROL) == 0
    assert await lane.read(ADDR_TRIM) == 0
    status = await lane.read(ADDR_STATUS)
    assert status & 0xff == 0, f"status {status:#x} after reset"
    assert not idle_problems(dut), idle_problems(dut)
    for name in ("d16", "drv_en", "cmp_clk", "rep_pu_en", "rep_pd_en", "zq_en", "cal_busy", "cal_done",
                 "cal_fail", "seq_state"):
        assert int(getattr(dut, name).value) == 0, f"{name} not 0 after reset"


# Patterns

async def check_pattern(dut, pattern, reference):
    lane, _ = await start(dut)
    await lane.bring_up(pattern=pattern)
    sent = await lane.words_sent(12)
    for index, (got, expected) in enumerate(zip(sent, reference)):
        assert got == expected, f"word {index}: {got:#010x}, expected {expected:#010x}"


@cocotb.test()
async def pattern_prbs7(dut):
    await check_pattern(dut, PATTERN_PRBS7, prbs.words(prbs.prbs7(32 * 12), 12))


@cocotb.test()
async def pattern_prbs9(dut):
    await check_pattern(dut, PATTERN_PRBS9, prbs.words(prbs.prbs9(32 * 12), 12))


@cocotb.test()
async def pattern_clock(dut):
    await check_pattern(dut, PATTERN_CLOCK, prbs.words([1, 0] * 16 * 12, 12))


@cocotb.test()
async def pattern_eight_ones_eight_zeros(dut):
    await check_pattern(dut, PATTERN_EIGHTS, prbs.words(([1] * 8 + [0] * 8) * 2 * 12, 12))


@cocotb.test()
async def pattern_change_at_word_boundary(dut):
    lane, _ = await start(dut)
    await lane.bring_up(pattern=PATTERN_PRBS7)
    capture = cocotb.start_soon(lane.words_sent(24))
    await ClockCycles(dut.clk_word, 9)
    await Timer(3.3, "ns")
    await lane.control(pattern=PATTERN_PRBS9)
    sent = await capture
    seven = prbs.words(prbs.prbs7(32 * 24), 24)
    nine = prbs.words(prbs.prbs9(32 * 24), 24)
    switch = next((index for index, word in enumerate(sent) if word != seven[index]), None)
    assert switch is not None and 0 < switch < 24, "the pattern did not change"
    assert sent[switch:] == nine[switch:], f"mixed or misaligned words from word {switch} on"


# User word

async def drive_words(dut, words):
    """Each word on tx_word from a falling edge of the word clock to the next."""
    for word in words:
        await FallingEdge(dut.clk_word)
        dut.tx_word.value = word


async def word_slots(dut, count):
    """tx_word at each rising edge of the word clock, with the low and high half of d16 that follow it."""
    slots = []
    given = low = None
    while len(slots) < count:
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        if given is not None:
            slots.append((given, low, int(dut.d16.value)))
        given = int(dut.tx_word.value)
        await FallingEdge(dut.clk_word)
        await ReadOnly()
        low = int(dut.d16.value)
    return slots


@cocotb.test()
async def user_word_sent_in_order(dut):
    lane, _ = await start(dut)
    generator = random.Random(5)
    words = [1 << bit for bit in range(32)] + [0xffff0000, 0x0000ffff, 0x80000001]
    words += [generator.getrandbits(32) for _ in range(40)]
    await lane.control(pattern=PATTERN_USER)
    assert await lane.read(ADDR_CONTROL) == 1 | PATTERN_USER << 1

    # tx_word changes from the start, and nothing of it may reach d16 before DATA
    driver = cocotb.start_soon(drive_words(dut, words * 200))
    early = []
    while True:
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        state = int(dut.seq_state.value)
        if state in (DATA, FAIL):
            break
        if int(dut.d16.value):
            early.append(state)
    assert state == DATA, "bring-up ended in FAIL"
    assert not early, f"d16 not zero before DATA, in states {sorted(set(early))}"

    slots = await word_slots(dut, 3 * len(words))
    driver.cancel()
    given = [word for word, _, _ in slots]
    first = words.index(given[0])
    assert given == (words * 4)[first:first + len(given)], "tx_word did not step through the list"
    sent = [(half >> line) & 1 for _, low, high in slots for half in (low, high) for line in range(16)]
    expected = [(word >> bit) & 1 for word in given for bit in range(32)]
    wrong = [n for n in range(len(expected)) if sent[n] != expected[n]]
    assert not wrong, (f"{len(wrong)} of {len(expected)} bits wrong, first in word {wrong[0] // 32}: "
                       f"{slots[wrong[0] // 32][1] | slots[wrong[0] // 32][2] << 16:#010x} for "
                       f"{given[wrong[0] // 32]:#010x}")


# Segment map

@cocotb.test()
async def segment_map_every_legal_preset(dut):
    lane, _ = await start(dut)
    await lane.bring_up(preset=PRESET_SHORT)
    illegal = [(0, 15, 9, 1), (1, 15, 7, 0), (31, 0, 0, 0), (0, 24, 0, 31), (24, 0, 0, 0), (31, 31, 28, 31)]
    missed = []
    for counts in [*legal_presets(), *illegal]:
        await lane.write(ADDR_SHORT, preset_word(*counts))
        await ClockCycles(dut.clk_word, 3)
        await ReadOnly()
        sel, sel_b = int(dut.sel.value), int(dut.sel_b.value)
        sum_ok = bool(int(dut.segmap.sum_ok.value))
        if (sel != expected_selects(*counts) or sel_b != sel ^ ALL_SELECTS
                or sum_ok != (sum(counts) + counts[3] == SEGMENTS)):
            missed.append(counts)
    assert not missed, f"{len(missed)} presets mapped wrongly, first {missed[0]}"


@cocotb.test()
async def preset_written_while_data_flows(dut):
    lane, _ = await start(dut)
    await lane.bring_up(preset=PRESET_LONG)
    watch = SelectWatch(dut)
    capture = cocotb.start_soon(lane.halves(400))

    stored = stored_presets()
    assert stored["LONG"] != stored["SHORT"], "switching between the stored presets would change nothing"
    await lane.control(preset=PRESET_SHORT)
    await lane.control(preset=PRESET_OFF)
    await ClockCycles(dut.clk_word, 3)
    for counts in [(2, 16, 6, 0), (0, 10, 0, 7), (6, 18, 0, 0), (0, 0, 24, 0), (3, 11, 4, 3)]:
        await lane.write(ADDR_SHORT, preset_word(*counts))
        await lane.control(preset=PRESET_SHORT)
        await lane.control(preset=PRESET_LONG)
    await lane.control(preset=PRESET_SHORT)
    await ClockCycles(dut.clk_word, 4)
    await ReadOnly()
    final = int(dut.sel.value)
    halves = await capture
    watch.finish()
    assert final == expected_selects(3, 11, 4, 3)
    assert int(dut.seq_state.value) == DATA
    first = next(index for index, half in enumerate(halves) if half)
    bits = [(half >> line) & 1 for half in halves[first:] for line in range(16)]
    broken = [n for n in range(7, len(bits)) if bits[n] != bits[n - 6] ^ bits[n - 7]]
    assert not broken, f"PRBS7 broken at {len(broken)} of {len(bits)} bits while the preset changed"


# Idle set

@cocotb.test()
async def idle_selects_in_reset_cal_and_fail(dut):
    lane, comparator = await start(dut)
    watch = SelectWatch(dut)
    checked = set()
    problems = []

    # on leaving LOAD, ENABLE or DATA the break clock and then the idle set follow on the next two edges
    async def monitor():
        since_active = 3
        while True:
            await RisingEdge(dut.clk_word)
            await ReadOnly()
            state = int(dut.seq_state.value)
            if state in (LOAD, ENABLE, DATA):
                since_active = 0
                continue
            since_active += 1
            if since_active > 2:
                checked.add(state)
                problems.extend(f"state {state}: {problem}" for problem in idle_problems(dut))
                if int(dut.drv_en.value):
                    problems.append(f"state {state}: drv_en high")

    task = cocotb.start_soon(monitor())
    await lane.bring_up()
    await ClockCycles(dut.clk_word, 4)

    comparator.answering = False
    await lane.control(recal=1)
    await lane.wait_state({FAIL})
    await ClockCycles(dut.clk_word, 20)
    assert int(dut.seq_state.value) == FAIL and int(dut.cal_fail.value) == 1

    await lane.control(enable=0)
    await ClockCycles(dut.clk_word, 6)
    task.cancel()
    watch.finish()
    assert checked == {IDLE, RESET, CAL, FAIL}, f"checked in states {sorted(checked)}"
    assert not problems, f"{len(problems)} clocks off the idle set, first {problems[0]}"


@cocotb.test()
async def idle_to_preset_break_before_make(dut):
    lane, _ = await start(dut)
    stored = stored_presets()
    for preset, counts in ((PRESET_SHORT, stored["SHORT"]), (PRESET_LONG, stored["LONG"]), (PRESET_OFF, (0, 10, 0, 7))):
        watch = SelectWatch(dut)
        await lane.bring_up(preset=preset)
        await ClockCycles(dut.clk_word, 4)
        await lane.control(enable=0, preset=preset)
        await ClockCycles(dut.clk_word, 4)
        watch.finish()
        active = expected_selects(*counts)
        kept = active & IDLE_SELECTS
        assert kept not in (active, IDLE_SELECTS), f"preset {counts} needs no break clock"
        assert watch.history == [IDLE_SELECTS, kept, active, kept, IDLE_SELECTS], (
            f"preset {counts}: {len(watch.history)} select sets, expected idle, kept, preset, kept, idle")


# Calibration

async def check_calibration(dut, corner):
    lane, comparator = await start(dut, corner)
    await lane.bring_up()
    assert int(dut.cal_done.value) == 1 and int(dut.cal_fail.value) == 0
    pu, pd = int(dut.pu_trim.value), int(dut.pd_trim.value)
    expected_pu, expected_pd = comparator.expected_codes(pu)
    codes = await lane.read(ADDR_CODES)
    assert codes == pu | pd << 16
    assert abs(pu - expected_pu) <= 1, f"{corner}: pull-up code {pu}, expected {expected_pu}"
    assert abs(pd - expected_pd) <= 1, f"{corner}: pull-down code {pd}, expected {expected_pd}"
    dut._log.info("%s: pu %d (expected %d), pd %d (expected %d), %d decisions",
                  corner, pu, expected_pu, pd, expected_pd, comparator.decisions)


@cocotb.test()
async def calibration_tt(dut):
    await check_calibration(dut, "tt")


@cocotb.test()
async def calibration_ss(dut):
    await check_calibration(dut, "ss")


@cocotb.test()
async def calibration_ff(dut):
    await check_calibration(dut, "ff")


@cocotb.test()
async def calibration_600_ohm_fails(dut):
    lane = Lane(dut)
    await lane.reset()
    outcomes = {}
    for corner in ("tt", "ss", "ff"):
        comparator = Comparator(dut, corner, R_OUT_OF_RANGE)
        await lane.control(enable=1, recal=1)
        state = await lane.wait_state({DATA, FAIL})
        outcomes[corner] = (state, int(dut.cal_done.value), int(dut.cal_fail.value), int(dut.pu_trim.value))
        comparator.task.cancel()
        await lane.control(enable=0)
    flagged = all(state == FAIL and fail for state, _, fail, _ in outcomes.values())
    print(f"cal_fail_flagged = {int(flagged)}", flush=True)
    assert flagged, f"600 ohm outcomes (state, done, fail, pu): {outcomes}"
    assert all(pu == 511 for *_, pu in outcomes.values())


@cocotb.test()
async def calibration_comparator_silent(dut):
    lane, comparator = await start(dut)
    comparator.answering = False
    await lane.control()
    state = await lane.wait_state({DATA, FAIL})
    await ClockCycles(dut.clk_word, 2)
    assert state == FAIL
    assert int(dut.cal_fail.value) == 1 and int(dut.cal_done.value) == 1
    assert int(dut.cmp_clk.value) == 0 and int(dut.rep_pu_en.value) == 0 and int(dut.zq_en.value) == 0
    assert comparator.decisions == 1
    assert not idle_problems(dut), idle_problems(dut)
    assert int(dut.drv_en.value) == 0


@cocotb.test()
async def reset_during_calibration(dut):
    lane, comparator = await start(dut)
    await lane.control()
    await lane.wait_state({CAL})
    for _ in range(200):
        await RisingEdge(dut.clk_word)
        if comparator.decisions >= 5:
            break
    assert int(dut.cal_busy.value) == 1
    await FallingEdge(dut.clk_word)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    for name in ("cal_busy", "cal_done", "cal_fail", "cmp_clk", "rep_pu_en", "rep_pd_en", "zq_en",
                 "pu_trim", "pd_trim", "seq_state", "drv_en"):
        assert int(getattr(dut, name).value) == 0, f"{name} not cleared by reset"
    await ClockCycles(dut.clk_word, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_word, 3)
    await lane.bring_up()
    codes_near_expected(dut, comparator)


@cocotb.test()
async def recalibration_restarts(dut):
    lane, comparator = await start(dut, "ss")
    await lane.control()
    for _ in range(BRING_UP_CLOCKS):
        await RisingEdge(dut.clk_word)
        if comparator.decisions >= 12:
            break
    assert int(dut.tap_sel.value) == 1, "not yet in the pull-down step"
    await lane.control(recal=1)
    await lane.wait_state({CAL})
    restarted = comparator.decisions
    state = await lane.wait_state({DATA, FAIL})
    assert state == DATA
    codes_near_expected(dut, comparator)
    assert comparator.decisions - restarted in (18, 19, 20)


def front_end_on(dut):
    return [name for name in FRONT_END if int(getattr(dut, name).value)]


async def decisions_reached(dut, comparator, count, step):
    """Word clocks until the comparator has made `count` decisions with the search in `step`."""
    for _ in range(BRING_UP_CLOCKS):
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        if comparator.decisions >= count and int(dut.tap_sel.value) == step - 1:
            return
    raise AssertionError(f"no decision {count} in step {step}, {comparator.decisions} made")


async def front_end_stops(dut, comparator, states, clocks=QUIET_CLOCKS):
    """The front end goes quiet within QUIET_WITHIN word clocks and stays so while the sequencer is
    in `states`, at most `clocks` clocks; returns the clocks it stayed quiet."""
    for clock in range(1, QUIET_WITHIN + 1):
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        if not front_end_on(dut):
            break
    else:
        raise AssertionError(f"{front_end_on(dut)} still on {QUIET_WITHIN} word clocks after leaving CAL")

    decisions = comparator.decisions
    quiet = 0
    while quiet < clocks:
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        state = int(dut.seq_state.value)
        if state not in states:
            break
        assert not front_end_on(dut), f"{front_end_on(dut)} on again in state {state} after {quiet} clocks"
        assert not idle_problems(dut), idle_problems(dut)
        assert int(dut.drv_en.value) == 0, f"drv_en high in state {state}"
        quiet += 1
    assert comparator.decisions == decisions, f"{comparator.decisions - decisions} strobes after leaving CAL"
    return quiet


async def check_search_restarted(lane):
    status = await lane.read(ADDR_STATUS)
    assert status & 0b111 == 0, f"cal_busy, cal_fail, cal_done {status & 0b111:03b} after the stop"
    assert await lane.read(ADDR_CODES) == 0, "codes of the stopped search left on the trim buses"


@cocotb.test()
async def calibration_stops_when_disabled(dut):
    lane, comparator = await start(dut, "ss")
    await lane.control()
    for step in (1, 2):
        await decisions_reached(dut, comparator, comparator.decisions + 4 * step, step)
        assert int(dut.cal_busy.value) == 1, f"step {step}: not calibrating"
        await lane.control(enable=0)
        quiet = await front_end_stops(dut, comparator, {IDLE})
        assert quiet == QUIET_CLOCKS, f"step {step}: left IDLE after {quiet} clocks"
        await check_search_restarted(lane)
        await lane.control()
    await lane.wait_state({DATA, FAIL})
    assert int(dut.seq_state.value) == DATA
    codes_near_expected(dut, comparator)


@cocotb.test()
async def calibration_stops_on_recal(dut):
    lane, comparator = await start(dut, "ff")
    await lane.control()
    await decisions_reached(dut, comparator, 5, 1)
    await lane.control(recal=1)
    quiet = await front_end_stops(dut, comparator, {RESET})
    assert int(dut.seq_state.value) == CAL, f"state {int(dut.seq_state.value)} after RESET"
    assert quiet >= 12, f"quiet for {quiet} clocks of RESET"
    restarted = comparator.decisions
    state = await lane.wait_state({DATA, FAIL})
    assert state == DATA
    codes_near_expected(dut, comparator)
    assert comparator.decisions - restarted in (18, 19, 20)


@cocotb.test()
async def trim_override(dut):
    lane, _ = await start(dut)
    await lane.bring_up()
    pu, pd = int(dut.pu_trim.value), int(dut.pd_trim.value)
    await lane.write(ADDR_TRIM, 0x1a5 | 1 << 9 | 0x05a << 16 | 1 << 25)
    await Timer(1, "ns")
    assert (int(dut.pu_trim.value), int(dut.pd_trim.value)) == (0x1a5, 0x05a)
    await lane.write(ADDR_TRIM, 0x1a5 | 1 << 9 | 0x05a << 16)
    await Timer(1, "ns")
    assert (int(dut.pu_trim.value), int(dut.pd_trim.value)) == (0x1a5, pd)
    await lane.write(ADDR_TRIM, 0)
    await Timer(1, "ns")
    assert (int(dut.pu_trim.value), int(dut.pd_trim.value)) == (pu, pd)
    assert await lane.read(ADDR_CODES) == pu | pd << 16


# Sequencer

@cocotb.test()
async def sequencer_order(dut):
    lane, _ = await start(dut)
    order = [int(dut.seq_state.value)]
    violations = []
    await lane.control()
    for _ in range(BRING_UP_CLOCKS):
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        state = int(dut.seq_state.value)
        if not order or order[-1] != state:
            order.append(state)
        if int(dut.rep_pu_en.value) and state != CAL:
            violations.append(f"replica on in state {state}")
        if state not in (LOAD, ENABLE, DATA) and idle_problems(dut):
            violations.append(f"selects in state {state}: {idle_problems(dut)}")
        if int(dut.drv_en.value) != (state in (ENABLE, DATA)):
            violations.append(f"drv_en wrong in state {state}")
        if int(dut.d16.value) and state != DATA:
            violations.append(f"data in state {state}")
        if state == DATA:
            break
    assert order == [IDLE, RESET, CAL, LOAD, ENABLE, DATA], f"state order {order}"
    assert not violations, violations[:4]

    await lane.control(enable=0)
    await ClockCycles(dut.clk_word, 3)
    await ReadOnly()
    assert int(dut.seq_state.value) == IDLE
    assert not idle_problems(dut), idle_problems(dut)
    assert int(dut.drv_en.value) == 0


@cocotb.test()
async def sequencer_bad_preset_fails_load(dut):
    lane, _ = await start(dut)
    await lane.write(ADDR_SHORT, preset_word(0, 15, 9, 1))
    await lane.control()
    state = await lane.wait_state({DATA, FAIL})
    assert state == FAIL
    assert int(dut.cal_fail.value) == 0, "the calibration itself should have passed"
    assert not idle_problems(dut), idle_problems(dut)
    status = await lane.read(ADDR_STATUS)
    assert (status >> 5) & 7 == FAIL and (status >> 8) & 1 and not (status >> 9) & 1
