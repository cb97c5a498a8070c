# ----------------------------------------------------------------------------
# bbpd.py    detector decisions and flip skew against CK#
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchlib import Deck, SimulationError, corner_from_env, cpu_minutes, emit, read_table, run_deck, standalone_corner
from benches.line_deck import CK_RECEIVER
from measure.edges import MeasurementError, crossings

PERIOD_PS   = 1876.0
EDGE_PS     = 100.0
START_PS    = 500.0
WARMUP      = 2
CHECK_PS    = (-800.0, -5.0, 5.0, 800.0, 5.0, -5.0, -800.0, 800.0)
MIN_GAP_PS  = 900.0
FINE_STEP   = 0.5
OPTIONS     = "method=trap klu"

# Coarse skews at 5 ps within the detector row's reach and at 10 ps beyond it
COARSE_PS   = (-40.0, -30.0, *np.arange(-20.0, 20.1, 5.0), 30.0, 40.0)
LATENCY     = 1
COLUMNS     = ["ck_p", "ck_n", "ckb", "mo", "pd_late", "supply"]

# MO comes from a fine_line at mid-range code, fed by the same kit NAND2 as the
# coarse line's last stage, so MO has the edge of a copy output
FINE_CODE = 10
TRIM      = "01"


def mo_driver():
    fine = " ".join("vdd" if k < FINE_CODE else "vss" for k in range(20))
    trim = " ".join("vdd" if bit == "1" else "vss" for bit in reversed(TRIM))
    return (f"XMON  mo_in_n mo_in vdd vdd vss sg13g2_nand2_2\n"
            f"XMOF  mo_in_n {fine} {trim} mo vdd vss fine_line")


# ------------------------------------------------------------------ deck ----

def entry_bus(net, tag):
    """The dummy entry bus that the analog top hangs on the same net."""
    return f"XBUS{tag} {net} vdd vss bus_load"


def mo_source(rise_times_ps, vdd):
    """PWL of MO's source, inverted by the NAND2: MO rises at each time and falls halfway to the next."""
    rise_times_ps = np.asarray(rise_times_ps, dtype=float)
    gaps = np.diff(rise_times_ps)
    if np.any(gaps < MIN_GAP_PS):
        raise ValueError(f"MO rises closer than {MIN_GAP_PS:g} ps")
    falls = np.append(rise_times_ps[:-1] + gaps / 2, rise_times_ps[-1] + PERIOD_PS / 2)
    points = [(0.0, vdd)]
    for rise, fall in zip(rise_times_ps, falls):
        points += [(rise, vdd), (rise + EDGE_PS, 0.0), (fall, 0.0), (fall + EDGE_PS, vdd)]
    text = " ".join(f"{time:.3f}p {level:g}" for time, level in points)
    return f"VMO mo_src 0 pwl({text})"


def deck(corner, rise_times_ps, cycles, title):
    # The run ends half a period after the last CK# edge that a decision
    # reads, and gives the earlier edges to the last digit
    stop_ps = START_PS + (cycles + 0.5) * PERIOD_PS
    high_ps = PERIOD_PS / 2 - EDGE_PS
    body = f"""
VDD   vdd 0 {{vdd}}
VPD   vdd_pd 0 {{vdd}}
VSS   vss 0 0

* CK and CK# through 75 ohm
VCKP  ck_src_p 0 pulse(0.3 0.9 {START_PS}p {EDGE_PS}p {EDGE_PS}p {high_ps}p {PERIOD_PS}p)
VCKN  ck_src_n 0 pulse(0.9 0.3 {START_PS}p {EDGE_PS}p {EDGE_PS}p {high_ps}p {PERIOD_PS}p)
XRCKP ck_src_p ck_p vss rppd w=2.7u l=0.5u
XRCKN ck_src_n ck_n vss rppd w=2.7u l=0.5u
XRXCK  ck_p ck_n vdd ck  early_ck  vdd vss ck_rx {CK_RECEIVER}
XRXCKB ck_n ck_p vdd ckb early_ckb vdd vss ck_rx {CK_RECEIVER}
XDUM  early_dummy early_ck vdd vss sg13g2_inv_1

* MO through a fine line
{mo_source(rise_times_ps, corner.vdd)}
XRMO  mo_src mo_in vss rppd w=2.7u l=0.5u
{mo_driver()}
* Entry-bus loads
{entry_bus("ck", "a")}
{entry_bus("ckb", "b")}
{entry_bus("mo", "m")}

XPD   mo ckb early_ckb pd_late vdd_pd vss bbpd
"""
    control = f"""
tran 1p {stop_ps:.0f}p 0 5p
wrdata bbpd_{title}.txt v(ck_p) v(ck_n) v(ckb) v(mo) v(pd_late) i(VPD)
"""
    return Deck(f"bbpd bench {title}", corner, body, control, options=OPTIONS)


