# ----------------------------------------------------------------------------
# test_jitter_bench.py    jitter summation, edge choice and noise parsing
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import jitter_deck
from benches.jitter import STAGE_LIMIT_PS, switching_instants
from benches.jitter_check import edge_spread, read_raw, white_density
from measure.edges import MeasurementError
from measure.jitter import (band_integral, edge_rms, generator_totals, read_noise_spectrum, split_generator,
                            timing_variance, worst_edge)

GRID = np.logspace(4, 11, 71)


# ---------------------------------------------------------- integration ----

def test_flat_density_integrates_over_the_band():
    density = np.full(GRID.shape, 3e-16)
    assert band_integral(GRID, density, 1e4, 266e6) == pytest.approx(3e-16 * (266e6 - 1e4), rel=1e-9)


def test_flicker_density_integrates_to_a_logarithm():
    density = 2e-9 / GRID
    assert band_integral(GRID, density, 1e4, 266e6) == pytest.approx(2e-9 * np.log(266e6 / 1e4), rel=1e-9)


def test_band_edges_between_grid_points():
    density = np.full(GRID.shape, 1.0)
    assert band_integral(GRID, density, 1.5e6, 2.5e8) == pytest.approx(2.5e8 - 1.5e6, rel=1e-9)


def test_single_pole_density():
    corner = 1e8
    density = 1.0 / (1 + (GRID / corner) ** 2)
    exact = corner * (np.arctan(1e11 / corner) - np.arctan(1e4 / corner))
    assert band_integral(GRID, density, 1e4, 1e11) == pytest.approx(exact, rel=0.01)


def test_timing_variance_divides_by_slew_squared():
    volts = np.full(GRID.shape, 1e-8)
    slew = 2e10
    expected = 1e-16 * (266e6 - 1e4) / slew ** 2
    assert timing_variance(GRID, volts, slew, 1e4, 266e6) == pytest.approx(expected, rel=1e-9)
    assert timing_variance(GRID, volts, -slew, 1e4, 266e6) == pytest.approx(expected, rel=1e-9)


def test_band_outside_the_grid_fails():
    with pytest.raises(MeasurementError):
        band_integral(GRID, np.ones(GRID.shape), 1e3, 266e6)
    with pytest.raises(MeasurementError):
        band_integral(GRID, np.ones(GRID.shape), 1e4, 1e12)


def test_bad_density_fails():
    density = np.ones(GRID.shape)
    density[5] = np.nan
    with pytest.raises(MeasurementError):
        band_integral(GRID, density, 1e4, 266e6)
    with pytest.raises(MeasurementError):
        band_integral(GRID, np.zeros(GRID.shape), 1e4, 266e6)
    with pytest.raises(MeasurementError):
        timing_variance(GRID, np.ones(GRID.shape), 0.0, 1e4, 266e6)


# ------------------------------------------------------------ summation ----

def test_uncorrelated_cells_add_in_power():
    assert edge_rms([9e-26, 16e-26]) == pytest.approx(5e-13)


def test_summation_rejects_bad_variances():
    with pytest.raises(MeasurementError):
        edge_rms([])
    with pytest.raises(MeasurementError):
        edge_rms([1e-26, -1e-26])


@pytest.mark.parametrize("rise, fall, edge", [(1.3, 0.9, "rise"), (0.9, 1.3, "fall")])
def test_worse_edge_in_both_orders(rise, fall, edge):
    assert worst_edge({"rise": rise, "fall": fall}) == (edge, max(rise, fall))


def test_worse_edge_needs_both_edges():
    with pytest.raises(MeasurementError):
        worst_edge({"rise": 1.0})
    with pytest.raises(MeasurementError):
        worst_edge({"rise": 1.0, "fall": float("nan")})


# ------------------------------------------------------------- ngspice ----

def write_spectrum(path, freq, density):
    path.write_text("".join(f" {f:.8e}  {d:.8e}\n" for f, d in zip(freq, density)))
    return path


