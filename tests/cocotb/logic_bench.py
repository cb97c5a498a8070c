# ----------------------------------------------------------------------------
# logic_bench.py    strobe_ctrl closed around the edge model, lanes included
# ----------------------------------------------------------------------------
# Lane 0 at offset 0 is the single-slave product; it takes dll_ctrl's slave
# code one update edge after the master code loads.
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from model.cocotb_loop import lane_code, read_codes, override_word, sequencer_state, write_register
from model.edge import CK_PER_UPDATE, EdgeModel
from model.lane import lane_code as model_lane_code
from model.table import COARSE_CODES, EDGES, TOP_POSITION, Code, CopyTable, scaled_fine
from model.trim_reading import trim_reading as model_trim_reading

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"

STATUS, MASTER, SLAVE, CONTROL, OVERRIDE = range(5)
FREEZE_MASTER = 1 << 0
FREEZE_SLAVE  = 1 << 1
OVERRIDE_ON   = 1 << 2
RESTART       = 1 << 3

STATE_COARSE = 1
STATE_TRIM   = 3

LOCK_LIMIT_US = 4.0
TAIL = 24


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# Line-bench fits of each corner (schematic)
TABLES = {"tt": "copy_table_tt_line.json", "ss": "copy_table_ss.json", "ff": "copy_table_ff.json"}


def corner_table(corner):
    return CopyTable.load(CASES / TABLES[corner])


def uniform_table(steps, code_zero=280.0, coarse_step=80.0, corner="uniform"):
    """Equal rise and fall, one coarse row for every trim, fine step per trim (ps)."""
    coarse = [code_zero + coarse_step * code for code in range(COARSE_CODES)]
    data = {"corner": corner, "coarse": {}, "fine": {}}
    for trim, step in zip(("00", "01", "10", "11"), steps):
        data["coarse"][trim] = {edge: coarse for edge in EDGES}
        row = [500.0 + step * code for code in range(21)]
        data["fine"][trim] = {"coarse": 2, **{edge: row for edge in EDGES}}
    return CopyTable(data)


def shifted(table, picoseconds):
    data = table.data
    for trim in data["coarse"].values():
        for edge in EDGES:
            trim[edge] = [value + picoseconds for value in trim[edge]]
    return CopyTable(data)


def steps_per_coarse(table, trim, coarse):
    """R, the coarse step at a code in mean fine steps of both edges."""
    key = f"{trim:02b}"
    upper = min(coarse + 1, COARSE_CODES - 1)
    lower = upper - 1
    step = sum(table.coarse[key, edge][upper] - table.coarse[key, edge][lower] for edge in EDGES) / 2
    fine = sum(table.fine_step(trim, edge) for edge in EDGES) / 2
    return step / fine


def all_lanes(dut):
    """rd_hold level that holds every lane."""
    return (1 << len(dut.rd_hold)) - 1


def code_near(table, target_ps, trim=1):
    """Both-copy code whose master delay is nearest the target."""
    codes = [Code.at_position(position, trim) for position in range(TOP_POSITION + 1)]
    return min(codes, key=lambda code: abs(table.master_delay(code, code) - target_ps))


# ----------------------------------------------------------------------------
# Loop around the model
# ----------------------------------------------------------------------------

class Loop:
    """Edge model driving pd_late from the codes at every update edge."""

    def __init__(self, dut, table, period_ps, name, offset_ps=0.0):
        self.dut = dut
        self.table = table
        self.name = name
        self.model = EdgeModel(table, offset_ps, period_ps)
        self.update_ps = 2 * round(CK_PER_UPDATE * period_ps / 2)
        self.samples = []

    @property
    def period_ps(self):
        return self.model.period_ps

    @period_ps.setter
    def period_ps(self, value):
        self.model.period_ps = float(value)

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.pd_late.value = 0
        dut.rd_hold.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        Clock(dut.clk_upd, self.update_ps, unit="ps").start(start_high=False)
        for _ in range(2):
            await FallingEdge(dut.clk_upd)
        dut.rst_n.value = 1
        cocotb.start_soon(self._drive())

    async def _drive(self):
        dut = self.dut
        last = None
        while True:
            await RisingEdge(dut.clk_upd)
            await ReadOnly()
            now = read_codes(dut)
            self.samples.append({
                "time_ps": get_sim_time("ps"),
                "a": [now.a.coarse, now.a.fine], "b": [now.b.coarse, now.b.fine], "trim_m": now.a.trim,
                "s": [now.s.coarse, now.s.fine], "trim_s": now.s.trim,
                "state": sequencer_state(dut),
                "late": int(dut.pd_late.value), "lock": int(dut.lock.value), "lol": int(dut.lol.value),
                "trim_fail": int(dut.trim_fail.value),
                "master_ps": self.model.master_ps(now), "error_ps": self.model.error_ps(now),
                "period_ps": self.model.period_ps,
            })
            late = self.model.update_cycle(last or now, now)
            last = now
            await Timer(self.update_ps // 4, unit="ps")
            dut.pd_late.value = int(late)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_upd)
        await ReadOnly()

    def save(self):
        folder = os.environ.get("LOGIC_BENCH_DIR")
        if folder:
            Path(folder, f"{self.name}.json").write_text(json.dumps({"table": self.table.corner,
                                                                     "samples": self.samples}))

    # ------------------------------------------------------------- checks --

    def series(self, name, start=0):
        return [sample[name] for sample in self.samples[start:]]

    def first_lock(self, start=0):
        return next((index for index, sample in enumerate(self.samples) if index >= start and sample["lock"]), None)

    def master_step_ps(self, sample):
        trim = sample["trim_m"]
        return sum(self.table.fine_step(trim, edge) for edge in EDGES)

    def assert_locked_at_half_period(self, tail=TAIL):
        """Lock held, lol low and the master within one master fine step of T/2 over the tail."""
        end = self.samples[-tail:]
        assert all(sample["lock"] for sample in end), f"{self.name}: lock not held over the last {tail} edges"
        assert not any(sample["lol"] for sample in end), f"{self.name}: lol high in lock"
        for sample in end:
            half = sample["period_ps"] / 2
            assert abs(sample["master_ps"] - half) <= 1.5 * self.master_step_ps(sample), \
                f"{self.name}: master {sample['master_ps']:.1f} ps is not at T/2 = {half:.1f} ps"
            assert sample["a"] == sample["b"], f"{self.name}: copies A and B differ in tracking"

    def assert_slave_follows(self):
        """Lane 0 holds the master code of the edge before, which it was sent."""
        last, sent = self.samples[-1], self.samples[-2]
        assert (last["s"], last["trim_s"]) == (sent["a"], sent["trim_m"]), \
            f"{self.name}: slave {last['s']}/{last['trim_s']} is not the master {sent['a']}/{sent['trim_m']}"

    def lock_time_us(self):
        first = self.first_lock()
        assert first is not None, f"{self.name}: no lock"
        return first * self.update_ps * 1e-6


