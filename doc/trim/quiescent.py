# ============================================================================
# quiescent.py   quiescent current against the trim code
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from clinch.check import read_object  # noqa: E402

TEMPS = (-40, 27, 125)


def read(path):
    record = read_object(path, "check-trim record", ("target_ua", "band_pct", "points"), SystemExit,
                         "; run make check-trim")
    try:
        rows = [(row["process"], row["point"].split()[0], float(row["temp"]), int(row["code"]),
                 [float(row["measured_ua"][str(code)]) for code in range(8)]) for row in record["points"]]
        return float(record["target_ua"]), float(record["band_pct"]), rows
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"garbled {path}: {error!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the quiescent current at every code and point")
    parser.add_argument("record", help="check_trim.json of make check-trim")
    parser.add_argument("out", help="PNG to write")
    args = parser.parse_args(argv)
    target, band, rows = read(args.record)

    figure, axes = plt.subplots(1, len(TEMPS), figsize=(10, 3.4), sharey=True, dpi=90)
    for axis, temp in zip(axes, TEMPS):
        axis.axhspan(target * (1 - band / 100), target * (1 + band / 100), color="0.88")
        axis.axhline(target, color="0.5", linewidth=0.8)
        for _, corner, at, chosen, currents in rows:
            if at != temp:
                continue
            line, = axis.plot(range(8), currents, marker=".", linewidth=1, label=corner)
            axis.plot([chosen], [currents[chosen]], marker="o", markersize=7, fillstyle="none", color=line.get_color())
        axis.set_title(f"{temp:g} C", fontsize=10)
        axis.set_xlabel("trim code")
        axis.set_xticks(range(8))
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("quiescent current, uA")
    axes[-1].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"follower at 1.65 V; band {target:g} uA +/-{band:g} %, chosen code circled", fontsize=10)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
