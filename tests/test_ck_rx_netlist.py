# ----------------------------------------------------------------------------
# test_ck_rx_netlist.py    receiver netlist: enable gating, sizing, probed nodes
# ----------------------------------------------------------------------------
import pathlib
import re

import pytest

from benches import jitter_deck
from benches.line_deck import CK_RECEIVER

ROOT = pathlib.Path(__file__).parent.parent
TEXT = (ROOT / "spice" / "ck_rx.spice").read_text()

# Only the amp hold and the enable gate see EN; the pair's foot and the ampb
# dummy of the hold stay tied
EN_GATED = {"XPH", "XP5", "XN5"}
TIED = {"XNS", "XNS_2", "XPHB"}
REPLICA = {"XRS", "XRPT", "XRNT", "XRP1", "XRP2", "XRN1", "XRN2"}
TOP = (ROOT / "spice" / "dll_analog.spice").read_text()

# Devices each sizing parameter may touch
SCALED = {
    "replica_fingers": {"XRS", "XRPT", "XRNT"},
    "replica_width":   {"XRP1", "XRP2", "XRN1", "XRN2"},
    "replica_length":  {"XRP1", "XRP2", "XRN1", "XRN2"},
    "pair_width":      {"XNS", "XNS_2", "XPT", "XPT_2", "XNT", "XNT_2", "XP1", "XN1", "XP2", "XN2"},
    "restore_width":   {"XP3", "XN3", "XPXB", "XNXB"},
}

# rx_dqs defaults
DEFAULTS = {"replica_fingers": "1", "replica_width": "1.5", "replica_length": "0.39u", "pair_width": "0.75",
            "restore_width": "0.5"}

# rx_ck and rx_ckb as they were closed: width and length of every scaled device
CLOCK_SIZES = {
    "XRS":   (6e-6, 0.13e-6),  "XRPT":  (6e-6, 0.13e-6),  "XRNT": (3e-6, 0.13e-6),
    "XRP1":  (1.5e-6, 0.13e-6), "XRP2": (1.5e-6, 0.13e-6),
    "XRN1":  (0.75e-6, 0.13e-6), "XRN2": (0.75e-6, 0.13e-6),
    "XNS":   (24e-6, 0.13e-6), "XNS_2": (24e-6, 0.13e-6),
    "XPT":   (24e-6, 0.13e-6), "XPT_2": (24e-6, 0.13e-6),
    "XNT":   (12e-6, 0.13e-6), "XNT_2": (12e-6, 0.13e-6),
    "XP1":   (12e-6, 0.13e-6), "XP2":   (12e-6, 0.13e-6),
    "XN1":   (6e-6, 0.13e-6),  "XN2":   (6e-6, 0.13e-6),
    "XP3":   (3e-6, 0.13e-6),  "XN3":   (2e-6, 0.13e-6),
    "XPXB":  (3e-6, 0.13e-6),  "XNXB":  (2e-6, 0.13e-6),
}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def devices():
    """Device lines of ck_rx as (name, drain, gate, source, line)."""
    lines = jitter_deck.subckt_block(TEXT, "ck_rx")
    found = []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            found.append((words[0], words[1], words[2], words[3], line))
    return found


def header_params():
    words = jitter_deck.subckt_block(TEXT, "ck_rx")[0].split()
    return dict(word.split("=", 1) for word in words if "=" in word)


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)", text)
    assert match, text
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def evaluate(value, params):
    """A device parameter, a number or a product in braces, with the given receiver parameters."""
    if not value.startswith("{"):
        return number(value)
    result = 1.0
    for factor in value.strip("{}").split("*"):
        result *= number(params[factor]) if factor in params else number(factor)
    return result


def device_params(line):
    return dict(word.split("=", 1) for word in line.split("$")[0].split() if "=" in word)


def words_of(setting):
    return dict(word.split("=", 1) for word in setting.split())


# ----------------------------------------------------------------- gating ----

def test_enable_reaches_only_the_hold_and_gate():
    assert {name for name, _, gate, _, _ in devices() if gate == "EN"} == EN_GATED


def test_pair_foot_stays_on_and_ampb_dummy_stays_off():
    assert {name for name, _, gate, _, _ in devices() if name in TIED and gate == "VDD"} == TIED


def test_replica_runs_with_enable_low():
    names = {name for name, *_ in devices()}
    assert REPLICA <= names
    for name, drain, gate, source, _ in devices():
        if name in REPLICA:
            assert gate != "EN"
        assert not (drain == "bias" and source == "VDD" and gate == "EN"), name


