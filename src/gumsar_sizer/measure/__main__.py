import os
import sys
from pathlib import Path

from gumsar_sizer.measure import MeasureError, capdac, comparator, dacsw, linearity, rdac

BENCHES = {"offset": comparator.offset, "release": comparator.release, "overdrive": comparator.overdrive,
           "memory": comparator.memory, "startup": comparator.startup, "weights": capdac.weights,
           "moving": dacsw.moving, "drive": dacsw.drive, "track": dacsw.track, "injection": dacsw.injection,
           "linearity": linearity.linearity, "transfer": linearity.transfer, "taps": rdac.taps,
           "tapsettle": rdac.settle}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m gumsar_sizer.measure {{{'|'.join(BENCHES)}}} [LOG]", file=sys.stderr)
        return 2
    log = argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = BENCHES[argv[0]](log)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
