# ----------------------------------------------------------------------------
# test_wake_bench.py    wake bench measures on synthetic reads
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import wake
from benchlib import SimulationError
from benchlib.corner import Corner
from measure.edges import MeasurementError

VDD = 1.2
STEP_PS = 0.5
RECEIVER = {"rise": 150.0, "fall": 140.0}
BUFFER = {"rise": 80.0, "fall": 70.0}


def square(time_ps, edges):
    """A full-swing wave that starts low and toggles at each (time ps, level) edge, 20 ps ramps."""
    wave = np.zeros_like(time_ps)
    for at, level in edges:
        ramp = np.clip((time_ps - at) / 20.0 + 0.5, 0.0, 1.0)
        wave = np.where(time_ps >= at - 10.0, (1 - ramp) * wave + ramp * level * VDD, wave)
    return wave


def pad_edges():
    """Rising and falling pad edges of both reads (ps)."""
    found = []
    for read in wake.reads():
        for cycle in range(wake.CYCLES):
            rise = (read.first_rise + cycle * wake.PERIOD_NS) * 1e3
            found.append([(rise, "rise"), (rise + wake.PERIOD_NS * 500, "fall")])
    return found


def synthetic(first_extra, second_extra, base=(600.0, 550.0), step=(5.0, 6.0), lead_ps=None):
    """Waves of a read pair: the nth edge of each read delayed by base plus extra[edge][n] (ps)."""
    first, second = wake.reads()
    time = np.arange(0.0, (second.end + 1.5) * 1e3, STEP_PS)
    pad_on, out_on, rx_on, copy_on = [], [], [], []
    for index, read in enumerate((first, second)):
        extra = first_extra if index == 0 else second_extra
        for cycle in range(wake.CYCLES):
            rise = (read.first_rise + cycle * wake.PERIOD_NS) * 1e3
            fall = rise + wake.PERIOD_NS * 500
            pad_on += [(rise, 1), (fall, 0)]
            out_rise = rise + base[0] + index * step[0] + extra["rise"][cycle]
            out_fall = fall + base[1] + index * step[1] + extra["fall"][cycle]
            out_on += [(out_rise, 1), (out_fall, 0)]
            rx_on += [(rise + RECEIVER["rise"], 1), (fall + RECEIVER["fall"], 0)]
            copy_on += [(out_rise - BUFFER["rise"], 0), (out_fall - BUFFER["fall"], 1)]
    pad = square(time, sorted(pad_on))
    out = square(time, sorted(out_on))
    rx = square(time, sorted(rx_on))
    copy = VDD - square(time, sorted((at, 1 - level) for at, level in copy_on))
    lead = wake.GATE_LEAD_NS * 1e3 if lead_ps is None else lead_ps
    gates = [(read.first_rise * 1e3 - lead, 1) for read in (first, second)]
    gates += [((read.postamble + wake.PERIOD_NS / 4) * 1e3, 0) for read in (first, second)]
    enable = square(time, sorted(gates))
    return {"time": time * 1e-12, "p": pad, "n": VDD - pad, "en": enable, "out": out, "rx": rx,
            "copy": copy}


def flat():
    return {"rise": [0.0] * wake.CYCLES, "fall": [0.0] * wake.CYCLES}


# ------------------------------------------------------------- figures ----

def test_late_first_rising_edge_known_answer():
    late = flat()
    late["rise"] = [15.0, 0.0, 0.0, 0.0]
    values = wake.figures(synthetic(late, flat()), VDD)
    assert values["first_rise_ps"] == pytest.approx(15.0, abs=0.2)
    assert values["first_fall_ps"] == pytest.approx(0.0, abs=0.2)
    assert values["step_rise_ps"] == pytest.approx(5.0, abs=0.2)
    assert values["step_fall_ps"] == pytest.approx(6.0, abs=0.2)
    assert values["first_edge_steps"] == pytest.approx(3.0, abs=0.05)
    assert values["insertion_rise_ps"] == pytest.approx(600.0, abs=0.2)
    assert values["insertion_fall_ps"] == pytest.approx(550.0, abs=0.2)


def test_receiver_and_buffer_delays_known_answer():
    values = wake.figures(synthetic(flat(), flat()), VDD)
    for edge in ("rise", "fall"):
        assert values[f"receiver_{edge}_ps"] == pytest.approx(RECEIVER[edge], abs=0.2)
        assert values[f"buffer_{edge}_ps"] == pytest.approx(BUFFER[edge], abs=0.2)


