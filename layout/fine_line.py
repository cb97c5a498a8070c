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
METAL2_SPACE  = 210    # M2.b
ENDCAP        = 50     # M1.c1, V1.c1, M2.c1
NWELL_OVER_P  = 310    # NW.c
NWELL_OVER_NT = 240    # NW.e
PSD_OVER_TAP  = 30     # pSD.c1
PSD_OVER_GATE = 300    # pSD.i

# Activ is a square of this side at every contact, so the narrow unit
# channels get dog-bones whose contacted part stays one Gat.d step off the
# gate, as the kit's PCell draws them.
PAD = CONT_SIZE + 2 * CONT_IN_ACTIV

# ----------------------------------------------------------------------------
# Load units
# ----------------------------------------------------------------------------

UNITS      = 20
UNIT_PITCH = 1650

# Gates from the tie row outward as (net, length, width); the bus pad comes
# last. These are XTB, XTA, XC and XS of a unit in spice/fine_line.spice.
IN_HALF  = [("TRIM1", 360, 205), ("TRIM0", 210, 205), ("VDD", 280, 205),
            ("FINE", 130, 150)]
MID_HALF = [("TRIM1", 200, 150), ("TRIM0", 130, 150), ("VDD", 130, 150),
            ("FINE", 130, 150)]

# The FINE line and the gate contacts stand 0.3 and 0.1 um further from the
# unit node riser than the rules need, because every fF on a unit node adds
# to the fine step (0.87 fF per node at the rule spacings, 0.51 fF here).
FINE_X      = -300     # FINE line, left edge
STRIP_X     = 300      # strip Activ, left edge
GATE_CONT_X = 900      # contact of a bused gate, left edge
TIE_LOW, TIE_HIGH = -PAD // 2, PAD // 2

# Across the MID half the FINE line drops to Metal2 and the gate buses rise
# to Metal3, because the Metal1 FINE line beside the riser loaded a MID unit
# node whose own capacitor is already at the minimum. The Metal2 landing
# pads of the MID gate vias are tall, so that they meet M2.d and still keep
# M2.b from the next unit's FINE line.
FINE_WIDE      = 210              # Metal1 under a FINE via
MID_LANDING_X  = (715, 1120)      # left and right edge in the unit
MID_LANDING_H  = 360
STRAP_LANDING  = 500              # Metal2 under the MID buses' Via2 at a strap

# ----------------------------------------------------------------------------
# Straps joining the two halves' buses, right of the units
# ----------------------------------------------------------------------------

STRAP_WIDTH = 300
ARRAY_END   = (UNITS - 1) * UNIT_PITCH + GATE_CONT_X + CONT_SIZE + 75
STRAP_X     = {net: ARRAY_END + 265 + 600 * index
               for index, net in enumerate(("VSS", "TRIM1", "TRIM0", "VDD"))}

# ----------------------------------------------------------------------------
# Inverter pair
# ----------------------------------------------------------------------------

# (fingers, finger width) of XN1, XP1, XN2 and XP2
INVERTERS    = [((2, 670), (2, 2500)), ((4, 975), (8, 1500))]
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
            fine = x + FINE_X
            drawing.rect(GATPOLY, fine - CONT_IN_POLY, centre - PAD // 2,
                         fine + CONT_SIZE + CONT_IN_POLY, centre + PAD // 2)
            drawing.rect(GATPOLY, fine, low, left + width + POLY_ENDCAP, high)
            drawing.cont(fine, centre - CONT_SIZE // 2)
            continue
        pad_left = x + GATE_CONT_X - CONT_IN_POLY
        tall = max(high - low, PAD)
        drawing.rect(GATPOLY, left - POLY_ENDCAP, low, pad_left, high)
        drawing.rect(GATPOLY, pad_left, centre - tall // 2, pad_left + PAD, centre + tall // 2)
        drawing.cont(x + GATE_CONT_X, centre - CONT_SIZE // 2)
        drawing.rect(METAL1, pad_left - 5, centre - 155, pad_left + PAD + 5, centre + 155)
        if stacked:
            drawing.rect(METAL2, x + MID_LANDING_X[0], centre - MID_LANDING_H // 2,
                         x + MID_LANDING_X[1], centre + MID_LANDING_H // 2)
            drawing.via2(x + GATE_CONT_X + CONT_SIZE // 2, centre)
        drawing.via(x + GATE_CONT_X + CONT_SIZE // 2, centre)

    # unit node riser over the inner pads
    inner = sorted(pads[:-1])
    drawing.rect(METAL1, cont_x, inner[0] - CONT_SIZE // 2 - ENDCAP,
                 cont_x + CONT_SIZE, inner[-1] + CONT_SIZE // 2 + ENDCAP)

    # bus pad, Via1 over its contact
    drawing.rect(METAL1, cont_x - 25, pads[-1] - 225, cont_x + CONT_SIZE + 25, pads[-1] + 225)
    drawing.via(cont_x + CONT_SIZE // 2, pads[-1])


def draw_units(drawing):
    fine_low = gate_centre(MID_ROWS, "FINE") - CONT_SIZE // 2 - ENDCAP
    fine_high = gate_centre(IN_ROWS, "FINE") + CONT_SIZE // 2 + ENDCAP

    # FINE vias clear of the MID and VSS Metal2 buses
    reach = VIA_SIZE // 2 + ENDCAP
    via_low = MID_PADS[-1] + 100 + METAL2_SPACE + reach
    via_high = -100 - METAL2_SPACE - reach
    for index in range(UNITS):
        x = index * UNIT_PITCH
        draw_half(drawing, x, IN_PADS, IN_ROWS)
        draw_half(drawing, x, MID_PADS, MID_ROWS, stacked=True)

        # FINE joins the two switch gates. It stops short of the IN bus,
        # because twenty crossings added 2.6 fF to IN, and runs in Metal2
        # between its two vias.
        fine = x + FINE_X
        fine_centre = fine + CONT_SIZE // 2
        wide = (fine_centre - FINE_WIDE // 2, fine_centre + FINE_WIDE // 2)
        drawing.rect(METAL1, wide[0], fine_low, wide[1], via_low + reach)
        drawing.rect(METAL1, wide[0], via_high - reach, wide[1], via_high + reach)
        drawing.rect(METAL1, fine, via_high, fine + CONT_SIZE, fine_high)
        for yc in (via_low, via_high):
            drawing.via(fine_centre, yc)
        drawing.rect(METAL2, fine_centre - 100, via_low - reach, fine_centre + 100, via_high + reach)
        drawing.pin(METAL1_PIN, f"FINE{index}", fine, fine_high - 300, fine + CONT_SIZE, fine_high)

        # substrate tie contacts and their via to VSS
        drawing.cont(x + 400, -CONT_SIZE // 2)
        drawing.cont(x + GATE_CONT_X - 20, -CONT_SIZE // 2)
        drawing.rect(METAL1, x + 345, -145, x + GATE_CONT_X + 200, 145)
        drawing.via(x + 620, 0)

    # substrate tie row
    right = (UNITS - 1) * UNIT_PITCH + GATE_CONT_X + 300
    drawing.rect(ACTIV, FINE_X - 200, TIE_LOW, right, TIE_HIGH)
    drawing.rect(PSD, FINE_X - 200 - PSD_OVER_TAP, TIE_LOW - PSD_OVER_TAP,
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
    bus(drawing, 620, strap_centre, 0)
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
