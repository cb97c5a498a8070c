#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power_blocks.py    supply power of each analog block in a read
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchlib import (Deck, SimulationError, corner_from_env, cpu_minutes, emit, missing_cells, read_table, run_deck,
                      standalone_corner)
from benchlib.corner import LEAF_CELLS
from benchlib.spice import measures
from benches.line_deck import code_levels
from benches.loop_deck import MAX_STEP_PS, OPTIONS, RESET_RELEASE_NS, Schedule, ck_sources, strobe_sources
from measure.edges import MeasurementError, crossings

TOP         = ROOT / "spice" / "dll_analog.spice"
TOP_CELL    = "dll_analog"
SPLIT_CELL  = "dll_analog_split"
SUPPLY_PORT = "VDD"
EXTRACTED   = ROOT / "build" / "extracted" / "fine_line.spice"

PERIOD_PS  = 1e6 / 533
LINE_WIDTH = 100

# Lock position 49 (coarse 3, fine 1) at trim 01, where the loop bench's
# fit and lock probe put the master at tt on the extracted fine line. The
# slave takes copy A's code, so all three copies hold it.
LOCK_COARSE = 3
LOCK_FINE   = 1
LOCK_TRIM   = "01"

# The read runs from the second update cycle to the end. The window spans
# two update cycles, so div8 and the detector retiming complete theirs.
UPDATE_CYCLES = 4
READS_FROM    = 1
SETTLE_CYCLES = 4
WINDOW_CYCLES = 16

# Bench nodes of the top's ports
CODE_PORT = re.compile(r"(SEL|FINE|TRIM)_[ABSM](\d+)")
PORT_NODES = {
    "CK_P":    "ck_p",
    "CK_N":    "ck_n",
    "DQS_P":   "dqs_p",
    "DQS_N":   "dqs_n",
    "DQS_EN":  "dqs_en",
    "RST_N":   "rst_n",
    "PD_LATE": "pd_late",
    "CLK_UPD": "clk_upd",
    "DQS_DLY": "dqs_dly",
    "VSS":     "vss",
}


class TopError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Split top
# ----------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: list

    def text(self):
        return wrap([self.name, *self.nodes, self.cell, *self.params])


def wrap(tokens, width=LINE_WIDTH):
    lines, line = [], tokens[0]
    for token in tokens[1:]:
        if len(line) + len(token) + 1 > width:
            lines.append(line)
            line = "+"
        line += f" {token}"
    lines.append(line)
    return "\n".join(lines)


def logical_lines(text):
    """(line number, text) of each SPICE line, inline comments cut and '+' continuations joined.

    As in ngspice, a continuation joins the last line that is neither blank
    nor a comment.
    """
    joined, last = [], None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if last is None:
                raise TopError(f"line {number}: a continuation with no line to continue")
            joined[last] = (joined[last][0], f"{joined[last][1]} {line[1:].strip()}")
            continue
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(joined)
        joined.append((number, line))
    return joined


def parse_instance(number, line):
    tokens = line.split()
    named = [index for index, token in enumerate(tokens) if "=" in token]
    first = named[0] if named else len(tokens)
    if any("=" not in token for token in tokens[first:]):
        raise TopError(f"line {number}: {tokens[0]} has a node or cell after its parameters")
    positional = tokens[1:first]
    if len(positional) < 2:
        raise TopError(f"line {number}: {tokens[0]} has no nodes or no cell")
    return Instance(tokens[0], positional[:-1], positional[-1], tokens[first:])