async def locked_loop(dut, table, period_ps, name, cycles=240):
    loop = Loop(dut, table, period_ps, name)
    await loop.start()
    await loop.cycles(cycles)
    return loop


def kept_trim_checks(loop):
    """The kept trim reads nearest 16 within one step, and its fine range is within 15 %."""
    last = loop.samples[-1]
    coarse = last["a"][0]
    ratios = {trim: steps_per_coarse(loop.table, trim, coarse) for trim in range(4)}
    best = min(abs(value - 16) for value in ratios.values())
    kept = ratios[last["trim_m"]]
    assert abs(kept - 16) <= best + 1, f"{loop.name}: kept R {kept:.2f}, nearest {best + 16:.2f} ({ratios})"
    assert 0.85 <= 16 / kept <= 1.15, f"{loop.name}: fine range ratio {16 / kept:.3f} at the kept trim"


# ----------------------------------------------------------------------------
# Lock from reset
# ----------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], mhz=[400, 533])
async def lock_from_reset(dut, corner, mhz):
    loop = await locked_loop(dut, corner_table(corner), 1e6 / mhz, f"lock_from_reset_{corner}_{mhz}")
    loop.save()
    assert loop.lock_time_us() <= LOCK_LIMIT_US, f"{loop.name}: lock after {loop.lock_time_us():.2f} us"
    loop.assert_locked_at_half_period()
    assert not loop.samples[-1]["trim_fail"], f"{loop.name}: trim_fail raised"
    assert STATE_TRIM in loop.series("state"), f"{loop.name}: no trim ran"
    kept_trim_checks(loop)
    loop.assert_slave_follows()
    dut._log.info("%s: lock after %.3f us, trim %s", loop.name, loop.lock_time_us(), loop.samples[-1]["trim_m"])


# ----------------------------------------------------------------------------
# Trim that cannot succeed
# ----------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(factor=[1.5, 0.6])
async def trim_cannot_succeed(dut, factor):
    # Fine steps 1.5 or 0.6 times the typical ones put every R at 11.3 or
    # below, or at 21.7 or above
    table = CopyTable(scaled_fine(corner_table("tt").data, factor))
    loop = await locked_loop(dut, table, 2500.0, f"trim_cannot_succeed_{factor}", cycles=320)
    loop.save()
    coarse = loop.samples[-1]["a"][0]
    ratios = [steps_per_coarse(table, trim, coarse) for trim in range(4)]
    assert all(abs(value - 16) > 2 for value in ratios), f"case table reads 15 to 17: {ratios}"

    assert loop.samples[-1]["trim_fail"], f"{loop.name}: trim_fail low"
    loop.assert_locked_at_half_period()
    nearest = min(range(4), key=lambda trim: abs(ratios[trim] - 16))
    assert loop.samples[-1]["trim_m"] == nearest, \
        f"{loop.name}: tracking on trim {loop.samples[-1]['trim_m']}, nearest 16 is {nearest} ({ratios})"
    loop.assert_slave_follows()


# ----------------------------------------------------------------------------
# Trim readings at lock positions that the 2f search misread
# ----------------------------------------------------------------------------

def old_reading(ratio, beta, up):
    """R read with both copies at f for the lock and copy B alone for the reference."""
    return math.ceil(ratio - beta) if up else math.floor(ratio + beta)


@cocotb.test()
@cocotb.parametrize(case=[(17.5, 5, 1.25, False, 18, True), (15.2, 10, 1.6, True, 14, True),
                          (13.5, 5, 1.75, False, 15, False)])
async def trim_reading(dut, case):
    # Lock at h* = 2f + beta fine steps above coarse 4, where the 2f search read
    # 18, 14 and 15. Other settings sit 40 % away and are never accepted.
    ratio, fine, beta, up, misread, accept = case
    assert old_reading(ratio, beta, up) == misread
    step = 80.0 / ratio
    table = uniform_table([80.0 / (ratio * 1.4), step, 80.0 * 1.4 / ratio, 80.0 * 1.96 / ratio])
    half = 2 * (280.0 + 4 * 80.0) + step * (2 * fine + beta)
    loop = await locked_loop(dut, table, 2 * half, f"trim_reading_{ratio}", cycles=320)
    loop.save()

    trim = loop.samples[-1]["trim_m"]
    if accept:
        assert not loop.samples[-1]["trim_fail"], f"{loop.name}: R of {ratio} not accepted"
        assert trim == 1, f"{loop.name}: kept trim {trim}, not the setting with R of {ratio}"
    else:
        assert loop.samples[-1]["trim_fail"], f"{loop.name}: R of {ratio} kept as accepted"
    loop.assert_locked_at_half_period()
    loop.assert_slave_follows()


