# ----------------------------------------------------------------------------
# make_plots.py    plots of doc/plots from one sign-off run
# ----------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
OUT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

from model.loop import LOCK_PERIOD_PS, run as run_model
from model.table import CopyTable, TableError

CORNERS       = ("tt", "ss", "ff")
COLOURS       = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
TRIM          = "01"
JITTER_CORNER = "ss"
KINDS         = ("thermal and shot", "flicker")
STATES        = {0: "start", 1: "coarse", 2: "fine", 3: "trim", 6: "relock", 4: "tracking"}
LOCK_CYCLES   = 120

COPY_DELAY_PNG = "copy_delay_corners.png"
LOCK_PNG       = "lock_transient_reset_tt.png"
JITTER_PNG     = "jitter_by_source.png"
LANE_PNG       = "lane_offset_corners.png"


class RunFileError(RuntimeError):
    """A file of the run is missing or cannot be read."""


# ------------------------------------------------------------ run files ----

def read_json(path, what):
    if not path.is_file():
        raise RunFileError(f"{path}: no {what} in this run")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RunFileError(f"{path}: the {what} is not readable JSON ({error})") from error


def fine_line_source(folder):
    """'extracted' or 'schematic', as the bench folder's cells.spice holds the fine line.

    signoff heads each extracted netlist that it puts in cells.spice with
    "* CELL, extracted by ...", and a --schematic run puts the schematic there.
    """
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise RunFileError(f"{path}: no cells file of the bench in this run")
    text = path.read_text()
    if not re.search(r"(?im)^\.subckt\s+fine_line\s", text):
        raise RunFileError(f"{path}: holds no fine_line subcircuit")
    return "extracted" if re.search(r"(?m)^\* fine_line, extracted by ", text) else "schematic"


def line_table(build, corner):
    """The line bench's copy table at one corner, checked."""
    path = Path(build) / "spec" / "line" / corner / "copy_table.json"
    data = read_json(path, "copy table of the line bench")
    try:
        table = CopyTable(data)
    except (TableError, TypeError, ValueError) as error:
        raise RunFileError(f"{path}: not a copy table of the line bench ({error})") from error
    if table.corner != corner:
        raise RunFileError(f"{path}: the table is of corner {table.corner}, not {corner}")
    if TRIM not in table.trims:
        raise RunFileError(f"{path}: the table holds no trim {TRIM}")
    return table


def jitter_summary(build, corner=JITTER_CORNER):
    """Variance by cell and kind (fs^2) at the worse strobe edge, from the jitter bench's jitter.json."""
    path = Path(build) / "spec" / "jitter" / corner / "jitter.json"
    summary = read_json(path, "summary of the jitter bench")
    try:
        edge = summary["worst_edge"]
        parts = {str(key): float(value) * 1e6 for key, value in summary["edges"][edge]["by_cell"].items()}
        rms_ps = float(summary["rj_rms_ps"])
        found = summary["corner"]
    except KeyError as error:
        raise RunFileError(f"{path}: not a summary of the jitter bench, no entry {error}") from error
    except (TypeError, ValueError, AttributeError) as error:
        raise RunFileError(f"{path}: not a summary of the jitter bench ({error})") from error

    if found != corner:
        raise RunFileError(f"{path}: the summary is of corner {found}, not {corner}")
    if edge not in ("rise", "fall"):
        raise RunFileError(f"{path}: worst_edge is {edge!r}")
    if not parts:
        raise RunFileError(f"{path}: the {edge} edge has no variance by cell")
    for key, value in parts.items():
        if key.count("|") != 1 or key.split("|")[1] not in KINDS:
            raise RunFileError(f"{path}: {key!r} is not a cell and noise kind")
        if not math.isfinite(value) or value < 0:
            raise RunFileError(f"{path}: {key} holds {value}")
    if not math.isfinite(rms_ps) or rms_ps <= 0:
        raise RunFileError(f"{path}: rj_rms_ps is {rms_ps}")
    return {"corner": corner, "edge": edge, "parts": parts, "rms_ps": rms_ps}


def lane_sweep(build, corner):
    """The lanes bench's offset sweep at one corner, checked."""
    path = Path(build) / "spec" / "lanes" / corner / "lanes_sweep.json"
    data = read_json(path, "offset sweep of the lanes bench")
    try:
        found = data["corner"]
        points = [(int(entry["offset"]), float(entry["rise_ps"]), float(entry["fall_ps"]), bool(entry["clamp"]))
                  for entry in data["sweep"]]
        trim, step_half = str(data["trim"]), int(data["step_half"])
    except KeyError as error:
        raise RunFileError(f"{path}: not an offset sweep of the lanes bench, no entry {error}") from error
    except (TypeError, ValueError) as error:
        raise RunFileError(f"{path}: not an offset sweep of the lanes bench ({error})") from error
    if found != corner:
        raise RunFileError(f"{path}: the sweep is of corner {found}, not {corner}")
    offsets = [point[0] for point in points]
    if offsets != list(range(-32, 32)):
        raise RunFileError(f"{path}: the sweep does not hold every offset from -32 to +31 in order")
    if not all(math.isfinite(value) and value > 0 for point in points for value in point[1:3]):
        raise RunFileError(f"{path}: a delay of the sweep is not a positive number")
    return {"corner": corner, "trim": trim, "step_half": step_half, "points": points}