def read_cell(text, cell=TOP_CELL):
    """Ports of a subcircuit, and its body as comment lines and instances, in order."""
    lines = logical_lines(text)
    starts = [index for index, (_, line) in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise TopError(f"{len(starts)} definitions of .subckt {cell}, expected one")
    header = lines[starts[0]][1].split()[2:]
    if not header or any("=" in port for port in header):
        raise TopError(f".subckt {cell} has no ports or has parameters")

    body = []
    for number, line in lines[starts[0] + 1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".ends":
            break
        if not word or word.startswith("*"):
            body.append(line)
        elif word.startswith("x"):
            body.append(parse_instance(number, line))
        else:
            raise TopError(f"line {number}: '{line.split()[0]}' is not a subcircuit instance or a comment")
    else:
        raise TopError(f".subckt {cell} has no .ends")

    names = [entry.name.lower() for entry in body if isinstance(entry, Instance)]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TopError(f"instances named more than once in {cell}: {', '.join(repeated)}")
    if not names:
        raise TopError(f".subckt {cell} holds no instances")
    return header, body


def block_name(instance):
    return instance[1:].lower()


def supply_node(instance):
    return f"vdd_{block_name(instance)}"


@dataclass
class SplitTop:
    text: str
    ports: list
    supplies: dict      # instance name: its supply node


def split_top(text, cell=TOP_CELL, split=SPLIT_CELL, supply=SUPPLY_PORT):
    """The subcircuit with each instance's supply on its own port, named vdd_<instance>.

    The shared supply port is dropped, and the new ports follow the others
    in the order of the instances. Instances that do not touch the supply,
    such as the NMOS halves of the pin dummies, stay as written.
    """
    ports, body = read_cell(text, cell)
    if sum(port.lower() == supply.lower() for port in ports) != 1:
        raise TopError(f".subckt {cell} has no single port {supply}")
    nodes = {node.lower() for entry in body if isinstance(entry, Instance) for node in entry.nodes}
    nodes |= {port.lower() for port in ports}

    supplies, lines = {}, []
    for entry in body:
        if not isinstance(entry, Instance):
            lines.append(entry)
            continue
        if not any(node.lower() == supply.lower() for node in entry.nodes):
            lines.append(entry.text())
            continue
        node = supply_node(entry.name)
        if node in nodes or node in supplies.values():
            raise TopError(f"supply node {node} of {entry.name} is already a node of {cell}")
        supplies[entry.name] = node
        rewired = [node if name.lower() == supply.lower() else name for name in entry.nodes]
        lines.append(Instance(entry.name, rewired, entry.cell, entry.params).text())
    if not supplies:
        raise TopError(f"no instance of {cell} takes {supply}")

    split_ports = [port for port in ports if port.lower() != supply.lower()] + list(supplies.values())
    text = "\n".join([wrap([".subckt", split, *split_ports]), *lines, f".ends {split}"])
    return SplitTop(text, split_ports, supplies)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def schedule():
    return Schedule(period_ps=PERIOD_PS, update_cycles=UPDATE_CYCLES, bursts=(), reads_from=READS_FROM)


def power_window(plan):
    """Whole CK source periods inside the read, after SETTLE_CYCLES of it."""
    first = plan.update_edge_index(plan.reads_from) + 2 * SETTLE_CYCLES
    start, stop = plan.ck_edge_ps(first), plan.ck_edge_ps(first + 2 * WINDOW_CYCLES)
    read_end = plan.reads_start_ps + plan.reads_edges / 2 * plan.ck_period_written_ps
    if stop > read_end:
        raise ValueError(f"the power window ends at {stop:.0f} ps, after the read at {read_end:.0f} ps")
    return start, stop


def port_node(port, supplies):
    """Bench node of a port of the split top; code lines go to code_high or vss."""
    if port in supplies.values():
        return port
    code = CODE_PORT.fullmatch(port.upper())
    if code:
        levels = code_levels(LOCK_COARSE, LOCK_FINE, LOCK_TRIM)
        return "code_high" if levels[f"{code.group(1)}{code.group(2)}"] else "vss"
    if port.upper() not in PORT_NODES:
        raise TopError(f"port {port} of {TOP_CELL} has no node in the power bench")
    return PORT_NODES[port.upper()]


def ammeter(instance):
    return f"vsupply_{block_name(instance)}"


def body(corner, top, plan):
    vdd = corner.vdd
    reads = [line for line in strobe_sources(vdd, plan) if not line.startswith("Vrd_hold ")]
    ports = [port_node(port, top.supplies) for port in top.ports]

    # The top supply node is not named vdd, because ngspice would then pass
    # the parameter vdd into the subcircuits in its place
    lines = [
        "* Supplies",
        f"Vvdd vdd_core 0 {vdd}",
        f"Vbench vdd_bench 0 {vdd}",
        f"Vcode code_high 0 {vdd}",
        "Vvss vss 0 0",
        "",
        "* Block ammeters",
        *[f"{ammeter(name)} vdd_core {node} 0" for name, node in top.supplies.items()],
        "",
        "* CK pair, 100 ps edges behind kit resistors",
        *ck_sources(plan),
        "",
        "* Strobe pair in an unbroken read",
        *reads,
        "XRdqs_p dqs_src_p dqs_p vss rppd w=2.7u l=0.5u",
        "XRdqs_n dqs_src_n dqs_n vss rppd w=2.7u l=0.5u",
        "Xgate dqs_en gate_src vdd_bench vss sg13g2_buf_1",
        "",
        "* Reset",
        f"Vrst_n rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.1}n {vdd})",
        "",
        "* Analog top, one supply an instance",
        top.text,
        wrap(["Xdut", *ports, SPLIT_CELL]),
        "XCload dqs_dly vss cap_cmim w=11.5u l=11.5u",
    ]
    return "\n".join(lines) + "\n"


EDGE_NODES = ["xdut.ck", "dqs_dly", "clk_upd"]


def control(top, plan, window):
    currents = ["i(vvdd)", *[f"i({ammeter(name)})" for name in top.supplies]]
    edges = " ".join(f"v({node})" for node in EDGE_NODES)
    lines = [
        f"save {' '.join(currents)} {edges}",
        f"tran 200p {plan.stop_ps:.0f}p 0 {MAX_STEP_PS}p",
        f"meas tran supply_total avg i(vvdd) from={window[0]:.1f}p to={window[1]:.1f}p",
    ]
    lines += [f"meas tran supply_{block_name(name)} avg i({ammeter(name)}) from={window[0]:.1f}p to={window[1]:.1f}p"
              for name in top.supplies]
    lines.append(f"wrdata edges.txt {edges}")
    return "\n".join(lines)


def hierarchy(corner):
    return missing_cells(corner, LEAF_CELLS) + ["delay_copy"]


def deck(corner, top, plan, window):
    return Deck(
        title=f"analog block power at {corner.name}, {1e6 / plan.period_ps:.0f} MHz",
        corner=corner,
        body=body(corner, top, plan),
        control=control(top, plan, window),
        hierarchy=hierarchy(corner),
        options=OPTIONS,
    )


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def check_activity(table, window, vdd):
    """CK, DQS_DLY and CLK_UPD must toggle at their rates inside the window."""
    time_ps = table["time"] * 1e12
    expected = {"xdut.ck": WINDOW_CYCLES, "dqs_dly": WINDOW_CYCLES, "clk_upd": WINDOW_CYCLES // 8}
    for node, count in expected.items():
        rises = crossings(time_ps, table[node], vdd / 2, "rise")
        inside = np.count_nonzero((rises >= window[0]) & (rises < window[1]))
        if inside != count:
            raise MeasurementError(f"{node} rose {inside} times in the power window, expected {count}")


def block_power(corner, top, workdir):
    """Average supply power of each instance that takes the supply, and of the whole top, in W."""
    plan = schedule()
    window = power_window(plan)
    log = run_deck(deck(corner, top, plan, window), f"power_blocks_{corner.name}", workdir)
    names = {name: f"supply_{block_name(name)}" for name in top.supplies}
    values = measures(log, ["supply_total", *names.values()])
    check_activity(read_table(Path(workdir) / "edges.txt", EDGE_NODES), window, corner.vdd)

    blocks = {block_name(name): values[measure] * corner.vdd for name, measure in names.items()}
    total = -values["supply_total"] * corner.vdd
    if not np.isclose(sum(blocks.values()), total, rtol=1e-3):
        raise MeasurementError(f"the blocks sum to {sum(blocks.values()) * 1e3:.4f} mW, "
                               f"the supply gives {total * 1e3:.4f} mW")
    return blocks, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply power of each analog block in a read")
    parser.add_argument("--corner", default="tt", choices=["tt"],
                        help="corner outside signoff; the codes are the tt lock, so tt alone")
    parser.add_argument("--out", help="run folder, build/work/power_blocks/CORNER by default")
    parser.add_argument("--schematic", action="store_true", help="the schematic fine line in place of the extraction")
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" in os.environ:
        corner = corner_from_env()
    else:
        corner = standalone_corner(args.corner, args.out or ROOT / "build" / "work" / "power_blocks" / args.corner)
        if not args.schematic:
            if not EXTRACTED.exists():
                print(f"power_blocks: {EXTRACTED} is missing, run signoff extract first", file=sys.stderr)
                return 1
            corner.netlist = EXTRACTED

    try:
        top = split_top(TOP.read_text())
        blocks, total = block_power(corner, top, corner.workdir)
    except (TopError, SimulationError, MeasurementError, ValueError, OSError) as error:
        print(f"power_blocks: {error}", file=sys.stderr)
        return 1

    for name, power in blocks.items():
        emit(f"{name}_uw", power * 1e6)
    emit("total_mw", total * 1e3)
    emit("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
