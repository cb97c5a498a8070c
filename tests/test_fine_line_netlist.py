# ----------------------------------------------------------------------------
# test_fine_line_netlist.py    fine line and coarse tap netlist facts
# ----------------------------------------------------------------------------
import pathlib
import re

from benches import fine_deck, jitter_deck

ROOT = pathlib.Path(__file__).parent.parent
UNITS = 20


def devices(cell):
    """Device lines of a cell as {name: (terminals, model, parameters)}."""
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    found = {}
    for line in jitter_deck.subckt_block(text, cell)[1:-1]:
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("X"):
            model = next(word for word in words[1:] if word.startswith("sg13"))
            index = words.index(model)
            params = dict(word.split("=") for word in words[index + 1:])
            found[words[0]] = (words[1:index], model, params)
    return found


FINE = devices("fine_line")


def test_ports_unchanged():
    text = (ROOT / "spice" / "fine_line.spice").read_text()
    block = jitter_deck.subckt_block(text, "fine_line")
    header = [block[0]] + [line[1:] for line in block[1:] if line.startswith("+")]
    ports = " ".join(header).split()[2:]
    assert ports == ["IN"] + [f"FINE{k}" for k in range(UNITS)] + ["TRIM0", "TRIM1", "OUT", "VDD", "VSS"]


def test_in_half_is_a_transmission_gate():
    for k in range(UNITS):
        assert FINE[f"XSI{k}"][:2] == (["IN", f"FINE{k}", f"i{k}", "VSS"], "sg13_lv_nmos")
        assert FINE[f"XPI{k}"][:2] == (["IN", f"fine{k}_n", f"i{k}", "VDD"], "sg13_lv_pmos")


def test_complement_from_an_inverter_on_its_own_line():
    for k in range(UNITS):
        assert FINE[f"XFN{k}"][:2] == ([f"fine{k}_n", f"FINE{k}", "VSS", "VSS"], "sg13_lv_nmos")
        assert FINE[f"XFP{k}"][:2] == ([f"fine{k}_n", f"FINE{k}", "VDD", "VDD"], "sg13_lv_pmos")


def test_mid_half_keeps_its_nmos_switch_and_capacitor():
    for k in range(UNITS):
        assert FINE[f"XSM{k}"][:2] == (["MID", f"FINE{k}", f"m{k}", "VSS"], "sg13_lv_nmos")
        assert FINE[f"XCM{k}"][:2] == ([f"m{k}", "VDD", f"m{k}", "VSS"], "sg13_lv_nmos")
    assert not [name for name, (pins, model, _) in FINE.items() if "MID" in pins[::2] and model.endswith("pmos")
                and name != "XP1"]


def test_units_alike():
    for prefix in ("XSI", "XPI", "XCI", "XTAI", "XTBI", "XSM", "XCM", "XTAM", "XTBM", "XFN", "XFP"):
        sizes = {(FINE[f"{prefix}{k}"][2]["w"], FINE[f"{prefix}{k}"][2]["l"]) for k in range(UNITS)}
        assert len(sizes) == 1, prefix


def test_no_multiplier_and_one_device_a_name():
    assert not any("m" in params for _, _, params in FINE.values())
    assert len(FINE) == 4 + UNITS * 11


def test_tap_stage_as_in_the_fine_bench():
    coarse = devices("coarse_line")
    pins, model, _ = coarse["XB0"]
    deck = re.search(r"^XB0 (.*)$", fine_deck.coarse_stages("bus", "tap"), re.MULTILINE).group(1).split()
    assert model == deck[-1] == "sg13g2_inv_4"
    assert pins == ["OUT", "a0", "VDD", "VSS"]