# ----------------------------------------------------------------------------
# step_half against model.trim_reading
# ----------------------------------------------------------------------------

STEP_RATIOS = (15.0, 15.6, 16.3, 17.0, 17.5)
STEP_POSITIONS = 8


def step_cases():
    """(R of trim 01, coarse code, lock in fine steps above both copies at fine 0)."""
    cases = [(ratio, 4, 2 * ratio * (k + 0.37) / STEP_POSITIONS)
             for ratio in STEP_RATIOS for k in range(STEP_POSITIONS)]

    # Coarse 0 below R + 2 and above it, and the top code, where one direction is missing
    cases += [(16.3, 0, 6.4), (15.6, 0, 12.3), (16.3, 0, 24.6), (17.0, 15, 9.3), (15.0, 15, 27.7)]
    return cases


def step_table(ratio):
    # Trim 01 carries the case's R; the others sit 40 % away and are never accepted
    step = 80.0 / ratio
    return uniform_table([step / 1.4, step, step * 1.4, step * 1.96])


def found_coarse(table, half):
    """Coarse code that the search at trim 01 and fine 0 stops at."""
    early = [code for code in range(COARSE_CODES)
             if table.master_delay(Code(code, 0, 1), Code(code, 0, 1)) <= half]
    return max(early)


@cocotb.test()
async def step_half_matches_trim_reading(dut):
    """step_half after the trim against model.trim_reading at the kept setting, case by case."""
    cases = step_cases()
    first_ratio, first_coarse, first_position = cases[0]
    table = step_table(first_ratio)
    loop = Loop(dut, table, 2 * (2 * (280.0 + 80.0 * first_coarse) + 80.0 / first_ratio * first_position),
                "step_half_matches_trim_reading")
    await loop.start()

    paths = {"one split": 0, "two splits": 0, "first pinned": 0, "second pinned": 0}
    misses = []
    for ratio, coarse, position in cases:
        table = step_table(ratio)
        half = 2 * (280.0 + 80.0 * coarse) + 80.0 / ratio * position
        loop.table = table
        loop.model = EdgeModel(table, 0.0, 2 * half)

        # Reset, then wait for tracking
        await FallingEdge(dut.clk_upd)
        dut.rst_n.value = 0
        for _ in range(2):
            await FallingEdge(dut.clk_upd)
        dut.rst_n.value = 1
        for _ in range(400):
            await loop.cycles(1)
            if sequencer_state(dut) == STATE_TRACK:
                break
        else:
            misses.append(f"R {ratio}, coarse {coarse}, lock {position:.2f}: no tracking after 400 edges")
            continue

        trim, found, step_half = int(dut.trim_m.value), int(dut.master.found.value), int(dut.step_half.value)
        master = lambda code_a, code_b: table.master_delay(Code(*code_a, trim), Code(*code_b, trim))
        expected = model_trim_reading(master, half, found_coarse(table, half))
        path = ("first pinned" if not expected.first.reading else "one split" if expected.second is None
                else "two splits" if expected.second.reading else "second pinned")
        paths[path] += 1
        dut._log.info("R %.1f, coarse %d, lock %.2f: trim %d, %s, step_half %d, model %d", ratio, coarse, position,
                      trim, path, step_half, expected.step_half)
        if found != found_coarse(table, half) or step_half != expected.step_half:
            misses.append(f"R {ratio}, coarse {coarse}, lock {position:.2f}: found {found}, step_half {step_half}, "
                          f"model {expected.step_half} at coarse {found_coarse(table, half)} ({path})")

    loop.save()
    assert paths["one split"] and paths["two splits"] and paths["first pinned"] + paths["second pinned"], \
        f"a path of the trim reading never ran: {paths}"
    assert not misses, f"{len(misses)} of {len(cases)} cases differ: " + "; ".join(misses)


# ----------------------------------------------------------------------------
# Lock positions at coarse boundaries
# ----------------------------------------------------------------------------

@cocotb.test()
async def lock_above_coarse_code(dut):
    # T/2 1 ps above both copies at coarse 4, fine 0: the fine search ends at 0
    table = corner_table("tt")
    half = table.master_delay(Code(4, 0, 1), Code(4, 0, 1)) + 1.0
    loop = await locked_loop(dut, table, 2 * half, "lock_above_coarse_code")
    loop.save()
    assert not loop.samples[-1]["trim_fail"], f"{loop.name}: trim_fail raised"
    loop.assert_locked_at_half_period()
    kept_trim_checks(loop)


@cocotb.test()
async def lock_below_coarse_code(dut):
    # T/2 1 ps below both copies at coarse 5, fine 0: the sum search ends near 30
    table = corner_table("tt")
    half = table.master_delay(Code(5, 0, 1), Code(5, 0, 1)) - 1.0
    loop = await locked_loop(dut, table, 2 * half, "lock_below_coarse_code")
    loop.save()
    assert not loop.samples[-1]["trim_fail"], f"{loop.name}: trim_fail raised"
    loop.assert_locked_at_half_period()
    kept_trim_checks(loop)


@cocotb.test()
async def fine_search_ends_at_top(dut):
    # Fine steps scaled to put R at 19.5 on trim 01, so that trim 11 lands
    # within 15 to 17, and T/2 between both copies at fine 19 and at the next
    # coarse code, past the fine range of trim 01
    typical = corner_table("tt")
    factor = steps_per_coarse(typical, 1, 4) / 19.5
    table = CopyTable(scaled_fine(typical.data, factor))
    assert 15 <= steps_per_coarse(table, 3, 4) <= 17, "case table has no setting within 15 to 17"
    top = table.master_delay(Code(4, 19, 1), Code(4, 19, 1))
    above = table.master_delay(Code(5, 0, 1), Code(5, 0, 1))
    half = (top + above) / 2
    assert above - top > 2.0, f"case table leaves {above - top:.1f} ps above fine 19"
    loop = await locked_loop(dut, table, 2 * half, "fine_search_ends_at_top", cycles=300)
    loop.save()

    trim_trials = [sample["trim_m"] for sample in loop.samples if sample["state"] == STATE_TRIM]
    assert trim_trials and trim_trials[0] == 2, f"{loop.name}: trim started on {trim_trials[:1]}, not 10"
    assert not {0, 1} & set(trim_trials), f"{loop.name}: trims below 10 were searched"
    assert not loop.samples[-1]["trim_fail"], f"{loop.name}: trim_fail raised"
    loop.assert_locked_at_half_period()
    kept_trim_checks(loop)


