# ----------------------------------------------------------------------------
# test_fine_line_layout.py    placement rules of the drawn fine line
# ----------------------------------------------------------------------------
import gdstk
import pytest

from layout import fine_line as fl


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "fine_line.gds"
    drawing = fl.Drawing("fine_line")
    fl.draw_units(drawing)
    fl.draw_buses(drawing)
    fl.draw_inverters(drawing)
    library = gdstk.Library("fine_line", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    library.write_gds(path)
    return gdstk.read_gds(path).cells[0]


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def test_one_well_per_unit_and_one_for_the_pair(cell):
    wells = shapes(cell, fl.NWELL)
    unit_wells = [box for box in wells if box[1][0] * 1000 < fl.ARRAY_END]
    assert len(unit_wells) == fl.UNITS
    assert len(wells) == fl.UNITS + 1


def test_well_clears_both_strips():
    assert fl.WELL_X[0] - (fl.STRIP_X + fl.PAD) >= 310
    assert fl.UNIT_PITCH + fl.STRIP_X - fl.WELL_X[1] >= 310


def test_pmos_switch_level_with_the_nmos_switch():
    link_y, in_y = fl.IN_PADS[-2], fl.IN_PADS[-1]
    _, _, _, low, high = fl.IN_ROWS[-1]
    assert link_y < low < high < in_y
    assert fl.WELL_Y[0] < link_y - fl.PAD // 2 and in_y + fl.PAD // 2 + 310 <= fl.WELL_Y[1]


def test_complement_line_ends_below_the_in_bus():
    _, _, _, low, high = fl.IN_ROWS[-1]
    top = (low + high) // 2 + fl.CONT_SIZE // 2 + fl.ENDCAP
    assert top < fl.IN_PADS[-1] - 100


def test_fine_pad_clear_of_the_node_link():
    link_bottom = fl.IN_PADS[-2] - fl.CONT_SIZE // 2
    fine_top = fl.FINE_IN_PAD + fl.CONT_IN_POLY + fl.CONT_SIZE + fl.ENDCAP
    assert link_bottom - fine_top >= fl.METAL1_SPACE
