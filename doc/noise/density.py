# ============================================================================
# density.py   noise density plot, drawn by make doc/noise/density.png
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from clinch.check import read_object  # noqa: E402

COMMAND = "make doc/noise/density.png"


def read(path):
    record = read_object(path, "check-noise record", ("corner", "temp", "points", "spectrum"), SystemExit,
                         "; run make check-noise")
    try:
        spectrum = record["spectrum"]
        hz = [float(value) for value in spectrum["hz"]]
        simulated = [float(value) for value in spectrum["simulated_nv"]]
        predicted = [float(value) for value in spectrum["predicted_nv"]]
        checked = [(float(row["hz"]), float(row["simulated_nv"])) for row in record["points"]]
        where = f"{record['corner']}, {float(record['temp']):g} C"
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"garbled {path}: {error!r}") from None
    if not hz or not len(hz) == len(simulated) == len(predicted):
        raise SystemExit(f"garbled {path}: the spectrum's columns differ in length")
    return where, hz, simulated, predicted, checked


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the noise density of the bench with the prediction")
    parser.add_argument("record", help="check_noise.json of make check-noise")
    parser.add_argument("out", help="PNG to write")
    args = parser.parse_args(argv)
    where, hz, simulated, predicted, checked = read(args.record)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axis.loglog(hz, simulated, linewidth=1.4, label="bench")
    axis.loglog(hz, predicted, linewidth=1.2, linestyle="--", color="0.3", label="prediction")
    axis.plot(*zip(*checked), linestyle="none", marker="o", markersize=5, fillstyle="none", color="0.3",
              label="check-noise points")
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("input-referred noise, nV/rtHz")
    axis.set_title(f"unity follower at 1.65 V, CL 5 pF, code 4, {where}", fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, metadata={"Software": COMMAND})
    return 0


if __name__ == "__main__":
    sys.exit(main())