@cocotb.test()
async def lock_at_coarse_zero(dut):
    # Code 0 made slower until the 533 MHz T/2 sits three quarters of the way
    # from both copies at coarse 0 to both at coarse 1, about 1.5 R fine steps up
    typical = corner_table("tt")
    half = 1e6 / 533 / 2
    bottom = typical.master_delay(Code(0, 0, 1), Code(0, 0, 1))
    span = typical.master_delay(Code(1, 0, 1), Code(1, 0, 1)) - bottom
    table = shifted(typical, (half - 0.75 * span - bottom) / 2)
    assert table.master_delay(Code(1, 0, 1), Code(1, 0, 1)) > half > table.master_delay(Code(0, 0, 1), Code(0, 0, 1))
    loop = await locked_loop(dut, table, 2 * half, "lock_at_coarse_zero")
    loop.save()

    trim_trials = [sample for sample in loop.samples if sample["state"] == STATE_TRIM]
    assert all(sample["b"][0] == 0 for sample in trim_trials), f"{loop.name}: trim away from coarse 0"
    assert any(sample["a"][0] == 1 for sample in trim_trials), f"{loop.name}: no upward measurement"
    assert not loop.samples[-1]["trim_fail"], f"{loop.name}: trim_fail raised"
    loop.assert_locked_at_half_period()
    kept_trim_checks(loop)


# ----------------------------------------------------------------------------
# Harmonic: override released at 3T/2
# ----------------------------------------------------------------------------

@cocotb.test()
async def override_released_at_harmonic(dut):
    table = corner_table("tt")
    period = 1e6 / 533
    parked = code_near(table, 1.5 * period)
    loop = Loop(dut, table, period, "override_released_at_harmonic")
    await loop.start()
    await loop.cycles(4)
    await write_register(dut, OVERRIDE, override_word(parked))
    await write_register(dut, CONTROL, OVERRIDE_ON)
    await loop.cycles(16)
    held = loop.samples[-1]
    assert held["a"] == [parked.coarse, parked.fine], f"override code {parked} not at the outputs"

    # The wrapped detector sees the parked master as in lock
    assert abs(held["error_ps"]) <= loop.master_step_ps(held), f"parked master reads {held['error_ps']:.1f} ps"

    released = len(loop.samples)
    await write_register(dut, CONTROL, 0)
    await loop.cycles(260)
    loop.save()
    assert loop.samples[-1]["master_ps"] < period, "lock on the harmonic"
    assert STATE_COARSE in loop.series("state", released), "override release did not restart acquisition"
    loop.assert_locked_at_half_period()


# ----------------------------------------------------------------------------
# Freeze
# ----------------------------------------------------------------------------

@cocotb.test()
async def freeze_master(dut):
    table = corner_table("tt")
    loop = await locked_loop(dut, table, 2500.0, "freeze_master")
    await write_register(dut, CONTROL, FREEZE_MASTER)
    frozen = len(loop.samples)
    held = loop.samples[-1]

    # Three master steps longer period while frozen
    loop.period_ps = 2500.0 + 6 * loop.master_step_ps(held)
    await loop.cycles(40)
    for sample in loop.samples[frozen:]:
        assert (sample["a"], sample["b"], sample["trim_m"]) == (held["a"], held["b"], held["trim_m"]), \
            "master moved while frozen"

    await write_register(dut, CONTROL, 0)
    await loop.cycles(60)
    loop.save()
    loop.assert_locked_at_half_period()
    assert loop.samples[-1]["a"] != held["a"], "master did not move after the freeze"
    loop.assert_slave_follows()


@cocotb.test()
async def freeze_slave_across_restart(dut):
    table = corner_table("tt")
    loop = await locked_loop(dut, table, 2500.0, "freeze_slave_across_restart")
    await write_register(dut, CONTROL, FREEZE_SLAVE)
    slave = (loop.samples[-1]["s"], loop.samples[-1]["trim_s"])
    frozen = len(loop.samples)

    # A new lock two master steps up, reached through a whole acquisition and trim
    loop.period_ps = 2500.0 + 4 * loop.master_step_ps(loop.samples[-1])
    await write_register(dut, CONTROL, FREEZE_SLAVE | RESTART)
    await loop.cycles(200)
    for sample in loop.samples[frozen:]:
        assert (sample["s"], sample["trim_s"]) == slave, "slave moved while frozen"
    assert any(sample["trim_m"] != slave[1] for sample in loop.samples[frozen:]), "no other trim was tried"
    assert STATE_TRIM in loop.series("state", frozen), "the restart ran no trim"
    loop.assert_locked_at_half_period()

    await write_register(dut, CONTROL, 0)
    await loop.cycles(3)
    loop.save()
    loop.assert_slave_follows()
    assert loop.samples[-1]["s"] != slave[0], "slave code did not change at the new lock"


# ----------------------------------------------------------------------------
# Frequency step to an end of the range
# ----------------------------------------------------------------------------

