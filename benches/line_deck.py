# ----------------------------------------------------------------------------
# line_deck.py    stimulus and deck text for the delay-line benches
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from benchlib.corner import ROOT

COARSE_CODES = 16
FINE_UNITS   = 20
TRIMS        = ("00", "01", "10", "11")

SEL_LINES  = [f"SEL{k}" for k in range(COARSE_CODES)]
FINE_LINES = [f"FINE{k}" for k in range(FINE_UNITS)]
TRIM_LINES = ["TRIM0", "TRIM1"]
CODE_LINES = SEL_LINES + FINE_LINES + TRIM_LINES

EDGE_NS   = 0.1
SETTLE_NS = 0.2
RX_NS     = 0.4
GUARD_NS  = 0.15

# Input pulses last half a 533 MHz period as in the loop. A fine unit node
# takes about a nanosecond to settle, and 0.4 ns pulses moved the delay at
# fine 20 by up to 90 ps at ss.
WIDTH_NS  = 0.94

# rx_ck and rx_ckb keep the full pair and short replica inputs, and rx_dqs
# takes the receiver's defaults
CK_RECEIVER = "replica_fingers=1 replica_width=1 replica_length=0.13u pair_width=1 restore_width=1"

# Source resistor of every clock and strobe input
RPPD = "rppd w=2u l=0.5u b=0"

# Code-0 delay and coarse step that size the slots, about 1.15 times the line
# bench figures, so that every edge has left the copy before a code moves
ESTIMATE_NS = {
    "tt": (0.33, 0.082),
    "ss": (0.47, 0.118),
    "ff": (0.24, 0.063),
}


# ---------------------------------------------------------------- codes ----

def code_levels(coarse, fine, trim):
    """Logic level of every code line for one code of a copy; coarse None selects no entry."""
    if coarse is not None and not 0 <= coarse < COARSE_CODES:
        raise ValueError(f"coarse code {coarse} is out of range")
    if not 0 <= fine <= FINE_UNITS:
        raise ValueError(f"fine code {fine} is out of range")
    if trim not in TRIMS:
        raise ValueError(f"trim {trim!r} is not one of {TRIMS}")
    levels = {line: int(k == coarse) for k, line in enumerate(SEL_LINES)}
    levels.update({line: int(k < fine) for k, line in enumerate(FINE_LINES)})
    # Trim keys read TRIM1 then TRIM0, so "01" sets TRIM0 alone
    levels["TRIM1"] = int(trim[0])
    levels["TRIM0"] = int(trim[1])
    return levels


@dataclass
class Slot:
    coarse: int
    fine: int
    start: float
    rise: float
    fall: float
    end: float


def schedule(codes, process, start=0.2, width=WIDTH_NS):
    """One rising and one falling input edge per code, spaced so no edge is in flight at a change."""
    base, step = ESTIMATE_NS[process]
    slots = []
    time = start
    for coarse, fine in codes:
        rise = time + SETTLE_NS
        fall = rise + width
        flight = RX_NS + base + step * (coarse + fine / 16)
        slots.append(Slot(coarse, fine, time, rise, fall, fall + flight + GUARD_NS))
        time = slots[-1].end
    return slots


# --------------------------------------------------------------- sources ----

def pwl(points):
    text = " ".join(f"{time:.4f}n {value}" for time, value in points)
    return f"PWL({text})"


def pair_levels(points):
    """PWL levels of both sides of a differential source, 0.6 V common mode and 0.3 V a side."""
    high = [(time, f"{{0.6+0.3*{2 * level - 1}}}") for time, level in points]
    low = [(time, f"{{0.6-0.3*{2 * level - 1}}}") for time, level in points]
    return high, low


def level_steps(times_levels, high):
    """PWL points of a logic waveform that changes level at the given times with EDGE_NS edges."""
    points = [(0.0, high if times_levels[0][1] else 0)]
    level = times_levels[0][1]
    for time, new in times_levels[1:]:
        if new == level:
            continue
        points.append((time, high if level else 0))
        points.append((time + EDGE_NS, high if new else 0))
        level = new
    return points


