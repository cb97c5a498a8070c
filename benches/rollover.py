#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rollover.py    slave code rollover with the strobe gate closed
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import Deck, SimulationError, bench_corner, cpu_minutes, emit, read_table, run_deck
from benches import line_deck
from benches.line import hierarchy, run_codes
from benches.loop_deck import COPY_INVERTS
from measure.edges import MeasurementError, crossings, delays
from measure.line_figures import pulses, runt_count

OLD_CODE   = (3, 19)
NEW_CODE   = (4, 4)
TRIM       = "01"
PERIOD_NS  = 2.5
CYCLES     = 4
SWING      = 0.3
RIPPLE     = 0.02

# Gate and burst timing (ns)
FIRST_BURST  = 1.0
# The gate closes in the postamble, while the strobe is still driven low: the
# idle ripple that follows crosses the trip point, and a fast receiver at ff
# passed it as a pulse when the gate closed at 12.5 ns.
GATE_CLOSE   = 11.4
CODE_CHANGE  = 14.0
PREAMBLE     = 16.0
GATE_OPEN    = 17.0
SECOND_BURST = 19.0
STOP         = 30.0

# Bursts after a long idle, in their own deck at the top fine code, where the
# most unit capacitors hang on copy S. The first burst starts from the
# operating point, the state after an idle of any length, and the second
# follows 3 us with the gate closed. The step ceiling is 1 ns, and a
# pacing source puts a breakpoint every 25 ps around the bursts, which holds
# the step there under 10 ps as in the line bench, so the idle span stays short.
IDLE_CODE    = OLD_CODE
IDLE_NS      = 3000.0
IDLE_OPEN    = GATE_CLOSE + IDLE_NS
IDLE_BURST   = IDLE_OPEN + 2.0
IDLE_STOP    = IDLE_BURST + CYCLES * PERIOD_NS + 2.0
PACE_PS      = 25.0
OPTIONS      = "method=trap klu"
OPPOSITE     = {"rise": "fall", "fall": "rise"}


# ---------------------------------------------------------------- deck ----

def burst_points(start):
    points = []
    for cycle in range(CYCLES):
        rise = start + cycle * PERIOD_NS
        fall = rise + PERIOD_NS / 2
        points += [(rise, -1.0), (rise + line_deck.EDGE_NS, 1.0),
                   (fall, 1.0), (fall + line_deck.EDGE_NS, -1.0)]
    return points


def strobe_points():
    """Differential strobe level over time: +1 high, -1 low, 0 idle at the trip point.

    The idle spans carry a small triangle so that an open gate would turn
    them into runt pulses.
    """
    points = [(0.0, -1.0)] + burst_points(FIRST_BURST)

    # Postamble, idle with ripple, then the preamble of the next burst
    end = FIRST_BURST + CYCLES * PERIOD_NS
    points.append((end + 0.5, -1.0))
    time, sign = end + 1.0, 1.0
    while time < PREAMBLE:
        points.append((time, sign * RIPPLE / SWING))
        time, sign = time + 0.4, -sign
    points += [(PREAMBLE, 0.0), (PREAMBLE + line_deck.EDGE_NS, -1.0)]
    points += burst_points(SECOND_BURST)
    points.append((STOP, -1.0))
    return points


def idle_points():
    """A burst, the gate closed for IDLE_NS with the strobe at its idle level, then a burst."""
    end = FIRST_BURST + CYCLES * PERIOD_NS
    preamble = IDLE_BURST - PERIOD_NS
    return ([(0.0, -1.0)] + burst_points(FIRST_BURST)
            + [(end + 0.5, -1.0), (end + 1.0, 0.0), (preamble, 0.0), (preamble + line_deck.EDGE_NS, -1.0)]
            + burst_points(IDLE_BURST) + [(IDLE_STOP, -1.0)])


def _continued(prefix, items, width=90):
    """A source line broken into continuation lines."""
    lines, line = [], prefix
    for item in items:
        if len(line) + len(item) > width:
            lines.append(line)
            line = "+"
        line += " " + item
    lines.append(line + ")")
    return "\n".join(lines)


