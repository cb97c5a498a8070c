# ----------------------------------------------------------------------------
# dll_ctrl_tb.py    self-checking cocotb cases of dll_ctrl in strobe_ctrl
# ----------------------------------------------------------------------------
# The slave is lane 0 at offset 0, which takes dll_ctrl's slave code one
# update edge after the master code loads.
import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

UPDATE_PS = 15000                 # clk_upd, 533 MHz / 8
CK_PS     = UPDATE_PS // 8

STATUS, MASTER, SLAVE, CONTROL, OVERRIDE = range(5)

FREEZE_MASTER = 1 << 0
FREEZE_SLAVE  = 1 << 1
OVERRIDE_ON   = 1 << 2
RESTART       = 1 << 3
SKIP_ACQ      = 1 << 4

STATE_START, STATE_COARSE, STATE_TRACK, STATE_OVERRIDE = 0, 1, 4, 5


# ----------------------------------------------------------------------------
# Port decoding
# ----------------------------------------------------------------------------

def coarse_of(handle, lane=0):
    value = int(handle.value) >> (16 * lane) & 0xFFFF
    assert value != 0 and value & (value - 1) == 0, f"{handle._name} not one-hot: {value:#06x}"
    return value.bit_length() - 1


def fine_of(handle, lane=0):
    value = int(handle.value) >> (20 * lane) & 0xFFFFF
    code = value.bit_length()
    assert value == (1 << code) - 1 and code <= 19, f"{handle._name} not a thermometer: {value:#07x}"
    return code


def master(dut):
    code = (coarse_of(dut.sel_a), fine_of(dut.fine_a), int(dut.trim_m.value))
    assert code[:2] == (coarse_of(dut.sel_b), fine_of(dut.fine_b)), "copies A and B differ"
    return code


def slave(dut):
    """Code of lane 0, the single-slave product."""
    return (coarse_of(dut.sel_s), fine_of(dut.fine_s), int(dut.trim_s.value) & 3)


def all_lanes(dut):
    """rd_hold level that holds every lane."""
    return (1 << len(dut.rd_hold)) - 1


def index(code):
    """Delay in fine steps, with 16 fine steps to a coarse step."""
    return 16 * code[0] + code[1]


def packed(coarse, fine, trim):
    return coarse | fine << 4 | trim << 9


# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------

async def start(dut):
    dut.rst_n.value = 0
    dut.pd_late.value = 0
    dut.rd_hold.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    Clock(dut.clk_upd, UPDATE_PS, unit="ps").start(start_high=False)
    for _ in range(3):
        await FallingEdge(dut.clk_upd)
    dut.rst_n.value = 1
    for _ in range(4):
        await step(dut)


async def step(dut, late=None):
    """One update cycle: drive a quarter period after the rising edge, look just after the next one."""

    # dll_ctrl samples pd_late on the falling edge, so it is driven well clear of it
    if late is not None:
        assert int(dut.clk_upd.value) == 1, "pd_late must be driven in the high half of clk_upd"
        await Timer(UPDATE_PS // 4, unit="ps")
        dut.pd_late.value = int(late)
    await FallingEdge(dut.clk_upd)
    await RisingEdge(dut.clk_upd)
    await Timer(1, unit="ps")


async def write(dut, address, data):
    await FallingEdge(dut.clk_upd)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await RisingEdge(dut.clk_upd)
    await Timer(1, unit="ps")
    dut.reg_we.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk_upd)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk_upd)
    await Timer(1, unit="ps")
    return int(dut.reg_rdata.value)


async def track_from(dut, coarse, fine, trim=1, control=SKIP_ACQ):
    """Restart tracking from an override code; returns after the code is loaded."""
    await write(dut, OVERRIDE, packed(coarse, fine, trim))
    await write(dut, CONTROL, control | FREEZE_MASTER | RESTART)
    await step(dut)
    await step(dut)
    assert master(dut) == (coarse, fine, trim)

    # Freeze master keeps the vote count at zero until the first real vote
    assert (await read(dut, STATUS)) >> 3 & 7 == STATE_TRACK
    await write(dut, CONTROL, control)


