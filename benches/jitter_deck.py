# ----------------------------------------------------------------------------
# jitter_deck.py    slave path decks for the jitter bench
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benchlib.corner import ROOT
from benches import line_deck, match

PERIOD_NS = 1.875
FIRST_EDGE_NS = 0.5
CYCLES = 4

# The third strobe period is measured, after two periods of continuous reads
MEASURED_CYCLE = 2

# Strobe source as in the line bench: 100 ps edges, 0.6 V common mode,
# 0.3 V a side, through a kit rppd
RPPD = "rppd w=2u l=0.5u b=0"

# 200 fF on DQS_DLY, as in the out_buf bench and the loop deck
STROBE_LOAD = "cap_cmim w=11.5u l=11.5u"

# The held output of a cell sees a DC source through this inductance, which
# pins the bias and is an open circuit from 10 kHz up.
HOLD_HENRY = 1e9

# Every other node is held through this one, a short up to 100 GHz (0.6 mohm),
# so that one deck can free any node by an alter between noise runs
SHORT_HENRY = 1e-15

NOISE_START_HZ = 1e4
NOISE_STOP_HZ = 1e11
NOISE_POINTS_PER_DECADE = 10

# Internal nodes of each cell brought out as ports
PROBED = {
    "ck_rx": ["amp", "ampb", "x"],
    "coarse_line": ([f"e{k}" for k in range(16)] + [f"a{k}" for k in range(16)]
                    + [f"r{k}" for k in range(1, 16)]),
    "fine_line": ["MID"],
    "out_buf": ["n1", "n2"],
}


# ---------------------------------------------------------------- cells ----

def subckt_block(text, name):
    """Lines of one subcircuit, header continuation included, from .subckt to .ends."""
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = index
            break
    if start is None:
        raise ValueError(f"subcircuit {name} is not defined")
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise ValueError(f"subcircuit {name} has no .ends")


def probe_subckt(text, name, extra):
    """A copy of subcircuit name as name_probe, with the extra internal nodes as ports.

    Every extra node must appear on a device line of the body, so a renamed
    node in an extraction fails here instead of leaving a dangling port.
    """
    block = subckt_block(text, name)
    header = [block[0]]
    index = 1
    while index < len(block) and block[index].lstrip().startswith("+"):
        header.append(block[index].lstrip()[1:])
        index += 1
    words = " ".join(header).split()
    ports = [word for word in words[2:] if "=" not in word]
    params = [word for word in words[2:] if "=" in word]
    body = block[index:-1]

    nodes = set()
    for line in body:
        words = line.split("$")[0].split()
        if words and words[0][0].lower() in "xmrcld":
            nodes.update(word.lower() for word in words[1:] if "=" not in word)
    known = {port.lower() for port in ports}
    for node in extra:
        if node.lower() in known:
            raise ValueError(f"{node} is already a port of {name}")
        if node.lower() not in nodes:
            raise ValueError(f"node {node} is not in subcircuit {name}")

    head = " ".join([".subckt", f"{name}_probe", *ports, *extra, *params])
    return "\n".join([head, *body, f".ends {name}_probe"]) + "\n"


def cell_text(corner, cell):
    """Text holding a cell: the signoff netlist where it defines the cell, else spice/."""
    if corner.netlist is not None:
        text = Path(corner.netlist).read_text()
        try:
            subckt_block(text, cell)
            return text
        except ValueError:
            pass
    return (ROOT / "spice" / f"{cell}.spice").read_text()


def write_probe_cells(corner, path):
    text = "".join(probe_subckt(cell_text(corner, cell), cell, extra) for cell, extra in PROBED.items())
    Path(path).write_text(text)
    return Path(path)


# ----------------------------------------------------------------- path ----

@dataclass(frozen=True)
class Stage:
    node: str
    cell: str


def path_stages(coarse):
    """Switching nodes of the enabled slave path in signal order, each with the cell that drives it."""
    stages = [Stage("rx_amp", "ck_rx"), Stage("rx_x", "ck_rx"), Stage("rx_early", "ck_rx"),
              Stage("s_in", "ck_rx"), Stage(f"c_e{coarse}", "coarse_line"), Stage(f"c_a{coarse}", "coarse_line")]
    for stage in range(coarse, 0, -1):
        stages += [Stage(f"c_r{stage}", "coarse_line"), Stage(f"c_a{stage - 1}", "coarse_line")]
    stages += [Stage("c_tap", "coarse_line"), Stage("f_mid", "fine_line"), Stage("s_out", "fine_line"),
               Stage("b_n1", "out_buf"), Stage("b_n2", "out_buf"), Stage("dqs_dly", "out_buf")]
    return stages


# Nodes held for DC alone whichever cell is analysed, since they are the
# other half of a differential stage
COMPANIONS = ["rx_ampb"]

SOURCES = ["dqs_sp", "dqs_sn"]
SOURCE_INSTANCES = {"dqs_sp": "vdqsp", "dqs_sn": "vdqsn"}


# -------------------------------------------------------------- stimulus ----

def measured_edges_ns():
    """Start of the measured rising and falling strobe edges (ns)."""
    rise = FIRST_EDGE_NS + MEASURED_CYCLE * PERIOD_NS
    return {"rise": rise, "fall": rise + PERIOD_NS / 2}


def stop_ns():
    return FIRST_EDGE_NS + CYCLES * PERIOD_NS


def _pwl(points):
    return "PWL(" + " ".join(f"{time:.4f}n {value}" for time, value in points) + ")"


