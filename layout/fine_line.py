#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fine_line.py    drawn fine line, written as GDS
# ----------------------------------------------------------------------------

import argparse
import pathlib

import gdstk

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

ACTIV      = (1, 0)
GATPOLY    = (5, 0)
CONT       = (6, 0)
METAL1     = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TXT = (8, 25)
METAL2     = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TXT = (10, 25)
METAL3     = (30, 0)
PSD        = (14, 0)
VIA1       = (19, 0)
VIA2       = (29, 0)
NWELL      = (31, 0)

# ----------------------------------------------------------------------------
# Rules (nm), from the kit's DRC deck
# ----------------------------------------------------------------------------

CONT_SIZE     = 160    # Cnt.a
CONT_SPACE    = 180    # Cnt.b
CONT_IN_ACTIV = 70     # Cnt.c
CONT_IN_POLY  = 70     # Cnt.d
CONT_TO_GATE  = 110    # Cnt.f
ACTIV_SPACE   = 210    # Act.b
POLY_TO_ACTIV = 70     # Gat.d
POLY_ENDCAP   = 180    # Gat.c
VIA_SIZE      = 190    # V1.a, V2.a
METAL1_SPACE  = 180    # M1.b
METAL2_SPACE  = 210    # M2.b
ENDCAP        = 50     # M1.c1, V1.c1, M2.c1
NWELL_OVER_P  = 310    # NW.c
NWELL_OVER_NT = 240    # NW.e
PSD_OVER_TAP  = 30     # pSD.c1
PSD_OVER_GATE = 300    # pSD.i
PSD_OVER_P    = 180    # pSD.c

# Activ is a square of this side at every contact, so the narrow unit
# channels get dog-bones whose contacted part stays one Gat.d step off the
# gate, as the kit's PCell draws them.
PAD = CONT_SIZE + 2 * CONT_IN_ACTIV

# ----------------------------------------------------------------------------
# Load units
# ----------------------------------------------------------------------------

UNITS      = 20
UNIT_PITCH = 2260

# Gates from the tie row outward as (net, length, width); the bus pad comes
# last. These are XTB, XTA, XC and XS of a unit in spice/fine_line.spice.
IN_HALF  = [("TRIM1", 360, 300), ("TRIM0", 210, 300), ("VDD", 450, 300),
            ("FINE", 130, 150)]
MID_HALF = [("TRIM1", 200, 150), ("TRIM0", 130, 150), ("VDD", 280, 150),
            ("FINE", 130, 150)]

STRIP_X     = 300      # strip Activ, left edge
GATE_CONT_X = -100     # contact of a bused gate, left edge
TIE_LOW, TIE_HIGH = -PAD // 2, PAD // 2

# The bused gates take their contacts left of the strip, so that FINE, its
# complement and the PMOS column share the right side and no line crosses
# the strip. FINE stays 0.5 um from the riser, as on the NMOS-switched unit.
FINE_PAD_X  = 960      # FINE poly pads, left edge, clear of the bused gates' end caps
FINE_X      = FINE_PAD_X + CONT_IN_POLY
FINE_WIDE   = 210      # Metal1 under a FINE via
COLUMN_X    = 1330     # PMOS column and XFN, Activ left edge
COLUMN_CH   = COLUMN_X + PAD - 150
COMP_X      = 1790     # complement line (Metal1), left edge

# Metal2 landing pads of the MID gate vias, about the via centre
MID_LANDING    = (-265, 140)
MID_LANDING_H  = 360
STRAP_LANDING  = 500

# Rows of the PMOS column (IN side) and of XFN (MID side), nm from the tie row.
# XPI sits level with XSI, so the node link is one straight Metal1 jog.
XFP_ROWS   = (810, 1180, 1380)         # drain pad, gate, source pad (bottoms)
TAP_ROW    = 2040
WELL_Y     = (490, 3880)
TAP_WIDTH  = 410                        # Act.d at 0.3 um tall
WELL_X     = (COLUMN_X - NWELL_OVER_P, COLUMN_X + TAP_WIDTH + NWELL_OVER_NT)
XFN_ROWS   = (-660, -860, -1230)       # source pad, gate, drain pad (bottoms)

