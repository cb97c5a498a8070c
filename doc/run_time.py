#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_time.py    run-time table of a whole sign-off run
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

CORNERS = ("tt", "ss", "ff")
UNIT_BENCH = ("line", "tt")
UNIT_CONFIG = "strobe_dll"

# Configurations whose benches are listed one by one, after the unit's own
BENCH_CONFIGS = ("strobe_dll", "strobe_lanes")

# Configurations timed as a whole
WHOLE_CONFIGS = ("fine_line",)

CONFIG_STEPS = tuple(f"signoff signoff/{name}.toml" for name in WHOLE_CONFIGS + BENCH_CONFIGS)

# The configurations may run side by side, so the wall and CPU time are those
# of the build, the unit tests and the sign-off runs as one step
WALL_STEPS = ("build", "unit tests", "signoff runs")
STEPS = WALL_STEPS + CONFIG_STEPS

CPU_LINE = re.compile(r"^cpu_minutes\s*=\s*(\S+)\s*$", re.M)
STEP_LINE = re.compile(r"^(?P<step>[^:\n]+): (?P<wall>[\d.]+) s wall, (?P<user>[\d.]+) s user, "
                       r"(?P<sys>[\d.]+) s sys\s*$", re.M)
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class RunTimeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def cpu_of_run(folder):
    """The cpu_minutes that one bench run printed, from its command or deck log."""
    folder = pathlib.Path(folder)
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise RunTimeError(f"{folder}: no command.log or run.log")
    values = CPU_LINE.findall(logs[0].read_text(errors="replace"))
    if len(values) != 1:
        raise RunTimeError(f"{logs[0]}: {len(values)} cpu_minutes lines, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise RunTimeError(f"{logs[0]}: cpu_minutes is {values[0]!r}") from None
    if not value >= 0:
        raise RunTimeError(f"{logs[0]}: cpu_minutes is {value}")
    return value


def bench_minutes(spec_folder):
    """{bench: {corner: (minutes, runs, least, most)}}, mismatch samples summed under "CORNER samples"."""
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise RunTimeError(f"{spec_folder}: no spec folder in this run")
    benches = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise RunTimeError(f"{bench}: no corner was run")
        corners = {}
        for run in runs:
            sample = SAMPLE.match(run.name)
            corner = sample.group(1) if sample else run.name
            if corner not in CORNERS:
                raise RunTimeError(f"{run}: {run.name} is no corner")
            if sample:
                corner += " samples"
            minutes, count, least, most = corners.get(corner, (0.0, 0, None, None))
            value = cpu_of_run(run)
            corners[corner] = (minutes + value, count + 1,
                               value if least is None else min(least, value),
                               value if most is None else max(most, value))
        benches[bench.name] = corners
    return benches


def fault_minutes(faults_folder):
    """{fault: minutes} summed over every bench run that a planted fault reran."""
    faults_folder = pathlib.Path(faults_folder)
    if not faults_folder.is_dir():
        raise RunTimeError(f"{faults_folder}: no faults folder in this run")
    faults = {}
    for fault in sorted(path for path in faults_folder.iterdir() if path.is_dir()):
        benches = bench_minutes(fault / "run" / "spec")
        if not benches:
            raise RunTimeError(f"{fault}: no bench run")
        faults[fault.name] = sum(entry[0] for corners in benches.values() for entry in corners.values())
    return faults


def step_minutes(log_path):
    """{step: (wall minutes, CPU minutes)} from the timing lines that .ci/run prints."""
    log_path = pathlib.Path(log_path)
    if not log_path.is_file():
        raise RunTimeError(f"{log_path}: no log of the run")
    found = {}
    for match in STEP_LINE.finditer(log_path.read_text(errors="replace")):
        step = match.group("step").strip()
        if step in STEPS:
            if step in found:
                raise RunTimeError(f"{log_path}: step {step} is timed twice")
            found[step] = (float(match.group("wall")) / 60,
                           (float(match.group("user")) + float(match.group("sys"))) / 60)
    missing = [step for step in STEPS if step not in found]
    if missing:
        raise RunTimeError(f"{log_path}: no timing line for {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(build, log_path):
    build = pathlib.Path(build)
    steps = step_minutes(log_path)
    benches, faults = {}, {}
    for config in BENCH_CONFIGS:
        label = "" if config == UNIT_CONFIG else f" ({config})"
        benches.update({name + label: corners for name, corners in bench_minutes(build / config / "spec").items()})
        folder = build / config / "faults"
        if config == UNIT_CONFIG or folder.exists():
            faults.update({name + label: minutes for name, minutes in fault_minutes(folder).items()})

    bench, corner = UNIT_BENCH
    if corner not in benches.get(bench, {}):
        raise RunTimeError(f"no {bench} bench at {corner}, which the ratios are taken against")
    unit = benches[bench][corner][0]
    if unit <= 0:
        raise RunTimeError(f"the {bench} bench at {corner} took {unit} CPU minutes")

    rows = []
    for name, corners in benches.items():
        for kind, suffix in (("", ""), (" samples", ", mismatch samples")):
            if not any(corner + kind in corners for corner in CORNERS):
                continue
            cells, total = [], 0.0
            for corner in CORNERS:
                if corner + kind not in corners:
                    cells.append("")
                    continue
                minutes, count, least, most = corners[corner + kind]
                cells.append(f"{minutes:.2f}" if not kind
                             else f"{minutes:.2f} ({count} samples, {least:.2f} to {most:.2f})")
                total += minutes
            rows.append((name + suffix, cells, total))
    rows.sort(key=lambda row: -row[2])
    for name, minutes in faults.items():
        rows.append((f"fault {name}", ["", "", ""], minutes))
    for config in WHOLE_CONFIGS:
        rows.append((f"signoff/{config}.toml, whole", ["", "", ""], steps[f"signoff signoff/{config}.toml"][1]))
    rows.append(("build and unit tests", ["", "", ""], steps["build"][1] + steps["unit tests"][1]))

    wall = sum(steps[step][0] for step in WALL_STEPS)
    cpu = sum(steps[step][1] for step in WALL_STEPS)
    lines = ["| Bench | tt | ss | ff | CPU minutes | Ratio to the tt line bench |",
             "|---|---|---|---|---|---|"]
    for name, cells, total in rows:
        lines.append(f"| {name} | {' | '.join(cells)} | {total:.2f} | {total / unit:.2f} |")
    lines.append(f"| Whole .ci/run ({wall:.1f} minutes of wall time) | | | | {cpu:.1f} | {cpu / unit:.1f} |")
    return "\n".join(lines) + "\n", {"unit": unit, "cpu": cpu, "wall": wall, "ratio": cpu / unit}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the run-time table of a whole sign-off run.")
    parser.add_argument("--build", default="build/signoff", help="signoff's build folder of the run")
    parser.add_argument("--log", required=True, help="output of the .ci/run, with its timing lines")
    arguments = parser.parse_args(argv)
    try:
        text, totals = table(arguments.build, arguments.log)
    except RunTimeError as error:
        print(f"run_time: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    print(f"\nline bench at tt {totals['unit']:.2f} CPU minutes; whole run {totals['cpu']:.1f} CPU minutes "
          f"in {totals['wall']:.1f} minutes, {totals['ratio']:.1f} units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
