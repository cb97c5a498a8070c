#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# line.py    delay-copy range, steps, trim and quarter error
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import (Deck, SimulationError, bench_corner, cpu_minutes, emit, missing_cells, parallel_runs, read_table,
                      run_deck)
from benches import line_deck
from benches.line_deck import COARSE_CODES, TRIMS
from measure import line_figures
from measure.edges import MeasurementError, crossings, delays

MID_COARSE    = 4
TOP_FINE      = 20
PERIOD_NS     = 2.5
BURST_CYCLES  = 3
PERIOD_533_PS = 1e3 / 0.533
OPPOSITE      = {"rise": "fall", "fall": "rise"}

LINE_CELLS = ["ck_rx", "coarse_line", "fine_line", "bus_load"]

REDUCED_TRIMS  = ("01", "10")
REDUCED_COARSE = (0, 1, 2, 3, 5, 7, 9, 11, 13, 15)
REDUCED_FINE   = tuple(range(21))

# KLU gives the delays of the default solver within 0.001 ps in less CPU time,
# and far less on the three-copy deck
OPTIONS = "method=trap klu"


# ---------------------------------------------------------------- decks ----

def hierarchy(corner):
    """Cell files to include: the leaves that the deck lacks, then delay_copy.

    Under signoff the netlist holds the bench's own cell alone, so the other
    leaves come from spice/.
    """
    return missing_cells(corner, LINE_CELLS) + ["delay_copy"]


def _ps(values):
    return [round(float(value), 2) for value in values]


@dataclass
class Sweep:
    coarse: tuple
    fine: tuple

    def codes(self):
        top = [(COARSE_CODES - 1, TOP_FINE - 1)]
        return [(code, 0) for code in self.coarse] + [(MID_COARSE, code) for code in self.fine] + top


def run_codes(corner, workdir, trim, codes, name):
    """One transient of one copy with the codes stepped, delays keyed by the input edge at each code (ps)."""
    slots = line_deck.schedule(codes, corner.process)
    body = "\n".join([
        line_deck.supplies(),
        line_deck.control_sources(slots, trim),
        line_deck.driver("rx", "copy_in", line_deck.clock_points(slots)),
        line_deck.copy_instance("copy", "copy_in", "copy_out"),
        line_deck.pin_load("in", "copy_in"),
        line_deck.copy_load("copy", "copy_out"),
    ])
    table = f"{name}.txt"
    control = line_deck.transient(slots[-1].end, table, ["v(copy_in)", "v(copy_out)"])
    deck = Deck(f"line bench, one copy, trim {trim}", corner, body, control, hierarchy=hierarchy(corner),
                options=OPTIONS)
    run_deck(deck, name, workdir)

    wave = read_table(Path(workdir) / table, ["in", "out"])
    windows = [(slot.start * 1e3, slot.end * 1e3) for slot in slots]
    return line_figures.slot_delays(wave["time"] * 1e12, wave["in"], wave["out"], corner.vdd / 2, windows,
                                    inverting=True)


def run_trim(corner, workdir, trim, sweep):
    rise, fall = run_codes(corner, workdir, trim, sweep.codes(), f"line_trim{trim}")
    count = len(sweep.coarse)
    return {
        "coarse_rise": rise[:count], "coarse_fall": fall[:count],
        "fine_rise": rise[count:-1], "fine_fall": fall[count:-1],
        "top_rise": rise[-1], "top_fall": fall[-1],
    }


def _full(values, codes, size):
    """Spread measured delays over every code, linear between measured ones."""
    return np.interp(np.arange(size), codes, values)