# The XSI pad stands 0.8 um below the node link, because at M1.b from it the
# pad's Metal1 put 0.2 fF on every IN unit node.
FINE_IN_PAD = 1700

# ----------------------------------------------------------------------------
# Straps joining the two halves' buses, right of the units
# ----------------------------------------------------------------------------

STRAP_WIDTH = 300
ARRAY_END   = (UNITS - 1) * UNIT_PITCH + 2095
STRAP_X     = {net: ARRAY_END + 265 + 600 * index
               for index, net in enumerate(("VSS", "TRIM1", "TRIM0", "VDD"))}

# ----------------------------------------------------------------------------
# Inverter pair
# ----------------------------------------------------------------------------

# (fingers, finger width) of XN1, XP1, XN2 and XP2
INVERTERS    = [((2, 975), (2, 2000)), ((4, 975), (8, 1500))]
INVERTER_X   = [STRAP_X["VDD"] + 1200, STRAP_X["VDD"] + 3000]
GATE_LENGTH  = 130
FINGER_PITCH = GATE_LENGTH + 2 * CONT_TO_GATE + CONT_SIZE
N_BOTTOM     = -3050
P_BOTTOM     = -1450
BAR          = (-2005, -1705)
N_TAP        = (-3700, -3400)
P_TAP        = (1450, 1750)
OUT_Y        = -700


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % 5:
                raise ValueError(f"{value} nm is off the 5 nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty rectangle {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def cont(self, x0, y0):
        self.rect(CONT, x0, y0, x0 + CONT_SIZE, y0 + CONT_SIZE)

    def via(self, xc, yc):
        half = VIA_SIZE // 2
        self.rect(VIA1, xc - half, yc - half, xc + half, yc + half)

    def via2(self, xc, yc):
        half = VIA_SIZE // 2
        self.rect(VIA2, xc - half, yc - half, xc + half, yc + half)

    def pin(self, layer, name, x0, y0, x1, y1):
        text = METAL1_TXT if layer == METAL1_PIN else METAL2_TXT
        self.rect(layer, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                                  layer=text[0], texttype=text[1]))

    def cont_line(self, low, high, place):
        """Contacts spread over Activ from low to high; returns their span."""
        span = high - low - 2 * CONT_IN_ACTIV
        count = max(1, (span + CONT_SPACE) // (CONT_SIZE + CONT_SPACE))
        used = count * CONT_SIZE + (count - 1) * CONT_SPACE
        start = low + CONT_IN_ACTIV + (span - used) // 10 * 5
        for index in range(count):
            place(start + index * (CONT_SIZE + CONT_SPACE))
        return start, start + used


def half_rows(gates, sign):
    """Pad centres and gate rows (net, length, width, low, high) of a half."""
    pads, rows = [], []
    edge = TIE_HIGH + ACTIV_SPACE
    pads.append(sign * (edge + PAD // 2))
    edge += PAD + POLY_TO_ACTIV
    for net, length, width in gates:
        low, high = sorted((sign * edge, sign * (edge + length)))
        rows.append((net, length, width, low, high))
        edge += length + POLY_TO_ACTIV
        pads.append(sign * (edge + PAD // 2))
        edge += PAD + POLY_TO_ACTIV
    return pads, rows


IN_PADS, IN_ROWS   = half_rows(IN_HALF, 1)
MID_PADS, MID_ROWS = half_rows(MID_HALF, -1)

TIE_LEFT    = -300
TIE_VIA_X   = 550


def gate_centre(rows, net):
    return next((low + high) // 2 for name, _, _, low, high in rows if name == net)


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def draw_half(drawing, x, pads, rows, stacked=False):
    left = x + STRIP_X
    cont_x = left + CONT_IN_ACTIV

    # strip
    for centre in pads:
        drawing.rect(ACTIV, left, centre - PAD // 2, left + PAD, centre + PAD // 2)
        drawing.cont(cont_x, centre - CONT_SIZE // 2)
    for _, _, width, low, high in rows:
        drawing.rect(ACTIV, left, low - POLY_TO_ACTIV, left + width, high + POLY_TO_ACTIV)

    # gates
    for net, _, width, low, high in rows:
        centre = (low + high) // 2
        if net == "FINE":
            drawing.rect(GATPOLY, left - POLY_ENDCAP, low, x + FINE_PAD_X + GATE_LENGTH, high)
            continue
        pad_left = x + GATE_CONT_X - CONT_IN_POLY
        tall = max(high - low, PAD)
        drawing.rect(GATPOLY, pad_left, low, left + width + POLY_ENDCAP, high)
        drawing.rect(GATPOLY, pad_left, centre - tall // 2, pad_left + PAD, centre + tall // 2)
        drawing.cont(x + GATE_CONT_X, centre - CONT_SIZE // 2)
        via_x = x + GATE_CONT_X + CONT_SIZE // 2
        drawing.rect(METAL1, via_x - 110, centre - 205, via_x + 110, centre + 205)
        if stacked:
            drawing.rect(METAL2, via_x + MID_LANDING[0], centre - MID_LANDING_H // 2,
                         via_x + MID_LANDING[1], centre + MID_LANDING_H // 2)
            drawing.via2(via_x, centre)
        drawing.via(via_x, centre)

    # unit node riser over the inner pads
    inner = sorted(pads[:-1])
    drawing.rect(METAL1, cont_x, inner[0] - CONT_SIZE // 2 - ENDCAP,
                 cont_x + CONT_SIZE, inner[-1] + CONT_SIZE // 2 + ENDCAP)

    # bus pad, Via1 over its contact
    drawing.rect(METAL1, cont_x - 25, pads[-1] - 225, cont_x + CONT_SIZE + 25, pads[-1] + 225)
    drawing.via(cont_x + CONT_SIZE // 2, pads[-1])


def column_device(drawing, x, source, drain):
    """One W = 0.15 um device of the right column; pads by bottom edge."""
    left = x + COLUMN_X
    for bottom in (source, drain):
        drawing.rect(ACTIV, left, bottom, left + PAD, bottom + PAD)
        drawing.cont(left + CONT_IN_ACTIV, bottom + CONT_IN_ACTIV)
    low, high = sorted((source, drain))
    drawing.rect(ACTIV, x + COLUMN_CH, low + PAD, left + PAD, high)


def fine_gate(drawing, x, low, pad_low):
    """Column gate on FINE, contacted on a pad under the FINE line."""
    drawing.rect(GATPOLY, x + FINE_PAD_X, low, x + COLUMN_X + PAD + POLY_ENDCAP,
                 low + GATE_LENGTH)
    drawing.rect(GATPOLY, x + FINE_PAD_X, pad_low, x + FINE_PAD_X + PAD, pad_low + PAD)
    drawing.cont(x + FINE_X, pad_low + CONT_IN_POLY)


def draw_column(drawing, x):
    link_y = IN_PADS[-2]
    in_y = IN_PADS[-1]
    _, _, _, switch_low, switch_high = IN_ROWS[-1]
    switch_centre = (switch_low + switch_high) // 2
    contact_x = x + COLUMN_X + CONT_IN_ACTIV
    comp_x = x + COMP_X

    # XPI, level with XSI: source on the unit node, drain under the IN bus
    column_device(drawing, x, link_y - PAD // 2, in_y - PAD // 2)
    drawing.rect(GATPOLY, x + COLUMN_CH - POLY_ENDCAP, switch_low, comp_x + CONT_SIZE + 70,
                 switch_high)
    drawing.rect(GATPOLY, comp_x - 70, switch_centre - PAD // 2, comp_x + CONT_SIZE + 70,
                 switch_centre + PAD // 2)
    drawing.cont(comp_x, switch_centre - CONT_SIZE // 2)

    # node link from the riser to the XPI source
    drawing.rect(METAL1, x + STRIP_X + CONT_IN_ACTIV, link_y - CONT_SIZE // 2,
                 contact_x + CONT_SIZE + ENDCAP, link_y + CONT_SIZE // 2)

    # XPI drain up to the IN bus
    drawing.rect(METAL1, contact_x - 25, in_y - 215, contact_x + CONT_SIZE + 25, in_y + 215)
    drawing.via(contact_x + CONT_SIZE // 2, in_y)

    # XFP, complement pull-up
    drain, gate, source = XFP_ROWS
    column_device(drawing, x, source, drain)
    fine_gate(drawing, x, gate, gate + GATE_LENGTH // 2 - PAD // 2)
    drawing.rect(METAL1, contact_x, drain + CONT_IN_ACTIV - ENDCAP, comp_x + CONT_SIZE,
                 drain + PAD - CONT_IN_ACTIV + ENDCAP)

    # well tap, XFP source and their via to the VDD bus
    vdd_y = gate_centre(IN_ROWS, "VDD")
    drawing.rect(ACTIV, x + COLUMN_X, TAP_ROW, x + COLUMN_X + TAP_WIDTH, TAP_ROW + PAD)
    drawing.cont(contact_x, TAP_ROW + CONT_IN_ACTIV)
    drawing.rect(METAL1, contact_x, source + CONT_IN_ACTIV - ENDCAP, contact_x + CONT_SIZE,
                 vdd_y)
    drawing.rect(METAL1, contact_x - 25, vdd_y - 145, contact_x + CONT_SIZE + 25, vdd_y + 145)
    drawing.via(contact_x + CONT_SIZE // 2, vdd_y)

    # well and implant
    drawing.rect(NWELL, x + WELL_X[0], WELL_Y[0], x + WELL_X[1], WELL_Y[1])
    for low, high in ((drain, source + PAD), (link_y - PAD // 2, in_y + PAD // 2)):
        drawing.rect(PSD, x + COLUMN_X - PSD_OVER_GATE, low - PSD_OVER_P,
                     x + COLUMN_X + PAD + PSD_OVER_GATE, high + PSD_OVER_P)

    # XFN, complement pull-down, source on the tie row
    source, gate, drain = XFN_ROWS
    column_device(drawing, x, source, drain)
    fine_gate(drawing, x, gate, gate + GATE_LENGTH // 2 - PAD // 2)
    drawing.cont(contact_x, -CONT_SIZE // 2)
    drawing.rect(METAL1, contact_x, source + CONT_IN_ACTIV - ENDCAP, contact_x + CONT_SIZE,
                 CONT_SIZE // 2 + ENDCAP)
    drawing.rect(METAL1, contact_x, drain + CONT_IN_ACTIV - ENDCAP, comp_x + CONT_SIZE,
                 drain + PAD - CONT_IN_ACTIV + ENDCAP)

    # complement line from the XFN drain to the XPI gate
    drawing.rect(METAL1, comp_x, drain + CONT_IN_ACTIV - ENDCAP, comp_x + CONT_SIZE,
                 switch_centre + CONT_SIZE // 2 + ENDCAP)


def draw_fine_line(drawing, x, index):
    """FINE from the XSI pad down past both complement gates to XSM."""
    fine = x + FINE_X
    centre = fine + CONT_SIZE // 2
    wide = (centre - FINE_WIDE // 2, centre + FINE_WIDE // 2)
    reach = VIA_SIZE // 2 + ENDCAP

    # XSI gate runs down beside the strip to a pad below the node link
    in_pad = FINE_IN_PAD
    drawing.rect(GATPOLY, x + FINE_PAD_X, in_pad, x + FINE_PAD_X + GATE_LENGTH,
                 IN_ROWS[-1][4])
    drawing.rect(GATPOLY, x + FINE_PAD_X, in_pad, x + FINE_PAD_X + PAD, in_pad + PAD)
    drawing.cont(fine, in_pad + CONT_IN_POLY)
    top = in_pad + CONT_IN_POLY + CONT_SIZE + ENDCAP

    # Metal1 down to the XFN gate, Metal2 across the MID half
    xfn_gate = XFN_ROWS[1] + GATE_LENGTH // 2
    drawing.rect(METAL1, fine, xfn_gate - CONT_SIZE // 2 - ENDCAP, fine + CONT_SIZE, top)
    drawing.rect(METAL1, wide[0], xfn_gate - 145, wide[1], xfn_gate + 145)
    via_low = MID_PADS[-1] + 100 + METAL2_SPACE + reach
    drawing.via(centre, xfn_gate)
    drawing.via(centre, via_low)
    drawing.rect(METAL2, centre - 100, via_low - reach, centre + 100, xfn_gate + reach)

    # XSM gate pad, level with its row
    mid_centre = gate_centre(MID_ROWS, "FINE")
    drawing.rect(GATPOLY, x + FINE_PAD_X, mid_centre - PAD // 2, x + FINE_PAD_X + PAD,
                 mid_centre + PAD // 2)
    drawing.cont(fine, mid_centre - CONT_SIZE // 2)
    drawing.rect(METAL1, wide[0], mid_centre - CONT_SIZE // 2 - ENDCAP - 25, wide[1],
                 via_low + reach)
    drawing.pin(METAL1_PIN, f"FINE{index}", fine, top - 300, fine + CONT_SIZE, top)


def draw_units(drawing):
    for index in range(UNITS):
        x = index * UNIT_PITCH
        draw_half(drawing, x, IN_PADS, IN_ROWS)
        draw_half(drawing, x, MID_PADS, MID_ROWS, stacked=True)
        draw_column(drawing, x)
        draw_fine_line(drawing, x, index)

        # substrate tie contacts and their via to VSS
        drawing.cont(x + 300, -CONT_SIZE // 2)
        drawing.cont(x + 640, -CONT_SIZE // 2)
        drawing.rect(METAL1, x + 250, -145, x + 850, 145)
        drawing.via(x + TIE_VIA_X, 0)

    # substrate tie row
    right = (UNITS - 1) * UNIT_PITCH + COLUMN_X + PAD + 120
    drawing.rect(ACTIV, TIE_LEFT, TIE_LOW, right, TIE_HIGH)
    drawing.rect(PSD, TIE_LEFT - PSD_OVER_TAP, TIE_LOW - PSD_OVER_TAP,
                 right + PSD_OVER_TAP, TIE_HIGH + PSD_OVER_TAP)


# ----------------------------------------------------------------------------
# Buses and straps
# ----------------------------------------------------------------------------

def bus(drawing, x0, x1, yc, width=200, layer=METAL2):
    """Metal2 or Metal3 bus between two via centres."""
    reach = VIA_SIZE // 2 + ENDCAP
    drawing.rect(layer, x0 - reach, yc - width // 2, x1 + reach, yc + width // 2)


def draw_buses(drawing):
    first_gate_via = GATE_CONT_X + CONT_SIZE // 2
    reach = VIA_SIZE // 2 + ENDCAP

    for net in ("TRIM1", "TRIM0", "VDD"):
        strap_centre = STRAP_X[net] + STRAP_WIDTH // 2
        centres = [gate_centre(IN_ROWS, net), gate_centre(MID_ROWS, net)]
        bus(drawing, first_gate_via, strap_centre, centres[0])
        bus(drawing, first_gate_via, strap_centre, centres[1], layer=METAL3)
        drawing.rect(METAL2, strap_centre - STRAP_LANDING // 2, centres[1] - reach,
                     strap_centre + STRAP_LANDING // 2, centres[1] + reach)
        drawing.via2(strap_centre, centres[1])
        for yc in centres:
            drawing.via(strap_centre, yc)
        drawing.rect(METAL1, STRAP_X[net], min(centres) - reach - 5,
                     STRAP_X[net] + STRAP_WIDTH, max(centres) + reach + 5)
    for net in ("TRIM0", "TRIM1"):
        yc = gate_centre(IN_ROWS, net)
        drawing.pin(METAL1_PIN, net, STRAP_X[net], yc - 100, STRAP_X[net] + STRAP_WIDTH, yc + 100)

    # VSS: tie row vias to the strap, strap down to the inverters' rail
    strap_centre = STRAP_X["VSS"] + STRAP_WIDTH // 2
    bus(drawing, TIE_VIA_X, strap_centre, 0)
    drawing.via(strap_centre, 0)
    drawing.rect(METAL1, STRAP_X["VSS"], N_TAP[0], STRAP_X["VSS"] + STRAP_WIDTH, reach + 5)

    # IN runs to the first inverter's gate contact, MID back from its drain
    pad_via = STRIP_X + CONT_IN_ACTIV + CONT_SIZE // 2
    in_gate = INVERTER_X[0] - 180
    bus(drawing, pad_via, in_gate, IN_PADS[-1])
    drawing.rect(METAL2, in_gate - 100, sum(BAR) // 2 - reach, in_gate + 100,
                 IN_PADS[-1] + 100)
    drawing.pin(METAL2_PIN, "IN", pad_via - reach, IN_PADS[-1] - 100, pad_via + 300,
                IN_PADS[-1] + 100)
    mid_drain = INVERTER_X[0] + CONT_IN_ACTIV + FINGER_PITCH + CONT_SIZE // 2
    bus(drawing, pad_via, mid_drain, MID_PADS[-1])


# ----------------------------------------------------------------------------
# Inverter pair
# ----------------------------------------------------------------------------

def draw_inverter(drawing, xa, nmos, pmos, first):
    (n_fingers, n_width), (p_fingers, p_width) = nmos, pmos
    n_top = N_BOTTOM + n_width
    p_top = P_BOTTOM + p_width
    columns = [xa + CONT_IN_ACTIV + j * FINGER_PITCH for j in range(p_fingers + 1)]

    # Activ
    drawing.rect(ACTIV, xa, N_BOTTOM, columns[n_fingers] + CONT_SIZE + CONT_IN_ACTIV, n_top)
    drawing.rect(ACTIV, xa, P_BOTTOM, columns[p_fingers] + CONT_SIZE + CONT_IN_ACTIV, p_top)

    # fingers and the gate bar between the two devices
    for j in range(p_fingers):
        x0 = columns[j] + CONT_SIZE + CONT_TO_GATE
        bottom = N_BOTTOM - POLY_ENDCAP if j < n_fingers else BAR[0]
        drawing.rect(GATPOLY, x0, bottom, x0 + GATE_LENGTH, p_top + POLY_ENDCAP)
    gate_cont = xa - 260
    bar_right = columns[p_fingers - 1] + CONT_SIZE + CONT_TO_GATE + GATE_LENGTH
    drawing.rect(GATPOLY, gate_cont - CONT_IN_POLY, BAR[0], bar_right, BAR[1])
    bar_centre = sum(BAR) // 2
    drawing.cont(gate_cont, bar_centre - CONT_SIZE // 2)
    drawing.rect(METAL1, gate_cont - 75, bar_centre - 155, gate_cont + CONT_SIZE + 75,
                 bar_centre + 155)
    if first:
        drawing.via(gate_cont + CONT_SIZE // 2, bar_centre)

    # source and drain columns
    drains = []
    for j, x in enumerate(columns):
        spans = []
        if j <= n_fingers:
            spans.append(drawing.cont_line(N_BOTTOM, n_top,
                                           lambda y, x=x: drawing.cont(x, y)))
        spans.append(drawing.cont_line(P_BOTTOM, p_top, lambda y, x=x: drawing.cont(x, y)))
        low, high = spans[0][0] - ENDCAP, spans[-1][1] + ENDCAP
        if j % 2:
            drawing.rect(METAL1, x, low, x + CONT_SIZE, high)
            drains.append(x)
            continue
        if j <= n_fingers:
            drawing.rect(METAL1, x, N_TAP[1] - 5, x + CONT_SIZE, spans[0][1] + ENDCAP)
        drawing.rect(METAL1, x, spans[-1][0] - ENDCAP, x + CONT_SIZE, P_TAP[0] + 5)
    return columns, drains


def draw_inverters(drawing):
    columns, drains = draw_inverter(drawing, INVERTER_X[0], *INVERTERS[0], True)
    mid = drains[0]
    drawing.rect(METAL1, mid - 25, MID_PADS[-1] - 145, mid + CONT_SIZE + 25,
                 MID_PADS[-1] + 145)
    drawing.via(mid + CONT_SIZE // 2, MID_PADS[-1])

    columns, drains = draw_inverter(drawing, INVERTER_X[1], *INVERTERS[1], False)
    bar_centre = sum(BAR) // 2
    drawing.rect(METAL1, mid, bar_centre - 80, INVERTER_X[1] - 180, bar_centre + 80)

    # OUT over the PMOS drains
    for x in drains:
        drawing.rect(METAL1, x - 25, OUT_Y - 145, x + CONT_SIZE + 25, OUT_Y + 145)
        drawing.via(x + CONT_SIZE // 2, OUT_Y)
    bus(drawing, drains[0] + CONT_SIZE // 2, drains[-1] + CONT_SIZE // 2, OUT_Y)
    drawing.pin(METAL2_PIN, "OUT", drains[-2], OUT_Y - 100, drains[-1] + CONT_SIZE, OUT_Y + 100)

    # wells, implant and ties
    left = INVERTER_X[0]
    right = columns[-1] + CONT_SIZE + CONT_IN_ACTIV
    p_top = P_BOTTOM + max(p_width for _, (_, p_width) in INVERTERS)
    n_top = N_BOTTOM + max(n_width for (_, n_width), _ in INVERTERS)
    drawing.rect(NWELL, left - NWELL_OVER_P, n_top + 315, right + NWELL_OVER_P,
                 P_TAP[1] + NWELL_OVER_NT + 10)
    drawing.rect(PSD, left - 180, P_BOTTOM - PSD_OVER_GATE, right + 180, p_top + PSD_OVER_GATE)
    for low, high in (N_TAP, P_TAP):
        drawing.rect(ACTIV, left - 70, low, right + 70, high)
        drawing.cont_line(left - 70, right + 70,
                          lambda x, low=low: drawing.cont(x, low + CONT_IN_ACTIV))
    drawing.rect(PSD, left - 70 - PSD_OVER_TAP, N_TAP[0] - PSD_OVER_TAP,
                 right + 70 + PSD_OVER_TAP, N_TAP[1] + PSD_OVER_TAP)
    drawing.rect(METAL1, STRAP_X["VSS"], N_TAP[0], right + 70, N_TAP[1])
    drawing.rect(METAL1, STRAP_X["VDD"], P_TAP[0], right + 70, P_TAP[1])
    drawing.pin(METAL1_PIN, "VSS", right - 300, N_TAP[0], right + 70, N_TAP[1])
    drawing.pin(METAL1_PIN, "VDD", right - 300, P_TAP[0], right + 70, P_TAP[1])


def main():
    parser = argparse.ArgumentParser(description="Write the fine line's GDS.")
    parser.add_argument("-o", "--output", default="build/gds/fine_line.gds")
    args = parser.parse_args()

    drawing = Drawing("fine_line")
    draw_units(drawing)
    draw_buses(drawing)
    draw_inverters(drawing)

    library = gdstk.Library("fine_line", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)


if __name__ == "__main__":
    main()