@cocotb.test()
async def frequency_step_to_range_end(dut):
    # 533 MHz to 1 GHz: every code from the lock down to 0 reads late against CK#
    table = corner_table("tt")
    loop = await locked_loop(dut, table, 1e6 / 533, "frequency_step_to_range_end", cycles=200)
    loop.assert_locked_at_half_period()
    stepped = len(loop.samples)
    loop.period_ps = 1000.0
    await loop.cycles(160)
    loop.save()

    after = loop.samples[stepped:]
    at_end = next((index for index, sample in enumerate(after) if sample["a"] == [0, 0]), None)
    assert at_end is not None, "the master never reached code 0"
    assert all(sample["a"] == [0, 0] for sample in after[at_end:]), "the master left the end of the range"
    assert all(sample["lol"] and not sample["lock"] for sample in after[at_end + 1:]), \
        "lol low or lock high at the end of the range"


# ----------------------------------------------------------------------------
# rd_hold at every CK phase in lock
# ----------------------------------------------------------------------------

@cocotb.test()
async def rd_hold_in_lock(dut):
    table = corner_table("tt")
    loop = await locked_loop(dut, table, 1e6 / 533, "rd_hold_in_lock", cycles=200)
    ck_ps = loop.update_ps // CK_PER_UPDATE
    changes = []

    async def slave_log():
        while True:
            await First(dut.sel_s.value_change, dut.fine_s.value_change, dut.trim_s.value_change)
            changes.append(get_sim_time("ps"))

    cocotb.start_soon(slave_log())
    for phase in range(CK_PER_UPDATE):
        await RisingEdge(dut.clk_upd)
        await Timer(phase * ck_ps + 1, unit="ps")
        hold_rise = get_sim_time("ps")
        dut.rd_hold.value = all_lanes(dut)
        await Timer(6 * loop.update_ps, unit="ps")
        hold_fall = get_sim_time("ps")
        dut.rd_hold.value = 0
        await Timer(6 * loop.update_ps, unit="ps")

        # The read starts one update cycle after rd_hold rises
        read_start = hold_rise + loop.update_ps
        late = [time for time in changes
                if read_start - loop.update_ps // 2 + ck_ps <= time < hold_fall + loop.update_ps]
        assert not late, f"phase {phase}: slave changed during the read at {late}"
        await ReadOnly()
        loop.assert_slave_follows()
    loop.save()
    assert len(changes) > 8, "the slave never moved, so the case checks nothing"
    loop.assert_locked_at_half_period()


# ----------------------------------------------------------------------------
# Byte lanes
# ----------------------------------------------------------------------------

STEP = 5
LANE_OFFSET = 8                 # offset and clamp of lane k at 8 + k
LANE_CODE = 12                  # code of lane k at 12 + k
CLAMP_BIT = 1 << 11
STATE_TRACK, STATE_OVERRIDE = 4, 5
USABLE_STATES = (STATE_TRACK, STATE_OVERRIDE)


def lane_count(dut):
    return len(dut.rd_hold)


def lane_state(dut):
    """(coarse, fine, trim, clamp) of every lane at the ports."""
    clamps = int(dut.clamp.value)
    return [(*(lambda code: (code.coarse, code.fine, code.trim))(lane_code(dut, lane)), clamps >> lane & 1)
            for lane in range(lane_count(dut))]


def sent_code(dut):
    """Slave code and R (half steps) that dll_ctrl sends the lanes."""
    return (int(dut.slave_coarse.value), int(dut.slave_fine.value), int(dut.slave_trim.value),
            int(dut.step_half.value))


def expected_lane(sent, offset):
    """The lane's (coarse, fine, trim, clamp) by model.lane for a sent code and an offset.

    Where R is above 20 fine steps lane_code can return fine 20 or 21, out of
    the code range; the lane then holds lane_code's coarse code at fine 19.
    """
    coarse, fine, trim, step = sent
    code = model_lane_code(coarse, fine, offset, step)
    return (code.coarse, min(code.fine, 19), trim, int(code.clamp))


def signed6(value):
    value &= 0x3F
    return value - 64 if value & 0x20 else value


async def read_register(dut, address):
    await FallingEdge(dut.clk_upd)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk_upd)
    await ReadOnly()
    return int(dut.reg_rdata.value)


async def write_offset(dut, lane, offset):
    await write_register(dut, LANE_OFFSET + lane, offset & 0x3F)


class LaneLog:
    """Lane codes, sent code, state and master code after every update edge."""

    def __init__(self, dut):
        self.dut = dut
        self.samples = []
        cocotb.start_soon(self._log())

    async def _log(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_upd)
            await ReadOnly()
            self.samples.append({"time_ps": get_sim_time("ps"), "lanes": lane_state(dut), "sent": sent_code(dut),
                                 "state": sequencer_state(dut), "a": read_codes(dut).a,
                                 "hold": int(dut.rd_hold.value)})


async def read_bursts(dut, update_ps, stop):
    """Each lane reads in bursts of its own length, rd_hold moving at a CK phase of its own."""
    ck_ps = update_ps // CK_PER_UPDATE

    async def lane(k):
        await Timer(k * 3 * ck_ps + 1, unit="ps")
        while not stop["done"]:
            dut.rd_hold.value = int(dut.rd_hold.value) | 1 << k
            await Timer((3 + k) * update_ps + k * ck_ps, unit="ps")
            dut.rd_hold.value = int(dut.rd_hold.value) & ~(1 << k)
            await Timer((2 + (k % 2)) * update_ps + (7 - k) * ck_ps, unit="ps")
        dut.rd_hold.value = int(dut.rd_hold.value) & ~(1 << k)

    for k in range(lane_count(dut)):
        cocotb.start_soon(lane(k))