def simulate(corner, rise_times_ps, cycles, title):
    run_deck(deck(corner, rise_times_ps, cycles, title), f"bbpd_{title}")
    table = read_table(Path(corner.workdir) / f"bbpd_{title}.txt", COLUMNS)
    table["time"] = table["time"] * 1e12
    return table


# ----------------------------------------------------------- measurement ----

def paired_skews(ckb_times, mo_times):
    """For each CK# rising edge, the nearest MO rising edge less the CK# edge."""
    ckb_times = np.asarray(ckb_times, dtype=float)
    mo_times = np.asarray(mo_times, dtype=float)
    if ckb_times.size == 0 or mo_times.size == 0:
        raise MeasurementError("no edges to pair")
    nearest = np.abs(mo_times[None, :] - ckb_times[:, None]).argmin(axis=1)
    return mo_times[nearest] - ckb_times


def sampled_levels(time, value, sample_times, vdd):
    """Logic level of value at each sample time; a level near mid-rail is an error."""
    levels = np.interp(sample_times, time, value)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise MeasurementError("pd_late is between levels at a sample time")
    if np.any(np.asarray(sample_times) > time[-1]) or np.any(np.asarray(sample_times) < time[0]):
        raise MeasurementError("sample time outside the waveform")
    return (levels > vdd / 2).astype(int)


def flip_skew(skews, late):
    """Skew halfway between the latest early decision and the earliest late one."""
    skews = np.asarray(skews, dtype=float)
    late = np.asarray(late, dtype=int)
    if skews.size != late.size or skews.size == 0:
        raise MeasurementError("skews and decisions differ in length")
    if not np.all(np.isfinite(skews)):
        raise MeasurementError("a skew is not finite")
    if late.all() or not late.any():
        raise MeasurementError("the decision never flips in the swept range")
    last_early = skews[late == 0].max()
    first_late = skews[late == 1].min()
    if last_early >= first_late:
        raise MeasurementError(
            f"decisions are not monotonic: early at {last_early:.2f} ps, late at {first_late:.2f} ps")
    return 0.5 * (last_early + first_late)


