# ----------------------------------------------------------------------------
# test_lanes_bench.py    lanes bench measurements and decks
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import lanes, lanes_deck
from benches.lanes import (BLOCKS, block_shares, bracket, burst_delays, coarse_step_at, crosstalk, crosstalk_plan,
                           edge_delays, farthest_trim, kept_trim, lane_skew, lock_coarse, nearest_fine,
                           offset_range, offset_step_error, pad_wave, pulse_delays, quarter_figures, reading,
                           step_half, sweep_top, trim_readings)
from benches.line_deck import CODE_LINES
from benchlib.corner import standalone_corner
from benches.power_blocks import read_cell, split_top
from measure.edges import MeasurementError
from model.lane import lane_code

LEVEL = 0.6


# ------------------------------------------------------------- waveforms ----

def square(time, edges, start_high=False):
    """A 0 to 1.2 V wave that toggles at the given times (ps) with 20 ps ramps."""
    wave = np.full(time.shape, 1.2 if start_high else 0.0)
    level = start_high
    for edge in sorted(edges):
        ramp = np.clip((time - edge + 10.0) / 20.0, 0.0, 1.0)
        wave = wave + (-1.2 if level else 1.2) * ramp
        level = not level
    return wave


def burst(first, cycles, period):
    rises = first + period * np.arange(cycles)
    return rises, rises + period / 2


# ------------------------------------------------------------------ pads ----

def test_pad_wave_crosses_where_the_pair_crosses():
    time = np.arange(0.0, 1000.0, 1.0)
    positive = 0.3 + 0.6 * np.clip((time - 400.0) / 100.0, 0, 1)
    negative = 0.9 - 0.6 * np.clip((time - 400.0) / 100.0, 0, 1)
    wave = pad_wave(positive, negative, LEVEL)
    from measure.edges import crossings
    assert crossings(time, wave, LEVEL, "rise") == pytest.approx([450.0], abs=0.01)


# --------------------------------------------------------- burst delays ----

def test_burst_delays_drop_the_first_edge():
    time = np.arange(0.0, 9000.0, 1.0)
    rises, falls = burst(500.0, 3, 2500.0)
    # The first rising edge comes out 40 ps late, the rest at 620 ps
    out_edges = [rises[0] + 660.0, *(rises[1:] + 620.0), *(falls + 610.0)]
    wave = {"in": square(time, [*rises, *falls]), "out": square(time, out_edges, start_high=True)}
    paths = {"rise": ("in", "rise", "out", "fall"), "fall": ("in", "fall", "out", "rise")}
    result = burst_delays(time, wave, LEVEL, (0.0, 9000.0), 3, paths)
    assert result["rise"] == pytest.approx(620.0, abs=0.05)
    assert result["fall"] == pytest.approx(610.0, abs=0.05)


def test_burst_delays_missing_edge_or_node_fails():
    time = np.arange(0.0, 9000.0, 1.0)
    rises, falls = burst(500.0, 3, 2500.0)
    wave = {"in": square(time, [*rises, *falls]),
            "out": square(time, [*(rises[:2] + 620.0), *(falls[:2] + 610.0)], start_high=True)}
    paths = {"rise": ("in", "rise", "out", "fall")}
    with pytest.raises(MeasurementError):
        burst_delays(time, wave, LEVEL, (0.0, 9000.0), 3, paths)
    with pytest.raises(MeasurementError):
        burst_delays(time, {"in": wave["in"]}, LEVEL, (0.0, 9000.0), 3, paths)


def test_pulse_delays_keep_the_measured_pulses():
    time = np.arange(0.0, 4000.0, 1.0)
    pulses = [lanes_deck.Pulse((1, 0, "01"), False, 0.0, 0.2, 1.0, 2.0),
              lanes_deck.Pulse((1, 0, "01"), True, 2.0, 2.2, 3.0, 4.0)]
    wave_in = square(time, [200.0, 1000.0, 2200.0, 3000.0])
    wave_out = square(time, [500.0, 1300.0, 2520.0, 3310.0])
    rise, fall = pulse_delays(time, wave_in, wave_out, LEVEL, pulses, inverting=False)
    assert rise == pytest.approx([320.0], abs=0.05)
    assert fall == pytest.approx([310.0], abs=0.05)


