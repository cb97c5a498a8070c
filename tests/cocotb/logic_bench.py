# ----------------------------------------------------------------------------
# logic_bench.py    dll_ctrl closed around the edge model
# ----------------------------------------------------------------------------
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from model.cocotb_loop import read_codes, override_word, write_register
from model.edge import CK_PER_UPDATE, Codes, EdgeModel
from model.table import COARSE_CODES, EDGES, TOP_POSITION, Code, CopyTable, scaled_fine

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

# Stand-ins for the slow and fast tables until the line bench's fits land:
# every delay of the typical table scaled, so R stays at 16 on trim 01.
STAND_IN = {"ss": 1.4, "ff": 0.74}


def corner_table(corner):
    path = CASES / f"copy_table_{corner}.json"
    if not path.exists() and corner in STAND_IN:
        data = CopyTable.load(CASES / "copy_table_tt.json").data
        for rows in (data["coarse"], data["fine"]):
            for trim in rows.values():
                for edge in EDGES:
                    trim[edge] = [STAND_IN[corner] * value for value in trim[edge]]
        data["corner"] = f"{corner} stand-in"
        return CopyTable(data)
    return CopyTable.load(path)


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
                "state": int(dut.state.value),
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
        last = self.samples[-1]
        assert (last["s"], last["trim_s"]) == (last["a"], last["trim_m"]), \
            f"{self.name}: slave {last['s']}/{last['trim_s']} is not the master {last['a']}/{last['trim_m']}"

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
    # Fine steps 1.5 or 0.6 times the typical ones put R at 13.3 to 7.6, or 33 to 19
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
    # T/2 1 ps below both copies at coarse 5, fine 0: the sum search ends near 31
    table = corner_table("tt")
    half = table.master_delay(Code(5, 0, 1), Code(5, 0, 1)) - 1.0
    loop = await locked_loop(dut, table, 2 * half, "lock_below_coarse_code")
    loop.save()
    assert not loop.samples[-1]["trim_fail"], f"{loop.name}: trim_fail raised"
    loop.assert_locked_at_half_period()
    kept_trim_checks(loop)


@cocotb.test()
async def fine_search_ends_at_top(dut):
    # Fine steps 0.75 times the typical ones put R at 21.3 on trim 01, and a
    # lock 150 ps above coarse 4 is past fine 19 there
    table = CopyTable(scaled_fine(corner_table("tt").data, 0.75))
    half = table.master_delay(Code(4, 0, 1), Code(4, 0, 1)) + 150.0
    assert table.master_delay(Code(4, 19, 1), Code(4, 19, 1)) < half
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
    # Code 0 120 ps slower puts the 533 MHz lock at coarse 0, about 26 fine steps up
    table = shifted(corner_table("tt"), 120.0)
    loop = await locked_loop(dut, table, 1e6 / 533, "lock_at_coarse_zero")
    loop.save()
    assert loop.samples[-1]["a"][0] <= 1, f"{loop.name}: lock at coarse {loop.samples[-1]['a'][0]}"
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
        dut.rd_hold.value = 1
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