def strobe_sources(points, gate_close, gate_open):
    positive = [f"{time:.4f}n {{0.6+{SWING}*({level:.4f})}}" for time, level in points]
    negative = [f"{time:.4f}n {{0.6-{SWING}*({level:.4f})}}" for time, level in points]
    gate = [(0.0, 0), (gate_close, 0), (gate_close + line_deck.EDGE_NS, "{vdd}"),
            (gate_open, "{vdd}"), (gate_open + line_deck.EDGE_NS, 0)]
    gate_text = " ".join(f"{time:.4f}n {level}" for time, level in gate)
    rppd = "rppd w=2u l=0.5u b=0"
    return "\n".join([
        _continued("Vdqsp dqs_sp VSS PWL(", positive),
        _continued("Vdqsn dqs_sn VSS PWL(", negative),
        f"XRdqsp dqs_sp dqs_p VSS {rppd}",
        f"XRdqsn dqs_sn dqs_n VSS {rppd}",
        f"Vgate gate_n VSS PWL({gate_text})",
        "Xgate dqs_en gate_n VDD VSS sg13g2_inv_1",
        "Xrx_dqs dqs_p dqs_n dqs_en s_in s_early VDD VSS ck_rx",
    ])


def pace_source(windows):
    """Breakpoints every PACE_PS inside each (start, stop) window in ns, on a resistor alone."""
    items = ["0n 0"]
    level = 0
    for start, stop in windows:
        for time in np.arange(start, stop, PACE_PS / 1e3):
            level = 1 - level
            items.append(f"{time:.4f}n {level}m")
    return _continued("Vpace pace VSS PWL(", items) + "\nRpace pace VSS 1meg"


def rollover_run(corner, workdir):
    slots = [
        line_deck.Slot(*OLD_CODE, 0.0, 0.0, 0.0, CODE_CHANGE),
        line_deck.Slot(*NEW_CODE, CODE_CHANGE, 0.0, 0.0, STOP),
    ]
    body = "\n".join([
        line_deck.supplies(),
        line_deck.control_sources(slots, TRIM),
        strobe_sources(strobe_points(), GATE_CLOSE, GATE_OPEN),
        line_deck.copy_instance("copy_s", "s_in", "s_out"),
        line_deck.pin_load("s_in", "s_in"),
        line_deck.copy_load("s", "s_out"),
    ])
    table = "rollover.txt"
    control = line_deck.transient(STOP, table, ["v(s_in)", "v(s_out)", "v(dqs_p)", "v(dqs_n)"])
    deck = Deck("rollover bench, copy S behind rx_dqs", corner, body, control, hierarchy=hierarchy(corner),
                options=OPTIONS)
    run_deck(deck, "rollover", workdir)
    return read_table(Path(workdir) / table, ["s_in", "s_out", "dqs_p", "dqs_n"])


def idle_run(corner, workdir):
    """Copy S at IDLE_CODE, a burst, IDLE_NS with the gate closed, and a burst."""
    slots = [line_deck.Slot(*IDLE_CODE, 0.0, 0.0, 0.0, IDLE_STOP)]
    active = [(0.0, GATE_CLOSE + 1.0), (IDLE_OPEN - 1.0, IDLE_STOP)]
    body = "\n".join([
        line_deck.supplies(),
        line_deck.control_sources(slots, TRIM),
        strobe_sources(idle_points(), GATE_CLOSE, IDLE_OPEN),
        pace_source(active),
        line_deck.copy_instance("copy_s", "s_in", "s_out"),
        line_deck.pin_load("s_in", "s_in"),
        line_deck.copy_load("s", "s_out"),
    ])
    table = "idle.txt"
    # Six digits would round the times after 3 us to a picosecond
    control = "\n".join([
        "save v(s_in) v(s_out)",
        "set numdgt=12",
        f"tran 1n {IDLE_STOP:.3f}n 0 10n",
        f"wrdata {table} v(s_in) v(s_out)",
    ])
    deck = Deck("rollover bench, copy S after a long idle", corner, body, control, hierarchy=hierarchy(corner),
                options=OPTIONS)
    run_deck(deck, "idle", workdir)
    return read_table(Path(workdir) / table, ["s_in", "s_out"])


# ------------------------------------------------------------- measures ----

def burst_delays(time, start, end, level, low, high, inverting=COPY_INVERTS):
    """Delay of every strobe edge between low and high, keyed by the input edge."""
    result = {}
    for direction in ("rise", "fall"):
        answer = OPPOSITE[direction] if inverting else direction
        begin = crossings(time, start, level, direction)
        finish = crossings(time, end, level, answer)
        begin = begin[(begin >= low) & (begin < high)]
        if begin.size != CYCLES:
            raise MeasurementError(f"{begin.size} {direction} strobe edges in the burst, expected {CYCLES}")
        delay = delays(begin, finish)
        if np.any(np.isnan(delay)):
            raise MeasurementError(f"a {direction} strobe edge has no delayed edge")
        if np.any(delay > PERIOD_NS * 1e3 / 2):
            raise MeasurementError(f"a {direction} strobe edge pairs with an edge over half a period later")
        result[direction] = delay
    return result