def test_spectrum_is_read(tmp_path):
    path = write_spectrum(tmp_path / "noise.txt", GRID, 1e-8 * np.ones(GRID.shape))
    freq, density = read_noise_spectrum(path, 1e4, 2e10)
    assert freq.size == GRID.size and density[0] == pytest.approx(1e-8)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_noise_spectrum(tmp_path / "absent.txt", 1e4, 2e10)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1e4 2e-8\n 1e5 nonsense\n")
    with pytest.raises(MeasurementError):
        read_noise_spectrum(path, 1e4, 1e5)


def test_short_or_empty_spectrum_fails(tmp_path):
    path = write_spectrum(tmp_path / "noise.txt", GRID[:30], 1e-8 * np.ones(30))
    with pytest.raises(MeasurementError):
        read_noise_spectrum(path, 1e4, 2e10)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MeasurementError):
        read_noise_spectrum(tmp_path / "empty.txt", 1e4, 2e10)


LOG = """
onoise_total = 5.000000e-04
onoise_total_n.xfine.xn1.nsg13_lv_nmos = 3.000000e-04
onoise_total_n.xfine.xn1.nsg13_lv_nmos_flicker = 0.000000e+00
onoise_total_n.xfine.xn1.nsg13_lv_nmos_flicker = 1.800000e-04
onoise_total_n.xfine.xn1.nsg13_lv_nmos_idid = 2.400000e-04
onoise_total_n.xrx.xp2.nsg13_lv_pmos = 4.000000e-04
onoise_total_n.xrx.xp2.nsg13_lv_pmos_idid = 4.000000e-04
"""


def test_generators_without_device_totals():
    total, generators = generator_totals(LOG)
    assert total == pytest.approx(5e-4)
    assert set(generators) == {"n.xfine.xn1.nsg13_lv_nmos_flicker", "n.xfine.xn1.nsg13_lv_nmos_idid",
                               "n.xrx.xp2.nsg13_lv_pmos_idid"}
    assert generators["n.xfine.xn1.nsg13_lv_nmos_flicker"] == pytest.approx(1.8e-4)


def test_generators_that_miss_the_total_fail():
    with pytest.raises(MeasurementError):
        generator_totals(LOG.replace("onoise_total = 5.000000e-04", "onoise_total = 1.000000e-03"))


def test_log_without_totals_fails():
    with pytest.raises(MeasurementError):
        generator_totals("No. of Data Rows : 71\n")
    with pytest.raises(MeasurementError):
        generator_totals(LOG.replace("4.000000e-04\nonoise_total_n.xrx.xp2.nsg13_lv_pmos_idid", "nan\nx"))


def test_generator_split():
    assert split_generator("n.xfine.xn1.nsg13_lv_nmos_flicker") == ("xfine", "flicker")
    assert split_generator("n.xcoarse.xa0.xn0.nsg13_lv_nmos_idid") == ("xcoarse", "thermal and shot")
    assert split_generator("r1_1overf") == ("r1_1overf", "flicker")


# ------------------------------------------------------------- instants ----

def ramp_wave(edges, time):
    """0 to 1.2 V waves, each stage toggling at its own time with a 40 ps ramp from the given level."""
    wave = {"time": time * 1e-12}
    for node, (start_high, cross) in edges.items():
        ramp = np.clip((time - cross + 20.0) / 40.0, 0.0, 1.0)
        wave[node] = 1.2 * (1 - ramp) if start_high else 1.2 * ramp
    return wave


def test_instants_alternate_and_give_slew():
    stages = [jitter_deck.Stage(node, "ck_rx") for node in "abcd"]
    time = np.arange(0.0, 1000.0, 0.5)
    wave = ramp_wave({"a": (True, 200.0), "b": (False, 260.0), "c": (True, 330.0), "d": (False, 420.0)}, time)
    instants = switching_instants(wave, stages, 100.0, rising=True, vdd=1.2)
    assert [entry["time_ps"] for entry in instants] == pytest.approx([200.0, 260.0, 330.0, 420.0], abs=0.01)
    assert instants[0]["slew_v_per_s"] == pytest.approx(1.2 / 40e-12, rel=1e-3)
    assert [entry["direction"] for entry in instants] == ["fall", "rise", "fall", "rise"]


