# ----------------------------------------------------------------------------
# fine_deck.py    kit-cell coarse stages and loads for the fine bench
# ----------------------------------------------------------------------------
from benchlib import missing_cells
from benches.line_deck import COARSE_CODES, FINE_UNITS

# Codes 0 and 1 are stepped. A third, idle stage drives the return pin of
# stage 1, because a return pin tied to VDD made the falling-input step 1.8 ps
# short of the line bench's at tt (no Miller dip on the held node).
STAGES = 3

# Entry codes stepped in each trim transient. The first pulse starts from the
# operating point and is dropped. Coarse 1 and the fine sweep at coarse 0
# then sit side by side, so the coarse step is read between two slots next to
# each other.
WARMUP = (0, 0)
CODES  = [WARMUP, (1, 0)] + [(0, fine) for fine in range(FINE_UNITS + 1)]

SUPPORT_CELLS = ["ck_rx", "bus_load"]


# ----------------------------------------------------------------- cells ----

def hierarchy(corner):
    """Support cells that neither the signoff netlist nor benchlib's leaf list brings."""
    return missing_cells(corner, SUPPORT_CELLS)


# ---------------------------------------------------------------- stages ----

def coarse_stages(node_in, node_out):
    """Entry bus and the two lowest stages of the coarse line, from kit cells.

    Codes 0 and 1 pass the same gates as in the coarse line, stage 0 ending
    in its inverter. The idle entries stay on the bus with their SEL lines
    low, and the top stage's return pin is tied high, as the idle stages
    above it hold it in the line.
    """
    lines = ["* entry gates, pin A on the bus"]
    for entry in range(COARSE_CODES):
        lines.append(f"XE{entry} e{entry} {node_in} SEL{entry} VDD VSS sg13g2_nand2_1")
    lines.append("* stages")
    for stage in range(STAGES):
        back = f"r{stage + 1}" if stage + 1 < STAGES else "VDD"
        out = node_out if stage == 0 else f"r{stage}"
        lines.append(f"XA{stage} a{stage} {back} e{stage} VDD VSS sg13g2_nand2_2")
        if stage == 0:
            lines.append(f"XB0 {out} a0 VDD VSS sg13g2_inv_4")
        else:
            lines.append(f"XB{stage} {out} a{stage} VDD VDD VSS sg13g2_nand2_2")
    lines.append("* wire, as estimated in the coarse line")
    lines.append(f"Cbus_low {node_in} VSS {{6f*wire}}")
    lines.append(f"Cbus_high {node_in} VSS {{6f*wire}}")
    for entry in range(COARSE_CODES):
        lines.append(f"Cwe{entry} e{entry} VSS {{0.5f*wire}}")
    for stage in range(STAGES):
        lines.append(f"Cwa{stage} a{stage} VSS {{0.5f*wire}}")
        if stage:
            lines.append(f"Cwr{stage} r{stage} VSS {{0.5f*wire}}")
    lines.append(f"Cwout {node_out} VSS {{0.5f*wire}}")
    return "\n".join(lines)


def fine_instance(node_in, node_out):
    fine = " ".join(f"FINE{unit}" for unit in range(FINE_UNITS))
    return f"Xfine {node_in} {fine} TRIM0 TRIM1 {node_out} VDD VSS fine_line"


# ----------------------------------------------------------------- slots ----

def split(rise, fall):
    """Coarse pair and fine sweep of each edge from the delays of one trim transient, in CODES order."""
    if len(rise) != len(CODES) or len(fall) != len(CODES):
        raise ValueError(f"{len(rise)} rising and {len(fall)} falling delays, expected {len(CODES)}")
    fine_start = CODES.index((0, 0), 1)
    coarse_one = CODES.index((1, 0))
    result = {}
    for edge, values in (("rise", rise), ("fall", fall)):
        result[f"coarse_{edge}"] = [float(values[fine_start]), float(values[coarse_one])]
        result[f"fine_{edge}"] = [float(value) for value in values[fine_start:]]
    return result
