# ----------------------------------------------------------------------------
# cells.py    delay, slew and pin load of kit cells
# ----------------------------------------------------------------------------
import numpy as np

from benchlib.spice import read_table
from measure.edges import MeasurementError, crossings
from sweeps.kit import KitDeck

# ---------------------------------------------------------------- set-up ----

CELLS = {
    "sg13g2_inv_1":   ("A",),
    "sg13g2_inv_2":   ("A",),
    "sg13g2_inv_4":   ("A",),
    "sg13g2_nand2_1": ("A", "B"),
    "sg13g2_nand2_2": ("A", "B"),
}
LOADS_FF    = (2, 5, 10, 20, 40, 80)
PIN_LOAD_FF = 5

# Source pulse into the shaping inverter
EDGE_PS     = 100
RISE_AT_NS  = 0.5
FALL_AT_NS  = 4.5
STOP_NS     = 8.5
MAX_STEP_PS = 2

SLEW_LOW  = 0.2
SLEW_HIGH = 0.8

DELAY_COLUMNS = ["cell", "pin", "edge", "load_ff", "delay_ps", "slew_ps", "in_slew_ps"]
PIN_COLUMNS   = ["cell", "pin", "in_edge", "cin_ff"]
FIT_COLUMNS   = ["cell", "pin", "edge", "intrinsic_ps", "ps_per_ff", "max_residual_ps"]


def delay_notes():
    return [
        "each cell is driven by an identical cell on the same pin, which an sg13g2_inv_1 drives "
        f"from a {EDGE_PS} ps source edge",
        "other NAND2 input tied to VDD, load is an ideal capacitor on the output",
        f"edge is the output edge, delay from 50 % to 50 %, slews from {100 * SLEW_LOW:g} to "
        f"{100 * SLEW_HIGH:g} % of VDD as in the kit Liberty",
    ]


def pin_notes():
    return [
        "input charge over one input edge divided by VDD, Miller charge included",
        f"cell driven as in the delay tables, output loaded with {PIN_LOAD_FF} fF",
    ]


def fit_notes():
    return [
        f"straight line fitted to the delay tables over loads {', '.join(map(str, LOADS_FF))} fF",
        "delay = intrinsic_ps + ps_per_ff * load_ff, max_residual_ps is the worst misfit",
    ]


# ------------------------------------------------------------------ deck ----

def cell_instance(name, cell, pin, input_net, output_net):
    if len(CELLS[cell]) == 1:
        inputs = input_net
    elif pin == "A":
        inputs = f"{input_net} VDD"
    else:
        inputs = f"VDD {input_net}"
    return f"X{name} {output_net} {inputs} VDD VSS {cell}"


def chains(cell):
    return [(pin, load) for pin in CELLS[cell] for load in LOADS_FF]


def deck(corner, cell):
    vdd = corner.vdd
    edge = EDGE_PS * 1e-3
    lines = [
        f"Vdd VDD 0 {vdd:.4f}",
        "Vss VSS 0 0",
        f"Vsrc src 0 PWL(0 0 {RISE_AT_NS}n 0 {RISE_AT_NS + edge:.3f}n {vdd:.4f} "
        f"{FALL_AT_NS}n {vdd:.4f} {FALL_AT_NS + edge:.3f}n 0)",
    ]
    saved, nodesets = [], []
    for index, (pin, load) in enumerate(chains(cell)):
        lines += [
            f"Xshape{index} shape{index} src VDD VSS sg13g2_inv_1",
            cell_instance(f"drive{index}", cell, pin, f"shape{index}", f"drive{index}"),
            f"Vsense{index} drive{index} in{index} 0",
            cell_instance(f"dut{index}", cell, pin, f"in{index}", f"out{index}"),
            f"Cload{index} out{index} VSS {load}f",
        ]
        saved += [f"v(in{index})", f"v(out{index})", f"i(vsense{index})"]
        nodesets += [f"v(shape{index})={vdd:.4f}", f"v(drive{index})=0", f"v(out{index})={vdd:.4f}"]

    # Start from the logic levels, because gmin stepping can stall on a driver node at ss
    lines.append(".nodeset " + " ".join(nodesets))

    control = [
        "save " + " ".join(saved),
        f"tran 1p {STOP_NS}n 0 {MAX_STEP_PS}p",
        f"wrdata cells_{cell}.txt " + " ".join(saved),
    ]
    return KitDeck(title=f"delay of {cell}", corner=corner,
                   body="\n".join(lines), control="\n".join(control))


# ----------------------------------------------------------- measurement ----

