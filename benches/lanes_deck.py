# ----------------------------------------------------------------------------
# lanes_deck.py    stimulus and deck text for the lanes bench
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from benchlib import missing_cells
from benches import line_deck
from benches.line_deck import (CODE_LINES, EDGE_NS, ESTIMATE_NS, GUARD_NS, RPPD, RX_NS, WIDTH_NS, code_levels,
                               pair_levels, pwl)
from benches.power_blocks import wrap

LANES = 4

PERIOD_400_NS = 2.5
PERIOD_533_NS = 1 / 0.533

LANE_CELLS = ["ck_rx", "coarse_line", "fine_line", "bus_load", "bbpd", "out_buf"]

# 200 fF predriver load on DQS_DLY, as in the out_buf bench
STROBE_LOAD = "cap_cmim w=11.5u l=11.5u"

# A slot whose fine code or trim jumped waits this long before its pulse. Unit nodes behind a switch that has
# just closed settle within about a nanosecond, and the first pulse after
# a larger change came out up to 9 ps late at tt with the line bench's
# 0.2 ns (match bench search).
JUMP_SETTLE_NS = 1.2


def hierarchy(corner):
    """Leaf cells the netlist lacks, from spice/, then delay_copy and lane."""
    return missing_cells(corner, LANE_CELLS) + ["delay_copy", "lane"]


# ---------------------------------------------------------------- codes ----

def static_nodes(coarse, fine, trim, high="VDD", low="VSS"):
    """Code lines of a copy held still, tied to the rails as a register at rest holds them."""
    levels = code_levels(coarse, fine, trim)
    return {line: high if levels[line] else low for line in CODE_LINES}


def stepped_nodes(changes, prefix):
    """Code lines of one copy for (time ns, coarse, fine, trim) changes, the first at time 0.

    A line that moves is driven by a PWL source behind a kit inverter, as in
    the line bench. A line that never moves is tied to its rail. Returns the
    deck text and the node of every line.
    """
    if not changes or changes[0][0] != 0.0:
        raise ValueError("the first code change must be at time 0")
    lines, nodes = [], {}
    for line in CODE_LINES:
        levels = [code_levels(coarse, fine, trim)[line] for _, coarse, fine, trim in changes]
        if len(set(levels)) == 1:
            nodes[line] = "VDD" if levels[0] else "VSS"
            continue
        points = [(0.0, 1 - levels[0])]
        for (time, *_), before, after in zip(changes[1:], levels, levels[1:]):
            if before != after:
                points += [(time, 1 - before), (time + EDGE_NS, 1 - after)]
        node = f"{prefix}{line}"
        source = [(time, "{vdd}" if level else 0) for time, level in points]
        lines.append(f"V{node} {node}_n VSS {pwl(source)}")
        lines.append(f"Xdrv{node} {node} {node}_n VDD VSS sg13g2_inv_1")
        nodes[line] = node
    return "\n".join(lines), nodes


# ---------------------------------------------------------------- slots ----

@dataclass
class Pulse:
    code: tuple       # coarse, fine, trim
    measured: bool
    start: float
    rise: float
    fall: float
    end: float


def jump(before, after):
    """True when a change moves the trim or more than one fine unit.

    A coarse change alone moved the next pulse by 0.3 ps at most (match
    bench search), so it takes the short wait.
    """
    if before is None:
        return True
    return before[2] != after[2] or abs(before[1] - after[1]) > 1


def schedule(codes, process, start=0.2):
    """One input pulse per (code, measured) entry, spaced so that no edge is in flight at a change.

    The code changes at the start of its slot. A slot after a jump waits
    JUMP_SETTLE_NS before its pulse, the others line_deck.SETTLE_NS.
    """
    base, step = ESTIMATE_NS[process]
    pulses, time, last = [], start, None
    for code, measured in codes:
        coarse, fine, _ = code
        settle = JUMP_SETTLE_NS if jump(last, code) else line_deck.SETTLE_NS
        rise = time + settle
        fall = rise + WIDTH_NS
        flight = RX_NS + base + step * (coarse + fine / 16)
        pulses.append(Pulse(code, measured, time, rise, fall, fall + flight + GUARD_NS))
        time, last = pulses[-1].end, code
    return pulses


def changes_of(pulses):
    return [(0.0 if index == 0 else pulse.start, *pulse.code) for index, pulse in enumerate(pulses)]


def pulse_points(pulses):
    points = [(0.0, 0)]
    for pulse in pulses:
        points += [(pulse.rise, 0), (pulse.rise + EDGE_NS, 1), (pulse.fall, 1), (pulse.fall + EDGE_NS, 0)]
    return points


def burst_points(bursts, period_ns):
    """Levels of bursts of (first rising edge ns, cycles) at period_ns, low between bursts."""
    points = [(0.0, 0)]
    for first, cycles in bursts:
        for cycle in range(cycles):
            rise = first + cycle * period_ns
            fall = rise + period_ns / 2
            points += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
    return points


# --------------------------------------------------------------- sources ----

