# ----------------------------------------------------------------------------
# supply_deck.py    slave path deck on a rippled supply
# ----------------------------------------------------------------------------
import math

from benchlib import missing_cells
from benches import line_deck
from benches.line_deck import CODE_LINES

PERIOD_NS    = 1.875
EDGE_NS      = 0.1
FIRST_EDGE_NS = 1.0

RIPPLE_HZ    = 10e6
RIPPLE_V     = 0.025

# Start-up, then one whole ripple period measured. The delay follows the
# supply within a strobe period, so a second ripple period only repeats the
# first at phases 2.25 degrees apart. The window holds whole strobe periods
# and opens a third of a period after a rising source edge, so that neither
# end lies near a strobe pin or rx_dqs edge.
SETTLE_CYCLES = 10
WINDOW_CYCLES = math.ceil(1 / RIPPLE_HZ * 1e9 / PERIOD_NS)
SETTLE_NS     = FIRST_EDGE_NS + (SETTLE_CYCLES + 1 / 3) * PERIOD_NS
WINDOW_NS     = WINDOW_CYCLES * PERIOD_NS

# Each block of the slave path has its own supply node, so that one block
# can be rippled alone
GROUPS       = ("rx", "copy", "out")

SUPPLY_CELLS = ["ck_rx", "coarse_line", "fine_line", "bus_load", "out_buf"]

OPTIONS      = "method=trap klu"

# 200 fF on DQS_DLY, as in the loop deck
STROBE_LOAD  = "cap_cmim w=11.5u l=11.5u"

RPPD         = "rppd w=2u l=0.5u b=0"

VECTORS      = ["v(dqs_p)", "v(dqs_n)", "v(dqs_in)", "v(dqs_delayed)", "v(dqs_dly)",
                "v(vdd_rx)", "v(vdd_copy)", "v(vdd_out)"]
COLUMNS      = ["dqs_p", "dqs_n", "dqs_in", "dqs_delayed", "dqs_dly", "vdd_rx", "vdd_copy", "vdd_out"]


def stop_ns():
    """End of the run, a strobe period after the window, within which every delay must end."""
    return SETTLE_NS + WINDOW_NS + PERIOD_NS


def hierarchy(corner):
    """Leaf cells the netlist lacks, from spice/, then delay_copy.

    An extracted fine line in the signoff netlist must not be shadowed by
    its schematic.
    """
    return missing_cells(corner, SUPPLY_CELLS) + ["delay_copy"]


# -------------------------------------------------------------- sources ----

def supply_source(group, vdd, rippled):
    node = f"vdd_{group}"
    if rippled:
        return f"V{node} {node} 0 SIN({vdd:g} {RIPPLE_V:g} {RIPPLE_HZ:g} 0 0 0)"
    return f"V{node} {node} 0 {vdd:g}"


def strobe_sources():
    """DQS pair in continuous reads, 0.6 V common mode, 0.3 V a side, 100 ps edges.

    The pair is referenced to the clean ground, because it comes from the
    DRAM.
    """
    high = PERIOD_NS / 2 - EDGE_NS
    return "\n".join([
        f"Vdqs_src_p dqs_src_p 0 PULSE(0.3 0.9 {FIRST_EDGE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
        f"{high:g}n {PERIOD_NS:g}n)",
        f"Vdqs_src_n dqs_src_n 0 PULSE(0.9 0.3 {FIRST_EDGE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
        f"{high:g}n {PERIOD_NS:g}n)",
        f"XRdqs_p dqs_src_p dqs_p vss {RPPD}",
        f"XRdqs_n dqs_src_n dqs_n vss {RPPD}",
    ])


def code_pins(coarse, fine, trim):
    """Code lines of copy S tied to the rails of its supply.

    The code is static through the run, and a logic output at rest sits on
    its rail, so no driver is simulated.
    """
    levels = line_deck.code_levels(coarse, fine, trim)
    return ["vdd_copy" if levels[line] else "vss" for line in CODE_LINES]


# ----------------------------------------------------------------- body ----

def body(corner, code, rippled):
    """rx_dqs, copy S at code, bus_load, out_buf and the DQS_DLY load.

    rippled is the set of supply groups that carry the ripple. The master
    is left out, because the loop moves the slave code far slower than
    10 MHz, so the slave code holds still through the ripple.
    """
    unknown = set(rippled) - set(GROUPS)
    if unknown:
        raise ValueError(f"unknown supply groups {sorted(unknown)}")
    pins = " ".join(code_pins(*code))
    lines = [
        "* Supplies",
        *[supply_source(group, corner.vdd, group in rippled) for group in GROUPS],
        "Vvss vss 0 0",
        "",
        "* Strobe",
        strobe_sources(),
        "",
        "* rx_dqs with its gate open, EARLY dummy and detector pin copy",
        "Xgate dqs_en vdd_rx vdd_rx vss sg13g2_buf_1",
        "Xrx_dqs dqs_p dqs_n dqs_en dqs_in dqs_early vdd_rx vss ck_rx",
        "Xdqs_early_load dqs_early_n dqs_early vdd_rx vss sg13g2_inv_1",
        "XDQP dqs_pin_n dqs_in vdd_rx vdd_rx sg13_lv_pmos w=0.8u l=0.13u ng=1 "
        "as=0.272p ad=0.272p ps=2.28u pd=2.28u",
        "XDQN dqs_pin_n dqs_in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 "
        "as=1.02p ad=1.02p ps=6.68u pd=6.68u",
        "",
        "* Copy S and its dummy entry bus",
        f"Xcopy_s dqs_in {pins} dqs_delayed vdd_copy vss delay_copy",
        "Xload_s dqs_delayed vdd_copy vss bus_load",
        "",
        "* Output buffer into the predriver load",
        "Xout_buf dqs_delayed dqs_dly vdd_out vss out_buf",
        f"XCload dqs_dly vss {STROBE_LOAD}",
        "",
        f".nodeset v(dqs_in)=0 v(dqs_delayed)={corner.vdd:g} v(dqs_dly)=0",
    ]
    return "\n".join(lines)


def control(table):
    saved = " ".join(VECTORS)
    return "\n".join([
        f"save {saved}",
        f"tran 1p {stop_ns():.3f}n 0 10p",
        f"wrdata {table} {saved}",
    ])
