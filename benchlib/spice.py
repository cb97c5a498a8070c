# ----------------------------------------------------------------------------
# spice.py    deck text, ngspice runs, wrdata tables
# ----------------------------------------------------------------------------
import os
import re
import resource
import signal
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benchlib.corner import ROOT, LEAF_CELLS

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

# ngspice prints these for a deck it could not run as written
FATAL = re.compile(
    r"^(Error|ERROR)\b|error:|Fatal|could not find a valid modelname|unknown subckt|"
    r"Unable to find definition|no such vector|simulation\(s\) aborted|"
    r"Timestep too small|doAnalyses: ",
    re.MULTILINE,
)

# A singular matrix in the operating point is fatal unless gmin or source
# stepping then completed and an analysis went on to write its data rows.
# KLU prints it on the loop deck and recovers.
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
STEPPING = re.compile(r"(gmin|source) stepping (completed|failed)", re.IGNORECASE)
DATA_ROWS = re.compile(r"^No\. of Data Rows : [1-9]", re.MULTILINE)


# A d_cosim instance whose simulator did not start; ngspice only warns and
# runs on with every logic output low
COSIM_FAILED = re.compile(
    r"Unable to open input file|mismatched XSPICE/co-simulator|d_cosim failed|Cannot open shared library",
)
SIM_ARGS = re.compile(r"\bsim_args\s*=\s*\[\s*\"([^\"]*)\"", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def include(path):
    """An .include line. ngspice reads a quoted path whole, so it may hold spaces."""
    return f'.include "{path}"'


def defined_cells(corner):
    """Subcircuits a deck already gets, from the signoff netlist or from spice/ outside it."""
    if corner.netlist is None:
        return {cell for cell in LEAF_CELLS if (ROOT / "spice" / f"{cell}.spice").exists()}
    text = Path(corner.netlist).read_text().lower()
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE))


def missing_cells(corner, cells):
    """Cells of a bench that the deck lacks and spice/ holds, in their given order.

    Under signoff the netlist holds the bench's cells, and an extracted fine
    line there must not be shadowed by its schematic.
    """
    defined = defined_cells(corner)
    return [cell for cell in cells if cell not in defined and (ROOT / "spice" / f"{cell}.spice").exists()]


@dataclass
class Deck:
    """One ngspice deck: corner header, kit cells, project cells, bench body."""

    title: str
    corner: object
    body: str
    control: str
    hierarchy: list = field(default_factory=list)
    options: str = "method=trap"
    project_cells: bool = True
    links: dict = field(default_factory=dict)   # name in the run folder: file it points to

    def text(self):
        lines = [f"* {self.title}", include(self.corner.header), include(STDCELLS)]

        # Leaf cells from signoff, or from spice/ outside it
        if self.project_cells:
            if self.corner.netlist is not None:
                lines.append(include(self.corner.netlist))
            else:
                lines += [include(ROOT / "spice" / f"{cell}.spice") for cell in LEAF_CELLS
                          if (ROOT / "spice" / f"{cell}.spice").exists()]
            lines += [include(ROOT / "spice" / f"{name}.spice") for name in self.hierarchy]
        lines.append(f".option {self.options}")
        lines.append(self.body.rstrip())
        lines.append(".control")
        lines.append("set num_threads=1")
        lines.append(self.control.rstrip())
        lines.append(".endc")
        lines.append(".end")
        return "\n".join(lines) + "\n"


def _environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(PDK_ROOT)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("HOME", "/tmp")
    return env


def place_spiceinit(workdir):
    """Put the kit's .spiceinit in workdir, whole at every instant.

    Decks run side by side in one folder. A plain copy there once let an
    ngspice start read a half-written file, load no device models and stop.
    """
    target = Path(workdir) / ".spiceinit"
    text = SPICEINIT.read_bytes()
    if target.exists() and target.read_bytes() == text:
        return
    partial = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_bytes(text)
    os.replace(partial, target)


