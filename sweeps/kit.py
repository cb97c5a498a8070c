# ----------------------------------------------------------------------------
# kit.py    decks on kit devices and cells alone
# ----------------------------------------------------------------------------
from benchlib.spice import Deck, STDCELLS


class KitDeck(Deck):
    """A deck that includes the corner header and the kit cells, and none of spice/."""

    # Project cells are left out so that a leaf cell under edit cannot break the tables
    def text(self):
        lines = [f"* {self.title}", f".include {self.corner.header}", f".include {STDCELLS}"]
        lines.append(f".option {self.options}")
        lines.append(self.body.rstrip())
        lines.append(".control")
        lines.append("set num_threads=1")
        lines.append(self.control.rstrip())
        lines.append(".endc")
        lines.append(".end")
        return "\n".join(lines) + "\n"


def corner_note(corner, entry):
    """One line naming a corner as the tables record it."""
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    return (f"corner {corner.name}: mos {corner.process}, res {res}, cap {cap}, "
            f"VDD {corner.vdd:.2f} V, {corner.temp:g} C")
