#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py    slave delay wander under supply ripple
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import Deck, SimulationError, bench_corner, cpu_minutes, emit, read_table, run_deck
from benches import supply_deck
from benches.match import predict_code, search_run
from benches.supply_deck import (COLUMNS, EDGE_NS, FIRST_EDGE_NS, GROUPS, OPTIONS, PERIOD_NS, SETTLE_NS,
                                 WINDOW_NS)
from measure.edges import MeasurementError, crossings, delays
from measure.wander import wander_pp

# Copy delay at the 533 MHz lock, mean of both edges: the master is two
# copies and holds half a period
TARGET_PS = PERIOD_NS * 1e3 / 4


# ---------------------------------------------------------- measurement ----

def source_edges(low, high, period=PERIOD_NS * 1e3, first=FIRST_EDGE_NS * 1e3, edge=EDGE_NS * 1e3):
    """Count of rising and falling strobe source edges whose midpoints lie in [low, high) ps."""
    counts = {}
    for name, offset in (("rise", 0.0), ("fall", period / 2)):
        start = first + offset + edge / 2
        index = np.arange(0, int(np.ceil((high - start) / period)) + 1)
        mids = start + index * period
        counts[name] = int(np.count_nonzero((mids >= low) & (mids < high)))
    return counts


def path_delays(start, end, low, high, count, limit):
    """Delay from each start edge in [low, high) to the first end edge after it.

    There must be exactly count start edges, and every delay must lie
    between 0 and limit.
    """
    start = np.asarray(start, dtype=float)
    inside = start[(start >= low) & (start < high)]
    if inside.size != count:
        raise MeasurementError(f"{inside.size} start edges between {low:g} and {high:g} ps, expected {count}")
    if count == 0:
        raise MeasurementError("no edges expected in the window")
    delay = delays(inside, end)
    if np.any(np.isnan(delay)):
        raise MeasurementError(f"a start edge between {low:g} and {high:g} ps has no end edge")
    if np.any(delay <= 0) or np.any(delay >= limit):
        raise MeasurementError(f"a delay between {low:g} and {high:g} ps lies outside 0 to {limit:g} ps")
    return delay


def slave_delays(time, wave, low, high, counts, limit=PERIOD_NS * 1e3):
    """Strobe pin crossing to DQS_DLY crossing on each edge, and the copy S delays (ps).

    The strobe is taken where the pair crosses, and every other node at
    half of its own supply, since the next gate switches there. DQS_DLY
    follows DQS, and copy S inverts.
    """
    for column in COLUMNS:
        if column not in wave:
            raise MeasurementError(f"no waveform for {column}")
    strobe = wave["dqs_p"] - wave["dqs_n"]
    slave_in = wave["dqs_in"] - wave["vdd_rx"] / 2
    copy_out = wave["dqs_delayed"] - wave["vdd_copy"] / 2
    output = wave["dqs_dly"] - wave["vdd_out"] / 2

    result = {}
    for edge, opposite in (("rise", "fall"), ("fall", "rise")):
        result[edge] = path_delays(crossings(time, strobe, 0.0, edge), crossings(time, output, 0.0, edge),
                                   low, high, counts[edge], limit)
        result[f"copy_{edge}"] = path_delays(crossings(time, slave_in, 0.0, edge),
                                             crossings(time, copy_out, 0.0, opposite),
                                             low, high, counts[edge], limit)
    return result


def worst_wander(by_edge):
    """Peak-to-peak of the rising and falling delays, and the worse of the two, rising on a tie."""
    if set(by_edge) < {"rise", "fall"}:
        raise MeasurementError("both edges are needed")
    result = {}
    for edge in ("rise", "fall"):
        values = np.asarray(by_edge[edge], dtype=float)
        result[edge] = wander_pp(values, np.ones(values.shape, dtype=bool))
    result["worst"] = max(result["rise"], result["fall"])
    result["edge"] = "rise" if result["rise"] >= result["fall"] else "fall"
    return result


# ----------------------------------------------------------------- runs ----

def ripple_run(corner, workdir, code, rippled, name):
    deck = Deck("supply bench, slave path under supply ripple", corner,
                supply_deck.body(corner, code, rippled), supply_deck.control(f"{name}.txt"),
                hierarchy=supply_deck.hierarchy(corner), options=OPTIONS)
    run_deck(deck, name, workdir)

    wave = read_table(Path(workdir) / f"{name}.txt", COLUMNS)
    low = SETTLE_NS * 1e3
    high = low + WINDOW_NS * 1e3
    return slave_delays(wave["time"] * 1e12, wave, low, high, source_edges(low, high))


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply bench")
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/work/supply")
    parser.add_argument("--netlist", help="leaf cells to use by hand in place of spice/, "
                                          "such as a signoff netlist with the extracted fine line")
    parser.add_argument("--clean", action="store_true",
                        help="also run the slave path on a clean supply, for its delay and the wander "
                             "of the measurement itself")
    parser.add_argument("--blocks", action="store_true",
                        help="also ripple rx_dqs, copy S and out_buf one at a time")
    args = parser.parse_args(argv)

    corner = bench_corner(args.corner, args.workdir)
    if args.netlist:
        corner.netlist = Path(args.netlist).resolve()
    workdir = Path(corner.workdir)

    # The row reads the fully rippled run alone
    runs = {"ripple": GROUPS}
    if args.clean:
        runs["clean"] = ()
    if args.blocks:
        runs.update({f"ripple_{group}": (group,) for group in GROUPS})

    try:
        searched = search_run(corner, workdir)
        code = predict_code(searched, TARGET_PS)
        results = {name: ripple_run(corner, workdir, code, rippled, f"supply_{name}")
                   for name, rippled in runs.items()}
        wander = {name: worst_wander(result) for name, result in results.items()}
        (workdir / "supply.json").write_text(json.dumps(
            {"code": code,
             "delays": {name: {edge: values.tolist() for edge, values in result.items()}
                        for name, result in results.items()},
             "wander": wander}, indent=1))

        ripple = results["ripple"]
        values = {
            "wander_pp_ps": wander["ripple"]["worst"],
            "wander_rise_pp_ps": wander["ripple"]["rise"],
            "wander_fall_pp_ps": wander["ripple"]["fall"],
            "copy_wander_pp_ps": worst_wander({"rise": ripple["copy_rise"], "fall": ripple["copy_fall"]})["worst"],
            "lock_coarse": code[0],
            "lock_fine": code[1],
            "trim": int(code[2], 2),
        }
        if "clean" in results:
            clean = results["clean"]
            copy_mean = (np.mean(clean["copy_rise"]) + np.mean(clean["copy_fall"])) / 2
            values.update({
                "clean_wander_pp_ps": wander["clean"]["worst"],
                "clean_delay_rise_ps": float(np.mean(clean["rise"])),
                "clean_delay_fall_ps": float(np.mean(clean["fall"])),
                "copy_minus_target_ps": float(copy_mean - TARGET_PS),
            })
        for group in GROUPS:
            if f"ripple_{group}" in wander:
                values[f"wander_{group}_pp_ps"] = wander[f"ripple_{group}"]["worst"]
        values["cpu_minutes"] = cpu_minutes()
    except (SimulationError, MeasurementError, ValueError, KeyError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
