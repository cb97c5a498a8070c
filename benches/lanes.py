#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lanes.py    four byte lanes on one master
# ----------------------------------------------------------------------------
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchlib import Deck, SimulationError, bench_corner, cpu_minutes, emit, parallel_runs, read_table, run_deck
from benchlib.spice import measures
from benches import lanes_deck, line_deck
from benches.lanes_deck import LANES, PERIOD_400_NS, PERIOD_533_NS, Domain, SupplyNetwork
from benches.line_deck import COARSE_CODES, ESTIMATE_NS, GUARD_NS, RX_NS, TRIMS
from benches.power_blocks import TopError, split_top
from measure import line_figures
from measure.edges import MeasurementError, crossings, delays
from model.lane import FINE_TOP, OFFSET_MAX, OFFSET_MIN, STEP_MAX, STEP_MIN, lane_code

OPTIONS = "method=trap klu"

FINE_SPAN    = 16
SEARCH_FINE  = 16
SEARCH_AT    = 1          # coarse code of the fine-range pulses, as in the match bench
LOCK_RUNS    = 3
READINGS     = (15, 17)   # accepted readings of R, in whole fine steps

TARGET_400_PS = PERIOD_400_NS * 1e3 / 4
TARGET_533_PS = PERIOD_533_NS * 1e3 / 4

BURST_CYCLES = 3
LANE_FILE    = ROOT / "spice" / "lane.spice"

# Lane power in continuous reads at 533 MHz: two periods to settle, then a
# window of whole source periods
POWER_SETTLE = 2
POWER_WINDOW = 3

# Crosstalk run at 533 MHz. Lane 0 reads throughout. Lanes 1 to 3 open
# their gates ENABLE_LEAD_NS before their first strobe edge, as a read
# preamble does, and then read CROSS_BURST periods.
CROSS_WARM     = 1
CROSS_BASE     = 2
CROSS_BURST    = 3
ENABLE_LEAD_NS = 1.83
FIRST_EDGE_NS  = 0.5

# Package pin of the lane domains (wire bond and lead) and on-die decoupling.
# The damping resistors are about 2.1 and 3.8 ohm, the square root of the
# 3 nH pin loop over each domain's 666 and 205 pF. The copies on the core
# domain move about 0.9 ps a millivolt, so its capacitance sets the
# crosstalk row (design notes, section 1.22).
NETWORK = SupplyNetwork(pin_nh=1.5, pin_ohm=0.15,
                        core=Domain(gates=1300, damping_gates=1300, damping_l_um=4.8),
                        out=Domain(gates=400, damping_gates=400, damping_l_um=9.6))

# Lane skew under mismatch, at the 400 MHz lock code and kept trim that the
# tt corner run found on the extracted fine line
SKEW_CODE = (5, 5, "00")


# ----------------------------------------------------------------------------
# Edge measurements
# ----------------------------------------------------------------------------

def pad_wave(positive, negative, level):
    """The pair's difference around level, so that it crosses level where the pair crosses."""
    return np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float) + level


def burst_delays(time, wave, level, window, cycles, paths):
    """Mean delay of each path over the edges of one burst, the first edge of the burst dropped.

    paths maps a name to (start node, start edge, end node, end edge). The
    window must hold exactly cycles start edges of each path, each answered
    within the window.
    """
    low, high = window
    results = {}
    for name, (start, start_edge, end, end_edge) in paths.items():
        for node in (start, end):
            if node not in wave:
                raise MeasurementError(f"no waveform for {node}")
        begin = crossings(time, wave[start], level, start_edge)
        finish = crossings(time, wave[end], level, end_edge)
        begin = begin[(begin >= low) & (begin < high)]
        finish = finish[(finish >= low) & (finish < high)]
        if begin.size != cycles or finish.size != cycles:
            raise MeasurementError(f"{name}: {begin.size} input and {finish.size} output edges in the burst, "
                                   f"expected {cycles}")
        delay = delays(begin, finish)
        if np.any(np.isnan(delay)) or np.any(delay <= 0):
            raise MeasurementError(f"{name}: an edge of the burst is not answered")
        # The first edge of a burst starts from a long idle level
        results[name] = float(np.mean(delay[1:]))
    return results


def pulse_delays(time, wave_in, wave_out, level, pulses, *, inverting):
    """Rising and falling delay of each measured pulse of a stepped-code run (ps)."""
    windows = [(pulse.start * 1e3, pulse.end * 1e3) for pulse in pulses]
    rise, fall = line_figures.slot_delays(time, wave_in, wave_out, level, windows, inverting=inverting)
    keep = np.array([pulse.measured for pulse in pulses])
    return rise[keep], fall[keep]


# ----------------------------------------------------------------------------
# Codes and trims
# ----------------------------------------------------------------------------

def sweep_top(process, target_ps):
    """Highest coarse code of the search, two above the lock that the slot estimate predicts."""
    base, step = ESTIMATE_NS[process]
    predicted = (target_ps / 1e3 - base / 1.15) / (step / 1.15)
    return int(min(COARSE_CODES - 1, max(2, math.floor(predicted) + 2)))


