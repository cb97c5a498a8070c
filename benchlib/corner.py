# ----------------------------------------------------------------------------
# corner.py    corner settings from signoff or from the limits file
# ----------------------------------------------------------------------------
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "strobe_dll.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

LEAF_CELLS = ["ck_rx", "coarse_line", "fine_line", "bbpd", "div8", "out_buf", "bus_load"]


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    wire: float
    seed: str
    header: Path
    netlist: Path | None
    workdir: Path
    params: dict = field(default_factory=dict)

    @property
    def under_signoff(self):
        return self.netlist is not None and "SIGNOFF_DIR" in os.environ


def lib_line(path, section):
    """A .lib line of a kit model file.

    ngspice reads a .lib path only up to its first space, quoted or not, so
    a path with one fails here rather than in the run.
    """
    if re.search(r"\s", str(path)):
        raise RuntimeError(f"ngspice cannot read the .lib path {path}, because it holds a space")
    return f".lib {path} {section}"


def _need(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise RuntimeError(f"environment variable {name} is not set")
    return value


def corner_from_env():
    """The corner that signoff set for this command bench."""
    return Corner(
        name=_need("SIGNOFF_CORNER"),
        process=_need("SIGNOFF_PROCESS"),
        vdd=float(_need("SIGNOFF_VDD")),
        temp=float(_need("SIGNOFF_TEMP")),
        wire=float(_need("SIGNOFF_WIRE")),
        seed=os.environ.get("SIGNOFF_SEED", ""),
        header=Path(_need("SIGNOFF_HEADER")),
        netlist=Path(_need("SIGNOFF_NETLIST")),
        workdir=Path(_need("SIGNOFF_DIR")),
    )


def _corner_table():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {entry["name"]: entry for entry in limits["corner"]}


CORNERS = tuple(_corner_table())


def standalone_corner(name, workdir):
    """A corner for runs outside signoff (sweeps, design decks), from the limits file."""
    table = _corner_table()
    if name not in table:
        raise KeyError(f"corner {name} is not in {LIMITS.name}")
    entry = table[name]
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    process = entry["process"]
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    hbt = entry.get("hbt", "typ")
    wire = entry.get("params", {}).get("wire", 1.0)

    # Header as signoff writes it
    header = workdir / "header.spice"
    header.write_text(
        f"* {name}\n"
        f"{lib_line(MODELS / 'cornerMOSlv.lib', f'mos_{process}')}\n"
        f"{lib_line(MODELS / 'cornerMOShv.lib', f'mos_{process}')}\n"
        f"{lib_line(MODELS / 'cornerRES.lib', f'res_{res}')}\n"
        f"{lib_line(MODELS / 'cornerCAP.lib', f'cap_{cap}')}\n"
        f"{lib_line(MODELS / 'cornerHBT.lib', f'hbt_{hbt}')}\n"
        f"{lib_line(MODELS / 'cornerDIO.lib', f'dio_{process}')}\n"
        f'.include "{MODELS / "sg13g2_bondpad.lib"}"\n'
        f".option seed=1\n"
        f".temp {entry['temp']}\n"
        f".param vdd={entry['vdd']}\n"
        f".param wire={wire}\n"
    )
    return Corner(
        name=name, process=process, vdd=float(entry["vdd"]), temp=float(entry["temp"]),
        wire=float(wire), seed="", header=header, netlist=None, workdir=workdir,
    )


def parallel_runs():
    """ngspice runs a bench may start at once.

    signoff gives each command bench one core and counts none of the runs
    that a bench starts itself, so under signoff a bench runs its decks one
    at a time. By hand it may use every core of its affinity.
    """
    if os.environ.get("SIGNOFF_DIR"):
        return 1
    return max(len(os.sched_getaffinity(0)), 1)


def bench_corner(name, workdir):
    """The named corner for a run by hand, else the one signoff set."""
    if name:
        return standalone_corner(name, Path(workdir) / name)
    return corner_from_env()