def assert_lanes_take_usable_codes(log, offsets, name, start=0):
    """Every lane code is its offset applied to a code sent in tracking or override.

    The sent codes are collected from the edges whose registered state is
    tracking or override, so an acquisition or trim code at the master never
    counts. The case must also show that the master took codes no lane may.
    """
    usable = {sample["sent"] for sample in log.samples if sample["state"] in USABLE_STATES}
    allowed = [{expected_lane(sent, offset) for sent in usable} for offset in offsets]
    for index, sample in enumerate(log.samples[start:], start):
        for lane, code in enumerate(sample["lanes"]):
            assert code in allowed[lane], \
                f"{name}: lane {lane} took {code} at edge {index}, no tracking or override code gives it"
        if sample["state"] not in USABLE_STATES:
            assert sample["sent"] in usable or index == 0, \
                f"{name}: sent code {sample['sent']} at edge {index} in state {sample['state']}"
    trials = {(sample["a"].coarse, sample["a"].fine, sample["a"].trim) for sample in log.samples[start:]
              if sample["state"] not in USABLE_STATES}
    sent = {sent[:3] for sent in usable}
    assert trials - sent, f"{name}: the master took no code that the lanes may not, so the case checks nothing"


async def set_offsets(dut, offsets):
    for lane, offset in enumerate(offsets):
        await write_offset(dut, lane, offset)


@cocotb.test()
async def lane_offset_ends_and_clamp(dut):
    """Offsets at both ends on a locked master, then the clamps at both ends of the range."""
    table = corner_table("tt")
    loop = await locked_loop(dut, table, 2500.0, "lane_offset_ends_and_clamp")
    await write_register(dut, CONTROL, FREEZE_MASTER)
    offsets = [0, -32, 31, -1][:lane_count(dut)]
    await set_offsets(dut, offsets)
    await loop.cycles(3)
    sent = sent_code(dut)
    step = await read_register(dut, STEP)
    assert step == sent[3], f"STEP reads {step}, the lanes are sent {sent[3]}"
    lanes = lane_state(dut)
    for lane, offset in enumerate(offsets):
        assert lanes[lane] == expected_lane(sent, offset), \
            f"lane {lane} at offset {offset}: {lanes[lane]}, model {expected_lane(sent, offset)}"
        assert signed6(await read_register(dut, LANE_OFFSET + lane)) == offset, f"lane {lane} offset reads back wrong"
        coarse, fine, trim, clamp = lanes[lane]
        assert await read_register(dut, LANE_CODE + lane) == coarse | fine << 4 | trim << 9 | clamp << 11, \
            f"lane {lane} code register differs from its ports"
    assert lanes[0][:3] == (loop.samples[-1]["a"][0], loop.samples[-1]["a"][1], loop.samples[-1]["trim_m"]), \
        "lane 0 at offset 0 is not the master code"

    # Both ends of the range through override: (0, 5) less 32 and (15, 15) plus 31 clamp,
    # (0, 5) less 5 lands on (0, 0) without clamping
    for code, lane_offsets, clamps in (((0, 5, 1), [0, -32, -5, 31], [0, 1, 0, 0]),
                                       ((15, 15, 2), [0, 31, 4, -32], [0, 1, 0, 0])):
        await write_register(dut, OVERRIDE, override_word(Code(*code)))
        await write_register(dut, CONTROL, OVERRIDE_ON)
        await set_offsets(dut, lane_offsets[:lane_count(dut)])
        await loop.cycles(3)
        sent = sent_code(dut)
        assert sent[:3] == code, f"override code {code} not sent, {sent}"
        lanes = lane_state(dut)
        for lane, offset in enumerate(lane_offsets[:lane_count(dut)]):
            assert lanes[lane] == expected_lane(sent, offset), \
                f"lane {lane} at {code} offset {offset}: {lanes[lane]}, model {expected_lane(sent, offset)}"
            assert lanes[lane][3] == clamps[lane], f"lane {lane} clamp {lanes[lane][3]} at {code} offset {offset}"
            word = await read_register(dut, LANE_OFFSET + lane)
            assert bool(word & CLAMP_BIT) == bool(clamps[lane]) and signed6(word) == offset, \
                f"lane {lane} offset register reads {word:#06x}"
        end = (0, 0) if code[0] == 0 else (15, 19)
        assert lanes[1][:2] == end, f"lane 1 did not clamp at {end}: {lanes[1]}"
    loop.save()