def place_link(workdir, name, target):
    """A link named name in workdir to target, replaced whole if it points elsewhere."""
    link = Path(workdir) / name
    target = Path(target).resolve()
    if link.is_symlink() and Path(os.readlink(link)) == target:
        return
    partial = link.with_name(f".{name}.{os.getpid()}.{threading.get_ident()}")
    partial.unlink(missing_ok=True)
    partial.symlink_to(target)
    os.replace(partial, link)


def cosim_problem(text, workdir):
    """Why a d_cosim image of a deck would not open in workdir, else None.

    ngspice lowercases the deck, sim_args included, so the path is checked
    as ngspice will open it.
    """
    for written in SIM_ARGS.findall(text):
        read = written.lower()
        path = Path(read) if Path(read).is_absolute() else Path(workdir) / read
        if path.is_file() and os.access(path, os.R_OK):
            continue
        lowered = f" (the deck gives '{written}', which ngspice lowercases)" if read != written else ""
        state = "is not a readable file" if path.exists() else "does not exist"
        if path.is_symlink():
            state = f"links to {os.readlink(path)}, which {state}"
        return f"the co-simulator cannot start: in {workdir}, its image '{read}'{lowered} {state}"
    return None


def _watched(command, workdir, log, timeout, stop_on):
    """Run ngspice, and kill it at the first output line that matches stop_on."""
    lines = []
    found = []
    with subprocess.Popen(command, cwd=workdir, env=_environment(), stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, start_new_session=True) as process:
        def stop(reason):
            found.append(reason)
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(timeout, stop, [None])
        timer.start()
        try:
            for line in process.stdout:
                lines.append(line)
                if not found and stop_on.search(line):
                    stop(line.strip())
        finally:
            timer.cancel()
            process.wait()
    log.write_text("".join(lines))
    return process.returncode, "".join(lines), found[0] if found else False


def run_deck(deck, name, workdir=None, timeout=3600, stop_on=None):
    """Run a deck in batch mode. Returns the log text; raises on any failure.

    With stop_on, a regular expression, the run is stopped at the first
    output line that matches it, and that line is the error.
    """
    workdir = Path(workdir or deck.corner.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    place_spiceinit(workdir)
    for link, target in deck.links.items():
        place_link(workdir, link, target)
    path = workdir / f"{name}.sp"
    text = deck.text()
    path.write_text(text)
    log = workdir / f"{name}.log"
    problem = cosim_problem(text, workdir)
    if problem:
        raise SimulationError(f"{name}: {problem}")
    command = ["ngspice", "-b", path.name]

    if stop_on is not None:
        returncode, output, stopped = _watched(command, workdir, log, timeout, stop_on)
        if stopped is None:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s")
        if stopped:
            raise SimulationError(f"{name}: stopped at once, ngspice printed '{stopped}', see {log}")
    else:
        try:
            result = subprocess.run(
                command, cwd=workdir, env=_environment(),
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout,
            )
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
        log.write_text(result.stdout)
        returncode, output = result.returncode, result.stdout
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {returncode}, see {log}")
    fatal = fatal_message(output)
    if fatal:
        raise SimulationError(f"{name}: ngspice reported '{fatal}', see {log}")
    return output


def fatal_message(log_text):
    """The first message in a log that shows the deck did not run as written, else None."""
    fatal = FATAL.search(log_text)
    if fatal:
        return fatal.group(0)
    for singular in SINGULAR.finditer(log_text):
        steps = list(STEPPING.finditer(log_text, singular.end()))
        if not steps:
            return "singular matrix with no gmin or source stepping after it"
        if steps[-1].group(2).lower() == "failed":
            return f"singular matrix, then {steps[-1].group(0)}"
        if not DATA_ROWS.search(log_text, steps[-1].end()):
            return "singular matrix, and no analysis went on after the stepping"
    return None


def measures(log_text, names):
    """Values of .meas results; a measure that failed or is missing raises."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError(f"measure {name} found nothing")
        values[name] = float(match.group(1))
    return values


def read_table(path, columns):
    """Read an ngspice wrdata file. Each vector is written as a (time, value) pair."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    table = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, 2 * index + 1]
    return table


def emit(name, value, digits=4):
    """Print a figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)
    sys.stdout.flush()


def cpu_minutes():
    """User and system CPU of this bench and every simulator it ran, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60
