import os
import sys
from pathlib import Path

from .benches import BENCHES, measure
from .reader import MeasureError


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print(f"measure {bench}: SIGNOFF_DIR must name the run folder", file=sys.stderr)
        return 2

    try:
        results = measure(bench, Path(folder))
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
