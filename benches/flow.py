#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py    routed strobe_ctrl: slack, route violations and power
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
sys.path.insert(0, str(ROOT))

from benchlib import cpu_minutes, parallel_runs  # noqa: E402

CORNERS = ("slow", "fast")
LIBERTY = {
    "slow":    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast":    "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# Settings of the OpenROAD scripts that name files
TOOL_PATHS = ("FLOW_RESULTS", "FLOW_LIBERTY", "FLOW_SDC", "FLOW_SDF", "FLOW_VCD")

DESIGN = "strobe_ctrl"
SDC    = FLOW / "strobe_ctrl.sdc"
LANES  = 4

# rd_hold of the lanes in each activity run: the single-slave product has
# lanes 1 to 3 held, and the second run has every lane following
HELD_LANES = {
    "single": "4'b1110",
    "lanes":  "4'b0000",
}

FLOW_MINUTES     = 120
REPORT_MINUTES   = 10
ACTIVITY_MINUTES = 20


class ReportError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_report(path):
    """Text of a report; a missing or empty file raises."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def _one_number(text, pattern, what):
    """The number of the one line that matches; none, two or a bad number raise."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} in the report")
    if len(found) > 1:
        raise ReportError(f"{len(found)} lines of {what} in the report, one expected")
    value = float(found[0])
    if not math.isfinite(value):
        raise ReportError(f"{what} is not a finite number")
    return value


def worst_slack(text, check):
    """Worst slack in ns from report_worst_slack, check 'max' (setup) or 'min' (hold)."""
    if check not in ("max", "min"):
        raise ValueError(f"check must be max or min, not {check}")
    return _one_number(text, rf"^worst slack {check} ({NUMBER})\s*$", f"worst {check} slack")


def worst_of(slacks):
    """Least slack over the corners, each corner given as name: value."""
    if not slacks:
        raise ReportError("no corner was timed")
    return min(slacks.values())


def route_violations(text):
    """Violations left by the detailed router, from its last iteration's count."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, flags=re.MULTILINE)
    if not found:
        raise ReportError("no violation count of the detailed router in its log")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, flags=re.MULTILINE):
        raise ReportError("the detailed router did not complete")
    return int(found[-1])


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    return int(_one_number(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna net count"))


def flop_count(text):
    """Edge-triggered registers of the routed netlist, from the timing script."""
    count = _one_number(text, r"^flops (\d+)\s*$", "flop count")
    if count < 1:
        raise ReportError("the routed netlist holds no flop")
    return int(count)


def lane_power_mw(single_mw, lanes_mw, lanes=LANES):
    """Power of one added lane, from the single-slave run and the run with every lane following."""
    if lanes < 2:
        raise ValueError("an added lane needs at least two lanes")
    added = (lanes_mw - single_mw) / (lanes - 1)
    if not math.isfinite(added) or added <= 0:
        raise ReportError(f"following lanes add {lanes_mw - single_mw:.4g} mW, not a positive power")
    return added


def total_power_w(text):
    """Total power in W from the Total row of report_power."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$",
                       text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{len(found)} Total rows in the power report, one expected")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3, abs_tol=1e-12):
        raise ReportError("the power report's Total row does not add up")
    if not math.isfinite(total) or total <= 0:
        raise ReportError("the power report's total is not a positive number")
    return total


def icarus_sdf(text):
    """SDF from OpenSTA cut to what Icarus reads: no COND arcs and no operating point.

    A COND arc goes only where its cell keeps an unconditional arc between the
    same pins, so no path loses its delay.
    """
    cells = re.split(r"(?=^ \(CELL\b)", text, flags=re.MULTILINE)
    kept = []
    for cell in cells:
        conditional = re.findall(r"^[ \t]*\(COND [^\n]*\n[ \t]*\(IOPATH (\S+) (\S+) ", cell, flags=re.MULTILINE)
        cell = re.sub(r"^[ \t]*\(COND [^\n]*\n[ \t]*\(IOPATH [^\n]*\)\)\n", "", cell, flags=re.MULTILINE)
        plain = set(re.findall(r"^[ \t]*\(IOPATH (\S+) (\S+) ", cell, flags=re.MULTILINE))
        missing = set(conditional) - plain
        if missing:
            raise ReportError(f"a COND arc {sorted(missing)[0]} of the SDF has no unconditional twin")
        kept.append(cell)
    text = "".join(kept)
    text = re.sub(r"^[ \t]*\((?:VOLTAGE|PROCESS|TEMPERATURE) [^\n]*\)\n", "", text, flags=re.MULTILINE)
    if "(COND" in text:
        raise ReportError("a COND arc of the SDF spans more lines than expected")
    if "(IOPATH" not in text:
        raise ReportError("the SDF holds no cell delay")
    return text


def sdf_errors(text):
    """SDF errors that Icarus reported while annotating."""
    return [line for line in text.splitlines() if line.startswith("SDF ERROR")]


def annotated_fraction(text):
    """Share of the activity annotated from the VCD, from report_activity_annotation."""
    found = re.findall(r"^vcd\s+(\d+)\s*$", text, flags=re.MULTILINE)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1 or len(unannotated) != 1:
        raise ReportError("no activity annotation counts in the power log")
    annotated, missing = int(found[0]), int(unannotated[0])
    if annotated + missing == 0:
        raise ReportError("the activity annotation counts no pin")
    return annotated / (annotated + missing)


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------