def lock_coarse(coarse_ps, target_ps):
    """Highest coarse code at fine 0 whose delay lies at or below target, with the next one measured."""
    coarse_ps = np.asarray(coarse_ps, dtype=float)
    if coarse_ps.ndim != 1 or coarse_ps.size < 2 or not np.all(np.isfinite(coarse_ps)):
        raise MeasurementError("coarse delays must be two or more finite values")
    if np.any(np.diff(coarse_ps) <= 0):
        raise MeasurementError("coarse delay does not grow with the code")
    below = np.nonzero(coarse_ps <= target_ps)[0]
    if below.size == 0:
        raise MeasurementError(f"code 0 delay {coarse_ps[0]:.1f} ps is above the target {target_ps:.1f} ps")
    code = int(below[-1])
    if code == coarse_ps.size - 1:
        raise MeasurementError(f"the target {target_ps:.1f} ps lies beyond the measured coarse codes")
    return code


def coarse_step_at(coarse_ps, code):
    """Coarse step around a code, the mean of the steps below and above it where both exist (ps)."""
    coarse_ps = np.asarray(coarse_ps, dtype=float)
    if not 0 <= code < coarse_ps.size - 1:
        raise MeasurementError(f"no coarse step above code {code}")
    if code == 0:
        return float(coarse_ps[1] - coarse_ps[0])
    return float((coarse_ps[code + 1] - coarse_ps[code - 1]) / 2)


def trim_readings(coarse_step_ps, fine0_ps, fine16_ps):
    """R, the coarse step in fine steps, at each trim, from the delays at fine 0 and fine 16."""
    readings = {}
    for trim, top in fine16_ps.items():
        if trim not in TRIMS:
            raise MeasurementError(f"unknown trim {trim!r}")
        unit = (float(top) - float(fine0_ps)) / SEARCH_FINE
        if not np.isfinite(unit) or unit <= 0:
            raise MeasurementError(f"fine delay of trim {trim} does not grow with the code")
        readings[trim] = float(coarse_step_ps) / unit
    if not readings:
        raise MeasurementError("no trim was measured")
    return readings


def reading(value):
    """The whole-step reading of R that the trim search takes, rounded half up."""
    return math.floor(value + 0.5)


def kept_trim(readings):
    """The trim whose whole-step reading lies nearest 16; of two equally near, the smaller unit."""
    if not readings:
        raise MeasurementError("no trim readings")
    return min(sorted(readings), key=lambda trim: (abs(reading(readings[trim]) - FINE_SPAN), TRIMS.index(trim)))


def farthest_trim(readings):
    """The accepted trim whose R lies farthest from 16, the smaller unit on a tie; None if none is accepted."""
    accepted = [trim for trim in sorted(readings) if READINGS[0] <= reading(readings[trim]) <= READINGS[1]]
    if not accepted:
        return None
    return max(accepted, key=lambda trim: (abs(readings[trim] - FINE_SPAN), -TRIMS.index(trim)))


def step_half(value):
    """R to the nearest half fine step, in half steps.

    This is what the trim sends where both of its splits fit. Elsewhere it
    sends twice one whole-step reading, which can lie further off, so the
    sweep taken with this R is the better case.
    """
    half = math.floor(2 * value + 0.5)
    if not STEP_MIN <= half <= STEP_MAX:
        raise MeasurementError(f"R of {value:.2f} steps lies outside the lanes' accepted range")
    return half