def copy_table(corner, workdir, reduced=False, trims=None, jobs=None):
    """Delays of one copy at every coarse code (fine 0) and fine code (coarse MID_COARSE), per trim.

    With every FINE line low the trim capacitors sit behind off switches, so
    the full coarse sweep runs at the first trim alone. The other trims run
    the end codes 0 and 15 only, which give trim_leak, and take the coarse
    delays of the first. The reduced form runs two trims and fewer codes,
    and fills the codes it skips by linear interpolation.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if reduced:
        coarse_codes, fine_codes = REDUCED_COARSE, REDUCED_FINE
        trims = trims or REDUCED_TRIMS
    else:
        coarse_codes, fine_codes = tuple(range(COARSE_CODES)), tuple(range(TOP_FINE + 1))
        trims = trims or TRIMS
    sweeps = {trim: Sweep(coarse_codes if index == 0 else (0, COARSE_CODES - 1), fine_codes)
              for index, trim in enumerate(trims)}
    if jobs is None:
        jobs = min(parallel_runs(), len(trims))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = pool.map(lambda trim: run_trim(corner, workdir, trim, sweeps[trim]), trims)
        results = dict(zip(trims, runs))

    first = results[trims[0]]
    table = {"corner": corner.name, "coarse": {}, "fine": {}, "top": {}, "trim_leak": 0.0}
    for trim, result in results.items():
        for edge in ("rise", "fall"):
            ends = first[f"coarse_{edge}"][[0, -1]]
            leak = np.max(np.abs(result[f"coarse_{edge}"][[0, -1]] - ends))
            table["trim_leak"] = round(max(table["trim_leak"], float(leak)), 2)
        table["coarse"][trim] = {
            edge: _ps(_full(first[f"coarse_{edge}"], coarse_codes, COARSE_CODES)) for edge in ("rise", "fall")
        }
        table["fine"][trim] = {"coarse": MID_COARSE} | {
            edge: _ps(_full(result[f"fine_{edge}"], fine_codes, TOP_FINE + 1)) for edge in ("rise", "fall")
        }
        table["top"][trim] = {"coarse": COARSE_CODES - 1, "fine": TOP_FINE - 1} | {
            edge: round(float(result[f"top_{edge}"]), 2) for edge in ("rise", "fall")
        }
    return table


# -------------------------------------------------------------- quarter ----

def burst_points(bursts):
    """Clock levels for bursts of (start ns, cycles) at PERIOD_NS, low between bursts."""
    points = [(0.0, 0)]
    for start, cycles in bursts:
        for cycle in range(cycles):
            rise = start + cycle * PERIOD_NS
            fall = rise + PERIOD_NS / 2
            points += [(rise, 0), (rise + line_deck.EDGE_NS, 1), (fall, 1), (fall + line_deck.EDGE_NS, 0)]
    return points


def quarter_run(corner, workdir, trim, codes):
    """Copies A and B in series and copy S at each code, clocked at 400 MHz."""
    base, step = line_deck.ESTIMATE_NS[corner.process]
    slots, bursts, time = [], [], 0.2
    for coarse, fine in codes:
        flight = line_deck.RX_NS + 2 * (base + step * (coarse + fine / 16)) + line_deck.GUARD_NS
        start = time + line_deck.SETTLE_NS
        end = start + BURST_CYCLES * PERIOD_NS + flight
        slots.append(line_deck.Slot(coarse, fine, time, start, start, end))
        bursts.append((start, BURST_CYCLES))
        time = end
    clock = burst_points(bursts)

    body = "\n".join([
        line_deck.supplies(),
        line_deck.control_sources(slots, trim),
        line_deck.driver("rxck", "a_in", clock, line_deck.CK_RECEIVER),
        line_deck.driver("rxdqs", "s_in", clock),
        line_deck.copy_instance("copy_a", "a_in", "b_in"),
        line_deck.copy_instance("copy_b", "b_in", "b_out"),
        line_deck.copy_instance("copy_s", "s_in", "s_out"),
        line_deck.pin_load("a_in", "a_in"),
        line_deck.pin_load("s_in", "s_in"),
        line_deck.pin_load("a", "b_in"),
        line_deck.copy_load("b", "b_out"),
        line_deck.copy_load("s", "s_out"),
        # The ff operating point of three copies failed in gmin and source
        # stepping, and the idle levels of the copy pins let it converge.
        f".nodeset v(a_in)=0 v(b_in)={corner.vdd:g} v(b_out)=0 v(s_in)=0 v(s_out)={corner.vdd:g}",
    ])
    name = f"quarter_trim{trim}"
    table = f"{name}.txt"
    vectors = ["v(a_in)", "v(b_out)", "v(s_in)", "v(s_out)"]
    control = line_deck.transient(time, table, vectors)
    deck = Deck(f"line bench, quarter error, trim {trim}", corner, body, control, hierarchy=hierarchy(corner),
                options=OPTIONS)
    run_deck(deck, name, workdir)

    wave = read_table(Path(workdir) / table, ["a_in", "b_out", "s_in", "s_out"])
    time_ps = wave["time"] * 1e12
    level = corner.vdd / 2
    results = []
    for slot in slots:
        low, high = slot.rise * 1e3, slot.end * 1e3
        figures = {"coarse": slot.coarse, "fine": slot.fine}
        # Copies A and B in series keep the edge, and copy S inverts it
        for path, start, end, inverting in (("master", "a_in", "b_out", False), ("slave", "s_in", "s_out", True)):
            for direction in ("rise", "fall"):
                answer = OPPOSITE[direction] if inverting else direction
                begin = crossings(time_ps, wave[start], level, direction)
                finish = crossings(time_ps, wave[end], level, answer)
                begin = begin[(begin >= low) & (begin < high)]
                finish = finish[(finish >= low) & (finish < high)]
                if begin.size != BURST_CYCLES or finish.size != BURST_CYCLES:
                    raise MeasurementError(
                        f"{path} {direction}: {begin.size} input and {finish.size} output edges "
                        f"at code {slot.coarse}/{slot.fine}, expected {BURST_CYCLES}")
                delay = delays(begin, finish)
                if np.any(np.isnan(delay)) or np.any(delay >= PERIOD_NS * 1e3):
                    raise MeasurementError(f"{path} {direction} edges do not pair at code {slot.coarse}/{slot.fine}")
                # The first edge of a burst starts from a long idle level
                figures[f"{path}_{direction}"] = float(np.mean(delay[1:]))
        results.append(figures)
    return results


def quarter_codes(table, trim):
    """Lock code at 400 MHz, from the mean of a copy's two edges."""
    target = PERIOD_NS * 1e3 / 4
    coarse = (np.array(table["coarse"][trim]["rise"]) + np.array(table["coarse"][trim]["fall"])) / 2
    fine = (np.array(table["fine"][trim]["rise"]) + np.array(table["fine"][trim]["fall"])) / 2
    return [line_figures.lock_code(coarse, fine, target)]