def test_instants_fail_when_the_output_loses_polarity():
    stages = [jitter_deck.Stage(node, "ck_rx") for node in "abc"]
    time = np.arange(0.0, 1000.0, 0.5)
    wave = ramp_wave({"a": (True, 200.0), "b": (False, 260.0), "c": (True, 330.0)}, time)
    with pytest.raises(MeasurementError):
        switching_instants(wave, stages, 100.0, rising=True, vdd=1.2)


def test_instants_fail_on_a_missing_or_late_edge():
    stages = [jitter_deck.Stage("a", "ck_rx"), jitter_deck.Stage("b", "ck_rx")]
    time = np.arange(0.0, 2000.0, 0.5)
    wave = ramp_wave({"a": (True, 200.0), "b": (True, 260.0)}, time)
    with pytest.raises(MeasurementError):
        switching_instants(wave, stages, 100.0, rising=True, vdd=1.2)
    wave = ramp_wave({"a": (True, 200.0), "b": (False, 200.0 + STAGE_LIMIT_PS + 50.0)}, time)
    with pytest.raises(MeasurementError):
        switching_instants(wave, stages, 100.0, rising=True, vdd=1.2)


# --------------------------------------------------------------- probes ----

CELL = """* a cell
.subckt inv2 A Y VDD VSS
+ K=1
XP1 n1 A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 n1 A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP2 Y n1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 Y n1 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends inv2
"""


def test_probe_brings_out_an_internal_node():
    text = jitter_deck.probe_subckt(CELL, "inv2", ["n1"])
    assert text.splitlines()[0] == ".subckt inv2_probe A Y VDD VSS n1 K=1"
    assert text.rstrip().endswith(".ends inv2_probe")
    assert "XN2 Y n1 VSS VSS" in text


def test_probe_of_an_absent_node_fails():
    with pytest.raises(ValueError):
        jitter_deck.probe_subckt(CELL, "inv2", ["mid"])
    with pytest.raises(ValueError):
        jitter_deck.probe_subckt(CELL, "inv3", ["n1"])


def test_path_at_coarse_two():
    nodes = [stage.node for stage in jitter_deck.path_stages(2)]
    assert nodes[3:10] == ["s_in", "c_e2", "c_a2", "c_r2", "c_a1", "c_r1", "c_a0"]
    assert nodes[-4:] == ["s_out", "b_n1", "b_n2", "dqs_dly"]
    assert len(nodes) % 2 == 0


# ---------------------------------------------------------------- batch ----

def test_switched_holds_short_every_node_but_the_sources():
    text = jitter_deck.switched_holds(["rx_amp", "dqs_sp", "s_out", "dqs_sn"])
    assert text.splitlines() == ["Lhold_rx_amp rx_amp hold_rx_amp 1e-15", "Vhold_rx_amp hold_rx_amp VSS DC 0",
                                 "Lhold_s_out s_out hold_s_out 1e-15", "Vhold_s_out hold_s_out VSS DC 0"]


def test_batch_frees_only_its_own_nodes():
    runs = [("rx_amp", "a.txt", {"dqs_sp": 0.9, "rx_amp": 0.7, "s_out": 1.2}, {"rx_amp"}),
            ("s_out", "b.txt", {"dqs_sp": 0.3, "rx_amp": 0.1, "s_out": 0.6}, {"s_out"})]
    lines = jitter_deck.noise_batch_control(runs).splitlines()
    second = lines.index("alter vdqsp dc = 0.3")
    first, later = lines[:second], lines[second:]
    assert "alter lhold_rx_amp = 1e+09" in first and "alter lhold_s_out = 1e-15" in first
    assert "alter lhold_rx_amp = 1e-15" in later and "alter lhold_s_out = 1e+09" in later
    assert "alter vhold_s_out dc = 0.6" in later
    assert [line for line in lines if line.startswith("noise ")][1].startswith("noise v(s_out) Vdqsp dec 10")
    assert "setplot noise3" in later and "wrdata b.txt onoise_spectrum" in later and "setplot noise4" in later
    assert later.index("setplot noise3") < later.index("wrdata b.txt onoise_spectrum") < later.index("setplot noise4")


