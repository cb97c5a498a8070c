#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    device and kit cell tables at every corner
# ----------------------------------------------------------------------------
import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benchlib.corner import CORNERS, LIMITS, standalone_corner   # noqa: E402
from benchlib.spice import SimulationError, run_deck             # noqa: E402
from measure.edges import MeasurementError                       # noqa: E402
from sweeps import cells, gmid                                   # noqa: E402
from sweeps.kit import corner_note                               # noqa: E402
from sweeps.table import TableError, write_table                 # noqa: E402

TABLES  = ROOT / "sweeps" / "tables"
WORKDIR = ROOT / "build" / "work" / "sweeps"

# ngspice processes at once, one thread each
MAX_JOBS = 2


# ----------------------------------------------------------------- jobs ----

def gmid_job(corner, kind):
    name = f"gmid_{kind}"
    run_deck(gmid.deck(corner, kind), name)
    return gmid.read_sweep(corner.workdir / f"{name}.txt", kind)


def cell_job(corner, cell):
    name = f"cells_{cell}"
    run_deck(cells.deck(corner, cell), name)
    return cells.read_cell(corner.workdir / f"{name}.txt", cell, corner.vdd)


# --------------------------------------------------------------- tables ----

def corner_tables(corner, entry, gmid_results, cell_results):
    """(file name, corner, content, notes, columns, rows) of every table of one corner."""
    note = corner_note(corner, entry)
    tables = []
    for kind in gmid.DEVICES:
        tables.append((f"gmid_{kind}_{corner.name}.csv", corner.name, f"gm/ID of {gmid.DEVICES[kind]}",
                       [note] + gmid.notes(kind), gmid.COLUMNS, gmid_results[kind]))

    delay_rows, pin_rows = [], []
    for cell in cells.CELLS:
        delay_rows += cell_results[cell][0]
        pin_rows += cell_results[cell][1]
    tables += [
        (f"cell_delay_{corner.name}.csv", corner.name, "kit cell delay and slew against load",
         [note] + cells.delay_notes(), cells.DELAY_COLUMNS, delay_rows),
        (f"cell_fit_{corner.name}.csv", corner.name, "kit cell delay per fF, straight-line fit",
         [note] + cells.fit_notes(), cells.FIT_COLUMNS, cells.fit_rows(delay_rows)),
        (f"cell_pins_{corner.name}.csv", corner.name, "kit cell input capacitance",
         [note] + cells.pin_notes(), cells.PIN_COLUMNS, pin_rows),
    ]
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="device and kit cell tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--tables", type=Path, default=TABLES)
    parser.add_argument("--workdir", type=Path, default=WORKDIR)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)

    with open(LIMITS, "rb") as handle:
        entries = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    corners = [standalone_corner(name, args.workdir.resolve() / name) for name in args.corners]

    # Simulations
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        gmid_futures = {(corner.name, kind): pool.submit(gmid_job, corner, kind)
                        for corner in corners for kind in gmid.DEVICES}
        cell_futures = {(corner.name, cell): pool.submit(cell_job, corner, cell)
                        for corner in corners for cell in cells.CELLS}
        try:
            gmid_results = {key: future.result() for key, future in gmid_futures.items()}
            cell_results = {key: future.result() for key, future in cell_futures.items()}
        except (SimulationError, MeasurementError, TableError) as error:
            for future in list(gmid_futures.values()) + list(cell_futures.values()):
                future.cancel()
            print(f"sweeps: {error}", file=sys.stderr)
            return 1

    # Tables are written only once every run has passed, so a failure leaves the old set whole
    tables = []
    for corner in corners:
        tables += corner_tables(
            corner, entries[corner.name],
            {kind: gmid_results[(corner.name, kind)] for kind in gmid.DEVICES},
            {cell: cell_results[(corner.name, cell)] for cell in cells.CELLS},
        )
    args.tables.mkdir(parents=True, exist_ok=True)
    index_rows = []
    for file_name, corner_name, content, notes, columns, rows in tables:
        write_table(args.tables / file_name, notes, columns, rows)
        index_rows.append([file_name, corner_name, content])
        print(f"sweeps: wrote {file_name} ({len(rows)} rows)")

    if set(args.corners) == set(CORNERS):
        write_table(args.tables / "index.csv", [f"corners {', '.join(CORNERS)} from the limits file"],
                    ["file", "corner", "content"], index_rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