async def votes(dut, pattern):
    """Apply votes ('L' late, 'E' early) and return the master code after each."""
    codes = []
    for vote in pattern:
        await step(dut, vote == "L")
        codes.append(master(dut))
    return codes


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_code(dut):
    await start(dut)

    # Acquisition runs from reset, and the slave keeps the reset code through it
    assert (await read(dut, STATUS)) >> 3 & 7 == STATE_COARSE
    assert master(dut)[1:] == (0, 1)
    assert slave(dut) == (0, 0, 1)
    assert (int(dut.lock.value), int(dut.lol.value), int(dut.trim_fail.value)) == (0, 0, 0)

    # Asynchronous assertion, with no clock edge
    await track_from(dut, 7, 12, 2)
    await Timer(CK_PS, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert master(dut) == (0, 0, 1)
    assert slave(dut) == (0, 0, 1)
    assert int(dut.reg_rdata.value) == 0


@cocotb.test()
async def majority_filter(dut):
    await start(dut)
    await track_from(dut, 5, 10)

    # Three of a kind
    assert [c[1] for c in await votes(dut, "LLL")] == [10, 10, 9]
    assert [c[1] for c in await votes(dut, "EEE")] == [9, 9, 10]

    # Three of four, either sign
    assert [c[1] for c in await votes(dut, "LELL")] == [10, 10, 10, 9]
    assert [c[1] for c in await votes(dut, "EELE")] == [9, 9, 9, 10]

    # A 2-2 split restarts the count, so the fifth and sixth votes do not move
    assert [c[1] for c in await votes(dut, "LELELLL")] == [10, 10, 10, 10, 10, 10, 9]

    # Freeze master holds the code against any number of votes
    await write(dut, CONTROL, SKIP_ACQ | FREEZE_MASTER)
    assert [c[1] for c in await votes(dut, "LLLLLL")] == [9] * 6
    await write(dut, CONTROL, SKIP_ACQ)
    assert master(dut) == (5, 9, 1)


@cocotb.test()
async def rollover(dut):
    await start(dut)

    # Up from fine 19 enters the next coarse code at fine 4
    await track_from(dut, 5, 18)
    codes = await votes(dut, "EEE" "EEE" "LLL")
    assert [codes[2], codes[5], codes[8]] == [(5, 19, 1), (6, 4, 1), (6, 3, 1)]

    # Down from fine 0 enters the previous coarse code at fine 15
    await track_from(dut, 6, 1)
    codes = await votes(dut, "LLL" "LLL" "EEE")
    assert [codes[2], codes[5], codes[8]] == [(6, 0, 1), (5, 15, 1), (5, 16, 1)]

    # The delay index is continuous across both rollovers
    assert index((6, 4, 1)) == index((5, 19, 1)) + 1
    assert index((5, 15, 1)) == index((6, 0, 1)) - 1


@cocotb.test()
async def range_ends(dut):
    await start(dut)

    for start_code, pattern, end_code in (((15, 18), "EEE", (15, 19)), ((0, 1), "LLL", (0, 0))):
        await track_from(dut, *start_code)
        await votes(dut, "LE" * 6)
        assert int(dut.lock.value) == 1

        codes = await votes(dut, pattern)
        assert codes[-1][:2] == end_code
        assert (int(dut.lol.value), int(dut.lock.value)) == (1, 0)

        # Further moves clamp, and lock cannot return at the end
        codes = await votes(dut, pattern * 6)
        assert all(code[:2] == end_code for code in codes)
        assert int(dut.lol.value) == 1
        assert int(dut.lock.value) == 0


@cocotb.test()
async def slew_two_coarse_steps(dut):
    """A bang-bang detector around a target two coarse steps above the start."""
    await start(dut)
    await track_from(dut, 4, 10)
    target = index((6, 10, 1)) + 0.5

    history = []
    for _ in range(150):
        late = index(master(dut)) > target
        await step(dut, late)
        history.append((index(master(dut)), int(dut.lock.value), int(dut.lol.value)))

    settled = next(n for n, (position, _, _) in enumerate(history) if abs(position - target) < 1)
    locked = next(n for n, (_, lock, _) in enumerate(history) if lock)
    dut._log.info("settled after %d cycles, lock after %d", settled, locked)

    assert settled <= 110, f"slew took {settled} cycles"
    assert not any(lock for _, lock, _ in history[:settled]), "lock rose during the slew"
    assert any(lol for _, _, lol in history[:settled]), "lol stayed low through 32 moves up"
    assert locked <= settled + 16
    assert all(lock and not lol for _, lock, lol in history[locked:])
    assert all(abs(position - target) < 1 for position, _, _ in history[settled:])


@cocotb.test()
async def slow_slew_keeps_lock_low(dut):
    """Moves every fourth cycle (three of four votes late) keep restarting the lock count."""
    await start(dut)
    await track_from(dut, 8, 10)
    for _ in range(12):
        codes = await votes(dut, "LLEL")
        assert int(dut.lock.value) == 0
    assert index(codes[-1]) == index((8, 10)) - 12


@cocotb.test()
async def override_and_skip(dut):
    await start(dut)

    # Override: the master follows the register and ignores votes
    await write(dut, OVERRIDE, packed(3, 7, 2))
    await write(dut, CONTROL, OVERRIDE_ON)
    await step(dut)
    assert master(dut) == (3, 7, 2)
    assert (await read(dut, STATUS)) >> 3 & 7 == STATE_OVERRIDE
    await votes(dut, "LLLLLL")
    assert master(dut) == (3, 7, 2)
    await write(dut, OVERRIDE, packed(9, 19, 3))
    await step(dut)
    assert master(dut) == (9, 19, 3)
    assert int(dut.lock.value) == 0

    # Release restarts acquisition from coarse 0, fine 0 and trim 01
    await write(dut, CONTROL, 0)
    await step(dut)
    assert (await read(dut, STATUS)) >> 3 & 7 == STATE_START
    assert master(dut) == (0, 0, 1)
    assert (await read(dut, STATUS)) >> 3 & 7 == STATE_COARSE

    # Release with skip acquisition reloads the override code, then tracks
    await write(dut, CONTROL, OVERRIDE_ON | SKIP_ACQ)
    await step(dut)
    assert master(dut) == (9, 19, 3)
    await write(dut, CONTROL, SKIP_ACQ)
    await step(dut)
    assert (await read(dut, STATUS)) >> 3 & 7 == STATE_START
    assert master(dut) == (9, 19, 3)
    assert (await read(dut, STATUS)) >> 3 & 7 == STATE_TRACK
    await votes(dut, "EEEE")
    assert master(dut)[:2] == (10, 4)

    # Skip acquisition starts tracking from the override code
    await track_from(dut, 2, 5, 0)
    codes = await votes(dut, "LLL")
    assert codes[-1] == (2, 4, 0)

    # Fine codes above 19 are clamped when written
    await write(dut, OVERRIDE, packed(1, 31, 1))
    assert (await read(dut, OVERRIDE)) == packed(1, 19, 1)


@cocotb.test()
async def register_readback(dut):
    await start(dut)
    await track_from(dut, 11, 6, 2, SKIP_ACQ | FREEZE_MASTER)
    assert await read(dut, MASTER) == packed(11, 6, 2)
    assert await read(dut, SLAVE) == packed(11, 6, 2)
    assert await read(dut, CONTROL) == SKIP_ACQ | FREEZE_MASTER
    assert await read(dut, OVERRIDE) == packed(11, 6, 2)
    assert await read(dut, 7) == 0

    await write(dut, CONTROL, SKIP_ACQ)
    await votes(dut, "LE" * 6)
    assert int(dut.lock.value) == 1
    assert await read(dut, STATUS) == STATE_TRACK << 3 | 1


@cocotb.test()
async def freeze_slave_across_restart(dut):
    await start(dut)
    await track_from(dut, 4, 9, 1)
    assert slave(dut) == (4, 9, 1)

    # Master restarts on a new code and trim while the slave is frozen
    await write(dut, CONTROL, SKIP_ACQ | FREEZE_SLAVE)
    await write(dut, OVERRIDE, packed(12, 3, 3))
    await write(dut, CONTROL, SKIP_ACQ | FREEZE_SLAVE | RESTART)
    for _ in range(3):
        await step(dut)
    assert master(dut) == (12, 3, 3)
    assert slave(dut) == (4, 9, 1)
    await votes(dut, "EEEEEE")
    assert slave(dut) == (4, 9, 1)

    # Release takes code and trim together, at the lane's next update edge
    await write(dut, CONTROL, SKIP_ACQ)
    sent = master(dut)
    await step(dut)
    assert slave(dut) == sent
    assert slave(dut)[2] == 3


@cocotb.test()
async def rd_hold_at_every_ck_phase(dut):
    """rd_hold rises and falls at each of the eight CK phases of an update cycle."""
    await start(dut)
    await write(dut, CONTROL, OVERRIDE_ON)

    rising_edges = []
    masters = []
    changes = []

    # The master code after each update edge
    async def edge_log():
        while True:
            await RisingEdge(dut.clk_upd)
            rising_edges.append(get_sim_time("ps"))
            await Timer(1, unit="ps")
            masters.append(master(dut))

    async def slave_log():
        while True:
            await First(dut.sel_s.value_change, dut.fine_s.value_change, dut.trim_s.value_change)
            await Timer(1, unit="ps")
            changes.append((get_sim_time("ps") - 1, slave(dut)))

    def sent_before(time):
        """Master code after the update edge before the one at time, which lane 0 takes there."""
        return masters[rising_edges.index(time) - 1]

    # The master moves at every update edge through the override register
    async def master_walk():
        code = 0
        while True:
            code = (code + 7) % (16 * 20)
            await write(dut, OVERRIDE, packed(code // 20, code % 20, code % 4))

    cocotb.start_soon(edge_log())
    cocotb.start_soon(slave_log())
    cocotb.start_soon(master_walk())

    for phase in range(8):
        await RisingEdge(dut.clk_upd)
        if phase:
            await Timer(phase * CK_PS, unit="ps")
        hold_rise = get_sim_time("ps")
        dut.rd_hold.value = all_lanes(dut)
        await Timer(4 * UPDATE_PS, unit="ps")
        hold_fall = get_sim_time("ps")
        dut.rd_hold.value = 0
        await Timer(4 * UPDATE_PS, unit="ps")

        window = [entry for entry in changes if hold_rise <= entry[0] < hold_fall + UPDATE_PS]
        read_start = hold_rise + UPDATE_PS
        dut._log.info("phase %d: %d slave changes inside the hold window", phase, len(window))

        # Nothing moves from the read until a full cycle after rd_hold falls
        assert all(time < read_start - UPDATE_PS // 2 + CK_PS for time, _ in window), \
            f"phase {phase}: slave changed during the read"

        # The slave catches up once rd_hold has been low long enough, one
        # update edge behind the master
        await Timer(2, unit="ps")
        assert slave(dut) == masters[-2], f"phase {phase}: slave did not follow"

    # Every change lands on an update edge, with the whole code at once
    assert len(changes) > 16
    for time, slave_code in changes:
        assert time in rising_edges, f"slave changed off an update edge at {time} ps"
        assert slave_code == sent_before(time), f"split slave code at {time} ps"
