# ----------------------------------------------------------------------------
# test_line_tables.py    committed line-bench copy tables
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from model.table import Code, CopyTable

CASES = Path(__file__).parent / "cases"
TABLES = {"tt": "copy_table_tt_line.json", "ss": "copy_table_ss.json", "ff": "copy_table_ff.json"}


@pytest.mark.parametrize("corner", sorted(TABLES))
def test_table_loads_for_the_model(corner):
    path = CASES / TABLES[corner]
    data = json.loads(path.read_text())
    assert data["generated_by"].startswith(f"benches/line.py --corner {corner}")
    table = CopyTable.load(path)
    assert table.corner == corner
    assert table.trims == ("00", "01", "10", "11")
    for edge in ("rise", "fall"):
        coarse = np.array(data["coarse"]["01"][edge])
        assert np.all(np.diff(coarse) > 0)
        assert table.delay(Code(0, 0, 1), edge) == pytest.approx(coarse[0])
