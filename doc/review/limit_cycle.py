# ============================================================================
# limit_cycle.py   plot and figures of the single-zero limit cycle
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from clinch import screen, spice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "doc" / "review" / "limit_cycle.sp"
POINT = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "temp": 27}
VDD = 3.3
COLUMNS = ["out", "sn1", "sp1", "dn1", "dp1", "a", "b", "idd",
           "M11A", "M11B", "M17A", "M17B", "M13", "M15", "M19", "M20", "M25", "M26"]
DEVICES = COLUMNS[8:]
CUT_OFF = 1e-6


def cycles(time, out):
    """Start times of the periods of OUT, at its rising crossings of the middle."""
    middle = (out.max() + out.min()) / 2
    rising = np.nonzero((out[:-1] < middle) & (out[1:] >= middle))[0]
    if len(rising) < 3:
        raise SystemExit(f"OUT crosses its middle {len(rising)} times rising; no two whole cycles to draw")
    return time[rising]


def figures(data, start, end):
    window = (data["time"] >= start) & (data["time"] < end)
    lines = [f"period = {1e9 * (end - start):.2f} ns"]
    for net in COLUMNS[:7]:
        lines.append(f"{net} = {data[net][window].min():.3f} to {data[net][window].max():.3f} V")
    lines.append(f"idd peak = {1e6 * np.abs(data['idd'][window]).max():.0f} uA")
    for name in DEVICES:
        current = np.abs(data[name][window])
        lines.append(f"{name} = {1e6 * current.max():.1f} uA peak, below {1e6 * CUT_OFF:g} uA for "
                     f"{100 * np.mean(current < CUT_OFF):.0f} % of the period")
    return lines


def phase(data, name, start, end):
    """Phase in deg of the first harmonic of a trace against that of OUT."""
    window = (data["time"] >= start) & (data["time"] < end)
    turn = np.exp(-2j * np.pi * (data["time"][window] - start) / (end - start))
    angle = np.angle(np.sum(data[name][window] * turn) / np.sum(data["out"][window] * turn), deg=True)
    return float(angle)


def plot(data, start, end, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    window = (data["time"] >= start) & (data["time"] <= end)
    time_ns = 1e9 * (data["time"][window] - start)
    figure, axis = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    for net, colour in (("out", "black"), ("sn1", "tab:red"), ("sp1", "tab:blue")):
        axis.plot(time_ns, data[net][window], color=colour, label=net.upper())
    for rail in (0.0, VDD):
        axis.axhline(rail, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time in the limit cycle (ns)")
    axis.set_ylabel("V")
    axis.set_xlim(0, time_ns[-1])
    axis.set_ylim(-0.6, 4.2)
    axis.set_title("single-zero follower after the kick, tt 27 C, CL 5 pF", fontsize=9)
    axis.legend(loc="upper right", fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="limit cycle of the single-zero form")
    parser.add_argument("netlist", help="netlist of the single-zero variant")
    parser.add_argument("png")
    parser.add_argument("--folder", default="build/review/limit_cycle")
    args = parser.parse_args()

    result = spice.run(screen.kick_deck(DECK, args.netlist, POINT, VDD), args.folder, name="limit_cycle")
    table = result.table("cycle.txt", len(COLUMNS))
    data = {"time": table[:, 0], **{name: table[:, number + 1] for number, name in enumerate(COLUMNS)}}
    starts = cycles(data["time"], data["out"])

    # The last two whole cycles are drawn, and the figures are read over the last.
    print("\n".join(figures(data, starts[-2], starts[-1])))

    # The current that Cc returns leads OUT by a quarter period in small signal.
    # M15 draws its current out of B, so it stands half a period from M13.
    for name in ("a", "b", "M13", "M15", "M25", "M26"):
        print(f"{name} first harmonic = {phase(data, name, starts[-2], starts[-1]):+.1f} deg from OUT")
    plot(data, starts[-3], starts[-1], args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
