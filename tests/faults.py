"""Planted faults shared by the tests: edits of a signed-off GDS that the kit's decks or our checks must catch."""
from pathlib import Path

import klayout.db as kdb

LABELS = ((8, 25), (10, 25))             # Metal1/Metal2 text
LABELS_AND_PINS = LABELS + ((8, 2), (10, 2))


def swap_pin_labels(gds: Path, out: Path, layers=LABELS_AND_PINS, names=("A", "EN")) -> Path:
    """Swap the two pin names on the given text layers (e.g. A <-> EN of an isolation cell)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    a, b = names
    for lay in layers:
        li = ly.find_layer(*lay)
        if li is None:
            continue
        for s in c.shapes(li).each():
            if s.is_text() and s.text.string in names:
                t = s.text
                t.string = b if t.string == a else a
                s.text = t
    ly.write(str(out))
    return out
