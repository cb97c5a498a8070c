#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter_check.py    summation against seeded transient noise
# ----------------------------------------------------------------------------
import argparse
import json
import sys
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import Deck, SimulationError, bench_corner, read_table, run_deck
from benchlib.spice import include
from benches import jitter_deck, line_deck
from benches.jitter import FOLD_HIGH_HZ, BAND_LOW_HZ, OPTIONS, crossing_chain
from measure import jitter
from measure.edges import MeasurementError, crossings, delays


@dataclass(frozen=True)
class CheckPath:
    noisy: tuple          # stages that carry a noise current
    stages: tuple         # noisy stages, then silent ones up to the measured node
    nodes: tuple          # saved nodes, sources first
    sources: tuple        # source-side nodes, whose levels set the DC sources
    companions: tuple     # nodes held for DC alone in every noise run
    inverts: bool         # whether the measured node answers a rising source with a falling edge


# out_buf's first two stages carry the noise, and its third stage's output
# edges show their timing noise. Two kit inverters drive out_buf, so b_n1
# answers a rising source edge with a falling edge.
OUT_BUF = CheckPath(
    noisy=(jitter_deck.Stage("b_n1", "out_buf"), jitter_deck.Stage("b_n2", "out_buf")),
    stages=(jitter_deck.Stage("b_n1", "out_buf"), jitter_deck.Stage("b_n2", "out_buf"),
            jitter_deck.Stage("dqs_dly", "out_buf")),
    nodes=("src", "drv_m", "s_out", "b_n1", "b_n2", "dqs_dly"),
    sources=("src",), companions=(), inverts=True,
)

# The receiver's amplifier node carries the noise, and the receiver output
# shows it
RECEIVER = CheckPath(
    noisy=(jitter_deck.Stage("rx_amp", "ck_rx"),),
    stages=(jitter_deck.Stage("rx_amp", "ck_rx"), jitter_deck.Stage("rx_x", "ck_rx"),
            jitter_deck.Stage("rx_early", "ck_rx"), jitter_deck.Stage("s_in", "ck_rx")),
    nodes=("src", "src_n", "rx_amp", "rx_ampb", "rx_x", "rx_early", "s_in"),
    sources=("src", "src_n"), companions=("rx_ampb",), inverts=False,
)

PATHS = {"out_buf": OUT_BUF, "receiver": RECEIVER}

CYCLES = 200
SKIP_CYCLES = 3
SAMPLE_PS = 1.0

# The noise samples set breakpoints every picosecond. A 1 ps step ceiling on
# top of them stopped the noiseless run at a source edge with a time step too
# small, so the ceiling is 2 ps.
STEP_PS = 2.0
WHITE_AT_HZ = 1e8
# Source edges sit 0.3 ps off the 1 ps grid of the noise samples
FIRST_EDGE_NS = 0.5003


def increasing(wave):
    """The table without repeated time points, which ngspice writes at some breakpoints."""
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
    return {key: values[keep] for key, values in wave.items()}


def strobe_points(cycles):
    return line_deck.square_points(FIRST_EDGE_NS, jitter_deck.PERIOD_NS, cycles)


def body(path, probe, cycles=None, levels=None, extra="", ac_input=True):
    """The check path from its source: a PWL strobe for cycles periods, or DC at the given levels.

    The out_buf path runs a 100 ps-edge source through rppd and two kit
    inverters into the entry bus, out_buf and 200 fF. The receiver path runs
    the differential strobe through rppd into rx_dqs, with its EARLY dummy, the
    detector pin copy and an entry bus on its output.
    """
    lines = [include(probe), "VDD VDD 0 {vdd}\nVSS VSS 0 0"]
    for index, node in enumerate(path.sources):
        if levels is None:
            sign = "+" if index == 0 else "-"
            if path is OUT_BUF:
                values = [(time, "{vdd}" if level else 0) for time, level in strobe_points(cycles)]
            else:
                values = [(time, f"{{0.6{sign}0.3*{2 * level - 1}}}") for time, level in strobe_points(cycles)]
            source = "PWL(" + " ".join(f"{time:.4f}n {value}" for time, value in values) + ")"
        else:
            source = f"DC {levels[node]:.6g}" + (" AC 1" if index == 0 and ac_input else "")
        lines += [f"V{node} {node}_v VSS {source}", f"XR{node} {node}_v {node} VSS {jitter_deck.RPPD}"]
    if path is OUT_BUF:
        lines += [
            "Xdrv1 drv_m src VDD VSS sg13g2_inv_1",
            "Xdrv2 s_out drv_m VDD VSS sg13g2_inv_4",
            "Xload_s s_out VDD VSS bus_load",
            "Xbuf s_out dqs_dly VDD VSS b_n1 b_n2 out_buf_probe",
            f"XCload dqs_dly VSS {jitter_deck.STROBE_LOAD}",
        ]
    else:
        lines += [
            "Xrx src src_n VDD s_in rx_early VDD VSS rx_amp rx_ampb rx_x ck_rx_probe",
            "Xrx_early_load rx_early_n rx_early VDD VSS sg13g2_inv_1",
            line_deck.pin_load("in", "s_in"),
            "Xload_s s_in VDD VSS bus_load",
        ]
    return "\n".join(lines + [extra])


