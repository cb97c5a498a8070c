#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fine.py    fine line range and DNL behind a kit-cell stage
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import Deck, SimulationError, bench_corner, cpu_minutes, emit, parallel_runs, read_table, run_deck
from benches import fine_deck, line_deck
from benches.line_deck import TRIMS
from measure import line_figures
from measure.edges import MeasurementError

EDGES   = ("rise", "fall")
OPTIONS = "method=trap klu"


# ------------------------------------------------------------------ runs ----

def run_trim(corner, workdir, trim):
    """One transient at one trim: coarse 1, then every fine code at coarse 0, one pulse each."""
    slots = line_deck.schedule(fine_deck.CODES, corner.process)
    body = "\n".join([
        line_deck.supplies(),
        line_deck.control_sources(slots, trim),
        line_deck.driver("rx", "bus", line_deck.clock_points(slots)),
        line_deck.pin_load("in", "bus"),
        fine_deck.coarse_stages("bus", "tap"),
        fine_deck.fine_instance("tap", "out"),
        line_deck.copy_load("out", "out"),
    ])
    name = f"fine_trim{trim}"
    table = f"{name}.txt"
    control = line_deck.transient(slots[-1].end, table, ["v(bus)", "v(out)"])
    deck = Deck(f"fine bench, fine line behind kit-cell coarse stages, trim {trim}", corner, body, control,
                hierarchy=fine_deck.hierarchy(corner), options=OPTIONS)
    run_deck(deck, name, workdir)

    wave = read_table(Path(workdir) / table, ["in", "out"])
    windows = [(slot.start * 1e3, slot.end * 1e3) for slot in slots]
    rise, fall = line_figures.slot_delays(wave["time"] * 1e12, wave["in"], wave["out"], corner.vdd / 2,
                                          windows, inverting=True)
    return fine_deck.split(rise, fall)


def run_trims(corner, workdir, jobs=None):
    jobs = jobs or parallel_runs()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = pool.map(lambda trim: run_trim(corner, workdir, trim), TRIMS)
        return dict(zip(TRIMS, runs))


# --------------------------------------------------------------- figures ----

def _mean(result, key):
    return (np.asarray(result[f"{key}_rise"], dtype=float) + np.asarray(result[f"{key}_fall"], dtype=float)) / 2


def figures(results):
    """Fine-bench figures from the coarse pair and fine sweep of every trim.

    The trim is kept on the mean of the two edges, as the master's trim search
    reads it, and the range ratio is the worse edge at that trim.
    """
    missing = [trim for trim in TRIMS if trim not in results]
    if missing:
        raise MeasurementError(f"no results for trims {', '.join(missing)}")

    ratios = {}
    for trim in TRIMS:
        result = results[trim]
        ratios[trim] = {edge: line_figures.fine_ratio(result[f"fine_{edge}"], result[f"coarse_{edge}"])
                        for edge in EDGES}
        ratios[trim]["mean"] = line_figures.fine_ratio(_mean(result, "fine"), _mean(result, "coarse"))
    chosen = line_figures.pick_trim({trim: ratio["mean"] for trim, ratio in ratios.items()})
    kept = results[chosen]

    out = {}
    out["range_ratio"] = max((ratios[chosen][edge] for edge in EDGES), key=lambda ratio: abs(ratio - 1.0))
    out["dnl_lsb"] = max(line_figures.fine_dnl(kept[f"fine_{edge}"]) for edge in EDGES)
    out["trim_chosen"] = int(chosen, 2)
    for edge in EDGES:
        out[f"range_ratio_{edge}"] = ratios[chosen][edge]
    for trim in TRIMS:
        out[f"range_ratio_trim{trim}"] = ratios[trim]["mean"]
    for edge in EDGES:
        coarse = kept[f"coarse_{edge}"]
        out[f"coarse_step_{edge}_ps"] = float(coarse[1] - coarse[0])
    for edge in EDGES:
        out[f"dnl_{edge}_lsb"] = line_figures.fine_dnl(kept[f"fine_{edge}"])
    out["fine_step_max_ps"] = max(line_figures.fine_step_max(kept[f"fine_{edge}"]) for edge in EDGES)
    return out


# ------------------------------------------------------------------ main ----

def main(argv=None):
    parser = argparse.ArgumentParser(description="fine bench")
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/work/fine")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once for the trims, one under signoff")
    args = parser.parse_args(argv)

    corner = bench_corner(args.corner, args.workdir)
    workdir = Path(corner.workdir)

    try:
        results = run_trims(corner, workdir, jobs=args.jobs)
        (workdir / "fine_table.json").write_text(json.dumps(results, indent=1))
        values = figures(results)
    except (SimulationError, MeasurementError, ValueError, KeyError) as error:
        print(f"fine bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        emit(name, value)
    emit("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