def first_edge_steps(burst, step):
    """Largest distance of a burst's first edge from the mean of its later edges, in fine steps."""
    worst = 0.0
    for edge, delay in burst.items():
        if delay.size < 3:
            raise MeasurementError(f"a burst needs three or more {edge} edges")
        if not step[edge] > 0:
            raise MeasurementError(f"fine step of the {edge} edge is not positive")
        worst = max(worst, abs(delay[0] - delay[1:].mean()) / step[edge])
    return float(worst)


# ----------------------------------------------------------------- main ----

def main(argv=None):
    parser = argparse.ArgumentParser(description="slave rollover bench")
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/work/rollover")
    args = parser.parse_args(argv)
    corner = bench_corner(args.corner, args.workdir)
    workdir = Path(corner.workdir)

    try:
        # Reference delays as the line bench measures them
        coarse, fine = NEW_CODE
        idle_coarse, idle_fine = IDLE_CODE
        codes = [OLD_CODE, (coarse, fine - 1), NEW_CODE, (coarse, fine + 1), (idle_coarse, idle_fine - 2)]
        rise, fall = run_codes(corner, workdir, TRIM, codes, "rollover_reference")
        reference = {"rise": rise[2], "fall": fall[2]}
        before = {"rise": rise[0], "fall": fall[0]}
        step = {"rise": (rise[3] - rise[1]) / 2, "fall": (fall[3] - fall[1]) / 2}
        idle_step = {"rise": (rise[0] - rise[4]) / 2, "fall": (fall[0] - fall[4]) / 2}
        if min(step.values()) <= 0 or min(idle_step.values()) <= 0:
            raise MeasurementError("a fine step from the line bench is not positive")

        wave = rollover_run(corner, workdir)
        time = wave["time"] * 1e12
        level = corner.vdd / 2

        # An inverting copy answers each strobe pulse with a low pulse
        output = corner.vdd - wave["s_out"] if COPY_INVERTS else wave["s_out"]
        found = pulses(time, output, level)
        entering = pulses(time, wave["s_in"], level)
        min_width = 0.4 * PERIOD_NS * 1e3 / 2
        runts = runt_count(2 * CYCLES, found, min_width) + runt_count(2 * CYCLES, entering, min_width)
        widths = np.concatenate([found[:, 1] - found[:, 0], found[1:, 0] - found[:-1, 1]])

        first = burst_delays(time, wave["s_in"], wave["s_out"], level,
                             FIRST_BURST * 1e3, GATE_CLOSE * 1e3)
        second = burst_delays(time, wave["s_in"], wave["s_out"], level,
                              SECOND_BURST * 1e3, STOP * 1e3)
        error = max(np.max(np.abs(second[edge] - reference[edge])) for edge in ("rise", "fall"))
        error_steps = max(np.max(np.abs(second[edge] - reference[edge])) / step[edge] for edge in ("rise", "fall"))
        before_error = max(np.max(np.abs(first[edge] - before[edge])) for edge in ("rise", "fall"))

        idle = idle_run(corner, workdir)
        idle_time = idle["time"] * 1e12
        from_op = burst_delays(idle_time, idle["s_in"], idle["s_out"], level, FIRST_BURST * 1e3, GATE_CLOSE * 1e3)
        after_idle = burst_delays(idle_time, idle["s_in"], idle["s_out"], level, IDLE_BURST * 1e3 - 500.0,
                                  IDLE_STOP * 1e3)
        idle_steps = first_edge_steps(after_idle, idle_step)
        op_steps = first_edge_steps(from_op, idle_step)
    except (SimulationError, MeasurementError) as failure:
        print(f"rollover bench failed: {failure}", file=sys.stderr)
        return 1

    emit("runt_pulses", runts)
    emit("min_pulse_ps", float(np.min(widths)))
    emit("delay_error_ps", float(error))
    emit("delay_error_steps", float(error_steps))
    emit("before_error_ps", float(before_error))
    emit("fine_step_ps", float(min(step.values())))
    emit("idle_first_edge_steps", max(idle_steps, op_steps))
    emit("idle_3us_first_edge_steps", idle_steps)
    emit("idle_op_first_edge_steps", op_steps)
    emit("idle_fine_step_ps", float(min(idle_step.values())))
    emit("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
