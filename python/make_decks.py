#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_decks.py    writes the whole-macro bench decks
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from abecam import deck, plan  # noqa: E402


def main(argv):
    root = pathlib.Path(__file__).resolve().parent.parent
    names = argv or sorted(plan.PLANS)
    for name in names:
        path = root / "benches" / f"{name}.sp"
        path.write_text(deck.render(plan.get(name)))
        print(f"wrote {path.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