# ---------------------------------------------------------- transients ----

def transient(path, corner, workdir, probe, cycles, sigmas, name):
    sources = "\n".join(f"Inoise_{node} VSS {node} DC 0 TRRANDOM(2 {SAMPLE_PS:g}p 0 {sigma:.6g} 0)"
                        for node, sigma in sigmas.items())
    table = f"{name}.txt"
    stop = FIRST_EDGE_NS + cycles * jitter_deck.PERIOD_NS
    end = path.stages[-1].node
    control = "\n".join([
        f"save v(src) v({end})",
        f"tran 1p {stop:.4f}n 0 {STEP_PS:g}p",
        f"wrdata {table} v(src) v({end})",
    ])
    deck = Deck(f"jitter check, {name}", corner, body(path, probe, cycles, extra=sources), control,
                hierarchy=[], options=OPTIONS)
    run_deck(deck, name, workdir, timeout=7200)
    return increasing(read_table(Path(workdir) / table, ["src", "end"]))


def edge_spread(wave, vdd, inverts):
    """rms spread (s) of the source-to-output delay on each source edge, first cycles left out."""
    time = wave["time"] * 1e12
    out = {}
    start = (FIRST_EDGE_NS + SKIP_CYCLES * jitter_deck.PERIOD_NS) * 1e3
    for edge, answer in (("rise", "fall"), ("fall", "rise")) if inverts else (("rise", "rise"), ("fall", "fall")):
        begin = crossings(time, wave["src"], vdd / 2, edge)
        begin = begin[begin > start]
        delay = delays(begin, crossings(time, wave["end"], vdd / 2, answer))
        delay = delay[np.isfinite(delay)]
        if delay.size < 20:
            raise MeasurementError(f"{delay.size} {edge} edges measured, 20 or more needed")
        out[edge] = {"rms_s": float(np.std(delay, ddof=1) * 1e-12), "edges": int(delay.size),
                     "mean_ps": float(delay.mean())}
    return out


# --------------------------------------------------------------- noise ----