def test_missing_copy_edge_fails():
    wave = synthetic(flat(), flat())
    wave["copy"] = np.full_like(wave["copy"], VDD)
    with pytest.raises(MeasurementError):
        wake.figures(wave, VDD)


def test_early_first_edge_keeps_its_sign():
    early = flat()
    early["fall"] = [-12.0, 0.0, 0.0, 0.0]
    values = wake.figures(synthetic(early, flat()), VDD)
    assert values["first_fall_ps"] == pytest.approx(-12.0, abs=0.2)
    assert values["first_edge_steps"] == pytest.approx(2.0, abs=0.05)


def test_first_edge_is_held_against_the_third():
    shifted = flat()
    shifted["rise"] = [0.0, 0.0, 10.0, 10.0]
    values = wake.figures(synthetic(shifted, flat(), step=(20.0, 6.0)), VDD)
    assert values["first_rise_ps"] == pytest.approx(-10.0, abs=0.2)
    assert values["step_rise_ps"] == pytest.approx(10.0, abs=0.2)


@pytest.mark.parametrize("rise, fall, worst", [(10.0, 3.0, 2.0), (3.0, 18.0, 3.0)])
def test_worst_edge_in_both_orders(rise, fall, worst):
    late = flat()
    late["rise"] = [rise, 0.0, 0.0, 0.0]
    late["fall"] = [fall, 0.0, 0.0, 0.0]
    assert wake.figures(synthetic(late, flat()), VDD)["first_edge_steps"] == pytest.approx(worst, abs=0.05)


def test_second_read_after_the_gap():
    late = flat()
    late["rise"] = [7.5, 0.0, 0.0, 0.0]
    values = wake.figures(synthetic(flat(), late), VDD)
    assert values["gap_rise_ps"] == pytest.approx(7.5, abs=0.2)
    assert values["gap_edge_steps"] == pytest.approx(1.5, abs=0.05)
    assert values["first_edge_steps"] == pytest.approx(0.0, abs=0.05)


def test_gate_lead_known_answer():
    values = wake.figures(synthetic(flat(), flat(), lead_ps=700.0), VDD)
    assert values["gate_lead_ps"] == pytest.approx(700.0, abs=0.5)


def test_step_that_does_not_lengthen_fails():
    with pytest.raises(MeasurementError):
        wake.figures(synthetic(flat(), flat(), step=(-1.0, 6.0)), VDD)


def test_missing_output_edge_fails():
    wave = synthetic(flat(), flat())
    first = wake.reads()[0]
    cut = wave["time"] * 1e12 > (first.first_rise + 2 * wake.PERIOD_NS) * 1e3
    wave["out"] = np.where(cut, wave["out"][np.argmax(cut) - 1], wave["out"])
    with pytest.raises(MeasurementError):
        wake.figures(wave, VDD)


def test_missing_gate_fails():
    wave = synthetic(flat(), flat())
    wave["en"] = np.zeros_like(wave["en"])
    with pytest.raises(MeasurementError):
        wake.figures(wave, VDD)


# --------------------------------------------------------------- cases ----

def corner(name, vdd, temp, header):
    return Corner(name=name, process=name, vdd=vdd, temp=temp, wire=1.0, seed="", header=header,
                  netlist=None, workdir=header.parent)


def test_cases_cross_supply_and_temperature(tmp_path):
    typical = wake.cases(corner("tt", 1.2, 25, tmp_path / "h"))
    assert list(typical) == ["corner", "cold_low", "cold_high", "hot_low", "hot_high"]
    slow = wake.cases(corner("ss", 1.14, 105, tmp_path / "h"))
    assert list(slow) == ["corner", "cold_low", "cold_high", "hot_high"]
    assert slow["cold_low"] == (1.14, -40)


def test_header_takes_the_crossing(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.lib models mos_ss\n.temp 105\n.param vdd=1.14\n.param wire=1.1\n")
    written = wake.header_at(corner("ss", 1.14, 105, header), 1.26, -40, tmp_path / "out.spice").read_text()
    assert ".temp -40\n" in written and ".param vdd=1.26\n" in written
    assert ".lib models mos_ss" in written and ".param wire=1.1" in written


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param vdd=1.14\n")
    with pytest.raises(SimulationError):
        wake.header_at(corner("ss", 1.14, 105, header), 1.26, -40, tmp_path / "out.spice")
