#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter.py    slave path random jitter estimate
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import Deck, SimulationError, bench_corner, cpu_minutes, emit, parallel_runs, read_table, run_deck
from benchlib.spice import include
from benches import jitter_deck, match
from benches.jitter_deck import COMPANIONS, SOURCES
from measure import jitter
from measure.edges import MeasurementError, crossings

# ngspice's devices are silent in transient, so the figure is an estimate.
# Each cell's .noise density at the bias of its switching instant is divided
# by its slew squared, summed over the cells of the path and integrated.

TARGET_PS    = jitter_deck.PERIOD_NS * 1e3 / 2
BAND_LOW_HZ  = 1e4
BAND_HIGH_HZ = 266e6

# Each strobe edge samples the noise once a period, so noise above half the
# strobe rate folds into the band. The white floor is integrated up to here,
# where the node power densities lie more than two decades under the band edge.
FOLD_HIGH_HZ = 20e9

OPTIONS = "method=trap"

# A stage must answer its input within this
STAGE_LIMIT_PS = 600.0

CELL_OF_INSTANCE = {
    "xrx": "rx_dqs",
    "xrx_early_load": "rx_dqs",
    "xpinp_in": "rx_dqs pin",
    "xpinn_in": "rx_dqs pin",
    "xrdqsp": "source rppd",
    "xrdqsn": "source rppd",
    "xcoarse": "coarse_line",
    "xfine": "fine_line",
    "xload_s": "bus_load",
    "xbuf": "out_buf",
    "xcload": "DQS_DLY load",
}


# ------------------------------------------------------------ lock code ----

def lock_code(corner, workdir):
    """Copy S code at which the master A+B delay is half the 533 MHz period, found as the match bench does.

    The three-copy runs leave copy S out, since only the master delays pick the code.
    """
    searched = match.search_run(corner, workdir)
    chosen, _ = match.find_lock(corner, workdir, searched, TARGET_PS, "jitter_lock", slave=False)
    return chosen


# ----------------------------------------------------------- transient ----

def path_deck(corner, probe, code, levels=None):
    body = "\n".join([
        include(probe),
        jitter_deck.strobe_sources(levels),
        jitter_deck.path_body(code["coarse"], code["fine"], code["trim"]),
    ])
    if levels is None:
        body += f"\n.nodeset v(s_in)=0 v(s_out)={corner.vdd:g} v(dqs_dly)=0"
    return body


def crossing_chain(wave, stages, start_ps, direction, vdd):
    """Mid-rail crossing and 40 to 60 % slew of each stage output after start_ps.

    Every stage inverts, so the crossings alternate in direction from the
    given first one, each following the one before within STAGE_LIMIT_PS.
    """
    time = wave["time"] * 1e12
    instants = []
    previous = start_ps
    for stage in stages:
        values = wave[stage.node]
        found = [edge for edge in crossings(time, values, vdd / 2, direction) if edge > previous]
        if not found or found[0] - previous > STAGE_LIMIT_PS:
            raise MeasurementError(f"{stage.node} has no {direction} crossing within {STAGE_LIMIT_PS:g} ps "
                                   f"of {previous:.1f} ps")
        cross = found[0]
        low, high = (0.4, 0.6) if direction == "rise" else (0.6, 0.4)
        t_low = [edge for edge in crossings(time, values, low * vdd, direction) if edge <= cross]
        t_high = [edge for edge in crossings(time, values, high * vdd, direction) if edge >= cross]
        if not t_low or not t_high or t_high[0] <= t_low[-1]:
            raise MeasurementError(f"{stage.node}: no 40 to 60 % span around {cross:.1f} ps")
        slew = 0.2 * vdd / ((t_high[0] - t_low[-1]) * 1e-12)
        instants.append({"node": stage.node, "cell": stage.cell, "direction": direction,
                         "time_ps": float(cross), "slew_v_per_s": float(slew)})
        previous = cross
        direction = "rise" if direction == "fall" else "fall"
    return instants


def switching_instants(wave, stages, start_ps, rising, vdd):
    """Switching instants of the slave path after a strobe edge; DQS_DLY must keep its polarity."""
    instants = crossing_chain(wave, stages, start_ps, "fall" if rising else "rise", vdd)
    if instants[-1]["direction"] != ("rise" if rising else "fall"):
        raise MeasurementError("DQS_DLY does not keep the polarity of the strobe")
    return instants


# --------------------------------------------------------------- noise ----