# ----------------------------------------------------------- lock codes ----

def test_sweep_top_covers_the_lock_with_two_codes_to_spare():
    assert sweep_top("tt", 625.0) == 6
    assert sweep_top("ss", 625.0) == 4
    assert sweep_top("ff", 625.0) == 9


def test_lock_coarse_is_the_highest_code_at_or_below_target():
    coarse = [300.0, 370.0, 440.0, 510.0, 580.0, 650.0]
    assert lock_coarse(coarse, 625.0) == 4
    assert lock_coarse(coarse, 440.0) == 2
    assert lock_coarse(coarse, 300.0) == 0


@pytest.mark.parametrize("coarse, target", [
    ([300.0, 370.0, 440.0], 500.0),          # beyond the measured codes
    ([300.0, 370.0, 440.0], 200.0),          # code 0 above the target
    ([300.0, 290.0, 440.0], 350.0),          # not growing
    ([300.0, np.nan, 440.0], 350.0),         # garbled
    ([300.0], 350.0),                        # too short
])
def test_lock_coarse_bad_input_fails(coarse, target):
    with pytest.raises(MeasurementError):
        lock_coarse(coarse, target)


def test_coarse_step_around_a_code():
    coarse = [300.0, 370.0, 450.0, 520.0]
    assert coarse_step_at(coarse, 0) == pytest.approx(70.0)
    assert coarse_step_at(coarse, 2) == pytest.approx(75.0)
    with pytest.raises(MeasurementError):
        coarse_step_at(coarse, 3)


def test_trim_readings_known_answer():
    # Coarse step 72 ps, fine 16 at 4.0 and 4.5 ps a step
    readings = trim_readings(72.0, 300.0, {"00": 364.0, "01": 372.0})
    assert readings["00"] == pytest.approx(18.0)
    assert readings["01"] == pytest.approx(16.0)


@pytest.mark.parametrize("fine16", [{"00": 290.0}, {"00": np.nan}, {"02": 360.0}, {}])
def test_trim_readings_bad_input_fails(fine16):
    with pytest.raises(MeasurementError):
        trim_readings(72.0, 300.0, fine16)


def test_reading_rounds_half_up():
    assert reading(16.5) == 17
    assert reading(15.49) == 15
    assert reading(14.5) == 15


def test_kept_trim_nearest_reading_then_smaller_unit():
    assert kept_trim({"00": 18.6, "01": 17.4, "10": 16.4, "11": 15.6}) == "10"
    assert kept_trim({"00": 15.6, "01": 16.4}) == "00"
    assert kept_trim({"00": 17.2, "01": 16.1}) == "01"
    assert kept_trim({"00": 16.1, "01": 17.2}) == "00"
    with pytest.raises(MeasurementError):
        kept_trim({})


def test_farthest_accepted_trim_both_orders():
    assert farthest_trim({"00": 18.6, "01": 17.4, "10": 16.4, "11": 15.6}) == "01"
    assert farthest_trim({"00": 15.6, "01": 16.4, "10": 17.4, "11": 18.6}) == "10"
    assert farthest_trim({"00": 14.7, "01": 16.2}) == "00"
    assert farthest_trim({"00": 13.0, "01": 19.0}) is None


def test_step_half_rounds_to_half_steps():
    assert step_half(16.0) == 32
    assert step_half(17.4) == 35
    assert step_half(17.2) == 34
    with pytest.raises(MeasurementError):
        step_half(23.0)


def test_nearest_fine_known_answer():
    fine = {7: 600.0, 8: 605.0, 9: 610.0}
    assert nearest_fine(fine, 606.0) == (8, [])
    assert nearest_fine(fine, 611.0) == (9, [])
    assert nearest_fine(fine, 597.8) == (7, [])


