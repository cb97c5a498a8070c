# ----------------------------------------------------------------------------
# cocotb_loop.py    strobe_ctrl RTL closed around the edge model
# ----------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.edge import CK_PER_UPDATE, Codes, EdgeModel
from model.table import Code, CopyTable, MissingTrim
from model.trajectory import Trajectory

# ----------------------------------------------------------------------------
# Register map of strobe_ctrl (dll_ctrl's registers)
# ----------------------------------------------------------------------------

ADDRESS_CONTROL = 3
ADDRESS_OVERRIDE = 4
CONTROL_RESTART = 1 << 3
CONTROL_SKIP = 1 << 4

# Update edges from the end of the CONTROL write to the start code at the
# outputs. The edge inside the write registers restart, the next one sends the
# sequencer to START, and START loads the code on the one after.
START_LATENCY = 2


class DecodeError(RuntimeError):
    pass


def _unsigned(signal, width=None, lane=0):
    """A port's value, or lane's slice of width bits of a lane bus."""
    value = signal.value
    if not value.is_resolvable:
        raise DecodeError(f"{signal._name} is {value}")
    if width is None:
        return int(value)
    return int(value) >> (width * lane) & ((1 << width) - 1)


def coarse_code(signal, lane=0):
    value = _unsigned(signal, 16, lane)
    if value == 0 or value & (value - 1):
        raise DecodeError(f"{signal._name} lane {lane} = {value:#06x} is not one-hot")
    return value.bit_length() - 1


def fine_code(signal, lane=0):
    value = _unsigned(signal, 20, lane)
    if value & (value + 1):
        raise DecodeError(f"{signal._name} lane {lane} = {value:#07x} is not a thermometer code")
    return value.bit_length()


def lane_code(dut, lane):
    """Code of one lane at the ports, lane 0 being the single-slave product."""
    return Code(coarse_code(dut.sel_s, lane), fine_code(dut.fine_s, lane), _unsigned(dut.trim_s, 2, lane))


def read_codes(dut, lane=0):
    trim_m = _unsigned(dut.trim_m)
    return Codes(
        a=Code(coarse_code(dut.sel_a), fine_code(dut.fine_a), trim_m),
        b=Code(coarse_code(dut.sel_b), fine_code(dut.fine_b), trim_m),
        s=lane_code(dut, lane),
    )


def sequencer_state(dut):
    """dll_ctrl's sequencer state inside the top."""
    return int(dut.master.state.value)


def override_word(code):
    return code.coarse | (code.fine << 4) | (code.trim << 9)


# ----------------------------------------------------------------------------
# Bench steps
# ----------------------------------------------------------------------------

async def write_register(dut, address, data):
    await FallingEdge(dut.clk_upd)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.clk_upd)
    dut.reg_we.value = 0


async def reset(dut, update_ps):
    dut.rst_n.value = 0
    dut.pd_late.value = 0
    dut.rd_hold.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    cocotb.start_soon(Clock(dut.clk_upd, update_ps, unit="ps").start())
    for _ in range(2):
        await RisingEdge(dut.clk_upd)
    await FallingEdge(dut.clk_upd)
    dut.rst_n.value = 1


async def close_loop(dut, model, cycles, trajectory, rd_hold=None, start_code=None, period_steps=None):
    """Run cycles update edges with pd_late from the edge model and record each edge.

    With a start code, the code is loaded through the override register with
    skip acquisition, and sample 0 is the edge that shows it at the outputs.
    """
    quarter = model.period_ps * CK_PER_UPDATE / 4
    codes = None
    skipped = 0
    if start_code is not None:

        # Past the reset synchroniser, then load the start code
        for _ in range(3):
            await RisingEdge(dut.clk_upd)
        await write_register(dut, ADDRESS_OVERRIDE, override_word(start_code))
        await write_register(dut, ADDRESS_CONTROL, CONTROL_SKIP | CONTROL_RESTART)
        skipped = START_LATENCY - 1

    sample = -skipped
    while sample < cycles:
        await RisingEdge(dut.clk_upd)
        await ReadOnly()
        now = read_codes(dut)
        if sample == 0 and start_code is not None and (now.a != start_code or now.b != start_code):
            raise DecodeError(f"start code {start_code} is not at the outputs ({now.a}, {now.b})")

        if period_steps and sample in period_steps:
            model.period_ps = period_steps[sample]

        if sample >= 0:
            trajectory.append(
                coarse_a=now.a.coarse, fine_a=now.a.fine, coarse_b=now.b.coarse, fine_b=now.b.fine,
                trim_m=now.a.trim, coarse_s=now.s.coarse, fine_s=now.s.fine, trim_s=now.s.trim,
                late=_unsigned(dut.pd_late), lock=_unsigned(dut.lock), lol=_unsigned(dut.lol),
                trim_fail=_unsigned(dut.trim_fail), master_ps=model.master_ps(now),
                slave_rise_ps=model.slave_ps(now, "rise"), slave_fall_ps=model.slave_ps(now, "fall"),
                ck_period_ps=model.period_ps, state=sequencer_state(dut),
            )

        # Eight CK cycles to the next update edge
        late = model.update_cycle(codes or now, now)
        codes = now
        await Timer(round(quarter), unit="ps")
        dut.pd_late.value = int(late)
        if rd_hold is not None and 0 <= sample < len(rd_hold):
            dut.rd_hold.value = int(rd_hold[sample])
        sample += 1


# ----------------------------------------------------------------------------
# Test entry
# ----------------------------------------------------------------------------

@cocotb.test()
async def loop(dut):
    config = json.loads(Path(os.environ["MODEL_LOOP_CONFIG"]).read_text())
    table = CopyTable(config["table"])
    model = EdgeModel(table, config["offset_ps"], config["period_ps"],
                      noise_ps=config["noise_ps"], seed=config["seed"])
    trajectory = Trajectory(config["period_ps"], config["offset_ps"], table.corner)
    start = config["start_code"]
    start_code = Code(*start) if start is not None else None

    update_ps = 2 * round(CK_PER_UPDATE * config["period_ps"] / 2)
    await reset(dut, update_ps)
    steps = {int(sample): period for sample, period in config["period_steps"].items()}

    # A trim the table lacks is named for the bench to measure, and the run still fails
    try:
        await close_loop(dut, model, config["cycles"], trajectory, config["rd_hold"], start_code, steps)
    except MissingTrim as missing:
        Path(config["missing_trim"]).write_text(missing.trim)
        raise
    trajectory.save(config["output"])
