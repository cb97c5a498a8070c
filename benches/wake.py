#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake.py    first strobe edges after the read gate opens
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchlib import Deck, SimulationError, bench_corner, cpu_minutes, emit, parallel_runs, read_table, run_deck
from benches import line_deck
from benches.lanes import pad_wave
from benches.lanes_deck import STROBE_LOAD, hierarchy, static_nodes
from benches.power_blocks import wrap
from measure.edges import MeasurementError, crossings, delays

OPTIONS = "method=trap klu"

PERIOD_NS = 1 / 0.533
EDGE_NS   = 0.1
CYCLES    = 4
CODE      = (2, 10)
TRIM      = "01"

# Each pin carries 20 fF, a cmim of 3.6 um a side
PIN_CAP = "cap_cmim w=3.6u l=3.6u"

# A read: the strobe leaves the termination level for a one-period
# preamble, the gate opens half a period before the first rising edge,
# four cycles follow, then a half-period postamble in which the gate closes.
IDLE_NS      = 1.0
GATE_LEAD_NS = PERIOD_NS / 2
GAP_NS       = 3.0

# The gate comes through a kit buffer into the receiver's enable, 0 to 50 ps
# at the corners and crossings. A run whose gate lands more than
# LEAD_TOLERANCE_NS off its lead is run again with the source moved by the
# error.
BUFFER_NS         = 0.025
LEAD_TOLERANCE_NS = 0.025
LEAD_RUNS         = 3

# Supply and temperature crossed at the corner's own process and passives
CROSSINGS = {
    "cold_low":  (1.14, -40),
    "cold_high": (1.26, -40),
    "hot_low":   (1.14, 105),
    "hot_high":  (1.26, 105),
}


# ---------------------------------------------------------------- reads ----

@dataclass
class Read:
    preamble: float
    fine: int
    lead: float = GATE_LEAD_NS

    @property
    def first_rise(self):
        return self.preamble + PERIOD_NS

    @property
    def gate_open(self):
        return self.first_rise - self.lead

    @property
    def postamble(self):
        return self.first_rise + CYCLES * PERIOD_NS

    @property
    def end(self):
        return self.postamble + PERIOD_NS / 2


def reads(lead=GATE_LEAD_NS):
    """Read A at the measured code from the operating point, read B one fine step up after a gap."""
    first = Read(IDLE_NS, CODE[1], lead)
    second = Read(first.end + GAP_NS, CODE[1] + 1, lead)
    return first, second


def strobe_levels(plan):
    """Differential level over time: 0 at the termination level, -1 low, +1 high."""
    points = [(0.0, 0.0)]
    for read in plan:
        points += [(read.preamble, 0.0), (read.preamble + EDGE_NS, -1.0)]
        for cycle in range(CYCLES):
            rise = read.first_rise + cycle * PERIOD_NS
            fall = rise + PERIOD_NS / 2
            points += [(rise, -1.0), (rise + EDGE_NS, 1.0), (fall, 1.0), (fall + EDGE_NS, -1.0)]
        points += [(read.end, -1.0), (read.end + EDGE_NS, 0.0)]
    return points


def gate_levels(plan, early):
    """Gate source levels, each edge centred early ns ahead of its time at the receiver."""
    points = [(0.0, 0)]
    for read in plan:
        open_at = read.gate_open - early
        close = read.postamble + PERIOD_NS / 4 - early
        points += [(open_at - EDGE_NS / 2, 0), (open_at + EDGE_NS / 2, 1),
                   (close - EDGE_NS / 2, 1), (close + EDGE_NS / 2, 0)]
    return points


# ----------------------------------------------------------------- deck ----

def header_at(corner, vdd, temp, path):
    """The corner's header with supply and temperature replaced."""
    text = Path(corner.header).read_text()
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.MULTILINE | re.IGNORECASE)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text,
                             flags=re.MULTILINE | re.IGNORECASE)
    if temps != 1 or supplies != 1:
        raise SimulationError(f"{corner.header}: expected one .temp and one .param vdd line, "
                              f"found {temps} and {supplies}")
    path.write_text(text)
    return path


