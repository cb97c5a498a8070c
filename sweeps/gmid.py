# ----------------------------------------------------------------------------
# gmid.py    gm/ID sweeps of the kit lv devices
# ----------------------------------------------------------------------------
import numpy as np

from benchlib.spice import read_table
from measure.edges import MeasurementError
from sweeps.kit import KitDeck

# ---------------------------------------------------------------- set-up ----

DEVICES    = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = (0.13, 0.26, 0.52)
WIDTH_UM   = 1.0
VGS_STEP   = 0.01
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")

# gm from the model must agree with the slope of ids where the device conducts
GM_TOLERANCE = 0.05
GM_CHECK_MIN = 1e-9

COLUMNS = ["l_um", "vgs", "id_per_um", "gm_over_id", "ft_hz", "cgg_ff_per_um", "gm_over_gds"]


def notes(kind):
    model = DEVICES[kind]
    lines = [
        f"{model}, W {WIDTH_UM:g} um, ng 1, L {', '.join(f'{length:g}' for length in LENGTHS_UM)} um",
        f"VDS = VDD/2, VBS = 0, VGS 0 to VDD in {VGS_STEP * 1000:g} mV steps",
        "ID is the channel current (ids) of the PSP103 instance, gm and gds from its operating point",
        "Cgg = cgg + cgsol + cgdol of the instance, ft = gm / (2 pi Cgg)",
    ]
    if kind == "pmos":
        lines.append("pmos VGS, VDS and ID are given as magnitudes (VSG, VSD, ISD)")
    return lines


# ------------------------------------------------------------------ deck ----

def instance_path(kind, index):
    return f"@n.xl{index}.n{DEVICES[kind]}"


def vectors(kind):
    return [f"{instance_path(kind, index)}[{name}]"
            for index in range(len(LENGTHS_UM)) for name in QUANTITIES]


def deck(corner, kind):
    vdd = corner.vdd
    model = DEVICES[kind]
    lines = []
    for index, length in enumerate(LENGTHS_UM):
        if kind == "nmos":
            lines.append(f"XL{index} drain gate 0 0 {model} w={WIDTH_UM}u l={length}u")
        else:
            lines.append(f"XL{index} drain gate source source {model} w={WIDTH_UM}u l={length}u")

    # Bias
    if kind == "nmos":
        lines += [f"Vdrain drain 0 {vdd / 2:.4f}", "Vgs gate 0 0"]
    else:
        lines += [f"Vsource source 0 {vdd:.4f}", f"Vdrain drain 0 {vdd / 2:.4f}",
                  "Vgs source gate 0"]

    saved = vectors(kind)
    control = [
        "save " + " ".join(saved),
        f"dc Vgs 0 {vdd:.4f} {VGS_STEP}",
        f"wrdata gmid_{kind}.txt " + " ".join(saved),
    ]
    return KitDeck(title=f"gm/ID sweep {model}", corner=corner,
                   body="\n".join(lines), control="\n".join(control))


# ----------------------------------------------------------- reduction ----

def gmid_rows(vgs, ids, gm, gds, cgg_total, width_um):
    """Table rows of one device from its swept operating point."""
    arrays = [np.asarray(item, dtype=float) for item in (vgs, ids, gm, gds, cgg_total)]
    vgs, ids, gm, gds, cgg_total = arrays
    if vgs.ndim != 1 or vgs.size < 3 or any(item.shape != vgs.shape for item in arrays):
        raise MeasurementError("sweep vectors must be equal 1-D arrays of three or more points")
    if not all(np.all(np.isfinite(item)) for item in arrays):
        raise MeasurementError("sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise MeasurementError("VGS does not increase")
    if np.any(ids <= 0) or np.any(gm <= 0) or np.any(cgg_total <= 0) or np.any(gds <= 0):
        raise MeasurementError("ID, gm, gds and Cgg must be positive over the sweep")

    # Cross-check gm against the slope of ID
    slope = np.gradient(ids, vgs)
    conducting = ids > GM_CHECK_MIN * width_um
    conducting[[0, -1]] = False
    error = np.abs(slope[conducting] / gm[conducting] - 1)
    if error.size and error.max() > GM_TOLERANCE:
        raise MeasurementError(f"gm differs from the slope of ID by {100 * error.max():.1f} %")

    rows = []
    for index in range(vgs.size):
        rows.append([
            round(float(vgs[index]), 4),
            ids[index] / width_um,
            gm[index] / ids[index],
            gm[index] / (2 * np.pi * cgg_total[index]),
            cgg_total[index] * 1e15 / width_um,
            gm[index] / gds[index],
        ])
    return rows


def read_sweep(path, kind):
    """Rows of every length from one wrdata file."""
    names = [f"{index}:{name}" for index in range(len(LENGTHS_UM)) for name in QUANTITIES]
    table = read_table(path, names)
    vgs = table["time"]
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        value = {name: table[f"{index}:{name}"] for name in QUANTITIES}
        cgg_total = value["cgg"] + value["cgsol"] + value["cgdol"]
        try:
            device_rows = gmid_rows(vgs, value["ids"], value["gm"], value["gds"], cgg_total, WIDTH_UM)
        except MeasurementError as error:
            raise MeasurementError(f"{kind} L {length} um: {error}") from error
        rows += [[length] + row for row in device_rows]
    return rows