def strobe_pair(name, points, ground="VSS"):
    """A DQS pair at 0.6 V common mode and 0.3 V a side, 100 ps edges, through kit rppd.

    points are (time ns, logic level). The pins are {name}_p and {name}_n.
    """
    high, low = pair_levels(points)
    return "\n".join([
        f"V{name}_sp {name}_sp 0 {pwl(high)}",
        f"V{name}_sn {name}_sn 0 {pwl(low)}",
        f"XR{name}_p {name}_sp {name}_p {ground} {RPPD}",
        f"XR{name}_n {name}_sn {name}_n {ground} {RPPD}",
    ])


def enable_gate(name, levels, vdd="VDD", vss="VSS"):
    """A read gate through a kit buffer; levels are (time ns, logic level) changes with EDGE_NS edges."""
    return "\n".join([
        f"V{name}_src {name}_src 0 {pwl(line_deck.level_steps(levels, '{vdd}'))}",
        f"X{name} {name} {name}_src {vdd} {vss} sg13g2_buf_1",
    ])


# ------------------------------------------------------------- instances ----

def copy_line(name, node_in, nodes, node_out, vdd="VDD", vss="VSS"):
    pins = [nodes[line] for line in CODE_LINES]
    return wrap([f"X{name}", node_in, *pins, node_out, vdd, vss, "delay_copy"])


def lane_line(index, nodes, enable="VDD", supplies=("VDD", "VSS", "VDD", "VSS"), ground="VSS", cell="lane"):
    """Lane index from pins lane{index}_p/_n to dqs_dly{index}, with its 200 fF load to ground.

    supplies are the nodes of the lane's ports after DQS_DLY: VDD, VSS,
    VDD_OUT and VSS_OUT of the lane, or those of the split lane.
    """
    pins = [nodes[line] for line in CODE_LINES]
    lane = wrap([f"Xlane{index}", f"lane{index}_p", f"lane{index}_n", enable, *pins, f"dqs_dly{index}",
                 *supplies, cell])
    return f"{lane}\nXCload{index} dqs_dly{index} {ground} {STROBE_LOAD}"


def master(clock, nodes):
    """rx_ck into copies A and B in series, with the loads they carry in dll_analog."""
    return "\n".join([
        line_deck.driver("rxck", "a_in", clock, line_deck.CK_RECEIVER),
        "Xrxck_early_load rxck_early_n rxck_early VDD VSS sg13g2_inv_1",
        copy_line("copy_a", "a_in", nodes, "b_in"),
        copy_line("copy_b", "b_in", nodes, "b_out"),
        line_deck.pin_load("a_in", "a_in"),
        line_deck.pin_load("a", "b_in"),
        "Xload_mo b_out VDD VSS bus_load",
        "Xbbpd b_out VSS VDD pd_late VDD VSS bbpd",
    ])


def supplies():
    return "VDD VDD 0 {vdd}\nVSS VSS 0 0"


def transient(stop_ns, table, vectors, max_step_ps=10):
    """Transient with a step ceiling, and a wrdata table of the given vectors."""
    saved = " ".join(vectors)
    return "\n".join([
        f"save {saved}",
        f"tran 1p {stop_ns:.3f}n 0 {max_step_ps}p",
        f"wrdata {table} {saved}",
    ])


# ---------------------------------------------------------------- supply ----

GATE = "sg13_lv_nmos w=10u l=2u ng=1"
GATE_FF = 256


@dataclass(frozen=True)
class Domain:
    """On-die decoupling of one supply domain.

    A bank of gates sits across the supply, and a second bank sits behind a
    kit rsil resistor (20 um wide) near the characteristic impedance of the
    pins against the whole decoupling, which damps the package resonance.
    """
    gates: int
    damping_gates: int
    damping_l_um: float

    def capacitance_pf(self):
        return (self.gates + self.damping_gates) * GATE_FF / 1e3


@dataclass(frozen=True)
class SupplyNetwork:
    """Package pins and on-die decoupling of the two lane supply domains.

    Each domain has one supply pin and one ground pin, each a series R and
    L from the board. Decoupling is made of 10 um by 2 um sg13_lv_nmos
    gates (about 256 fF each), gate on the supply and channel on ground.
    """
    pin_nh: float
    pin_ohm: float
    core: Domain
    out: Domain

    def text(self):
        lines = []
        for name, domain in (("core", self.core), ("out", self.out)):
            vdd, vss = f"vdd_{name}", f"vss_{name}"
            lines += [
                f"Vboard_{name} board_{name} 0 {{vdd}}",
                f"Rpin_vdd_{name} board_{name} pin_vdd_{name} {self.pin_ohm:g}",
                f"Lpin_vdd_{name} pin_vdd_{name} {vdd} {self.pin_nh:g}n",
                f"Rpin_vss_{name} 0 pin_vss_{name} {self.pin_ohm:g}",
                f"Lpin_vss_{name} pin_vss_{name} {vss} {self.pin_nh:g}n",
                f"XCdecap_{name} {vss} {vdd} {vss} {vss} {GATE} m={domain.gates}",
                f"XRdamp_{name} {vdd} damp_{name} {vss} rsil w=20u l={domain.damping_l_um:g}u",
                f"XCdamp_{name} {vss} damp_{name} {vss} {vss} {GATE} m={domain.damping_gates}",
            ]
        return "\n".join(lines)
