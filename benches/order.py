"""Z3 placement width less the brute-force width of the extracted kawa_xor2tg_1, for the specification rows."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kawa import bench  # noqa: E402

if __name__ == "__main__":
    bench.main(ROOT, bench.order_figure)