def single_crossing(time, value, level, direction, what):
    found = crossings(time, value, level, direction)
    if found.size != 1:
        raise MeasurementError(f"{what}: {found.size} {direction} crossings of {level:.3g} V, expected 1")
    return float(found[0])


def slew(time, value, vdd, direction, what):
    low = single_crossing(time, value, SLEW_LOW * vdd, direction, what)
    high = single_crossing(time, value, SLEW_HIGH * vdd, direction, what)
    return high - low if direction == "rise" else low - high


def inverting_edges(time, vin, vout, isense, vdd):
    """Delay and slews of both output edges and the pin charge of both input edges.

    Returns ({output edge: (delay, slew, input slew)}, {input edge: capacitance}).
    """
    time = np.asarray(time, dtype=float)
    isense = np.asarray(isense, dtype=float)
    if not vdd > 0:
        raise MeasurementError("VDD must be positive")
    if isense.shape != time.shape or not np.all(np.isfinite(isense)):
        raise MeasurementError("pin current must be finite and match the time axis")

    in_times = {edge: single_crossing(time, vin, vdd / 2, edge, "input") for edge in ("rise", "fall")}

    # Each output edge must land after its own input edge and before the next one
    figures = {}
    for in_edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        t_in = in_times[in_edge]
        t_next = max(in_times.values()) if t_in < max(in_times.values()) else np.inf
        t_out = single_crossing(time, vout, vdd / 2, out_edge, "output")
        if not t_in < t_out < t_next:
            raise MeasurementError(f"output {out_edge} does not follow the input {in_edge}")
        figures[out_edge] = (t_out - t_in, slew(time, vout, vdd, out_edge, "output"),
                             slew(time, vin, vdd, in_edge, "input"))

    # Pin charge, split halfway between the two input edges
    split = 0.5 * (in_times["rise"] + in_times["fall"])
    first = time <= split
    charge = {}
    for in_edge, t_in in in_times.items():
        mask = first if t_in < split else ~first
        charge[in_edge] = np.trapezoid(isense[mask], time[mask])
    capacitance = {"rise": charge["rise"] / vdd, "fall": -charge["fall"] / vdd}
    for in_edge, value in capacitance.items():
        if value <= 0:
            raise MeasurementError(f"pin charge on the input {in_edge} has the wrong sign")
    return figures, capacitance


def load_fit(loads_ff, delays_ps):
    """Intrinsic delay, delay per fF and worst residual of a straight-line fit."""
    loads = np.asarray(loads_ff, dtype=float)
    delays = np.asarray(delays_ps, dtype=float)
    if loads.shape != delays.shape or loads.size < 2 or np.unique(loads).size < 2:
        raise MeasurementError("a fit needs two or more distinct loads with one delay each")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(delays))):
        raise MeasurementError("fit input holds a value that is not finite")
    slope, intercept = np.polyfit(loads, delays, 1)
    residual = np.max(np.abs(delays - (intercept + slope * loads)))
    return float(intercept), float(slope), float(residual)


def read_cell(path, cell, vdd):
    """Delay rows and pin rows of one cell from its wrdata file."""
    names = []
    for index in range(len(chains(cell))):
        names += [f"in{index}", f"out{index}", f"sense{index}"]
    table = read_table(path, names)
    time = table["time"]

    delay_rows, pin_rows = [], []
    for index, (pin, load) in enumerate(chains(cell)):
        try:
            figures, capacitance = inverting_edges(time, table[f"in{index}"], table[f"out{index}"],
                                                   table[f"sense{index}"], vdd)
        except MeasurementError as error:
            raise MeasurementError(f"{cell} pin {pin} at {load} fF: {error}") from error
        for edge in ("rise", "fall"):
            delay, out_slew, in_slew = figures[edge]
            delay_rows.append([cell, pin, edge, load, delay * 1e12, out_slew * 1e12, in_slew * 1e12])
        if load == PIN_LOAD_FF:
            for in_edge in ("rise", "fall"):
                pin_rows.append([cell, pin, in_edge, capacitance[in_edge] * 1e15])
    return delay_rows, pin_rows


def fit_rows(delay_rows):
    rows = []
    keys = []
    for cell, pin, edge, *_ in delay_rows:
        if (cell, pin, edge) not in keys:
            keys.append((cell, pin, edge))
    for key in keys:
        selected = [row for row in delay_rows if tuple(row[:3]) == key]
        intercept, slope, residual = load_fit([row[3] for row in selected], [row[4] for row in selected])
        rows.append(list(key) + [intercept, slope, residual])
    return rows