def control_sources(slots, trim, prefix=""):
    """PWL sources behind kit inverters for every code line of one copy."""
    lines = []
    for line in CODE_LINES:
        levels = [(slot.start, 1 - code_levels(slot.coarse, slot.fine, trim)[line]) for slot in slots]
        node = f"{prefix}{line}"
        lines.append(f"V{node} {node}_n VSS {pwl(level_steps(levels, '{vdd}'))}")
        lines.append(f"Xdrv{node} {node} {node}_n VDD VSS sg13g2_inv_1")
    return "\n".join(lines)


def clock_points(slots):
    points = [(0.0, 0)]
    for slot in slots:
        points += [(slot.rise, 0), (slot.rise + EDGE_NS, 1), (slot.fall, 1), (slot.fall + EDGE_NS, 0)]
    return points


def square_points(first_rise, period_ns, cycles):
    """Levels of a square wave of cycles periods, first rising edge at first_rise (ns)."""
    points = [(0.0, 0)]
    for cycle in range(cycles):
        rise = first_rise + cycle * period_ns
        fall = rise + period_ns / 2
        points += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
    return points


def receiver_in_use():
    return (ROOT / "spice" / "ck_rx.spice").exists()


def driver(name, out, points, params=""):
    """A receiver output stage into node out, fed through a kit rppd from a 100 ps-edge source.

    params go on the receiver instance (CK_RECEIVER for rx_ck). Until
    spice/ck_rx.spice exists, two kit inverters stand in for the receiver.
    """
    rppd = RPPD
    if receiver_in_use():
        high, low = pair_levels(points)
        return "\n".join([
            f"V{name}p {name}_sp VSS {pwl(high)}",
            f"V{name}n {name}_sn VSS {pwl(low)}",
            f"XR{name}p {name}_sp {name}_p VSS {rppd}",
            f"XR{name}n {name}_sn {name}_n VSS {rppd}",
            f"X{name} {name}_p {name}_n VDD {out} {name}_early VDD VSS ck_rx {params}".rstrip(),
        ])
    source = [(time, "{vdd}" if level else 0) for time, level in points]
    return "\n".join([
        f"V{name} {name}_s VSS {pwl(source)}",
        f"XR{name} {name}_s {name}_r VSS {rppd}",
        f"X{name}a {name}_m {name}_r VDD VSS sg13g2_inv_1",
        f"X{name}b {out} {name}_m VDD VSS sg13g2_inv_4",
    ])


def copy_instance(name, node_in, node_out, prefix=""):
    pins = " ".join(f"{prefix}{line}" for line in CODE_LINES)
    return f"X{name} {node_in} {pins} {node_out} VDD VSS delay_copy"


def pin_load(tag, node):
    """A copy of bbpd's MO input inverter, the pin every copy output carries in dll_analog."""
    return (f"XPINP_{tag} pin_{tag} {node} VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 "
            f"as=0.272p ad=0.272p ps=2.28u pd=2.28u\n"
            f"XPINN_{tag} pin_{tag} {node} VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 "
            f"as=1.02p ad=1.02p ps=6.68u pd=6.68u")


def copy_load(tag, node):
    """The load of a copy output in dll_analog: one entry bus and one detector pin."""
    return f"Xload_{tag} {node} VDD VSS bus_load\n" + pin_load(tag, node)


def supplies():
    return "VDD VDD 0 {vdd}\nVSS VSS 0 0"


def transient(stop_ns, table, vectors):
    """Transient with a 10 ps step ceiling, and a wrdata table of the given vectors."""
    saved = " ".join(vectors)
    return "\n".join([
        f"save {saved}",
        f"tran 1p {stop_ns:.3f}n 0 10p",
        f"wrdata {table} {saved}",
    ])