def test_nearest_fine_asks_for_codes_beyond_the_bracket():
    fine = {7: 600.0, 8: 605.0, 9: 610.0}
    assert nearest_fine(fine, 621.0) == (None, [10, 11, 12])
    assert nearest_fine(fine, 589.0) == (None, [4, 5, 6])
    # fine 0 and FINE_TOP are taken however far the target lies
    assert nearest_fine({0: 600.0, 1: 605.0}, 580.0) == (0, [])


@pytest.mark.parametrize("fine", [{7: 600.0}, {7: 600.0, 9: 610.0}, {7: 600.0, 8: 599.0}, {7: 600.0, 8: np.nan}])
def test_nearest_fine_bad_input_fails(fine):
    with pytest.raises(MeasurementError):
        nearest_fine(fine, 605.0)


def test_bracket_stays_in_range():
    assert bracket(8) == [7, 8, 9]
    assert bracket(0) == [0, 1, 2]
    assert bracket(19) == [17, 18, 19]


def test_offset_range_against_the_lane_rule():
    low, high = offset_range(1, 3, 32)
    assert lane_code(1, 3, low, 32).clamp is False
    assert lane_code(1, 3, low - 1, 32).clamp is True
    assert (low, high) == (-19, 31)
    assert offset_range(15, 10, 32) == (-32, 9)


# --------------------------------------------------------------- quarter ----

def test_quarter_figures_known_answer():
    lanes_ = [{"master_rise": 1250.0, "slave_rise": 630.0, "slave_fall": 622.0}]
    out = quarter_figures(lanes_)
    assert out["quarter_error_ps"] == pytest.approx(5.0)
    assert out["quarter_error_rise_ps"] == pytest.approx(5.0)
    assert out["quarter_error_fall_ps"] == pytest.approx(3.0)


def test_quarter_figures_worst_lane_both_orders():
    good = {"master_rise": 1250.0, "slave_rise": 626.0, "slave_fall": 624.0}
    bad = {"master_rise": 1250.0, "slave_rise": 625.0, "slave_fall": 613.0}
    assert quarter_figures([good, bad])["quarter_error_ps"] == pytest.approx(12.0)
    assert quarter_figures([good, bad])["quarter_worst_lane"] == 1
    assert quarter_figures([bad, good])["quarter_error_ps"] == pytest.approx(12.0)
    assert quarter_figures([bad, good])["quarter_worst_lane"] == 0


def test_quarter_figures_bad_input_fails():
    with pytest.raises(MeasurementError):
        quarter_figures([])
    with pytest.raises(MeasurementError):
        quarter_figures([{"master_rise": 0.0, "slave_rise": 625.0, "slave_fall": 625.0}])


# ---------------------------------------------------------- offset sweep ----

def test_offset_step_error_known_answer():
    rise = 500.0 + 4.0 * np.arange(10)
    rise[5:] += 2.0                            # one step of 6 ps among 4 ps steps
    fall = 510.0 + 4.0 * np.arange(10)
    out = offset_step_error(rise, fall, [False] * 10)
    mean = (rise[-1] - rise[0]) / 9
    assert out["rise"] == pytest.approx(6.0 / mean - 1.0)
    assert out["fall"] == pytest.approx(0.0, abs=1e-9)
    assert out["worst"] == pytest.approx(out["rise"])
    assert out["step_fall_ps"] == pytest.approx(4.0)


def test_offset_step_error_worst_edge_both_orders():
    even = 500.0 + 4.0 * np.arange(10)
    uneven = even.copy()
    uneven[3:] -= 2.0                          # a 2 ps step
    assert offset_step_error(even, uneven, [False] * 10)["worst"] == pytest.approx(
        offset_step_error(uneven, even, [False] * 10)["worst"])
    assert offset_step_error(even, uneven, [False] * 10)["fall"] > 0.4
    assert offset_step_error(uneven, even, [False] * 10)["rise"] > 0.4


def test_offset_step_error_backward_step_counts():
    rise = 500.0 + 4.0 * np.arange(10)
    rise[4:] -= 5.0                            # a step of -1 ps
    out = offset_step_error(rise, rise, [False] * 10)
    assert out["worst"] > 1.0


