# ----------------------------------------------------------------------------
# test_layout_caps.py    net capacitance from an extracted netlist
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

from layout.net_caps import CapError, net_caps, value_farad

CASE = pathlib.Path(__file__).parent / "cases" / "net_caps_small.spice"
ROOT = pathlib.Path(__file__).parent.parent


def small():
    return CASE.read_text().splitlines()


def test_known_sums():
    totals = net_caps(small(), ["IN", "MID", "OUT"])
    assert totals["IN"] == pytest.approx(1.75)
    assert totals["MID"] == pytest.approx(0.55)
    assert totals["OUT"] == pytest.approx(0.5)


def test_units():
    assert value_farad("1.5f") == pytest.approx(1.5e-15)
    assert value_farad("300a") == pytest.approx(3e-16)
    assert value_farad("2.5e-16") == pytest.approx(2.5e-16)
    assert value_farad("0.002p") == pytest.approx(2e-15)


def test_coupling_counts_on_both_nets():
    totals = net_caps(["C0 IN OUT 2f"], ["IN", "OUT"])
    assert totals == pytest.approx({"IN": 2.0, "OUT": 2.0})


def test_net_without_capacitor_fails():
    with pytest.raises(CapError):
        net_caps(small(), ["IN", "FINE7"])


def test_garbled_value_fails():
    with pytest.raises(CapError):
        net_caps(["C0 IN VSS 1.5ff"], ["IN"])


def test_short_line_fails():
    with pytest.raises(CapError):
        net_caps(["C0 IN 1f"], ["IN"])


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, "layout/net_caps.py", str(tmp_path / "none.spice"), "IN"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