# ------------------------------------------------------------- bus load ----

def bus_check(corner, workdir):
    """Edge times on bus_load against a real entry bus, idle and with entry 0 selected.

    Three identical receivers take one clock; the figure is the bus_load edge
    less the real bus edge, worst of rising and falling edges.
    """
    slots = line_deck.schedule([(0, 0), (0, 0)], corner.process)
    clock = line_deck.clock_points(slots)
    idle = line_deck.Slot(None, 0, 0.0, 0.0, 0.0, 0.0)
    body = "\n".join([
        line_deck.supplies(),
        line_deck.control_sources(slots, "00", prefix="sel_"),
        line_deck.control_sources([idle], "00", prefix="idle_"),
        line_deck.driver("rxsel", "bus_sel", clock),
        line_deck.driver("rxidle", "bus_idle", clock),
        line_deck.driver("rxload", "bus_dummy", clock),
        line_deck.copy_instance("copy_sel", "bus_sel", "out_sel", prefix="sel_"),
        line_deck.copy_instance("copy_idle", "bus_idle", "out_idle", prefix="idle_"),
        "Xload_sel out_sel VDD VSS bus_load",
        "Xload_idle out_idle VDD VSS bus_load",
        "Xdummy bus_dummy VDD VSS bus_load",
    ])
    table = "bus_check.txt"
    control = line_deck.transient(slots[-1].end, table, ["v(bus_sel)", "v(bus_idle)", "v(bus_dummy)"])
    deck = Deck("line bench, bus_load against an entry bus", corner, body, control, hierarchy=hierarchy(corner),
                options=OPTIONS)
    run_deck(deck, "bus_check", workdir)

    wave = read_table(Path(workdir) / table, ["sel", "idle", "dummy"])
    time_ps = wave["time"] * 1e12
    level = corner.vdd / 2
    worst = {}
    for case in ("sel", "idle"):
        errors = []
        for direction in ("rise", "fall"):
            real = crossings(time_ps, wave[case], level, direction)
            dummy = crossings(time_ps, wave["dummy"], level, direction)
            if real.size != len(slots) or dummy.size != len(slots):
                raise MeasurementError(f"bus check: {real.size} and {dummy.size} {direction} edges, "
                                       f"expected {len(slots)}")
            errors.append(dummy - real)
        errors = np.concatenate(errors)
        worst[case] = float(errors[np.argmax(np.abs(errors))])
    return worst


# -------------------------------------------------------------- figures ----

