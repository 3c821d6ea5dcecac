# ============================================================================
# make_lut_small.py   writes the small device tables of the unit tests
# ============================================================================

import sys
from pathlib import Path

from clinch import lut

FOLDER = Path(__file__).parent / "lut_small"

GRID = lut.Grid(
    lengths_um       = {"nmos": (1.0, 3.0), "pmos": (1.0,)},
    finger_widths_um = (1.0, 5.0),
    temps            = (27, 125),
    vsb              = (0.0, 0.5, 1.0, 1.5),
    vds_start        = 0.05,
    vds_step         = 0.4,
    vds_count        = 5,
)


def main():
    written = lut.build(FOLDER, corners=("tt",), grid=GRID, jobs=2,
                        generator="python3 tests/cases/make_lut_small.py")
    for path in written:
        print(f"wrote {path}")

    # Keep the tables alone; the run folders are scratch.
    for path in sorted((FOLDER / "runs").rglob("*"), reverse=True):
        path.rmdir() if path.is_dir() else path.unlink()
    (FOLDER / "runs").rmdir()


if __name__ == "__main__":
    sys.exit(main())
