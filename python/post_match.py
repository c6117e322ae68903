#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_match.py    prints the match figures of a whole-macro run
# ---------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from abecam import check, plan  # noqa: E402


def main(argv):
    if len(argv) != 1:
        print("usage: post_match.py BENCH", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = pathlib.Path(folder) / "run.log"
    try:
        figures = check.evaluate(plan.get(argv[0]), check.read_measures(log.read_text()))
    except (OSError, KeyError, check.CheckError) as error:
        print(f"post_match: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
