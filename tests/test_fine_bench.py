# ----------------------------------------------------------------------------
# test_fine_bench.py    fine bench slots, deck text and figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import fine_deck
from benches.fine import figures
from measure.edges import MeasurementError

UNITS = {"00": 4.2, "01": 4.6, "10": 5.0, "11": 5.5}
STEP  = 80.0


def results(fall_offset=0.0, fall_unit=0.0, step=STEP):
    """Trim results whose trim 10 spans exactly one coarse step on both edges."""
    table = {}
    for trim, unit in UNITS.items():
        base = 300.0
        table[trim] = {
            "coarse_rise": [base, base + step],
            "coarse_fall": [base + fall_offset, base + fall_offset + step],
            "fine_rise": list(base + unit * np.arange(21)),
            "fine_fall": list(base + fall_offset + (unit + fall_unit) * np.arange(21)),
        }
    return table


# ----------------------------------------------------------------- slots ----

def test_split_known_answer():
    rise = np.arange(len(fine_deck.CODES), dtype=float) * 10.0
    fall = rise + 1.0
    parts = fine_deck.split(rise, fall)
    # Slot 0 is the warm-up, slot 1 coarse 1, slots 2 on the fine sweep
    assert parts["coarse_rise"] == [20.0, 10.0]
    assert parts["coarse_fall"] == [21.0, 11.0]
    assert parts["fine_rise"] == list(rise[2:])
    assert len(parts["fine_fall"]) == 21
    assert parts["fine_fall"][0] == 21.0


def test_codes_step_every_fine_code_at_coarse_zero():
    assert fine_deck.CODES[1] == (1, 0)
    assert fine_deck.CODES[2:] == [(0, fine) for fine in range(21)]


@pytest.mark.parametrize("size", [0, len(fine_deck.CODES) - 1, len(fine_deck.CODES) + 1])
def test_split_wrong_count_fails(size):
    with pytest.raises(ValueError):
        fine_deck.split(np.ones(size), np.ones(len(fine_deck.CODES)))


# ------------------------------------------------------------------ deck ----

def test_stages_chain_to_the_tap():
    text = fine_deck.coarse_stages("bus", "tap")
    assert "XE0 e0 bus SEL0 VDD VSS sg13g2_nand2_1" in text
    assert "XE15 e15 bus SEL15 VDD VSS sg13g2_nand2_1" in text
    assert "XA0 a0 r1 e0 VDD VSS sg13g2_nand2_2" in text
    assert "XB0 tap a0 VDD VSS sg13g2_inv_4" in text
    assert "XB1 r1 a1 VDD VDD VSS sg13g2_nand2_2" in text
    assert "XA2 a2 VDD e2 VDD VSS sg13g2_nand2_2" in text
    assert "XA1 a1 r2 e1 VDD VSS sg13g2_nand2_2" in text
    assert text.count("sg13g2_nand2_2") == 5


def test_fine_instance_port_order():
    words = fine_deck.fine_instance("tap", "out").split()
    assert words[1] == "tap"
    assert words[2:22] == [f"FINE{unit}" for unit in range(20)]
    assert words[22:] == ["TRIM0", "TRIM1", "out", "VDD", "VSS", "fine_line"]


# --------------------------------------------------------------- figures ----

def test_figures_known_answer():
    values = figures(results())
    assert values["trim_chosen"] == 2
    assert values["range_ratio"] == pytest.approx(1.0)
    assert values["range_ratio_trim00"] == pytest.approx(16 * 4.2 / STEP)
    assert values["range_ratio_trim11"] == pytest.approx(16 * 5.5 / STEP)
    assert values["coarse_step_rise_ps"] == pytest.approx(STEP)
    assert values["coarse_step_fall_ps"] == pytest.approx(STEP)
    assert values["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["fine_step_max_ps"] == pytest.approx(5.0)


def test_figures_slow_coarse_step():
    values = figures(results(step=2 * STEP))
    assert values["trim_chosen"] == 3
    assert values["range_ratio"] == pytest.approx(16 * 5.5 / (2 * STEP))


def test_figures_take_the_worse_edge_in_both_orders():
    # A falling unit 0.3 ps off moves the mean by 0.15 ps, so trim 10 stays
    wide_fall = figures(results(fall_unit=0.3))
    narrow_fall = figures(results(fall_unit=-0.3))
    assert wide_fall["trim_chosen"] == narrow_fall["trim_chosen"] == 2
    assert wide_fall["range_ratio"] == pytest.approx(16 * 5.3 / STEP)
    assert narrow_fall["range_ratio"] == pytest.approx(16 * 4.7 / STEP)
    assert wide_fall["range_ratio_rise"] == pytest.approx(1.0)
    assert narrow_fall["range_ratio_fall"] == pytest.approx(16 * 4.7 / STEP)


def test_figures_offset_edge_keeps_its_own_step():
    # A falling edge 12 ps late throughout moves no step
    values = figures(results(fall_offset=12.0))
    assert values["range_ratio"] == pytest.approx(1.0)
    assert values["coarse_step_fall_ps"] == pytest.approx(STEP)


def test_figures_dnl_of_either_edge_at_the_kept_trim():
    for edge in ("rise", "fall"):
        uneven = results()
        sweep = np.array(uneven["10"][f"fine_{edge}"])
        sweep[7:] += 2.5
        uneven["10"][f"fine_{edge}"] = list(sweep)
        values = figures(uneven)
        lsb = (20 * 5.0 + 2.5) / 20
        assert values["dnl_lsb"] == pytest.approx((5.0 + 2.5) / lsb - 1.0)
        assert values[f"dnl_{edge}_lsb"] == pytest.approx(values["dnl_lsb"])
    # An uneven sweep at a trim that is not kept does not count
    other = results()
    other["00"]["fine_rise"][7] += 3.0
    assert figures(other)["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_figures_missing_trim_fails():
    partial = results()
    del partial["01"]
    with pytest.raises(MeasurementError):
        figures(partial)


def test_figures_garbled_input_fails():
    garbled = results()
    garbled["10"]["fine_fall"][5] = float("nan")
    with pytest.raises(MeasurementError):
        figures(garbled)
    short = results()
    short["11"]["fine_rise"] = short["11"]["fine_rise"][:10]
    with pytest.raises(MeasurementError):
        figures(short)
    reversed_step = results()
    reversed_step["00"]["coarse_rise"] = reversed_step["00"]["coarse_rise"][::-1]
    with pytest.raises(MeasurementError):
        figures(reversed_step)
