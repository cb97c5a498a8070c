# ----------------------------------------------------------------------------
# test_ck_rx_netlist.py    receiver netlist: enable gating and probed nodes
# ----------------------------------------------------------------------------
import pathlib

from benches import jitter_deck

ROOT = pathlib.Path(__file__).parent.parent
TEXT = (ROOT / "spice" / "ck_rx.spice").read_text()

# Only the pair's foot switch, the amp holds and the enable gate see EN
EN_GATED = {"XNS", "XNS_2", "XPH", "XPHB", "XP5", "XN5"}
REPLICA = {"XRS", "XRPT", "XRNT", "XRP1", "XRP2", "XRN1", "XRN2"}
TOP = (ROOT / "spice" / "dll_analog.spice").read_text()


def devices():
    """Device lines of ck_rx as (name, drain, gate, source, line)."""
    lines = jitter_deck.subckt_block(TEXT, "ck_rx")
    found = []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            found.append((words[0], words[1], words[2], words[3], line))
    return found


def test_enable_reaches_only_the_foot_holds_and_gate():
    assert {name for name, _, gate, _, _ in devices() if gate == "EN"} == EN_GATED


def test_replica_runs_with_enable_low():
    names = {name for name, *_ in devices()}
    assert REPLICA <= names
    for name, drain, gate, source, _ in devices():
        if name in REPLICA:
            assert gate != "EN"
        assert not (drain == "bias" and source == "VDD" and gate == "EN"), name


def receiver_instances():
    """Receiver instances of dll_analog by name, each with its parameter words."""
    found = {}
    for line in jitter_deck.subckt_block(TOP, "dll_analog"):
        words = line.split("$")[0].split()
        if "ck_rx" in words:
            found[words[0]] = words[words.index("ck_rx") + 1:]
    return found


def test_clock_receivers_match_and_only_the_strobe_keeps_the_wake_fingers():
    receivers = receiver_instances()
    assert set(receivers) == {"Xrx_ck", "Xrx_ckb", "Xrx_dqs"}
    assert receivers["Xrx_ck"] == receivers["Xrx_ckb"] == ["replica_fingers=1"]
    assert receivers["Xrx_dqs"] == []
    assert "replica_fingers=3" in jitter_deck.subckt_block(TEXT, "ck_rx")[0].split()


def test_every_device_has_a_reason_and_no_multiplier():
    for name, *_, line in devices():
        assert "$" in line and line.split("$", 1)[1].strip(), name
        assert " m=" not in line.lower(), name


def test_jitter_probe_finds_the_receiver_nodes():
    text = jitter_deck.probe_subckt(TEXT, "ck_rx", jitter_deck.PROBED["ck_rx"])
    assert text.splitlines()[0].split()[:12] == [".subckt", "ck_rx_probe", "INP", "INN", "EN", "OUT",
                                                 "EARLY", "VDD", "VSS", "amp", "ampb", "x"]