@cocotb.test()
async def lane_rd_hold_independent(dut):
    """Each lane's rd_hold holds that lane alone, with the master moving at every edge."""
    table = corner_table("tt")
    loop = Loop(dut, table, 1e6 / 533, "lane_rd_hold_independent")
    await loop.start()
    await loop.cycles(4)
    lanes = lane_count(dut)
    offsets = [0, 9, -13, 24][:lanes]
    await set_offsets(dut, offsets)
    await write_register(dut, CONTROL, OVERRIDE_ON)
    ck_ps = loop.update_ps // CK_PER_UPDATE
    log = LaneLog(dut)
    stop = {"done": False}

    # The master moves at every update edge through the override register
    async def master_walk():
        position = 40
        while not stop["done"]:
            position = (position + 7) % 300
            await write_register(dut, OVERRIDE, override_word(Code(position // 20, position % 20, position % 4)))

    cocotb.start_soon(master_walk())
    await loop.cycles(4)
    windows = []
    for lane in range(lanes):
        for phase in (1, 6):
            await RisingEdge(dut.clk_upd)
            await Timer(phase * ck_ps + 1, unit="ps")
            rise = get_sim_time("ps")
            dut.rd_hold.value = 1 << lane
            await Timer(5 * loop.update_ps, unit="ps")
            fall = get_sim_time("ps")
            dut.rd_hold.value = 0
            windows.append((lane, rise, fall))
            await Timer(4 * loop.update_ps, unit="ps")
    stop["done"] = True
    await loop.cycles(4)
    loop.save()

    # A lane whose last two falling-edge samples of rd_hold were low takes the
    # code it is sent; any other lane keeps its code
    moved = [0] * lanes
    half = loop.update_ps // 2
    for before, after in zip(log.samples, log.samples[1:]):
        edge = after["time_ps"]
        for lane in range(lanes):
            held = any(held_lane == lane and rise <= edge - half and fall > edge - half - loop.update_ps
                       for held_lane, rise, fall in windows)
            if held:
                assert after["lanes"][lane] == before["lanes"][lane], \
                    f"lane {lane} changed at {edge} ps inside its own read"
            else:
                assert after["lanes"][lane] == expected_lane(before["sent"], offsets[lane]), \
                    f"lane {lane} at {edge} ps is {after['lanes'][lane]}, not its code"
                moved[lane] += after["lanes"][lane] != before["lanes"][lane]
    assert all(count > 20 for count in moved), f"lanes moved {moved} times, too few to check"


@cocotb.test()
async def lane_offset_write_during_read(dut):
    """An offset written in a read takes effect once that lane's rd_hold has been low a whole cycle."""
    table = corner_table("tt")
    loop = await locked_loop(dut, table, 2500.0, "lane_offset_write_during_read")
    await write_register(dut, CONTROL, FREEZE_MASTER)
    await loop.cycles(3)
    lane = lane_count(dut) - 1
    ck_ps = loop.update_ps // CK_PER_UPDATE
    before = lane_state(dut)
    changes = []

    async def lane_log():
        while True:
            await First(dut.sel_s.value_change, dut.fine_s.value_change, dut.trim_s.value_change,
                        dut.clamp.value_change)
            await ReadOnly()
            changes.append((get_sim_time("ps"), lane_state(dut)))

    cocotb.start_soon(lane_log())
    await RisingEdge(dut.clk_upd)
    await Timer(3 * ck_ps, unit="ps")
    dut.rd_hold.value = 1 << lane
    await loop.cycles(2)
    await write_offset(dut, lane, 7)
    await loop.cycles(4)
    assert lane_state(dut) == before, "a lane moved while its read ran"
    assert signed6(await read_register(dut, LANE_OFFSET + lane)) == 7, "offset did not take the write"

    # rd_hold falls two CK cycles after an edge: two falling-edge samples low
    # later, the next rising edge loads the new code
    await RisingEdge(dut.clk_upd)
    await Timer(2 * ck_ps, unit="ps")
    fall = get_sim_time("ps")
    dut.rd_hold.value = 0
    await loop.cycles(4)
    loop.save()
    moved = [(time, state) for time, state in changes if state[lane] != before[lane]]
    assert moved, "the written offset never took effect"
    first = moved[0][0]
    assert fall + loop.update_ps <= first <= fall + 2 * loop.update_ps, \
        f"offset took effect {first - fall} ps after rd_hold fell, not after a whole low cycle"
    assert moved[0][1][lane] == expected_lane(sent_code(dut), 7), "lane code is not the model's at offset 7"
    assert all(state[:lane] == before[:lane] for _, state in changes), "another lane moved"


@cocotb.test()
async def lane_reads_across_restart(dut):
    """A restart under lane reads: acquisition and trim codes never reach a lane."""
    table = corner_table("tt")
    loop = await locked_loop(dut, table, 2500.0, "lane_reads_across_restart")
    offsets = [0, -9, 13, 27][:lane_count(dut)]
    await set_offsets(dut, offsets)
    await loop.cycles(3)
    log = LaneLog(dut)
    stop = {"done": False}
    await read_bursts(dut, loop.update_ps, stop)
    await loop.cycles(10)
    loop.period_ps = 2500.0 + 4 * loop.master_step_ps(loop.samples[-1])
    await write_register(dut, CONTROL, RESTART)
    await loop.cycles(220)
    stop["done"] = True
    await loop.cycles(4)
    loop.save()
    assert {STATE_COARSE, STATE_TRIM} <= set(sample["state"] for sample in log.samples), "no acquisition ran"
    loop.assert_locked_at_half_period()
    assert_lanes_take_usable_codes(log, offsets, loop.name)


@cocotb.test()
async def lane_reads_across_override_release(dut):
    """Override released under lane reads: the lanes hold the override code through acquisition."""
    table = corner_table("tt")
    period = 1e6 / 533
    loop = Loop(dut, table, period, "lane_reads_across_override_release")
    await loop.start()
    await loop.cycles(4)
    offsets = [0, 5, -20, 31][:lane_count(dut)]
    await set_offsets(dut, offsets)
    await write_register(dut, OVERRIDE, override_word(code_near(table, 0.4 * period)))
    await write_register(dut, CONTROL, OVERRIDE_ON)
    await loop.cycles(6)
    log = LaneLog(dut)
    stop = {"done": False}
    await read_bursts(dut, loop.update_ps, stop)
    await loop.cycles(10)
    await write_register(dut, CONTROL, 0)
    await loop.cycles(240)
    stop["done"] = True
    await loop.cycles(4)
    loop.save()
    assert STATE_COARSE in set(sample["state"] for sample in log.samples), "override release ran no acquisition"
    loop.assert_locked_at_half_period()
    assert_lanes_take_usable_codes(log, offsets, loop.name)


@cocotb.test()
async def lane_reads_with_freeze_slave(dut):
    """Freeze slave under lane reads and a restart: no lane moves until it is released."""
    table = corner_table("tt")
    loop = await locked_loop(dut, table, 2500.0, "lane_reads_with_freeze_slave")
    offsets = [0, -3, 17, -30][:lane_count(dut)]
    await set_offsets(dut, offsets)
    await loop.cycles(3)
    log = LaneLog(dut)
    stop = {"done": False}
    await read_bursts(dut, loop.update_ps, stop)
    await loop.cycles(6)
    await write_register(dut, CONTROL, FREEZE_SLAVE)
    frozen = len(log.samples)
    held = log.samples[-1]["lanes"]
    loop.period_ps = 2500.0 + 4 * loop.master_step_ps(loop.samples[-1])
    await write_register(dut, CONTROL, FREEZE_SLAVE | RESTART)
    await loop.cycles(220)
    thawed = len(log.samples)
    assert all(sample["lanes"] == held for sample in log.samples[frozen + 1:thawed]), "a lane moved under freeze slave"
    assert STATE_TRIM in set(sample["state"] for sample in log.samples[frozen:]), "the restart ran no trim"
    loop.assert_locked_at_half_period()

    await write_register(dut, CONTROL, 0)
    await loop.cycles(12)
    stop["done"] = True
    await loop.cycles(12)
    loop.save()

    # With the reads over, every lane holds the code it was sent at the edge before
    last, sent = log.samples[-1], log.samples[-2]["sent"]
    assert last["hold"] == 0, "a read still runs"
    assert last["lanes"] == [expected_lane(sent, offset) for offset in offsets], "lanes did not follow after the freeze"
    assert last["lanes"] != held, "lane codes did not change at the new lock"
    assert_lanes_take_usable_codes(log, offsets, loop.name)


@cocotb.test()
async def lane_adjacent_trim_readings(dut):
    """Trims reading 17 and 15: the kept R to half a step, and every lane step within one fine step.

    Trim 01 has a true R of 17.6 fine steps and trim 10 one of 15.6, with the
    lock 19.2 fine steps above both copies at coarse 4 on trim 01. The split
    down reads 17 on trim 01 and 15 on trim 10, the tie keeps trim 01, and
    the split up at trim 01 reads 18, so R is sent as 35 half steps. Twice
    the one reading (34) would be 0.6 steps off, and a lane renormalising
    with 16 would step 2.6 fine steps at each coarse boundary.
    """
    coarse_step, true_r, next_r, lock_steps = 80.0, 17.6, 15.6, 19.2
    steps = [coarse_step / true_r / 1.13, coarse_step / true_r, coarse_step / next_r, coarse_step / next_r * 1.13]
    table = uniform_table(steps, coarse_step=coarse_step)
    half = 2 * (280.0 + 4 * coarse_step) + steps[1] * lock_steps
    loop = await locked_loop(dut, table, 2 * half, "lane_adjacent_trim_readings", cycles=320)
    loop.assert_locked_at_half_period()
    assert loop.samples[-1]["trim_m"] == 1, f"kept trim {loop.samples[-1]['trim_m']}, not 01"
    assert not loop.samples[-1]["trim_fail"], "trim_fail raised"
    assert {1, 2} <= set(loop.series("trim_m")), "the trim did not measure both settings"

    await write_register(dut, CONTROL, FREEZE_MASTER)
    await loop.cycles(3)
    step = await read_register(dut, STEP)
    assert abs(step / 2 - true_r) <= 0.5, f"R sent as {step} half steps against a true {true_r}"

    # Every offset on the lanes, four at a time, at the frozen slave code
    lanes = lane_count(dut)
    codes = {}
    for first in range(-32, 32, lanes):
        group = list(range(first, min(first + lanes, 32)))
        await set_offsets(dut, group)
        await loop.cycles(3)
        state = lane_state(dut)
        for lane, offset in enumerate(group):
            codes[offset] = state[lane]
    loop.save()
    sent = sent_code(dut)
    fine_step = steps[1]
    delays = [table.delay(Code(coarse, fine, trim)) / fine_step for coarse, fine, trim, _ in
              (codes[offset] for offset in range(-32, 32))]
    lane_steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    boundaries = [index - 32 for index in range(63) if codes[index - 32][0] != codes[index - 31][0]]
    assert boundaries, f"the sweep at {sent} crosses no coarse boundary"
    worst = max(abs(value - 1) for value in lane_steps)
    assert worst <= 1.0, f"lane steps {min(lane_steps):.2f} to {max(lane_steps):.2f} fine steps, boundaries at {boundaries}"
    dut._log.info("R sent %d half steps; lane steps %.2f to %.2f at boundaries %s", step, min(lane_steps),
                  max(lane_steps), boundaries)


@cocotb.test()
async def lane_codes_match_model(dut):
    """Every lane against model.lane.lane_code: all 64 offsets, several slave codes and values of R."""
    table = corner_table("tt")
    loop = Loop(dut, table, 2500.0, "lane_codes_match_model")
    await loop.start()
    await loop.cycles(4)
    await write_register(dut, CONTROL, OVERRIDE_ON)
    lanes = lane_count(dut)
    slave_codes = [(0, 0, 1), (0, 7, 0), (1, 19, 2), (7, 10, 1), (14, 3, 3), (15, 19, 1)]
    steps = [20, 27, 31, 32, 33, 35, 40, 41, 44]
    checked = mismatches = 0
    for first in range(-32, 32, lanes):
        group = list(range(first, min(first + lanes, 32)))
        await set_offsets(dut, group)
        for step in steps:
            # R reaches the lanes from the trim alone, so it is set in dll_ctrl's register here
            await FallingEdge(dut.clk_upd)
            dut.master.step_measured.value = step
            for code in slave_codes:
                await write_register(dut, OVERRIDE, override_word(Code(*code)))
                await loop.cycles(3)
                sent = sent_code(dut)
                assert sent == (*code, step), f"sent {sent}, not {code} with R {step}"
                state = lane_state(dut)
                for lane, offset in enumerate(group):
                    checked += 1
                    if state[lane] != expected_lane(sent, offset):
                        mismatches += 1
                        dut._log.error("lane %d, slave %s, R %d, offset %d: %s, model %s", lane, code, step,
                                       offset, state[lane], expected_lane(sent, offset))
    assert checked == 64 * len(steps) * len(slave_codes)
    assert mismatches == 0, f"{mismatches} of {checked} lane codes differ from model.lane"