def noise_runs(corner, workdir, probe, code, edge, tasks):
    """Noise of each switching node of one strobe edge, every run in one ngspice session.

    The runs differ only in the held levels and in the node left free, so
    one deck holds every node through an inductor and alters both between
    runs. Each node's own deck would read the cells again for every run.
    """
    if not tasks:
        raise MeasurementError(f"no switching instants at the {edge} edge")
    first_levels = tasks[0][2]
    runs = []
    for index, instant, levels in tasks:
        if set(levels) != set(first_levels):
            raise MeasurementError("the switching instants of one edge hold different nodes")
        node = instant["node"]
        runs.append((node, f"jitter_noise_{edge}_{index:02d}_{node}.txt", levels, {node, *COMPANIONS}))

    name = f"jitter_noise_{edge}"
    body = "\n".join([
        path_deck(corner, probe, code, {key: first_levels[key] for key in SOURCES}),
        jitter_deck.switched_holds(first_levels),
    ])
    deck = Deck(f"jitter bench, noise of each switching node at the {edge} strobe edge", corner, body,
                jitter_deck.noise_batch_control(runs), hierarchy=[], options=OPTIONS)
    if "klu" in deck.text().lower():
        raise SimulationError(f"{name}: KLU breaks .noise, and the deck asks for it")
    log = run_deck(deck, name, workdir)
    try:
        parts = jitter_deck.split_batch_log(log, len(runs))
    except ValueError as error:
        raise MeasurementError(f"{name}: {error}") from error

    results = []
    for (index, instant, _), (_, table, _, _), part in zip(tasks, runs, parts):
        freq, density = jitter.read_noise_spectrum(Path(workdir) / table, BAND_LOW_HZ, FOLD_HIGH_HZ)
        total, generators = jitter.generator_totals(part)
        slew = instant["slew_v_per_s"]
        band = jitter.timing_variance(freq, density, slew, BAND_LOW_HZ, BAND_HIGH_HZ)
        folded = jitter.timing_variance(freq, density, slew, BAND_HIGH_HZ, FOLD_HIGH_HZ)

        # Share of each cell and kind, from the generators' totals over the analysis range
        shares = {}
        for generator, volts in generators.items():
            instance, kind = jitter.split_generator(generator)
            cell = CELL_OF_INSTANCE.get(instance, "code drivers" if instance.startswith("xdrv") else instance)
            key = f"{cell}|{kind}"
            shares[key] = shares.get(key, 0.0) + (volts / total) ** 2
        results.append(instant | {"band_s2": band, "folded_s2": folded, "shares": shares,
                                  "density_at_1mhz": float(np.interp(6.0, np.log10(freq), density))})
    return results


def edge_figures(results):
    """rms jitter of one edge in ps: band alone, and with the folded floor."""
    band = jitter.edge_rms(entry["band_s2"] for entry in results) * 1e12
    total = jitter.edge_rms(entry["band_s2"] + entry["folded_s2"] for entry in results) * 1e12
    return band, total


def breakdown(results):
    """Variance (ps^2) by cell and kind, the folded floor included."""
    out = {}
    for entry in results:
        variance = (entry["band_s2"] + entry["folded_s2"]) * 1e24
        for key, share in entry["shares"].items():
            out[key] = out.get(key, 0.0) + share * variance
    return out


# ----------------------------------------------------------------- main ----

def run(corner, workdir, code_text=None):
    workdir.mkdir(parents=True, exist_ok=True)
    if code_text:
        coarse, fine, trim = code_text.split("/")
        chosen = {"coarse": int(coarse), "fine": int(fine), "trim": trim, "master_rise": float("nan")}
    else:
        chosen = lock_code(corner, workdir)
    code = {key: chosen[key] for key in ("coarse", "fine", "trim")}
    probe = jitter_deck.write_probe_cells(corner, workdir / "probe_cells.spice")

    stages = jitter_deck.path_stages(code["coarse"])
    nodes = jitter_deck.saved_nodes(code["coarse"])
    table = "jitter_path.txt"
    deck = Deck("jitter bench, slave path at 533 MHz", corner, path_deck(corner, probe, code),
                jitter_deck.transient_control(table, nodes), hierarchy=[], options=OPTIONS)
    run_deck(deck, "jitter_path", workdir)
    wave = read_table(workdir / table, nodes)

    tasks = {}
    for edge, start_ns in jitter_deck.measured_edges_ns().items():
        instants = switching_instants(wave, stages, start_ns * 1e3, edge == "rise", corner.vdd)
        tasks[edge] = [(index, instant, jitter_deck.levels_at(wave, instant["time_ps"], nodes))
                       for index, instant in enumerate(instants)]
    with ThreadPoolExecutor(max_workers=parallel_runs()) as pool:
        done = dict(zip(tasks, pool.map(lambda edge: noise_runs(corner, workdir, probe, code, edge, tasks[edge]),
                                        tasks)))

    summary = {"corner": corner.name, "code": code, "master_ps": chosen["master_rise"], "edges": {}}
    for edge in ("rise", "fall"):
        results = done[edge]
        band, total = edge_figures(results)
        summary["edges"][edge] = {"band_ps": band, "rms_ps": total, "stages": results,
                                  "by_cell": breakdown(results)}
    worst, value = jitter.worst_edge({edge: summary["edges"][edge]["rms_ps"] for edge in ("rise", "fall")})
    summary["worst_edge"] = worst
    summary["rj_rms_ps"] = value
    (workdir / "jitter.json").write_text(json.dumps(summary, indent=1))
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter bench")
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/work/jitter")
    parser.add_argument("--code", help="coarse/fine/trim of copy S for a run by hand, in place of the search")
    args = parser.parse_args(argv)

    corner = bench_corner(args.corner, args.workdir)
    try:
        summary = run(corner, Path(corner.workdir), args.code)
    except (SimulationError, MeasurementError, ValueError, KeyError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1

    worst = summary["edges"][summary["worst_edge"]]
    cells = {}
    for key, value in worst["by_cell"].items():
        cells[key.split("|")[0]] = cells.get(key.split("|")[0], 0.0) + value
    largest = max(cells, key=cells.get)
    flicker = sum(value for key, value in worst["by_cell"].items() if key.endswith("|flicker"))
    total = sum(worst["by_cell"].values())

    emit("rj_rms_ps", summary["rj_rms_ps"])
    emit("rj_rise_ps", summary["edges"]["rise"]["rms_ps"])
    emit("rj_fall_ps", summary["edges"]["fall"]["rms_ps"])
    emit("rj_band_only_ps", max(summary["edges"][edge]["band_ps"] for edge in ("rise", "fall")))
    emit("largest_cell_share", cells[largest] / total)
    emit("flicker_share", flicker / total)
    emit("lock_coarse", summary["code"]["coarse"])
    emit("lock_fine", summary["code"]["fine"])
    emit("cpu_minutes", cpu_minutes())
    print(f"largest contributor at the {summary['worst_edge']} edge: {largest}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
