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
OUT = Path(__file__).resolve().parent


CASES = ROOT / "tests" / "cases"
CORNER_TABLES = {"tt": "copy_table_tt_line.json", "ss": "copy_table_ss.json", "ff": "copy_table_ff.json"}
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def tuning_curves(tables, out, trim="01", source="schematic (line bench)"):
    """Copy delay against coarse and fine code at each corner, both input edges."""
    figure, (coarse_axis, fine_axis) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for corner, table in tables.items():
        for edge, style in (("rise", "-"), ("fall", "--")):
            coarse = table["coarse"][trim][edge]
            fine = table["fine"][trim][edge]
            coarse_axis.plot(range(len(coarse)), coarse, style, color=COLOURS[corner], label=f"{corner}, {edge}")
            fine_axis.plot(range(len(fine)), fine, style, color=COLOURS[corner], label=f"{corner}, {edge}")
    coarse_axis.set_xlabel("coarse code (fine 0)")
    coarse_axis.set_ylabel("copy delay (ps)")
    coarse_axis.grid(alpha=0.3)
    coarse_axis.legend(fontsize=6)
    fine_coarse = next(iter(tables.values()))["fine"][trim]["coarse"]
    fine_axis.set_xlabel(f"fine code (coarse {fine_coarse})")
    fine_axis.set_ylabel("copy delay (ps)")
    fine_axis.grid(alpha=0.3)
    figure.suptitle(f"Copy delay against code, trim {trim}, rising and falling input, {source}",
                    fontsize=9)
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
    source = "schematic line bench" if "schematic" in table.get("generated_by", "") else "hand-written test table"
    figure.suptitle(f"Lock from reset at 400 MHz, {table['corner']}, model on {Path(table_path).name} ({source})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def run_tables(folder):
    """Copy tables that the line bench of a sign-off run wrote at each corner."""
    tables = {}
    for corner in CORNER_TABLES:
        path = Path(folder) / corner / "copy_table.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no copy table of the line bench")
        tables[corner] = json.loads(path.read_text())
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the tuning curves and the lock transient from reset.")
    parser.add_argument("--line", help="line bench folder of a sign-off run (build/signoff/strobe_dll/spec/line)")
    parser.add_argument("--run", help="name of that run, for the title, as in 'extracted fine line, run of abc1234'")
    arguments = parser.parse_args(argv)
    if bool(arguments.line) != bool(arguments.run):
        parser.error("--line and --run go together")

    if arguments.line:
        tuning_curves(run_tables(arguments.line), OUT / "copy_delay_corners.png", source=arguments.run)
    else:
        tables = {corner: json.loads((CASES / name).read_text()) for corner, name in CORNER_TABLES.items()}
        tuning_curves(tables, OUT / "copy_delay_corners.png")
    lock_transient_reset(CASES / CORNER_TABLES["tt"], OUT / "lock_transient_reset_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
