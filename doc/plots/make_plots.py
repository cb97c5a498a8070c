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


STATES = {0: "start", 1: "coarse", 2: "fine", 3: "trim", 6: "relock", 4: "tracking"}


def lock_transient_reset(table_path, out, cycles=120):
    """Lock from reset at 400 MHz, model run on a copy table."""
    sys.path.insert(0, str(ROOT))
    from model.loop import LOCK_PERIOD_PS, run

    work = ROOT / "build" / "plots" / "lock_reset"
    trajectory = run(table_path, 0.0, LOCK_PERIOD_PS, None, cycles, workdir=work)
    cycle = np.arange(len(trajectory))
    state = trajectory.state

    figure, (codes, flags) = plt.subplots(2, 1, figsize=(7, 4.2), dpi=90, sharex=True,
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

    for offset, name in enumerate(("lock", "lol", "trim_fail")):
        flags.step(cycle, getattr(trajectory, name) * 0.8 + 1.2 * offset, where="post", label=name)
    flags.step(cycle, trajectory.trim_m * 0.25 + 3.6, where="post", label="trim_m")
    flags.set_yticks([0.4, 1.6, 2.8, 4.0], ["lock", "lol", "trim_fail", "trim_m"], fontsize=7)
    flags.set_xlabel("update cycle from reset (20 ns)")
    flags.grid(alpha=0.3)

    table = json.loads(Path(table_path).read_text())
    figure.suptitle(f"Lock from reset at 400 MHz, model on {Path(table_path).name} ({table['corner']})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the plots from a sign-off run.")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--model-only", action="store_true", help="only the plots that a model run makes")
    args = parser.parse_args(argv)

    lock_transient_reset(ROOT / "tests" / "cases" / "copy_table_tt.json", OUT / "lock_transient_reset_tt.png")
    if args.model_only:
        return 0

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