def one_source(folders):
    """The fine line source that every given bench folder shares."""
    sources = {folder: fine_line_source(folder) for folder in folders}
    if len(set(sources.values())) != 1:
        listed = ", ".join(f"{folder} {source}" for folder, source in sources.items())
        raise RunFileError(f"the bench folders mix extracted and schematic fine lines: {listed}")
    return next(iter(sources.values()))


# --------------------------------------------------------------- plots ----

def save(figure, path, title):
    """Save with the title also in the PNG's Title text."""
    figure.savefig(path, metadata={"Title": title})
    plt.close(figure)


def tuning_curves(tables, source, run, path):
    """Copy delay against coarse and fine code at each corner, both input edges."""
    figure, (coarse_axis, fine_axis) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=90)
    for corner, table in tables.items():
        for edge, style in (("rise", "-"), ("fall", "--")):
            coarse = table.coarse[TRIM, edge]
            fine = table.fine[TRIM, edge]
            coarse_axis.plot(range(len(coarse)), coarse, style, color=COLOURS[corner], label=f"{corner}, {edge}")
            fine_axis.plot(range(len(fine)), fine, style, color=COLOURS[corner], label=f"{corner}, {edge}")

    coarse_axis.set_xlabel("coarse code (fine 0)")
    coarse_axis.set_ylabel("copy delay (ps)")
    coarse_axis.grid(alpha=0.3)
    coarse_axis.legend(fontsize=6)
    fine_coarse = sorted({table.fine_coarse[TRIM] for table in tables.values()})
    fine_axis.set_xlabel(f"fine code (coarse {', '.join(map(str, fine_coarse))})")
    fine_axis.set_ylabel("copy delay (ps)")
    fine_axis.grid(alpha=0.3)

    title = (f"Copy delay against code, trim {TRIM}, rising and falling input, "
             f"line bench on the {source} fine line\n{run}")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    save(figure, path, title)


