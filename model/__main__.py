# ----------------------------------------------------------------------------
# __main__.py    model figures from a copy delay table
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from model.loop import SETTLE_PERIOD_PS, lock_time_us, settle_from_two_coarse_steps, step_response
from model.table import CopyTable


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model", description="Settling and lock time of the loop model.")
    parser.add_argument("table", type=Path, help="copy delay table (JSON, copy_table() format)")
    parser.add_argument("--offset", type=float, default=0.0, help="detector offset in ps")
    parser.add_argument("--steps", type=int, default=4, help="start of the step response, fine steps off lock")
    parser.add_argument("--out", type=Path, required=True, help="folder for runs and trajectories")
    args = parser.parse_args(argv)

    table = CopyTable.load(args.table)
    args.out.mkdir(parents=True, exist_ok=True)

    # Step response at 533 MHz
    trajectory, settle, lock = step_response(table, args.offset, SETTLE_PERIOD_PS, args.steps, 40,
                                             workdir=args.out / "step")
    trajectory.save(args.out / "step.json")
    print(f"step of {args.steps:+d}: settled after {settle} update cycles, lock after {lock}")

    # Two coarse steps at 533 MHz
    worst, runs = settle_from_two_coarse_steps(table, args.offset, workdir=args.out / "settle")
    for name, run in runs.items():
        run.save(args.out / f"settle_{name}.json")
        print(f"two coarse steps {name}: from position {run.position[0]}, settled after {run.settle_cycles()}")
    print(f"settle_cycles {worst}")

    # Lock from reset at 400 MHz
    microseconds, run = lock_time_us(table, args.offset, workdir=args.out / "lock")
    run.save(args.out / "lock.json")
    print(f"lock_time_us {microseconds:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