def run(command, log, minutes, environment=None):
    """Run a tool into its log; returns the log text, and a failure raises."""
    env = dict(os.environ, **(environment or {}))
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
        except subprocess.TimeoutExpired as error:
            raise ReportError(f"{command[0]} ran past {minutes} minutes, see {log}") from error
    if result.returncode != 0:
        raise ReportError(f"{Path(command[0]).name} exited {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def tool_path(path):
    """A path as OpenROAD reads it, relative to the project root where it runs.

    OpenSTA's read_sdc splits a path at its spaces. A run folder inside the
    clone is reached from the root through names of the project alone.
    """
    relative = os.path.relpath(path, ROOT)
    if re.search(r"\s", relative):
        raise ReportError(f"OpenROAD cannot read {path}, because it holds a space")
    return relative


def openroad(script, log, environment):
    environment = {name: tool_path(value) if name in TOOL_PATHS else value for name, value in environment.items()}
    return run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(flow_cores()), tool_path(FLOW / script)],
               log, REPORT_MINUTES, environment)


def flow_cores():
    """Threads for the flow and OpenROAD, within the one core signoff gives a bench."""
    return min(parallel_runs(), 2)


def icarus_delays(work, results, platform):
    """Typical delays of the routed netlist, cut to what Icarus reads."""
    sdf = work / f"{DESIGN}_typical.sdf"
    icarus = work / f"{DESIGN}_icarus.sdf"
    openroad("power.tcl", work / "sdf.log", {
        "FLOW_RESULTS": str(results),
        "FLOW_LIBERTY": str(platform / "lib" / LIBERTY["typical"]),
        "FLOW_SDC": str(SDC),
        "FLOW_SDF": str(sdf),
    })
    icarus.write_text(icarus_sdf(read_report(sdf)))
    return icarus


def activity(work, results, sdf, name):
    """VCD of the routed netlist in lock, with the typical delays, for one set of held lanes."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    vcd = work / f"activity_{name}.vcd"
    vvp = work / f"activity_{name}.vvp"
    vcd.unlink(missing_ok=True)

    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(vvp), "-s", "activity_tb",
         f"-DVCD_FILE=\"{vcd}\"", f"-DSDF_FILE=\"{sdf}\"", f"-DHELD_LANES={HELD_LANES[name]}",
         str(FLOW / "activity_tb.sv"), str(results / "6_final.v"),
         str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v")],
        work / f"iverilog_{name}.log", ACTIVITY_MINUTES)
    log = run(["vvp", "-n", str(vvp)], work / f"activity_{name}.log", ACTIVITY_MINUTES)
    errors = sdf_errors(log)
    if errors:
        raise ReportError(f"{len(errors)} SDF errors in the activity run, the first: {errors[0]}")
    if "activity run ended in lock" not in log or not vcd.is_file():
        raise ReportError(f"the activity run did not end in lock, see {work / f'activity_{name}.log'}")
    return vcd


def logic_power_mw(work, results, platform, vcd, name):
    """Power at typical of the routed netlist with the activity of one VCD."""
    text = openroad("power.tcl", work / f"power_{name}.log", {
        "FLOW_RESULTS": str(results),
        "FLOW_LIBERTY": str(platform / "lib" / LIBERTY["typical"]),
        "FLOW_SDC": str(SDC),
        "FLOW_VCD": str(vcd),
        "FLOW_VCD_SCOPE": "activity_tb/dut",
    })
    if annotated_fraction(text) < 0.95:
        raise ReportError(f"under 95 % of the pins take their activity from the VCD, see {work / f'power_{name}.log'}")
    return 1e3 * total_power_w(text)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "flow").resolve() / "flow"
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("flow bench: FLOW_HOME is not set", file=sys.stderr)
        return 1
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs" / "ihp-sg13g2" / DESIGN / "base"

    try:
        run([str(FLOW / "run.sh"), str(work)], work.parent / "flow_run.log", FLOW_MINUTES,
            {"FLOW_CORES": str(flow_cores())})

        # Each corner alone, with the SDC's derate
        setup, hold = {}, {}
        antennas = None
        for corner in CORNERS:
            environment = {
                "FLOW_RESULTS": str(results),
                "FLOW_LIBERTY": str(platform / "lib" / LIBERTY[corner]),
                "FLOW_SDC": str(SDC),
            }
            if corner == "slow":
                environment["FLOW_ANTENNAS"] = "1"
            text = openroad("slack.tcl", work / f"slack_{corner}.log", environment)
            setup[corner] = worst_slack(text, "max")
            hold[corner] = worst_slack(text, "min")
            if corner == "slow":
                antennas = antenna_violations(text)
                flops = flop_count(text)

        violations = route_violations(read_report(logs / "5_2_route.log")) + antennas

        # Power at typical in lock. The single-slave figure is lane 0 of
        # this netlist with lanes 1 to 3 held by rd_hold, so the idle lanes'
        # clock gates, rd_hold flops and leakage are counted in it.
        sdf = icarus_delays(work, results, platform)
        power = {name: logic_power_mw(work, results, platform, activity(work, results, sdf, name), name)
                 for name in HELD_LANES}
        lane_mw = lane_power_mw(power["single"], power["lanes"])
    except (ReportError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}", flush=True)
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}", flush=True)
    print(f"setup_slack_ns = {worst_of(setup):.4f}", flush=True)
    print(f"hold_slack_ns = {worst_of(hold):.4f}", flush=True)
    print(f"route_violations = {violations}", flush=True)
    print(f"logic_power_mw = {power['single']:.4f}", flush=True)
    print(f"lanes_logic_power_mw = {power['lanes']:.4f}", flush=True)
    print(f"lane_logic_power_mw = {lane_mw:.4f}", flush=True)
    print(f"flops = {flops}", flush=True)
    print(f"cpu_minutes = {cpu_minutes():.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