def figures(table):
    """Line-bench figures from a full copy table."""
    out = {}
    steps, ratios, positions, differences = [], {}, {}, []
    for trim in TRIMS:
        coarse = table["coarse"][trim]
        fine = table["fine"][trim]
        top = table["top"][trim]
        steps.append(line_figures.coarse_steps(coarse["rise"], coarse["fall"]))
        ratios[trim] = {
            edge: line_figures.fine_ratio(fine[edge], coarse[edge]) for edge in ("rise", "fall")
        }
        mean_fine = (np.array(fine["rise"]) + np.array(fine["fall"])) / 2
        mean_coarse = (np.array(coarse["rise"]) + np.array(coarse["fall"])) / 2
        ratios[trim]["mean"] = line_figures.fine_ratio(mean_fine, mean_coarse)
        positions[trim] = line_figures.lock_position(coarse["rise"], coarse["fall"], PERIOD_533_PS / 4)
        differences += [line_figures.rise_fall_max(coarse["rise"], coarse["fall"]),
                        line_figures.rise_fall_max(fine["rise"], fine["fall"]),
                        abs(float(top["rise"]) - float(top["fall"]))]
    steps = np.concatenate(steps)

    # The master carries one rising and one falling transit, so the trim
    # search reads the mean of the two edges
    chosen = line_figures.pick_trim({trim: ratio["mean"] for trim, ratio in ratios.items()})
    fine = table["fine"][chosen]
    ranges = [
        line_figures.range_figures(table["coarse"][trim]["rise"], table["coarse"][trim]["fall"],
                                   table["top"][trim]["rise"], table["top"][trim]["fall"])
        for trim in TRIMS
    ]
    worst_ratio = max((ratios[chosen]["rise"], ratios[chosen]["fall"]), key=lambda ratio: abs(ratio - 1.0))

    out["delay_min_ps"] = max(entry["delay_min"] for entry in ranges)
    out["delay_max_ps"] = min(entry["delay_max"] for entry in ranges)
    out["coarse_step_min_ps"] = float(np.min(steps))
    out["coarse_step_max_ps"] = float(np.max(steps))
    out["fine_range_ratio"] = worst_ratio
    out["fine_dnl_lsb"] = max(line_figures.fine_dnl(fine[edge]) for edge in ("rise", "fall"))
    out["fine_step_max_ps"] = max(line_figures.fine_step_max(fine[edge]) for edge in ("rise", "fall"))
    out["trim_chosen"] = int(chosen, 2)
    for trim in TRIMS:
        out[f"fine_range_ratio_trim{trim}"] = ratios[trim]["mean"]
    out["fine_range_ratio_rise"] = ratios[chosen]["rise"]
    out["fine_range_ratio_fall"] = ratios[chosen]["fall"]
    out["fine_dnl_rise_lsb"] = line_figures.fine_dnl(fine["rise"])
    out["fine_dnl_fall_lsb"] = line_figures.fine_dnl(fine["fall"])
    out["rise_fall_max_ps"] = float(max(differences))
    out["lock533_steps_min"] = min(positions.values())
    out["trim_leak_ps"] = float(table["trim_leak"])
    return out, chosen


def quarter_figures(results):
    out = {"quarter_error_ps": 0.0, "quarter_error_rise_ps": 0.0, "quarter_error_fall_ps": 0.0}
    for entry in results:
        error = line_figures.slave_error(entry["master_rise"], entry["slave_rise"], entry["slave_fall"])
        out["quarter_error_ps"] = max(out["quarter_error_ps"], error["rise"], error["fall"])
        out["quarter_error_rise_ps"] = max(out["quarter_error_rise_ps"], error["rise"])
        out["quarter_error_fall_ps"] = max(out["quarter_error_fall_ps"], error["fall"])
    return out


# ----------------------------------------------------------------- main ----

def main(argv=None):
    parser = argparse.ArgumentParser(description="line bench")
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/work/line")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once for the trims, by hand only")
    parser.add_argument("--bus-check", action="store_true", help="also compare bus_load with a real entry bus")
    args = parser.parse_args(argv)

    corner = bench_corner(args.corner, args.workdir)
    workdir = Path(corner.workdir)

    try:
        table = copy_table(corner, workdir, jobs=args.jobs)
        (workdir / "copy_table.json").write_text(json.dumps(table, indent=1))
        values, chosen = figures(table)
        codes = quarter_codes(table, chosen)
        results = quarter_run(corner, workdir, chosen, codes)
        (workdir / "quarter.json").write_text(json.dumps(results, indent=1))
        values.update(quarter_figures(results))
        values["quarter_lock_coarse"] = codes[0][0]
        values["quarter_lock_fine"] = codes[0][1]
        if args.bus_check:
            bus = bus_check(corner, workdir)
            values["bus_load_error_ps"] = max(bus.values(), key=abs)
    except (SimulationError, MeasurementError, ValueError, KeyError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        emit(name, value)
    emit("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