# ----------------------------------------------------------------- sizing ----

def test_defaults_are_the_strobe_receiver():
    assert header_params() == DEFAULTS


def test_each_parameter_scales_only_its_devices():
    for name, *_, line in devices():
        used = {param for param in SCALED if re.search(rf"\b{param}\b", line.split("$")[0])}
        assert used == {param for param, names in SCALED.items() if name in names}, name


def test_no_conditional_lines():
    assert not any(line.lstrip().lower().startswith((".if", ".else", ".endif"))
                   for line in jitter_deck.subckt_block(TEXT, "ck_rx"))


def test_clock_setting_names_every_parameter():
    assert set(words_of(CK_RECEIVER)) == set(header_params())


@pytest.mark.parametrize("name", sorted(CLOCK_SIZES))
def test_clock_setting_keeps_the_closed_sizes(name):
    line = next(line for device, *_, line in devices() if device == name)
    params = header_params() | words_of(CK_RECEIVER)
    width, length = CLOCK_SIZES[name]
    assert evaluate(device_params(line)["w"], params) == pytest.approx(width, rel=1e-9)
    assert evaluate(device_params(line)["l"], params) == pytest.approx(length, rel=1e-9)


def test_strobe_defaults_shrink_the_pair_and_lengthen_the_replica_inputs():
    params = header_params()
    sizes = {name: device_params(line) for name, *_, line in devices()}
    assert evaluate(sizes["XNT"]["w"], params) == pytest.approx(9e-6)
    assert evaluate(sizes["XRP1"]["w"], params) == pytest.approx(2.25e-6)
    assert evaluate(sizes["XRP1"]["l"], params) == pytest.approx(0.39e-6)
    assert evaluate(sizes["XRPT"]["w"], params) == pytest.approx(6e-6)


def test_strobe_defaults_halve_the_restoring_inverter_and_its_dummy():
    params = header_params()
    sizes = {name: device_params(line) for name, *_, line in devices()}
    for name, width in {"XP3": 1.5e-6, "XN3": 1e-6, "XPXB": 1.5e-6, "XNXB": 1e-6}.items():
        assert evaluate(sizes[name]["w"], params) == pytest.approx(width)


def test_output_stage_has_fixed_sizes():
    for name, *_, line in devices():
        if name in {"XP4", "XP5", "XN4", "XN5", "XP6", "XN6", "XPH", "XPHB"}:
            assert "{" not in line.split("$")[0], name


# ---------------------------------------------------------------- placing ----

def receiver_instances():
    """Receiver instances of dll_analog by name, each with its parameter words."""
    found = {}
    for line in jitter_deck.subckt_block(TOP, "dll_analog"):
        words = line.split("$")[0].split()
        if "ck_rx" in words:
            found[words[0]] = words[words.index("ck_rx") + 1:]
    return found


def test_clock_receivers_match_and_the_strobe_takes_the_defaults():
    receivers = receiver_instances()
    assert set(receivers) == {"Xrx_ck", "Xrx_ckb", "Xrx_dqs"}
    assert receivers["Xrx_ck"] == receivers["Xrx_ckb"] == CK_RECEIVER.split()
    assert receivers["Xrx_dqs"] == []


@pytest.mark.parametrize("deck, instances", [("benches/blocks/ck_rx.sp", {"XCK", "XCKB"}),
                                             ("benches/blocks/div8.sp", {"XRX"})])
def test_block_benches_place_the_clock_receivers_as_the_top(deck, instances):
    found = {}
    for line in (ROOT / deck).read_text().splitlines():
        words = line.split("$")[0].split()
        if "ck_rx" in words and words[0].upper().startswith("X"):
            found[words[0]] = words[words.index("ck_rx") + 1:]
    assert {name for name, params in found.items() if params} == instances
    for name in instances:
        assert found[name] == CK_RECEIVER.split()


# ------------------------------------------------------------------- misc ----

def test_every_device_has_a_reason_and_no_multiplier():
    for name, *_, line in devices():
        assert "$" in line and line.split("$", 1)[1].strip(), name
        assert " m=" not in line.lower(), name


def test_jitter_probe_finds_the_receiver_nodes():
    text = jitter_deck.probe_subckt(TEXT, "ck_rx", jitter_deck.PROBED["ck_rx"])
    assert text.splitlines()[0].split()[:12] == [".subckt", "ck_rx_probe", "INP", "INN", "EN", "OUT",
                                                 "EARLY", "VDD", "VSS", "amp", "ampb", "x"]