def nearest_fine(fine_ps, target_ps):
    """The fine code whose delay lies nearest target, or None and the fine codes to measure next.

    fine_ps maps consecutive fine codes of one coarse code to their delays.
    An end code is taken only where the target lies within half a step
    beyond it or the end is fine 0 or FINE_TOP.
    """
    fines = sorted(fine_ps)
    if len(fines) < 2:
        raise MeasurementError("a lock bracket needs two or more fine codes")
    if fines != list(range(fines[0], fines[0] + len(fines))):
        raise MeasurementError(f"fine codes {fines} are not consecutive")
    values = np.array([fine_ps[fine] for fine in fines], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasurementError("fine delay does not grow with the code")
    step = float(np.mean(np.diff(values)))

    if target_ps < values[0] - step / 2 and fines[0] > 0:
        nearest = int(round(fines[0] + (target_ps - values[0]) / step))
        return None, list(range(max(0, nearest - 1), fines[0]))
    if target_ps > values[-1] + step / 2 and fines[-1] < FINE_TOP:
        nearest = int(round(fines[-1] + (target_ps - values[-1]) / step))
        return None, list(range(fines[-1] + 1, min(FINE_TOP, nearest + 1) + 1))
    return fines[int(np.argmin(np.abs(values - target_ps)))], []


def bracket(fine):
    """The fine codes first measured around a predicted lock fine code."""
    low = min(max(fine - 1, 0), FINE_TOP - 2)
    return [low, low + 1, low + 2]


def offset_range(coarse, fine, half):
    """Lowest and highest offsets that do not clamp at a slave code."""
    free = [offset for offset in range(OFFSET_MIN, OFFSET_MAX + 1)
            if not lane_code(coarse, fine, offset, half).clamp]
    if not free:
        raise MeasurementError(f"every offset clamps at code {coarse}/{fine}")
    return min(free), max(free)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def quarter_figures(lanes):
    """Worst lane's quarter error on either edge, from each lane's master and slave delays."""
    if not lanes:
        raise MeasurementError("no lane delays")
    out = {"quarter_error_ps": 0.0, "quarter_error_rise_ps": 0.0, "quarter_error_fall_ps": 0.0}
    worst = None
    for index, entry in enumerate(lanes):
        error = line_figures.slave_error(entry["master_rise"], entry["slave_rise"], entry["slave_fall"])
        if worst is None or max(error.values()) > out["quarter_error_ps"]:
            worst = index
        out["quarter_error_ps"] = max(out["quarter_error_ps"], error["rise"], error["fall"])
        out["quarter_error_rise_ps"] = max(out["quarter_error_rise_ps"], error["rise"])
        out["quarter_error_fall_ps"] = max(out["quarter_error_fall_ps"], error["fall"])
    out["quarter_worst_lane"] = worst
    return out


def offset_step_error(rise, fall, clamped):
    """Largest error of one offset step against the mean step, in mean steps, worst edge.

    Offsets that clamp hold the end code and take no step, so the sweep is
    judged over the offsets that do not clamp, which must run unbroken.
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    clamped = np.asarray(clamped, dtype=bool)
    if rise.ndim != 1 or rise.shape != fall.shape or rise.shape != clamped.shape:
        raise MeasurementError("rise, fall and clamp flags must be equal 1-D arrays")
    free = np.nonzero(~clamped)[0]
    if free.size < 3:
        raise MeasurementError("fewer than three offsets do not clamp")
    if np.any(np.diff(free) != 1):
        raise MeasurementError("the offsets that do not clamp are not one unbroken run")
    errors, means = {}, {}
    for edge, values in (("rise", rise[free]), ("fall", fall[free])):
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{edge} delays hold a value that is not finite")
        steps = np.diff(values)
        mean = (values[-1] - values[0]) / steps.size
        if mean <= 0:
            raise MeasurementError(f"{edge} delay does not grow with the offset")
        errors[edge] = float(np.max(np.abs(steps / mean - 1.0)))
        means[edge] = float(mean)
    return {"worst": max(errors.values()), "rise": errors["rise"], "fall": errors["fall"],
            "step_rise_ps": means["rise"], "step_fall_ps": means["fall"]}


def edge_delays(time, wave_in, wave_out, level, edge):
    """(input time, delay) of every input edge of one direction answered by the same output edge."""
    begin = crossings(time, wave_in, level, edge)
    finish = crossings(time, wave_out, level, edge)
    if begin.size == 0:
        raise MeasurementError(f"no {edge} input edge")
    delay = delays(begin, finish)
    if np.any(np.isnan(delay)):
        raise MeasurementError(f"a {edge} input edge has no output edge")
    return begin, delay


def crosstalk(edges, base_window, disturbed_from, fine_step_ps):
    """Largest change of the victim's delay after disturbed_from, against its baseline, in fine steps.

    edges maps each edge direction to (input times, delays) in ps. The
    baseline of a direction is its mean delay over the input edges inside
    base_window.
    """
    if not np.isfinite(fine_step_ps) or fine_step_ps <= 0:
        raise MeasurementError("the fine step must be positive")
    worst = {}
    for edge, (times, delay) in edges.items():
        times = np.asarray(times, dtype=float)
        delay = np.asarray(delay, dtype=float)
        base = delay[(times >= base_window[0]) & (times < base_window[1])]
        after = delay[times >= disturbed_from]
        if base.size < 1 or after.size < 1:
            raise MeasurementError(f"{edge}: {base.size} baseline and {after.size} disturbed edges")
        change = after - base.mean()
        worst[edge] = float(change[np.argmax(np.abs(change))])
    if not worst:
        raise MeasurementError("no victim edges")
    key = max(worst, key=lambda edge: abs(worst[edge]))
    return {"steps": abs(worst[key]) / fine_step_ps, "worst_ps": worst[key],
            **{f"{edge}_ps": value for edge, value in worst.items()}}


def lane_skew(lane0, lane1):
    """Lane 1 less lane 0 on each edge, and the larger in magnitude with its sign."""
    rise = float(lane1["rise"]) - float(lane0["rise"])
    fall = float(lane1["fall"]) - float(lane0["fall"])
    if not (np.isfinite(rise) and np.isfinite(fall)):
        raise MeasurementError("lane delays must be finite")
    return {"rise": rise, "fall": fall, "worst": rise if abs(rise) >= abs(fall) else fall}


BLOCKS = {
    "rx_dqs": ("rx_dqs", "early_load", "dqp"),
    "copy_s": ("copy_s", "load_s"),
    "out_buf": ("out_buf",),
}


def block_shares(currents, vdd):
    """Power of each lane block (W) from the currents of the split lane's supply nodes (A).

    rx_dqs carries the dummy loads on its EARLY node and output, and copy S
    its dummy entry bus. Every current must belong to one block.
    """
    names = set(currents)
    known = {name for members in BLOCKS.values() for name in members}
    if names != known:
        raise MeasurementError(f"supply currents {sorted(names)} do not match the lane blocks {sorted(known)}")
    shares = {block: sum(float(currents[name]) for name in members) * vdd for block, members in BLOCKS.items()}
    if any(not np.isfinite(value) or value <= 0 for value in shares.values()):
        raise MeasurementError(f"a block draws no power: {shares}")
    return shares


# ----------------------------------------------------------------------------
# One copy: coarse codes and fine range, then the lock codes
# ----------------------------------------------------------------------------

def copy_run(corner, workdir, codes, name):
    """One copy in the line bench's deck, codes stepped; rising and falling delays of the measured pulses."""
    pulses = lanes_deck.schedule(codes, corner.process)
    text, nodes = lanes_deck.stepped_nodes(lanes_deck.changes_of(pulses), "c_")
    body = "\n".join([
        lanes_deck.supplies(),
        text,
        line_deck.driver("rx", "copy_in", lanes_deck.pulse_points(pulses)),
        lanes_deck.copy_line("copy", "copy_in", nodes, "copy_out"),
        line_deck.pin_load("in", "copy_in"),
        line_deck.copy_load("copy", "copy_out"),
    ])
    table = f"{name}.txt"
    control = lanes_deck.transient(pulses[-1].end, table, ["v(copy_in)", "v(copy_out)"])
    deck = Deck(f"lanes bench, one copy, {name}", corner, body, control,
                hierarchy=lanes_deck.hierarchy(corner), options=OPTIONS)
    run_deck(deck, name, workdir)
    wave = read_table(Path(workdir) / table, ["in", "out"])
    return pulse_delays(wave["time"] * 1e12, wave["in"], wave["out"], corner.vdd / 2, pulses, inverting=True)


def search(corner, workdir):
    """Coarse delays at fine 0 and the fine range of every trim, mean of a copy's two edges (ps)."""
    top = sweep_top(corner.process, TARGET_400_PS)
    codes = [((coarse, 0, TRIMS[1]), True) for coarse in range(top + 1)]
    codes += [((SEARCH_AT, SEARCH_FINE, trim), True) for trim in TRIMS]
    rise, fall = copy_run(corner, workdir, codes, "lanes_search")
    mean = (rise + fall) / 2
    return {
        "coarse": [float(value) for value in mean[:top + 1]],
        "fine16": {trim: float(value) for trim, value in zip(TRIMS, mean[top + 1:])},
        "rise_fall_ps": float(np.max(np.abs(rise - fall))),
    }


def find_locks(corner, workdir, groups):
    """Lock fine code of each group {name: (coarse, trim, target ps, predicted fine)}, by short copy runs."""
    measured = {name: {} for name in groups}
    wanted = {name: bracket(group[3]) for name, group in groups.items()}
    chosen = {}
    for attempt in range(LOCK_RUNS):
        codes, owners = [], []
        for name, fines in wanted.items():
            coarse, trim = groups[name][:2]
            for fine in fines:
                codes.append(((coarse, fine, trim), True))
                owners.append((name, fine))
        rise, fall = copy_run(corner, workdir, codes, f"lanes_lock_{attempt + 1}")
        for (name, fine), up, down in zip(owners, rise, fall):
            measured[name][fine] = float((up + down) / 2)

        wanted = {}
        for name, (coarse, trim, target, _) in groups.items():
            if name in chosen:
                continue
            fine, more = nearest_fine(measured[name], target)
            if fine is None:
                wanted[name] = more
            else:
                chosen[name] = fine
        if not wanted:
            return chosen, measured
    raise MeasurementError(f"no lock code proved in {LOCK_RUNS} copy runs for {sorted(wanted)}")


# ----------------------------------------------------------------------------
# Master and four lanes: quarter error at offset 0
# ----------------------------------------------------------------------------

def quarter_run(corner, workdir, code, half):
    coarse, fine, trim = code
    master_nodes = lanes_deck.static_nodes(coarse, fine, trim)
    lane = lane_code(coarse, fine, 0, half)
    lane_nodes = lanes_deck.static_nodes(lane.coarse, lane.fine, trim)

    base, step = ESTIMATE_NS[corner.process]
    first = 0.6
    flight = RX_NS + 2 * (base + step * (coarse + fine / 16)) + GUARD_NS
    stop = first + BURST_CYCLES * PERIOD_400_NS + flight
    clock = lanes_deck.burst_points([(first, BURST_CYCLES)], PERIOD_400_NS)

    lines = [lanes_deck.supplies(), lanes_deck.master(clock, master_nodes)]
    for index in range(LANES):
        lines += [lanes_deck.strobe_pair(f"lane{index}", clock), lanes_deck.lane_line(index, lane_nodes)]
    nodeset = [f"v(a_in)=0 v(b_in)={corner.vdd:g} v(b_out)=0"]
    nodeset += [f"v(xlane{index}.dqs_in)=0 v(xlane{index}.dqs_delayed)={corner.vdd:g}" for index in range(LANES)]
    lines.append(".nodeset " + " ".join(nodeset))

    columns = ["a_in", "b_out"]
    vectors = ["v(a_in)", "v(b_out)"]
    for index in range(LANES):
        columns += [f"s_in{index}", f"s_out{index}"]
        vectors += [f"v(xlane{index}.dqs_in)", f"v(xlane{index}.dqs_delayed)"]
    name = "lanes_quarter"
    control = lanes_deck.transient(stop, f"{name}.txt", vectors)
    deck = Deck("lanes bench, master and four lanes at the 400 MHz lock", corner, "\n".join(lines), control,
                hierarchy=lanes_deck.hierarchy(corner), options=OPTIONS)
    run_deck(deck, name, workdir)

    wave = read_table(Path(workdir) / f"{name}.txt", columns)
    time = wave["time"] * 1e12
    window = (first * 1e3 - 50, stop * 1e3)
    level = corner.vdd / 2
    master = burst_delays(time, wave, level, window, BURST_CYCLES, {"master_rise": ("a_in", "rise", "b_out", "rise")})
    lanes = []
    for index in range(LANES):
        # Copy S inverts, so a rising strobe edge leaves it falling
        slave = burst_delays(time, wave, level, window, BURST_CYCLES, {
            "slave_rise": (f"s_in{index}", "rise", f"s_out{index}", "fall"),
            "slave_fall": (f"s_in{index}", "fall", f"s_out{index}", "rise"),
        })
        lanes.append({"lane": index, **master, **slave})
    return lanes


# ----------------------------------------------------------------------------
# One lane: offset sweep
# ----------------------------------------------------------------------------

def sweep_run(corner, workdir, code, half):
    """Lane 0 at every offset in one transient, pad pair to DQS_DLY, both edges."""
    coarse, fine, trim = code
    offsets = list(range(OFFSET_MIN, OFFSET_MAX + 1))
    lane_codes = [lane_code(coarse, fine, offset, half) for offset in offsets]
    codes = [((lane_codes[0].coarse, lane_codes[0].fine, trim), False)]
    codes += [((entry.coarse, entry.fine, trim), True) for entry in lane_codes]
    pulses = lanes_deck.schedule(codes, corner.process)
    text, nodes = lanes_deck.stepped_nodes(lanes_deck.changes_of(pulses), "l_")

    body = "\n".join([
        lanes_deck.supplies(),
        text,
        lanes_deck.strobe_pair("lane0", lanes_deck.pulse_points(pulses)),
        lanes_deck.lane_line(0, nodes),
        f".nodeset v(xlane0.dqs_in)=0 v(xlane0.dqs_delayed)={corner.vdd:g} v(dqs_dly0)=0",
    ])
    name = "lanes_sweep"
    columns = ["p", "n", "out"]
    control = lanes_deck.transient(pulses[-1].end, f"{name}.txt", ["v(lane0_p)", "v(lane0_n)", "v(dqs_dly0)"])
    deck = Deck("lanes bench, offset sweep of one lane", corner, body, control,
                hierarchy=lanes_deck.hierarchy(corner), options=OPTIONS)
    run_deck(deck, name, workdir)

    wave = read_table(Path(workdir) / f"{name}.txt", columns)
    level = corner.vdd / 2
    rise, fall = pulse_delays(wave["time"] * 1e12, pad_wave(wave["p"], wave["n"], level), wave["out"], level,
                              pulses, inverting=False)
    return [{"offset": offset, "coarse": entry.coarse, "fine": entry.fine, "clamp": entry.clamp,
             "rise_ps": float(up), "fall_ps": float(down)}
            for offset, entry, up, down in zip(offsets, lane_codes, rise, fall)]


# ----------------------------------------------------------------------------
# One lane: power in continuous reads
# ----------------------------------------------------------------------------

def power_run(corner, workdir, code, half):
    """Supply power of each block of one lane in continuous reads at 533 MHz (W), and the lane's total."""
    coarse, fine, trim = code
    lane = lane_code(coarse, fine, 0, half)
    split = split_top(LANE_FILE.read_text(), cell="lane", split="lane_split", supply="VDD")
    nodes = lanes_deck.static_nodes(lane.coarse, lane.fine, trim, high="lane_vdd", low="VSS")

    period = PERIOD_533_NS
    clock = lanes_deck.burst_points([(FIRST_EDGE_NS, POWER_SETTLE + POWER_WINDOW + 1)], period)
    start = FIRST_EDGE_NS + POWER_SETTLE * period
    stop = start + POWER_WINDOW * period

    # One meter for each supply node of the split lane, and one for VDD_OUT
    meters = {name[1:].lower(): node for name, node in split.supplies.items()}
    meters["out_buf"] = "vdd_out_buf"
    supplies = ["VSS", "vdd_out_buf", "VSS", *[node for block, node in meters.items() if block != "out_buf"]]
    lines = [
        "Vlane lane_vdd 0 {vdd}",
        "VSS VSS 0 0",
        *[f"Vmeter_{block} lane_vdd {node} 0" for block, node in meters.items()],
        split.text,
        lanes_deck.strobe_pair("lane0", clock),
        lanes_deck.lane_line(0, nodes, enable="lane_vdd", supplies=supplies, cell="lane_split"),
        f".nodeset v(xlane0.dqs_in)=0 v(xlane0.dqs_delayed)={corner.vdd:g} v(dqs_dly0)=0",
    ]
    control = "\n".join([
        "save i(vlane) " + " ".join(f"i(vmeter_{block})" for block in meters) + " v(dqs_dly0)",
        f"tran 1p {stop + 0.5:.3f}n 0 10p",
        f"meas tran supply_total avg i(vlane) from={start:.4f}n to={stop:.4f}n",
        *[f"meas tran supply_{block} avg i(vmeter_{block}) from={start:.4f}n to={stop:.4f}n" for block in meters],
        "wrdata lanes_power.txt v(dqs_dly0)",
    ])
    deck = Deck("lanes bench, one lane in continuous reads at 533 MHz", corner, "\n".join(lines), control,
                hierarchy=lanes_deck.hierarchy(corner), options=OPTIONS)
    log = run_deck(deck, "lanes_power", workdir)

    values = measures(log, ["supply_total", *[f"supply_{block}" for block in meters]])
    wave = read_table(Path(workdir) / "lanes_power.txt", ["out"])
    rises = crossings(wave["time"] * 1e9, wave["out"], corner.vdd / 2, "rise")
    inside = np.count_nonzero((rises >= start) & (rises < stop))
    if inside != POWER_WINDOW:
        raise MeasurementError(f"DQS_DLY rose {inside} times in the power window, expected {POWER_WINDOW}")

    shares = block_shares({block: values[f"supply_{block}"] for block in meters}, corner.vdd)
    total = -values["supply_total"] * corner.vdd
    if not np.isclose(sum(shares.values()), total, rtol=1e-3):
        raise MeasurementError(f"the blocks sum to {sum(shares.values()) * 1e3:.4f} mW, "
                               f"the supply gives {total * 1e3:.4f} mW")
    return shares, total


# ----------------------------------------------------------------------------
# Four lanes on a stated supply network: crosstalk
# ----------------------------------------------------------------------------

def crosstalk_plan():
    """Victim strobe, aggressor strobe and gate timing (ns) of the crosstalk run."""
    period = PERIOD_533_NS
    burst_start = CROSS_WARM + CROSS_BASE + 1
    victim_cycles = burst_start + CROSS_BURST
    first_aggressor = FIRST_EDGE_NS + burst_start * period
    return {
        "victim": [(FIRST_EDGE_NS, victim_cycles)],
        "aggressor": [(first_aggressor, CROSS_BURST)],
        "enable": first_aggressor - ENABLE_LEAD_NS,
        # A victim edge ends within a period, so the baseline takes the
        # edges that start a period or more before the gates open, and every
        # later edge counts as disturbed
        "base": (FIRST_EDGE_NS + CROSS_WARM * period, first_aggressor - ENABLE_LEAD_NS - period),
        "stop": FIRST_EDGE_NS + victim_cycles * period + 0.5,
    }


def crosstalk_run(corner, workdir, code, half, network=NETWORK):
    """Lane 0's delay, pad pair to DQS_DLY, while lanes 1 to 3 open their gates and start a burst."""
    coarse, fine, trim = code
    lane = lane_code(coarse, fine, 0, half)
    nodes = lanes_deck.static_nodes(lane.coarse, lane.fine, trim, high="vdd_core", low="vss_core")
    plan = crosstalk_plan()
    period = PERIOD_533_NS
    rails = ("vdd_core", "vss_core", "vdd_out", "vss_out")

    lines = [network.text()]
    victim = lanes_deck.burst_points(plan["victim"], period)
    aggressor = lanes_deck.burst_points(plan["aggressor"], period)
    lines += [lanes_deck.strobe_pair("lane0", victim, ground="vss_core"),
              lanes_deck.lane_line(0, nodes, enable="vdd_core", supplies=rails, ground="vss_out")]
    # The gate's edge is centred on the plan's enable time
    gate = [(0.0, 0), (plan["enable"] - line_deck.EDGE_NS / 2, 1)]
    lines.append(lanes_deck.enable_gate("dqs_en", gate, vdd="vdd_core", vss="vss_core"))
    for index in range(1, LANES):
        lines += [lanes_deck.strobe_pair(f"lane{index}", aggressor, ground="vss_core"),
                  lanes_deck.lane_line(index, nodes, enable="dqs_en", supplies=rails, ground="vss_out")]
    nodeset = [f"v(xlane{index}.dqs_in)=0 v(xlane{index}.dqs_delayed)={corner.vdd:g}" for index in range(LANES)]
    lines.append(".nodeset " + " ".join(nodeset))

    name = "lanes_crosstalk"
    vectors = ["v(lane0_p)", "v(lane0_n)", "v(dqs_dly0)", "v(vss_out)", "v(vdd_core)", "v(vss_core)", "v(vdd_out)"]
    columns = ["p", "n", "out", "vss_out", "vdd_core", "vss_core", "vdd_out"]
    control = lanes_deck.transient(plan["stop"], f"{name}.txt", vectors)
    deck = Deck("lanes bench, four lanes on the stated supply network", corner, "\n".join(lines), control,
                hierarchy=lanes_deck.hierarchy(corner), options=OPTIONS)
    run_deck(deck, name, workdir)

    wave = read_table(Path(workdir) / f"{name}.txt", columns)
    time = wave["time"] * 1e12
    level = corner.vdd / 2
    pad = pad_wave(wave["p"], wave["n"], level)
    out = wave["out"] - wave["vss_out"]
    edges = {edge: edge_delays(time, pad, out, level, edge) for edge in ("rise", "fall")}
    core = wave["vdd_core"] - wave["vss_core"]
    late = time >= plan["enable"] * 1e3
    return edges, plan, {
        "core_droop_mv": float((corner.vdd - core[late].min()) * 1e3),
        "out_droop_mv": float((corner.vdd - (wave["vdd_out"] - wave["vss_out"])[late].min()) * 1e3),
    }


# ----------------------------------------------------------------------------
# Two lanes under mismatch: skew
# ----------------------------------------------------------------------------

def skew_run(corner, workdir, code=SKEW_CODE):
    """Rising and falling delay of lanes 0 and 1 at one code, pad pair to DQS_DLY, one pulse.

    The pulse starts from the operating point. Its edges carry the idle
    level of both lanes alike, and a mismatch sample costs one pulse.
    """
    coarse, fine, trim = code
    nodes = lanes_deck.static_nodes(coarse, fine, trim)
    base, step = ESTIMATE_NS[corner.process]
    rise = 0.1
    fall = rise + line_deck.WIDTH_NS
    stop = fall + RX_NS + base + step * (coarse + fine / 16)
    pulse = [(0.0, 0), (rise, 0), (rise + line_deck.EDGE_NS, 1), (fall, 1), (fall + line_deck.EDGE_NS, 0)]

    lines = [lanes_deck.supplies()]
    for index in range(2):
        lines += [lanes_deck.strobe_pair(f"lane{index}", pulse), lanes_deck.lane_line(index, nodes)]
    lines.append(".nodeset " + " ".join(f"v(xlane{index}.dqs_in)=0 v(xlane{index}.dqs_delayed)={corner.vdd:g}"
                                        for index in range(2)))
    name = "lanes_skew"
    vectors, columns = [], []
    for index in range(2):
        vectors += [f"v(lane{index}_p)", f"v(lane{index}_n)", f"v(dqs_dly{index})"]
        columns += [f"p{index}", f"n{index}", f"out{index}"]
    control = lanes_deck.transient(stop, f"{name}.txt", vectors)
    # Straight to gmin stepping, which the operating point needs anyway,
    # saves about a quarter of its iterations
    deck = Deck("lanes bench, lanes 0 and 1 at one code", corner, "\n".join(lines), control,
                hierarchy=lanes_deck.hierarchy(corner), options=f"{OPTIONS} noopiter")
    run_deck(deck, name, workdir)

    wave = read_table(Path(workdir) / f"{name}.txt", columns)
    level = corner.vdd / 2
    lanes = []
    for index in range(2):
        pad = pad_wave(wave[f"p{index}"], wave[f"n{index}"], level)
        up, down = line_figures.slot_delays(wave["time"] * 1e12, pad, wave[f"out{index}"], level,
                                            [(0.0, stop * 1e3)], inverting=False)
        lanes.append({"rise": float(up[0]), "fall": float(down[0])})
    return lanes


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def corner_bench(corner, workdir, jobs):
    values, record = {}, {}

    # Coarse delays and R at every trim
    found = search(corner, workdir)
    record["search"] = found
    coarse = found["coarse"]
    lock400 = lock_coarse(coarse, TARGET_400_PS)
    lock533 = lock_coarse(coarse, TARGET_533_PS)
    readings = trim_readings(coarse_step_at(coarse, lock400), coarse[SEARCH_AT], found["fine16"])
    kept = kept_trim(readings)
    far = farthest_trim(readings)
    if far is None:
        raise MeasurementError(f"no trim reads R within {READINGS[0]} to {READINGS[1]}: {readings}")
    record["readings"] = readings

    # Lock codes, predicted from the fine range and proved by short runs
    def predicted(coarse_code, trim, target):
        unit = (found["fine16"][trim] - coarse[SEARCH_AT]) / SEARCH_FINE
        return min(FINE_TOP, max(0, round((target - coarse[coarse_code]) / unit)))

    groups = {
        "kept400": (lock400, kept, TARGET_400_PS, predicted(lock400, kept, TARGET_400_PS)),
        "kept533": (lock533, kept, TARGET_533_PS, predicted(lock533, kept, TARGET_533_PS)),
    }
    if far != kept:
        groups["far400"] = (lock400, far, TARGET_400_PS, predicted(lock400, far, TARGET_400_PS))
    fines, measured = find_locks(corner, workdir, groups)
    fines.setdefault("far400", fines["kept400"])
    record["lock_delays"] = {name: {str(fine): value for fine, value in entry.items()}
                             for name, entry in measured.items()}

    code400 = (lock400, fines["kept400"], kept)
    code533 = (lock533, fines["kept533"], kept)
    code_far = (lock400, fines["far400"], far)
    half_kept = step_half(readings[kept])
    half_far = step_half(readings[far])

    # Decks at the lock codes, side by side where the cores allow
    tasks = {
        "quarter": lambda: quarter_run(corner, workdir, code400, half_kept),
        "sweep": lambda: sweep_run(corner, workdir, code_far, half_far),
        "crosstalk": lambda: crosstalk_run(corner, workdir, code533, half_kept),
    }
    # lane_power is judged at the typical corner alone
    if corner.name == "tt":
        tasks["power"] = lambda: power_run(corner, workdir, code533, half_kept)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        results = {name: future.result() for name, future in futures.items()}

    lanes = results["quarter"]
    record["quarter"] = lanes
    values.update(quarter_figures(lanes))

    sweep = results["sweep"]
    (workdir / "lanes_sweep.json").write_text(json.dumps(
        {"corner": corner.name, "trim": far, "slave_code": list(code_far[:2]), "step_half": half_far,
         "sweep": sweep}, indent=1))
    steps = offset_step_error([entry["rise_ps"] for entry in sweep], [entry["fall_ps"] for entry in sweep],
                              [entry["clamp"] for entry in sweep])
    values["offset_step_error_lsb"] = steps["worst"]
    values["offset_step_error_rise_lsb"] = steps["rise"]
    values["offset_step_error_fall_lsb"] = steps["fall"]
    values["offset_step_rise_ps"] = steps["step_rise_ps"]
    values["offset_step_fall_ps"] = steps["step_fall_ps"]

    if "power" in results:
        shares, total = results["power"]
        values["lane_power_mw"] = total * 1e3
        for block, power in shares.items():
            values[f"lane_power_{block}_mw"] = power * 1e3

    edges, plan, droop = results["crosstalk"]
    fine_step = (found["fine16"][kept] - coarse[SEARCH_AT]) / SEARCH_FINE
    cross = crosstalk({edge: pair for edge, pair in edges.items()},
                      (plan["base"][0] * 1e3, plan["base"][1] * 1e3), plan["base"][1] * 1e3, fine_step)
    values["crosstalk_steps"] = cross["steps"]
    values["crosstalk_ps"] = cross["worst_ps"]
    values["crosstalk_core_droop_mv"] = droop["core_droop_mv"]
    values["crosstalk_out_droop_mv"] = droop["out_droop_mv"]
    record["crosstalk"] = {"edges": {edge: [list(map(float, times)), list(map(float, delay))]
                                     for edge, (times, delay) in edges.items()}, "plan": plan, **droop}

    for label, (code, target) in {"400": (code400, TARGET_400_PS), "533": (code533, TARGET_533_PS)}.items():
        low, high = offset_range(code[0], code[1], half_kept)
        values[f"offset_min_{label}"] = low
        values[f"offset_max_{label}"] = high

    values.update({
        "trim_kept": int(kept, 2),
        "trim_far": int(far, 2),
        **{f"r_trim{trim}": value for trim, value in readings.items()},
        "lock400_coarse": code400[0], "lock400_fine": code400[1],
        "lock533_coarse": code533[0], "lock533_fine": code533[1],
        "far400_fine": code_far[1],
        "fine_step_ps": fine_step,
    })
    (workdir / "lanes.json").write_text(json.dumps(record, indent=1, default=str))
    return values


def sample_bench(corner, workdir):
    lanes = skew_run(corner, workdir)
    (workdir / "lanes_skew.json").write_text(json.dumps(lanes, indent=1))
    skew = lane_skew(*lanes)
    return {"lane_skew_ps": skew["worst"], "lane_skew_rise_ps": skew["rise"], "lane_skew_fall_ps": skew["fall"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="lanes bench")
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/work/lanes")
    parser.add_argument("--skew", action="store_true", help="the mismatch sample's run alone, by hand")
    args = parser.parse_args(argv)

    corner = bench_corner(args.corner, args.workdir)
    workdir = Path(corner.workdir)

    # signoff sets SIGNOFF_SEED for a mismatch sample and leaves it empty
    # for a corner, and a sample run measures the skew alone
    try:
        if corner.seed or args.skew:
            values = sample_bench(corner, workdir)
        else:
            values = corner_bench(corner, workdir, parallel_runs())
    except (SimulationError, MeasurementError, TopError, ValueError, KeyError) as error:
        print(f"lanes bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        emit(name, value)
    emit("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
