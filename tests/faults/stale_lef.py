"""Deliberate test bug: planted by the stale_lef fault of signoff/kawa_carry.toml, never run on the product.

It moves the first pin rectangle of the XOR's committed LEF by one 5 nm grid step, as a view left
behind by an older build would differ, and the rebuilt check must fail.
"""

import re
from pathlib import Path

path = Path("cells/kawa_xor2tg_1/kawa_xor2tg_1.lef")
text = path.read_text()
match = re.search(r"RECT ([0-9.]+) ", text)
if match is None:
    raise SystemExit(f"{path}: no RECT to move")
moved = f"RECT {float(match.group(1)) + 0.005:.3f} "
path.write_text(text[:match.start()] + moved + text[match.end():])