def farther_from_zero(first, second):
    """The one of two flips that lies farther from zero skew, with its sign."""
    values = np.array([first, second], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a flip is not finite")
    return float(values[np.argmax(np.abs(values))])


def count_correct(skews, late, cases):
    """Cases whose every occurrence was decided with the sign of its skew."""
    skews = np.asarray(skews, dtype=float)
    late = np.asarray(late, dtype=int)
    correct = 0
    for case in cases:
        index = np.isclose(skews, case, atol=max(1.0, 0.2 * abs(case)))
        if not index.any():
            raise MeasurementError(f"case {case:+g} ps was not applied")
        if np.all(late[index] == int(case > 0)):
            correct += 1
    return correct


def mean_current(time, current, start, stop):
    """Average current drawn from a supply between two times (ngspice sign)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("current window outside the waveform")
    inside = (time > start) & (time < stop)
    span = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(span, time, current)
    return -np.trapezoid(values, span) / (stop - start)


def decisions(table, vdd, cycles):
    """Skew and pd_late of each cycle after the warm-up."""
    ckb = crossings(table["time"], table["ckb"], vdd / 2, "rise")
    mo = crossings(table["time"], table["mo"], vdd / 2, "rise")
    if ckb.size < cycles:
        raise MeasurementError(f"{ckb.size} CK# edges, expected {cycles}")
    ckb = ckb[:cycles]
    skews = paired_skews(ckb, mo)

    # The retiming flops show cycle k's decision after CK# edge k + 1
    samples = ckb[WARMUP:cycles - LATENCY] + LATENCY * PERIOD_PS + PERIOD_PS / 2
    late = sampled_levels(table["time"], table["pd_late"], samples, vdd)
    return skews[WARMUP:cycles - LATENCY], late, ckb


# ------------------------------------------------------------------- runs ----

def calibrate(corner):
    """Offset of the CK# edges from the source and the delay from the MO source to MO."""
    cycles = 5
    source_rise = [START_PS + PERIOD_PS / 2 + k * PERIOD_PS for k in range(cycles)]
    table = simulate(corner, source_rise, cycles, "calibrate")
    ckb = crossings(table["time"], table["ckb"], corner.vdd / 2, "rise")
    mo = crossings(table["time"], table["mo"], corner.vdd / 2, "rise")
    if ckb.size < cycles or mo.size < cycles:
        raise MeasurementError("calibration run is missing edges")
    mo_delay = np.median(mo[1:cycles] - np.asarray(source_rise[1:cycles]))
    ckb_offset = np.median(ckb[1:cycles] - (START_PS + PERIOD_PS / 2 + PERIOD_PS * np.arange(1, cycles)))
    return ckb_offset, mo_delay


def sweep(corner, skews_ps, title, ckb_offset, mo_delay):
    """One run with one MO edge a cycle at the given skews, after a warm-up."""
    plan = [-800.0] * WARMUP + list(skews_ps) + [-800.0] * LATENCY
    cycles = len(plan)
    ckb = START_PS + PERIOD_PS / 2 + ckb_offset + PERIOD_PS * np.arange(cycles)
    rise = ckb + np.asarray(plan) - mo_delay
    table = simulate(corner, rise, cycles, title)
    skews, late, ckb = decisions(table, corner.vdd, cycles)
    current = mean_current(table["time"], table["supply"], ckb[WARMUP], ckb[-1])
    return skews, late, current


def fine_half(coarse):
    """Half span of the fine sweep: half the coarse gap that holds the coarse flip, and one fine step.

    The coarse flip lies within half that gap of the true one.
    """
    below = [skew for skew in COARSE_PS if skew < coarse]
    above = [skew for skew in COARSE_PS if skew > coarse]
    if not below or not above:
        raise MeasurementError(f"coarse flip {coarse:g} ps lies outside the coarse sweep")
    return 0.5 * (min(above) - max(below)) + FINE_STEP


def fine_plan(coarse):
    """Fine skews around the coarse flip, up then down, so a decision that leans on the last one shows."""
    half = fine_half(coarse)
    rising = coarse + np.arange(-half, half + FINE_STEP / 2, FINE_STEP)
    return np.concatenate([rising, rising[::-1]])


def detector_offset(corner, workdir=None, report=None):
    """Flip skew in ps, positive when MO must trail CK# by that much before pd_late rises."""
    if workdir is not None:
        Path(workdir).mkdir(parents=True, exist_ok=True)
        corner = dataclasses.replace(corner, workdir=Path(workdir).resolve())
    ckb_offset, mo_delay = calibrate(corner)

    check_skews, check_late, _ = sweep(corner, CHECK_PS + COARSE_PS, "coarse", ckb_offset, mo_delay)
    checks = len(CHECK_PS)
    correct = count_correct(check_skews[:checks], check_late[:checks], sorted(set(CHECK_PS)))
    coarse = flip_skew(check_skews[checks:], check_late[checks:])

    plan = fine_plan(coarse)
    fine_skews, fine_late, current = sweep(corner, plan, "fine", ckb_offset, mo_delay)
    half = plan.size // 2
    flip_up = flip_skew(fine_skews[:half], fine_late[:half])
    flip_down = flip_skew(fine_skews[half:], fine_late[half:])
    flip = 0.5 * (flip_up + flip_down)
    if report is not None:
        report.update(decisions_correct=correct, coarse_flip_ps=coarse, flip_skew_ps=flip,
                      flip_up_ps=flip_up, flip_down_ps=flip_down,
                      flip_worst_ps=farther_from_zero(flip_up, flip_down),
                      current_ua=current * 1e6,
                      skews=np.concatenate([check_skews, fine_skews]),
                      late=np.concatenate([check_late, fine_late]))
    return flip


# ------------------------------------------------------------------- main ----

def main(argv=None):
    parser = argparse.ArgumentParser(description="bbpd decisions and flip skew")
    parser.add_argument("--corner", default="tt", help="corner outside signoff")
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" in os.environ:
        corner = corner_from_env()
    else:
        corner = standalone_corner(args.corner, ROOT / "build" / "work" / "bbpd" / args.corner)

    report = {}
    try:
        detector_offset(corner, report=report)
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"bbpd: {error}", file=sys.stderr)
        return 1
    emit("decisions_correct", report["decisions_correct"])
    emit("flip_skew_ps", report["flip_skew_ps"])
    emit("flip_worst_ps", report["flip_worst_ps"])
    emit("hysteresis_ps", report["flip_up_ps"] - report["flip_down_ps"])
    emit("current_ua", report["current_ua"])
    emit("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