def strobe_sources(levels=None):
    """The differential strobe source through rppd: PWL, or DC at the given side levels (V)."""
    if levels is None:
        points = line_deck.square_points(FIRST_EDGE_NS, PERIOD_NS, CYCLES)
        high = _pwl([(time, f"{{0.6+0.3*{2 * level - 1}}}") for time, level in points])
        low = _pwl([(time, f"{{0.6-0.3*{2 * level - 1}}}") for time, level in points])
    else:
        high = f"DC {levels['dqs_sp']:.6g} AC 1"
        low = f"DC {levels['dqs_sn']:.6g}"
    return "\n".join([
        f"Vdqsp dqs_sp VSS {high}",
        f"Vdqsn dqs_sn VSS {low}",
        f"XRdqsp dqs_sp dqs_p VSS {RPPD}",
        f"XRdqsn dqs_sn dqs_n VSS {RPPD}",
    ])


def path_body(coarse, fine, trim):
    """rx_dqs, copy S at one code, the entry bus and out_buf into 200 fF, with the strobe source left out."""
    coarse_pins = " ".join(f"SEL{k}" for k in range(16))
    fine_pins = " ".join(f"FINE{k}" for k in range(20))
    coarse_probe = " ".join([f"c_e{k}" for k in range(16)] + [f"c_a{k}" for k in range(16)]
                            + [f"c_r{k}" for k in range(1, 16)])
    return "\n".join([
        line_deck.supplies(),
        match.code_sources([(0.0, coarse, fine, trim)]),

        # rx_dqs with its EARLY dummy and the detector pin copy on its output
        "Xrx dqs_p dqs_n VDD s_in rx_early VDD VSS rx_amp rx_ampb rx_x ck_rx_probe",
        "Xrx_early_load rx_early_n rx_early VDD VSS sg13g2_inv_1",
        line_deck.pin_load("in", "s_in"),

        # Copy S as delay_copy wires it
        f"Xcoarse s_in {coarse_pins} c_tap VDD VSS {coarse_probe} coarse_line_probe",
        f"Xfine c_tap {fine_pins} TRIM0 TRIM1 s_out VDD VSS f_mid fine_line_probe",

        # Entry bus, out_buf and the predriver load
        "Xload_s s_out VDD VSS bus_load",
        "Xbuf s_out dqs_dly VDD VSS b_n1 b_n2 out_buf_probe",
        f"XCload dqs_dly VSS {STROBE_LOAD}",
    ])


def saved_nodes(coarse):
    return [stage.node for stage in path_stages(coarse)] + COMPANIONS + SOURCES


def transient_control(table, nodes, step_ps=5):
    saved = " ".join(f"v({node})" for node in nodes)
    return "\n".join([
        f"save {saved}",
        f"tran 1p {stop_ns():.4f}n 0 {step_ps}p",
        f"wrdata {table} {saved}",
    ])


# ---------------------------------------------------------------- noise ----

def hold_sources(levels, free):
    """Hold every path node at its level: free nodes through HOLD_HENRY, the others directly."""
    lines = []
    for node, volts in levels.items():
        if node in SOURCES:
            continue
        if node in free:
            lines.append(f"Lhold_{node} {node} hold_{node} {HOLD_HENRY:g}")
            lines.append(f"Vhold_{node} hold_{node} VSS DC {volts:.6g}")
        else:
            lines.append(f"Vhold_{node} {node} VSS DC {volts:.6g}")
    return "\n".join(lines)


def switched_holds(nodes):
    """A DC source behind an inductor on every node, for noise runs that alter both."""
    lines = []
    for node in nodes:
        if node in SOURCES:
            continue
        lines.append(f"Lhold_{node} {node} hold_{node} {SHORT_HENRY:g}")
        lines.append(f"Vhold_{node} hold_{node} VSS DC 0")
    return "\n".join(lines)


def noise_batch_control(runs):
    """One noise run after another in one ngspice session.

    Each run is (node, table, levels, free): the noise output node, its
    wrdata table, the level of every held node and source, and the nodes
    held through HOLD_HENRY. ngspice names the plots of run k noise(2k+1)
    and noise(2k+2), and a marker line ahead of each run's totals lets the
    log be split.
    """
    lines = []
    for index, (node, table, levels, free) in enumerate(runs):
        for name, volts in levels.items():
            if name in SOURCES:
                lines.append(f"alter {SOURCE_INSTANCES[name]} dc = {volts:.6g}")
            else:
                lines.append(f"alter vhold_{name} dc = {volts:.6g}")
                lines.append(f"alter lhold_{name} = {HOLD_HENRY if name in free else SHORT_HENRY:g}")
        lines += [
            f"noise v({node}) Vdqsp dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
            f"setplot noise{2 * index + 1}",
            f"wrdata {table} onoise_spectrum",
            f"setplot noise{2 * index + 2}",
            f"echo {batch_marker(index)}",
            "print all",
        ]
    return "\n".join(lines)


def batch_marker(index):
    return f"noise_run_{index:03d}_totals"


def split_batch_log(log_text, count):
    """The log text of each run of a batch, from its marker to the next."""
    starts = []
    for index in range(count):
        marker = batch_marker(index)
        found = [match.start() for match in re.finditer(rf"^{marker}\s*$", log_text, re.MULTILINE)]
        if len(found) != 1:
            raise ValueError(f"marker {marker} appears {len(found)} times in the log")
        starts.append(found[0])
    if starts != sorted(starts):
        raise ValueError("the runs of the batch are out of order in the log")
    ends = starts[1:] + [len(log_text)]
    return [log_text[start:end] for start, end in zip(starts, ends)]


def levels_at(wave, time_ps, nodes):
    """Each node's voltage at time_ps, linearly interpolated from the transient table."""
    times = wave["time"] * 1e12
    if not times[0] <= time_ps <= times[-1]:
        raise ValueError(f"{time_ps:g} ps lies outside the transient")
    return {node: float(np.interp(time_ps, times, wave[node])) for node in nodes}