def read_raw(path):
    """Vector names and values of an ngspice ASCII raw file of one real plot."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
        values = lines.index("Values:") + 1
        numbers = [float(line.split()[-1]) for line in lines[values:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path} is not a readable raw file") from error
    if len(numbers) != count * points or points < 2:
        raise MeasurementError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    return names, np.array(numbers).reshape(points, count)


def white_density(names, data):
    """Frequency and output noise density (V/rtHz) of the generators that are not flicker."""
    powers = {}
    for name, column in zip(names, data.T):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            powers[name] = powers.get(name, 0.0) + column ** 2
    prefixes = {name[:index] for name in powers for index in range(len(name)) if name[index] == "_"}
    white = sum(power for name, power in powers.items()
                if name not in prefixes and not jitter.FLICKER.search(name))
    total = data[:, names.index("onoise_spectrum")] ** 2
    everything = sum(power for name, power in powers.items() if name not in prefixes)
    if np.max(np.abs(everything / total - 1)) > 0.02:
        raise MeasurementError("generator densities do not add up to the output density")
    return data[:, 0], np.sqrt(white)


def noise_and_impedance(path, corner, workdir, probe, edge, instant, levels):
    """White output density and impedance of one node, held at its switching instant."""
    node = instant["node"]
    holds = jitter_deck.hold_sources({key: value for key, value in levels.items() if key not in path.sources},
                                     free={node, *path.companions})
    freq = f"dec {jitter_deck.NOISE_POINTS_PER_DECADE} {jitter_deck.NOISE_START_HZ:g} {jitter_deck.NOISE_STOP_HZ:g}"

    name = f"check_noise_{edge}_{node}"
    control = "\n".join([f"noise v({node}) Vsrc {freq} 1", "setplot noise1", "set filetype=ascii",
                         f"write {name}.raw"])
    run_deck(Deck(f"jitter check, noise of {node}", corner, body(path, probe, levels=levels, extra=holds), control,
                  hierarchy=[], options=OPTIONS), name, workdir)
    freq_noise, white = white_density(*read_raw(Path(workdir) / f"{name}.raw"))

    zname = f"check_impedance_{edge}_{node}"
    control = "\n".join([f"ac {freq}", f"let zmag = mag(v({node}))", f"wrdata {zname}.txt zmag"])
    probe_source = f"Iprobe VSS {node} DC 0 AC 1"
    text = body(path, probe, levels=levels, extra=holds + "\n" + probe_source, ac_input=False)
    run_deck(Deck(f"jitter check, impedance of {node}", corner, text, control, hierarchy=[], options=OPTIONS),
             zname, workdir)
    impedance = read_table(Path(workdir) / f"{zname}.txt", ["zmag"])
    if impedance["zmag"].size != freq_noise.size or not np.allclose(impedance["time"], freq_noise, rtol=1e-6):
        raise MeasurementError(f"{node}: impedance and noise grids differ")
    return freq_noise, white, impedance["zmag"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter check with seeded noise currents on a short path, by hand")
    parser.add_argument("path", choices=sorted(PATHS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default="build/work/jitter_check")
    args = parser.parse_args(argv)

    path = PATHS[args.path]
    corner = bench_corner(args.corner, Path(args.workdir) / args.path)
    workdir = Path(corner.workdir)
    probe = jitter_deck.write_probe_cells(corner, workdir / "probe_cells.spice")

    # Bias instants from a short noiseless run
    name = "check_nodes"
    stop = FIRST_EDGE_NS + 4 * jitter_deck.PERIOD_NS
    saved = " ".join(f"v({node})" for node in path.nodes)
    control = f"save {saved}\ntran 1p {stop:.4f}n 0 {STEP_PS:g}p\nwrdata {name}.txt {saved}"
    run_deck(Deck("jitter check, node levels", corner, body(path, probe, 4), control, hierarchy=[], options=OPTIONS),
             name, workdir)
    nodes = increasing(read_table(workdir / f"{name}.txt", list(path.nodes)))

    # White density and impedance of each noisy node at both source edges
    found = {}
    for edge in ("rise", "fall"):
        start = (FIRST_EDGE_NS + 2 * jitter_deck.PERIOD_NS) * 1e3 + (0 if edge == "rise" else jitter_deck.PERIOD_NS * 1e3 / 2)
        instants = crossing_chain(nodes, path.stages, start, "fall" if edge == "rise" else "rise", corner.vdd)
        for instant in instants[:len(path.noisy)]:
            levels = jitter_deck.levels_at(nodes, instant["time_ps"], path.nodes)
            freq, white, impedance = noise_and_impedance(path, corner, workdir, probe, edge, instant, levels)
            current = float(np.interp(np.log10(WHITE_AT_HZ), np.log10(freq), white / impedance))
            found[edge, instant["node"]] = (instant, freq, white, impedance, current)

    # One seeded current source a node, at the rms of its two instants'
    # white noise current
    currents = {stage.node: float(np.sqrt(np.mean([found[edge, stage.node][4] ** 2 for edge in ("rise", "fall")])))
                for stage in path.noisy}
    sigma = {node: current / np.sqrt(2 * SAMPLE_PS * 1e-12) for node, current in currents.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        noisy, quiet = pool.map(lambda task: transient(path, corner, workdir, probe, CYCLES, *task),
                                [(sigma, "check_noisy"), ({}, "check_quiet")])
    spread_noisy = edge_spread(noisy, corner.vdd, path.inverts)
    spread_quiet = edge_spread(quiet, corner.vdd, path.inverts)

    summary = {"corner": corner.name, "path": args.path, "sigma_a": sigma, "current_a_per_rthz": currents, "edges": {}}
    for edge in ("rise", "fall"):
        injected, white, stages = 0.0, 0.0, []
        for stage in path.noisy:
            instant, freq, density, impedance, current = found[edge, stage.node]
            slew = instant["slew_v_per_s"]
            part = jitter.timing_variance(freq, currents[stage.node] * impedance, slew, BAND_LOW_HZ, FOLD_HIGH_HZ)
            own = jitter.timing_variance(freq, density, slew, BAND_LOW_HZ, FOLD_HIGH_HZ)
            injected += part
            white += own
            stages.append(instant | {"current_a_per_rthz": current, "injected_fs": np.sqrt(part) * 1e15,
                                     "white_fs": np.sqrt(own) * 1e15})
        measured = np.sqrt(max(spread_noisy[edge]["rms_s"] ** 2 - spread_quiet[edge]["rms_s"] ** 2, 0.0))
        summary["edges"][edge] = {
            "summation_fs": np.sqrt(injected) * 1e15, "white_summation_fs": np.sqrt(white) * 1e15,
            "transient_fs": measured * 1e15, "transient_raw_fs": spread_noisy[edge]["rms_s"] * 1e15,
            "noiseless_fs": spread_quiet[edge]["rms_s"] * 1e15, "edges": spread_noisy[edge]["edges"],
            "ratio": float(np.sqrt(injected) / measured) if measured > 0 else float("inf"), "stages": stages,
        }
    (workdir / "check.json").write_text(json.dumps(summary, indent=1))
    for edge, entry in summary["edges"].items():
        print(f"{edge}: summation {entry['summation_fs']:.1f} fs (white .noise {entry['white_summation_fs']:.1f} fs), "
              f"transient {entry['transient_fs']:.1f} fs over {entry['edges']} edges "
              f"(noiseless {entry['noiseless_fs']:.2f} fs), ratio {entry['ratio']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"jitter check failed: {error}", file=sys.stderr)
        sys.exit(1)
