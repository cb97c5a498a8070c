# ----------------------------------------------------------------------------
# make_plots.py    tuning curve and lock transient plots
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
RUNS = ROOT / "build" / "signoff" / "strobe_dll" / "spec"
OUT = Path(__file__).resolve().parent


def tuning_curve(table, out):
    figure, (coarse_axis, fine_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for trim, rows in sorted(table["coarse"].items()):
        coarse_axis.plot(range(16), rows["rise"], marker="o", markersize=3, label=f"trim {trim}")
    coarse_axis.set_xlabel("coarse code (fine 0)")
    coarse_axis.set_ylabel("copy delay, rising (ps)")
    coarse_axis.grid(alpha=0.3)
    coarse_axis.legend(fontsize=7)

    for trim, rows in sorted(table["fine"].items()):
        fine_axis.plot(range(len(rows["rise"])), rows["rise"], marker=".", label=f"trim {trim}, rise")
        fine_axis.plot(range(len(rows["fall"])), rows["fall"], linestyle="--", label=f"trim {trim}, fall")
    fine_axis.set_xlabel(f"fine code (coarse {next(iter(table['fine'].values()))['coarse']})")
    fine_axis.set_ylabel("copy delay (ps)")
    fine_axis.grid(alpha=0.3)
    fine_axis.legend(fontsize=6)
    figure.suptitle(f"Copy delay against code, {table['corner']}, schematic (line bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def lock_transient(result, model, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    transistor = np.asarray(result["master"])
    axis.step(range(transistor.size), transistor, where="post", label="transistor loop, master code")
    axis.step(range(len(model)), model, where="post", linestyle="--", label="model, master code")
    lock = np.asarray(result["lock"])
    if lock.any():
        axis.axvline(int(np.argmax(lock)), color="grey", linestyle=":", label="lock asserted")
    axis.set_xlabel("update cycle from the start code")
    axis.set_ylabel("master code (fine steps)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Lock transient at tt, 533 MHz, schematic (loop bench) and model", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the plots from a sign-off run.")
    parser.add_argument("--runs", type=Path, default=RUNS)
    args = parser.parse_args(argv)

    line = args.runs / "line" / "tt" / "copy_table.json"
    loop = args.runs / "loop" / "tt" / "loop_result.json"
    model = args.runs / "loop" / "tt" / "model_step.json"
    for path in (line, loop, model):
        if not path.exists():
            print(f"make_plots: {path} is missing; run the sign-off first", file=sys.stderr)
            return 1

    tuning_curve(json.loads(line.read_text()), OUT / "copy_delay_tt.png")
    trajectory = json.loads(model.read_text())
    positions = 16 * np.asarray(trajectory["series"]["coarse_a"]) + np.asarray(trajectory["series"]["fine_a"])
    lock_transient(json.loads(loop.read_text()), positions, OUT / "lock_transient_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