def body(plan, early):
    first, second = plan
    levels = strobe_levels(plan)
    high = [(time, f"{{0.6+0.3*({level})}}") for time, level in levels]
    low = [(time, f"{{0.6-0.3*({level})}}") for time, level in levels]
    gate = [(time, "{vdd}" if level else 0) for time, level in gate_levels(plan, early)]
    # The code moves one fine step in the gap, with the gate closed
    change = first.end + GAP_NS / 2
    nodes = static_nodes(CODE[0], first.fine, TRIM)
    moving = line_deck.FINE_LINES[first.fine]
    nodes[moving] = "fine_moving"
    step = [(0.0, "{vdd}"), (change, "{vdd}"), (change + EDGE_NS, 0)]
    pins = [nodes[line] for line in line_deck.CODE_LINES]
    return "\n".join([
        line_deck.supplies(),
        f"Vfine_moving fine_moving_n VSS {line_deck.pwl(step)}",
        "Xfine_moving fine_moving fine_moving_n VDD VSS sg13g2_inv_1",
        f"Vdqs_sp dqs_sp VSS {line_deck.pwl(high)}",
        f"Vdqs_sn dqs_sn VSS {line_deck.pwl(low)}",
        f"XRdqs_p dqs_sp dqs_p VSS {line_deck.RPPD}",
        f"XRdqs_n dqs_sn dqs_n VSS {line_deck.RPPD}",
        f"XCdqs_p dqs_p VSS {PIN_CAP}",
        f"XCdqs_n dqs_n VSS {PIN_CAP}",
        f"Vgate gate_src VSS {line_deck.pwl(gate)}",
        "Xgate dqs_en gate_src VDD VSS sg13g2_buf_1",
        wrap(["Xlane", "dqs_p", "dqs_n", "dqs_en", *pins, "dqs_dly", "VDD", "VSS", "VDD", "VSS", "lane"]),
        f"XCload dqs_dly VSS {STROBE_LOAD}",
    ])


def run(corner, workdir, tag, vdd, temp, lead=GATE_LEAD_NS):
    """One case at a supply and temperature; the waves of the pins, the gate and DQS_DLY.

    The gate's source moves until the gate reaches the receiver lead ns
    ahead of the first rising pad edge.
    """
    plan = reads(lead)
    folder = Path(workdir) / tag
    folder.mkdir(parents=True, exist_ok=True)
    header = header_at(corner, vdd, temp, folder / "header.spice")
    local = dataclasses.replace(corner, header=header, vdd=vdd, temp=temp, workdir=folder)
    table = "wake.txt"
    vectors = ["v(dqs_p)", "v(dqs_n)", "v(dqs_en)", "v(dqs_dly)", "v(xlane.dqs_in)", "v(xlane.dqs_delayed)"]
    control = line_deck.transient(plan[-1].end + 1.5, table, vectors)
    early = BUFFER_NS
    for _ in range(LEAD_RUNS):
        deck = Deck(f"wake bench, one lane, {tag}", local, body(plan, early), control, hierarchy=hierarchy(local),
                    options=OPTIONS)
        run_deck(deck, "wake", folder)
        wave = read_table(folder / table, ["p", "n", "en", "out", "rx", "copy"])
        found = gate_lead(wave["time"] * 1e12, pad_wave(wave["p"], wave["n"], vdd / 2), wave["en"], vdd / 2,
                          plan[0]) / 1e3
        if abs(found - lead) <= LEAD_TOLERANCE_NS:
            return wave, vdd, lead
        early += lead - found
    raise MeasurementError(f"{tag}: the gate leads the first edge by {found * 1e3:.1f} ps after {LEAD_RUNS} runs")


# ------------------------------------------------------------- measures ----

def read_delays(time, pad, out, level, read):
    """Delay of every rising and falling pad edge of one read to its DQS_DLY edge (ps)."""
    low = read.first_rise * 1e3 - 200.0
    high = read.postamble * 1e3
    result = {}
    for edge in ("rise", "fall"):
        begin = crossings(time, pad, level, edge)
        begin = begin[(begin >= low) & (begin < high)]
        if begin.size != CYCLES:
            raise MeasurementError(f"{begin.size} {edge} strobe edges in the read, expected {CYCLES}")
        delay = delays(begin, crossings(time, out, level, edge))
        if np.any(np.isnan(delay)) or np.any(delay <= 0) or np.any(delay > PERIOD_NS * 1e3):
            raise MeasurementError(f"a {edge} strobe edge is not answered within a period")
        result[edge] = delay
    return result


def gate_lead(time, pad, enable, level, read):
    """Gate at half swing ahead of the read's first rising pad edge (ps)."""
    low = read.preamble * 1e3
    opened = crossings(time, enable, level, "rise")
    opened = opened[opened >= low]
    first = crossings(time, pad, level, "rise")
    first = first[first >= low]
    if opened.size == 0 or first.size == 0:
        raise MeasurementError("the gate or the first strobe edge is missing")
    return float(first[0] - opened[0])