def test_batch_log_splits_at_the_markers():
    log = "\n".join(["header", jitter_deck.batch_marker(0), "onoise_total = 1", jitter_deck.batch_marker(1),
                      "onoise_total = 2", ""])
    first, second = jitter_deck.split_batch_log(log, 2)
    assert "onoise_total = 1" in first and "onoise_total = 2" not in first
    assert "onoise_total = 2" in second


def test_batch_log_with_a_missing_or_repeated_marker_fails():
    marker = jitter_deck.batch_marker
    with pytest.raises(ValueError):
        jitter_deck.split_batch_log(f"{marker(0)}\n", 2)
    with pytest.raises(ValueError):
        jitter_deck.split_batch_log(f"{marker(0)}\n{marker(0)}\n{marker(1)}\n", 2)
    with pytest.raises(ValueError):
        jitter_deck.split_batch_log(f"{marker(1)}\n{marker(0)}\n", 2)


# ---------------------------------------------------------------- check ----

RAW = """Title: * check
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xbuf.xn1.nsg13_lv_nmos\tvoltage-density
\t2\tonoise_n.xbuf.xn1.nsg13_lv_nmos_flicker\tvoltage-density
\t3\tonoise_n.xbuf.xn1.nsg13_lv_nmos_idid\tvoltage-density
\t4\tonoise_r1\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1e4
\t5e-8
\t4e-8
\t3e-8
\t0
\t5e-8
 1\t1e5
\t5e-9
\t3e-9
\t4e-9
\t0
\t5e-9
"""


def test_white_density_leaves_out_flicker_and_device_totals(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    freq, white = white_density(*read_raw(path))
    assert freq == pytest.approx([1e4, 1e5])
    assert white == pytest.approx([3e-8, 4e-9])


def test_garbled_or_short_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t4e-9\n", "\tjunk\n"))
    with pytest.raises(MeasurementError):
        read_raw(path)
    path.write_text(RAW.rsplit("\t", 1)[0])
    with pytest.raises(MeasurementError):
        read_raw(path)
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "absent.raw")


def test_white_density_that_misses_the_total_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5e-9\n", "\t9e-9\n"))
    with pytest.raises(MeasurementError):
        white_density(*read_raw(path))


def test_edge_spread_finds_a_known_jitter():
    rng = np.random.default_rng(3)
    period = 1875.0
    starts = 500.3 + period * np.arange(60)
    time = np.arange(0.0, starts[-1] + period, 0.25)
    source = np.zeros(time.shape)
    output = np.zeros(time.shape)
    rise_delay = 300.0 + rng.normal(0.0, 2.0, starts.size)
    fall_delay = 320.0 + rng.normal(0.0, 0.5, starts.size)
    for start, rise, fall in zip(starts, rise_delay, fall_delay):
        source += np.clip((time - start) / 100.0, 0, 1) - np.clip((time - start - period / 2) / 100.0, 0, 1)
        output += np.clip((time - start - rise) / 20.0, 0, 1) - np.clip((time - start - period / 2 - fall) / 20.0, 0, 1)
    wave = {"time": time * 1e-12, "src": 1.2 * source, "end": 1.2 * output}
    spread = edge_spread(wave, 1.2, inverts=False)
    assert spread["rise"]["rms_s"] == pytest.approx(np.std(rise_delay[3:], ddof=1) * 1e-12, rel=0.05)
    assert spread["fall"]["rms_s"] == pytest.approx(np.std(fall_delay[3:], ddof=1) * 1e-12, rel=0.05)
    assert spread["rise"]["rms_s"] > 2 * spread["fall"]["rms_s"]
