# ----------------------------------------------------------------------------
# kit.py    decks on kit devices and cells alone
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from benchlib.spice import Deck


@dataclass
class KitDeck(Deck):
    """A deck with the corner header and the kit cells, and none of spice/."""

    # Project cells are left out so that a leaf cell under edit cannot break the tables
    project_cells: bool = False


def corner_note(corner, entry):
    """One line naming a corner as the tables record it."""
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    return (f"corner {corner.name}: mos {corner.process}, res {res}, cap {cap}, "
            f"VDD {corner.vdd:.2f} V, {corner.temp:g} C")