def stage_delays(time, pad, rx, copy, out, level, read):
    """Receiver and buffer delay of the read's third rising and falling pad edges (ps).

    rx_dqs keeps the edge's direction, and copy S and out_buf each invert.
    """
    low = read.first_rise * 1e3 - 200.0
    result = {}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        begin = crossings(time, pad, level, edge)
        begin = begin[begin >= low]
        if begin.size < 3:
            raise MeasurementError(f"fewer than three {edge} strobe edges in the read")
        chain = [begin[2]]
        for wave, direction in ((rx, edge), (copy, other), (out, edge)):
            after = crossings(time, wave, level, direction)
            after = after[after > chain[-1]]
            if after.size == 0:
                raise MeasurementError(f"a {edge} strobe edge does not reach DQS_DLY")
            chain.append(after[0])
        result[f"receiver_{edge}_ps"] = chain[1] - chain[0]
        result[f"buffer_{edge}_ps"] = chain[3] - chain[2]
    return result


def figures(wave, vdd, lead=GATE_LEAD_NS):
    """First edge less the third of each read, the fine step and the gate's lead."""
    first, second = reads(lead)
    time = wave["time"] * 1e12
    level = vdd / 2
    pad = pad_wave(wave["p"], wave["n"], level)
    measured = read_delays(time, pad, wave["out"], level, first)
    stepped = read_delays(time, pad, wave["out"], level, second)
    step = {edge: stepped[edge][2] - measured[edge][2] for edge in measured}
    if min(step.values()) <= 0:
        raise MeasurementError("one fine step up did not lengthen the steady delay")
    result = {
        "first_rise_ps": measured["rise"][0] - measured["rise"][2],
        "first_fall_ps": measured["fall"][0] - measured["fall"][2],
        "gap_rise_ps":   stepped["rise"][0] - stepped["rise"][2],
        "gap_fall_ps":   stepped["fall"][0] - stepped["fall"][2],
        "step_rise_ps":  step["rise"],
        "step_fall_ps":  step["fall"],
        "gate_lead_ps":  gate_lead(time, pad, wave["en"], level, first),
        "insertion_rise_ps": measured["rise"][2],
        "insertion_fall_ps": measured["fall"][2],
    }
    result.update(stage_delays(time, pad, wave["rx"], wave["copy"], wave["out"], level, first))
    result["first_edge_steps"] = max(abs(result[f"first_{edge}_ps"]) / step[edge] for edge in step)
    result["gap_edge_steps"] = max(abs(result[f"gap_{edge}_ps"]) / step[edge] for edge in step)
    return result


# ----------------------------------------------------------------- main ----

def cases(corner):
    """The corner itself, then each supply and temperature crossing that differs from it."""
    plan = {"corner": (corner.vdd, corner.temp)}
    for tag, (vdd, temp) in CROSSINGS.items():
        if (vdd, temp) != (corner.vdd, corner.temp):
            plan[tag] = (vdd, temp)
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(description="first strobe edges after the read gate opens")
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/work/wake")
    parser.add_argument("--only", help="run one case: corner or a crossing name")
    parser.add_argument("--lead", type=float, default=GATE_LEAD_NS / PERIOD_NS,
                        help="gate lead on the first rising edge, in periods (by hand)")
    args = parser.parse_args(argv)
    corner = bench_corner(args.corner, args.workdir)
    workdir = Path(corner.workdir)

    plan = cases(corner)
    if args.only:
        plan = {args.only: plan[args.only]}
    try:
        with ThreadPoolExecutor(max_workers=parallel_runs()) as pool:
            jobs = {tag: pool.submit(run, corner, workdir, tag, vdd, temp, args.lead * PERIOD_NS)
                    for tag, (vdd, temp) in plan.items()}
            found = {tag: figures(*job.result()) for tag, job in jobs.items()}
    except (SimulationError, MeasurementError) as failure:
        print(f"wake bench failed: {failure}", file=sys.stderr)
        return 1

    for tag, values in found.items():
        prefix = "" if tag == "corner" else f"{tag}_"
        for name, value in values.items():
            emit(f"{prefix}{name}", value)
    emit("worst_first_edge_steps", max(values["first_edge_steps"] for values in found.values()))
    emit("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
