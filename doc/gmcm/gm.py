# ============================================================================
# gm.py   input-stage Gm against common mode, for make doc/gmcm/gm.png
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from clinch.gmcm import GmcmError, read_record  # noqa: E402


def marks(axis, entry, key, marker, color):
    """The switch transition on the curve, where the sweep has one."""
    at = entry.get(key)
    if at is None:
        return
    vcms = [row["vcm"] for row in entry["points"]]
    gms = [row["gm_us"] for row in entry["points"]]
    axis.plot([at], [np.interp(at, vcms, gms)], marker=marker, markersize=7, color=color, linestyle="none")


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the input stage's Gm against the common mode")
    parser.add_argument("sweeps", nargs="+", help="gmcm.json of clinch gmcm-bench --corner, one for each corner")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    try:
        entries = [read_record(path) for path in args.sweeps]
    except GmcmError as error:
        raise SystemExit(f"gm.py: {error}") from None

    revisions = sorted({str(entry.get("revision")) for entry in entries})
    temps = sorted({float(entry.get("temp")) for entry in entries})
    figure, axis = plt.subplots(figsize=(8, 4.2), dpi=90)
    for entry in entries:
        line, = axis.plot([row["vcm"] for row in entry["points"]], [row["gm_us"] for row in entry["points"]],
                          linewidth=1.2, label=f"{entry['corner']}  {entry['spread_pct']:.1f} %")
        marks(axis, entry, "switch_p_vcm_v", "v", line.get_color())
        marks(axis, entry, "switch_n_vcm_v", "^", line.get_color())
    axis.plot([], [], marker="v", color="0.3", linestyle="none", label="M6 switch (PMOS mirror)")
    axis.plot([], [], marker="^", color="0.3", linestyle="none", label="M5 switch (NMOS mirror)")
    axis.set_xlabel("common mode, V")
    axis.set_ylabel("Gm = gm_n + gm_p, uS")
    axis.set_xlim(0, max(row["vcm"] for entry in entries for row in entry["points"]))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5), title="corner, spread", title_fontsize=7)
    axis.set_title(f"Gm of both input pairs at {', '.join(f'{temp:g}' for temp in temps)} C, extracted netlist",
                   fontsize=10)
    figure.text(0.01, 0.01, f"make doc/gmcm/gm.png: clinch gmcm-bench --corner CORNER --temp "
                f"{', '.join(f'{temp:g}' for temp in temps)} on {', '.join(revisions)}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