def test_offset_step_error_skips_clamped_ends():
    rise = np.concatenate([[500.0, 500.0], 500.0 + 4.0 * np.arange(8)])
    clamped = [True, True] + [False] * 8
    assert offset_step_error(rise, rise, clamped)["worst"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("rise, clamped", [
    ([500.0, 504.0, np.nan, 512.0], [False] * 4),
    ([500.0, 504.0, 508.0, 512.0], [False, True, False, False]),
    ([500.0, 504.0, 508.0, 512.0], [True, True, False, False]),
    ([500.0, 504.0, 508.0], [False] * 4),
    ([512.0, 508.0, 504.0, 500.0], [False] * 4),
])
def test_offset_step_error_bad_input_fails(rise, clamped):
    with pytest.raises(MeasurementError):
        offset_step_error(rise, [500.0, 504.0, 508.0, 512.0][:len(rise)], clamped)


# ------------------------------------------------------------- crosstalk ----

def victim(changes, period=1876.0, cycles=8):
    """Victim edges with a 900 ps delay, changed by (cycle, ps) on the rising edge."""
    rises = 500.0 + period * np.arange(cycles)
    delay = np.full(cycles, 900.0)
    for cycle, change in changes:
        delay[cycle] += change
    return rises, delay


def test_crosstalk_known_answer():
    rises, delay = victim([(5, 6.0), (6, -2.0)])
    falls, fall_delay = victim([(6, -3.0)])
    out = crosstalk({"rise": (rises, delay), "fall": (falls + 938.0, fall_delay)},
                    (rises[1], rises[3]), rises[4], 4.0)
    assert out["steps"] == pytest.approx(1.5)
    assert out["worst_ps"] == pytest.approx(6.0)
    assert out["fall_ps"] == pytest.approx(-3.0)


def test_crosstalk_worst_edge_both_orders():
    rises, small = victim([(5, 2.0)])
    _, large = victim([(5, -5.0)])
    window = (rises[1], rises[3])
    one = crosstalk({"rise": (rises, small), "fall": (rises, large)}, window, rises[4], 5.0)
    other = crosstalk({"rise": (rises, large), "fall": (rises, small)}, window, rises[4], 5.0)
    assert one["steps"] == pytest.approx(1.0) and other["steps"] == pytest.approx(1.0)
    assert one["worst_ps"] == pytest.approx(-5.0) and other["worst_ps"] == pytest.approx(-5.0)


def test_crosstalk_bad_input_fails():
    rises, delay = victim([])
    with pytest.raises(MeasurementError):
        crosstalk({"rise": (rises, delay)}, (rises[1], rises[3]), rises[4], 0.0)
    with pytest.raises(MeasurementError):
        crosstalk({"rise": (rises, delay)}, (0.0, 10.0), rises[4], 4.0)
    with pytest.raises(MeasurementError):
        crosstalk({}, (rises[1], rises[3]), rises[4], 4.0)


def test_edge_delays_pair_each_input_edge():
    time = np.arange(0.0, 6000.0, 1.0)
    wave_in = square(time, [500.0, 1400.0, 2400.0, 3300.0])
    wave_out = square(time, [1400.0, 2310.0, 3300.0, 4220.0])
    starts, delay = edge_delays(time, wave_in, wave_out, LEVEL, "fall")
    assert starts == pytest.approx([1400.0, 3300.0], abs=0.05)
    assert delay == pytest.approx([910.0, 920.0], abs=0.05)
    with pytest.raises(MeasurementError):
        edge_delays(time, wave_in, np.zeros_like(time), LEVEL, "rise")


def test_crosstalk_plan_baseline_ends_before_the_gate_opens():
    plan = crosstalk_plan()
    assert plan["base"][1] + lanes.PERIOD_533_NS == pytest.approx(plan["enable"])
    assert plan["base"][1] - plan["base"][0] >= lanes.PERIOD_533_NS
    assert plan["aggressor"][0][0] - plan["enable"] == pytest.approx(lanes.ENABLE_LEAD_NS)
    victim_end = plan["victim"][0][0] + plan["victim"][0][1] * lanes.PERIOD_533_NS
    aggressor_end = plan["aggressor"][0][0] + plan["aggressor"][0][1] * lanes.PERIOD_533_NS
    assert victim_end == pytest.approx(aggressor_end)


def test_enable_gate_steps_at_its_level_changes():
    text = lanes_deck.enable_gate("dqs_en", [(0.0, 0), (6.0, 1)])
    source = text.splitlines()[0]
    assert source == "Vdqs_en_src dqs_en_src 0 PWL(0.0000n 0 6.0000n 0 6.1000n {vdd})"
    assert text.splitlines()[1] == "Xdqs_en dqs_en dqs_en_src VDD VSS sg13g2_buf_1"


def test_crosstalk_gates_open_at_the_plan_enable_time(tmp_path, monkeypatch):
    class Written(Exception):
        pass

    def write_only(deck, name, workdir):
        raise Written(deck.text())

    monkeypatch.setattr(lanes, "run_deck", write_only)
    corner = standalone_corner("tt", tmp_path)
    with pytest.raises(Written) as written:
        lanes.crosstalk_run(corner, tmp_path, (5, 9, "00"), 33)
    source = [line for line in str(written.value).splitlines() if line.startswith("Vdqs_en_src")]
    assert len(source) == 1
    enable = crosstalk_plan()["enable"]
    edge = lanes.line_deck.EDGE_NS
    assert source[0].endswith(f"PWL(0.0000n 0 {enable - edge / 2:.4f}n 0 {enable + edge / 2:.4f}n {{vdd}})")


# ------------------------------------------------------------ skew, power ----

def test_lane_skew_sign_and_worst_edge():
    out = lane_skew({"rise": 870.0, "fall": 866.0}, {"rise": 873.0, "fall": 860.0})
    assert (out["rise"], out["fall"], out["worst"]) == pytest.approx((3.0, -6.0, -6.0))
    out = lane_skew({"rise": 870.0, "fall": 866.0}, {"rise": 863.0, "fall": 868.0})
    assert out["worst"] == pytest.approx(-7.0)
    with pytest.raises(MeasurementError):
        lane_skew({"rise": np.nan, "fall": 866.0}, {"rise": 863.0, "fall": 868.0})


def test_block_shares_known_answer():
    currents = {"rx_dqs": 150e-6, "early_load": 5e-6, "dqp": 5e-6, "copy_s": 140e-6, "load_s": 1e-9,
                "out_buf": 200e-6}
    shares = block_shares(currents, 1.2)
    assert shares["rx_dqs"] == pytest.approx(160e-6 * 1.2)
    assert shares["copy_s"] == pytest.approx((140e-6 + 1e-9) * 1.2)
    assert shares["out_buf"] == pytest.approx(240e-6)


def test_block_shares_missing_or_extra_current_fails():
    currents = {"rx_dqs": 150e-6, "early_load": 5e-6, "dqp": 5e-6, "copy_s": 140e-6, "load_s": 1e-9}
    with pytest.raises(MeasurementError):
        block_shares(currents, 1.2)
    with pytest.raises(MeasurementError):
        block_shares({**currents, "out_buf": 1e-4, "xdqn": 1e-6}, 1.2)
    with pytest.raises(MeasurementError):
        block_shares({**currents, "out_buf": 0.0}, 1.2)


# ----------------------------------------------------------------- decks ----

LANE_TEXT = lanes.LANE_FILE.read_text()


def test_lane_ports_match_the_lane_instance():
    ports, _ = read_cell(LANE_TEXT, "lane")
    line = lanes_deck.lane_line(0, lanes_deck.static_nodes(3, 5, "01")).splitlines()
    tokens = " ".join(part.lstrip("+") for part in line[:-1]).split()
    assert len(tokens) - 2 == len(ports)
    assert tokens[-1] == "lane"


def test_split_lane_meters_every_block():
    split = split_top(LANE_TEXT, cell="lane", split="lane_split", supply="VDD")
    blocks = {name[1:].lower() for name in split.supplies} | {"out_buf"}
    assert blocks == {name for members in BLOCKS.values() for name in members}


def test_receiver_has_no_instance_parameters():
    _, body = read_cell(LANE_TEXT, "lane")
    receiver = [entry for entry in body if getattr(entry, "cell", None) == "ck_rx"]
    assert len(receiver) == 1 and receiver[0].params == []


def test_static_nodes_tie_each_line_to_its_rail():
    nodes = lanes_deck.static_nodes(2, 3, "10", high="hi", low="lo")
    assert [nodes[f"SEL{k}"] for k in range(4)] == ["lo", "lo", "hi", "lo"]
    assert [nodes[f"FINE{k}"] for k in range(5)] == ["hi", "hi", "hi", "lo", "lo"]
    assert (nodes["TRIM1"], nodes["TRIM0"]) == ("hi", "lo")


def test_stepped_nodes_drive_only_the_lines_that_move():
    text, nodes = lanes_deck.stepped_nodes([(0.0, 2, 3, "01"), (5.0, 2, 4, "01"), (10.0, 3, 4, "01")], "x_")
    moving = {line for line in CODE_LINES if nodes[line].startswith("x_")}
    assert moving == {"SEL2", "SEL3", "FINE3"}
    assert nodes["FINE0"] == "VDD" and nodes["SEL0"] == "VSS" and nodes["TRIM0"] == "VDD"
    # FINE3 rises at 5 ns, so its inverter input falls there
    assert "Vx_FINE3 x_FINE3_n VSS PWL(0.0000n {vdd} 5.0000n {vdd} 5.1000n 0)" in text
    with pytest.raises(ValueError):
        lanes_deck.stepped_nodes([(1.0, 2, 3, "01")], "x_")


def test_schedule_waits_longer_after_a_jump():
    pulses = lanes_deck.schedule([((4, 19, "01"), True), ((5, 4, "01"), True), ((5, 5, "01"), True),
                                  ((6, 5, "01"), True)], "tt")
    waits = [pulse.rise - pulse.start for pulse in pulses]
    assert waits == pytest.approx([lanes_deck.JUMP_SETTLE_NS, lanes_deck.JUMP_SETTLE_NS, 0.2, 0.2])
    for pulse, following in zip(pulses, pulses[1:]):
        assert pulse.end == following.start
        assert pulse.start < pulse.rise < pulse.fall < pulse.end


def test_strobe_pair_swings_about_the_common_mode():
    text = lanes_deck.strobe_pair("lane2", [(0.0, 0), (1.0, 0), (1.1, 1)])
    assert "Vlane2_sp lane2_sp 0 PWL(0.0000n {0.6+0.3*-1} 1.0000n {0.6+0.3*-1} 1.1000n {0.6+0.3*1})" in text
    assert "XRlane2_n lane2_sn lane2_n VSS rppd" in text


def test_supply_network_states_both_domains():
    network = lanes_deck.SupplyNetwork(pin_nh=1.5, pin_ohm=0.15,
                                       core=lanes_deck.Domain(gates=1000, damping_gates=1000, damping_l_um=5.6),
                                       out=lanes_deck.Domain(gates=400, damping_gates=300, damping_l_um=9.6))
    text = network.text()
    for domain in ("core", "out"):
        assert f"Lpin_vdd_{domain} pin_vdd_{domain} vdd_{domain} 1.5n" in text
        assert f"Lpin_vss_{domain} pin_vss_{domain} vss_{domain} 1.5n" in text
        assert f"Rpin_vss_{domain} 0 pin_vss_{domain} 0.15" in text
        assert f"XRdamp_{domain} vdd_{domain} damp_{domain} vss_{domain} rsil" in text
    assert "XCdecap_out vss_out vdd_out vss_out vss_out sg13_lv_nmos w=10u l=2u ng=1 m=400" in text
    assert "XCdamp_out vss_out damp_out vss_out vss_out sg13_lv_nmos w=10u l=2u ng=1 m=300" in text
    assert network.core.capacitance_pf() == pytest.approx(512.0)
    assert network.out.capacitance_pf() == pytest.approx(179.2)
