# ----------------------------------------------------------------------------
# test_flow_config.py    global-routing capacity of the flow
# ----------------------------------------------------------------------------
import re
from pathlib import Path

FASTROUTE = Path(__file__).resolve().parent.parent / "flow" / "fastroute.tcl"
LAYERS    = ("Metal2", "Metal3", "Metal4", "Metal5")


def adjustments(text, bottom="Metal2", top="Metal5"):
    """Capacity cut of each routing layer once every setting has run in order."""
    text = text.replace("$::env(MIN_ROUTING_LAYER)", bottom).replace("$::env(MAX_ROUTING_LAYER)", top)
    settings = re.findall(r"^set_global_routing_layer_adjustment (Metal\d)(?:-(Metal\d))? ([\d.]+)\s*$",
                          text, flags=re.MULTILINE)
    cut = {}
    for first, last, value in settings:
        for layer in LAYERS[LAYERS.index(first):LAYERS.index(last or first) + 1]:
            cut[layer] = float(value)
    return cut


def test_later_setting_wins():
    text = ("set_global_routing_layer_adjustment Metal2-Metal5 0.3\n"
            "set_global_routing_layer_adjustment Metal2 0.9\n")
    assert adjustments(text) == {"Metal2": 0.9, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3}
    assert adjustments("\n".join(reversed(text.splitlines())))["Metal2"] == 0.3


def test_every_routing_layer_has_a_capacity():
    cut = adjustments(FASTROUTE.read_text())
    assert set(cut) == set(LAYERS)
    assert all(0 <= value < 1 for value in cut.values())


def test_metal2_is_kept_for_pin_access():
    cut = adjustments(FASTROUTE.read_text())
    assert cut["Metal2"] > max(cut[layer] for layer in LAYERS[1:])