def lock_transient_reset(table, source, run, path, cycles=LOCK_CYCLES, workdir=None):
    """Lock from reset at 400 MHz, model run on the tt copy table."""
    if workdir is None:
        workdir = ROOT / "build" / "plots" / "lock_reset"
    trajectory = run_model(table, 0.0, LOCK_PERIOD_PS, None, cycles, workdir=workdir)
    cycle = np.arange(len(trajectory))
    state = trajectory.state

    figure, (codes, flags) = plt.subplots(2, 1, figsize=(7, 4.4), dpi=90, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    codes.step(cycle, 16 * trajectory.coarse_a + trajectory.fine_a, where="post", label="copy A")
    codes.step(cycle, 16 * trajectory.coarse_b + trajectory.fine_b, where="post", linestyle="--", label="copy B")
    codes.step(cycle, 16 * trajectory.coarse_s + trajectory.fine_s, where="post", linestyle=":", label="copy S")
    top = codes.get_ylim()[1]

    # Sequencer phases
    edges = np.flatnonzero(np.diff(state)) + 1
    for start, stop in zip(np.r_[0, edges], np.r_[edges, state.size]):
        name = STATES.get(int(state[start]), str(state[start]))
        if int(state[start]) in (1, 3):
            codes.axvspan(start, stop, color="grey", alpha=0.12, linewidth=0)
        if stop - start >= 6:
            codes.text((start + stop) / 2, top, name, ha="center", va="top", fontsize=7)
    codes.set_ylabel("code (fine steps)")
    codes.grid(alpha=0.3)
    codes.legend(fontsize=7, loc="lower right")

    # Flags
    for offset, name in enumerate(("lock", "lol", "trim_fail")):
        flags.step(cycle, getattr(trajectory, name) * 0.8 + 1.2 * offset, where="post", label=name)
    flags.step(cycle, trajectory.trim_m * 0.25 + 3.6, where="post", label="trim_m")
    flags.set_yticks([0.4, 1.6, 2.8, 4.0], ["lock", "lol", "trim_fail", "trim_m"], fontsize=7)
    flags.set_xlabel("update cycle from reset (20 ns)")
    flags.grid(alpha=0.3)

    title = (f"Lock from reset at 400 MHz, model on the {table.corner} copy table "
             f"of the line bench, {source} fine line\n{run}")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    save(figure, path, title)


def jitter_by_source(summary, source, run, path):
    """Each cell's jitter variance at the worse strobe edge, flicker apart from the rest, on a log scale."""
    parts = summary["parts"]
    totals = {}
    for key, value in parts.items():
        cell = key.split("|")[0]
        totals[cell] = totals.get(cell, 0.0) + value
    cells = [cell for cell in sorted(totals, key=totals.get) if totals[cell] >= 1.0]

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    position = np.arange(len(cells))
    for offset, kind, colour in zip((-0.2, 0.2), KINDS, ("tab:blue", "tab:orange")):
        values = [max(parts.get(f"{cell}|{kind}", 0.0), 1e-3) for cell in cells]
        axes.barh(position + offset, values, height=0.4, label=kind, color=colour)
    axes.set_yticks(position, cells)
    axes.set_xscale("log")
    axes.set_xlim(left=1.0)
    axes.set_xlabel("edge time variance (fs$^2$)")
    axes.legend(loc="lower right")

    name = {"rise": "rising", "fall": "falling"}[summary["edge"]]
    title = (f"Slave path jitter by cell, {name} strobe edge at {summary['corner']}: "
             f"{summary['rms_ps']:.2f} ps rms (estimate), {source} fine line\n{run}")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    save(figure, path, title)


def lane_offsets(sweeps, source, run, path):
    """One lane's delay change against its offset at each corner, both strobe edges."""
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner, sweep in sweeps.items():
        offsets = np.array([point[0] for point in sweep["points"]])
        middle = list(offsets).index(0)
        for column, style, edge in ((1, "-", "rising"), (2, "--", "falling")):
            delays = np.array([point[column] for point in sweep["points"]])
            axes.plot(offsets, delays - delays[middle], style, color=COLOURS[corner],
                      label=f"{corner}, trim {sweep['trim']}, R {sweep['step_half'] / 2:g}, {edge}")
    axes.set_xlabel("lane offset (fine steps)")
    axes.set_ylabel("delay less the delay at offset 0 (ps)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    title = (f"Lane delay against offset at the accepted trim farthest from 16, "
             f"{source} fine line\n{run}")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    save(figure, path, title)


def draw_lanes(build, run, out=OUT):
    """The lane offset plot from the run's strobe_lanes folder."""
    build = Path(build)
    if not build.is_dir():
        raise RunFileError(f"{build}: no such run folder")
    sweeps = {corner: lane_sweep(build, corner) for corner in CORNERS}
    source = one_source([build / "spec" / "lanes" / corner for corner in CORNERS])
    Path(out).mkdir(parents=True, exist_ok=True)
    path = Path(out) / LANE_PNG
    lane_offsets(sweeps, source, run, path)
    return path


# ---------------------------------------------------------------- main ----

def draw(build, run, out=OUT, cycles=LOCK_CYCLES, workdir=None):
    """Every plot from the run folder build; every input is read and checked before any is drawn."""
    build = Path(build)
    out = Path(out)
    if not build.is_dir():
        raise RunFileError(f"{build}: no such run folder")

    tables = {corner: line_table(build, corner) for corner in CORNERS}
    line_source = one_source([build / "spec" / "line" / corner for corner in CORNERS])
    summary = jitter_summary(build)
    jitter_source = fine_line_source(build / "spec" / "jitter" / JITTER_CORNER)

    out.mkdir(parents=True, exist_ok=True)
    paths = [out / COPY_DELAY_PNG, out / LOCK_PNG, out / JITTER_PNG]
    tuning_curves(tables, line_source, run, paths[0])
    lock_transient_reset(tables["tt"], line_source, run, paths[1], cycles, workdir)
    jitter_by_source(summary, jitter_source, run, paths[2])
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the plots of doc/plots from one sign-off run.")
    parser.add_argument("--build", required=True,
                        help="the run's strobe_dll folder, as build/signoff/strobe_dll or DIR of signoff sim --out DIR")
    parser.add_argument("--lanes", required=True,
                        help="the same run's strobe_lanes folder, as build/signoff/strobe_lanes")
    parser.add_argument("--run", required=True, help="name of the run for the titles, as 'whole .ci/run of abc1234'")
    parser.add_argument("--out", default=str(OUT), help="folder of the PNGs")
    arguments = parser.parse_args(argv)
    if not arguments.run.strip():
        parser.error("--run must name the run")

    try:
        paths = draw(arguments.build, arguments.run, arguments.out)
        paths.append(draw_lanes(arguments.lanes, arguments.run, arguments.out))
    except RunFileError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
