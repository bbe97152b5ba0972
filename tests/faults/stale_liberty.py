"""Deliberate test bug: planted by the stale_liberty fault of signoff/kawa_carry.toml, never run on the product.

It raises the first cell_rise row of the committed typical Liberty by 3%, as a library left behind
by an older characterisation would differ, and the rebuilt check must fail.
"""

import re
from pathlib import Path

path = Path("lib/kawa_carry_typ_1p20V_25C.lib")
text = path.read_text()
match = re.search(r'cell_rise \(\w+\) \{\s*index_1 \("[^"]*"\);\s*index_2 \("[^"]*"\);\s*values \( \\\s*"([^"]*)"', text)
if match is None:
    raise SystemExit(f"{path}: no cell_rise table to change")
row = ", ".join(f"{float(value) * 1.03:.6g}" for value in match.group(1).split(","))
path.write_text(text[:match.start(1)] + row + text[match.end(1):])
