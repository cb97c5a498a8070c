# ----------------------------------------------------------------------------
# rtl.py    dll_ctrl sources with the kit's cell models
# ----------------------------------------------------------------------------
import os
from pathlib import Path

from benchlib.corner import ROOT

RTL = ROOT / "rtl"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"


def cell_models():
    """The kit's Verilog models of its standard cells; a missing file raises."""
    files = [CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise RuntimeError(f"the kit's cell model {path} does not exist")
    return files


def rtl_sources():
    """Every RTL file of the project, then the cell models its clock gates need."""
    return sorted(RTL.glob("*.sv")) + cell_models()
