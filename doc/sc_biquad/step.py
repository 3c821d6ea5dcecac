# ============================================================================
# step.py   sampled step response of the biquad with its fit
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from clinch import fit  # noqa: E402

CODES = (0, 8, 15)
FS_HZ = 500e3


# ----------------------------------------------------------------------------
# Samples of one run
# ----------------------------------------------------------------------------

def collect(folder, out, run):
    """The samples of the trim bench's codes, one column a code, under a header
    that names the run."""
    columns = []
    for code in CODES:
        path = Path(folder) / f"code{code}" / "samples.txt"
        try:
            columns.append(fit.read_samples(path))
        except fit.FitError as error:
            raise SystemExit(f"step.py: {error}; run the sign-off of sc_biquad first") from None
    if len({len(column) for column in columns}) != 1:
        raise SystemExit(f"step.py: the codes of {folder} hold unequal numbers of samples")
    header = (f"step.txt   VOUT sampled at the end of PH2 after a 0.4 V step, generated\n"
              f"Written by 'doc/sc_biquad/step.py collect' from {run}.\n"
              f"columns: code {', code '.join(str(code) for code in CODES)}, in V")
    np.savetxt(out, np.column_stack(columns), fmt="%.9f", header=header)


def read(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"step.py: cannot read {path}: {error}") from None
    if table.shape[1] != len(CODES) or not np.all(np.isfinite(table)):
        raise SystemExit(f"step.py: {path} does not hold {len(CODES)} columns of finite samples")
    return table


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def fitted(samples, found):
    """The recursion of the fit, run from the two samples before its window."""
    curve = list(samples[found.start - 2:found.start])
    for _ in range(found.count):
        curve.append(found.a1 * curve[-1] + found.a2 * curve[-2] + found.c)
    return np.arange(found.start - 2, len(samples)), np.array(curve)


def draw(table, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for column, code in enumerate(CODES):
        samples = table[:, column]
        found = fit.fit(samples, FS_HZ)
        periods = np.arange(len(samples))
        line = axis.plot(periods * 2.0, samples, ".", markersize=3,
                         label=f"code {code}: f0 {found.f0_hz / 1e3:.2f} kHz, Q {found.q:.3f}, "
                               f"residual {found.residual_v * 1e6:.0f} uV")[0]
        index, curve = fitted(samples, found)
        axis.plot(index * 2.0, curve, "-", linewidth=0.9, color=line.get_color())
    axis.set_xlabel("time after the step, us")
    axis.set_ylabel("VOUT, V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title("samples at the end of PH2 (dots) and the fitted recursion (lines)", fontsize=10)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="keep and draw the sampled step response of the trim bench")
    commands = parser.add_subparsers(dest="command", required=True)
    keep = commands.add_parser("collect", help="gather the samples of one run")
    keep.add_argument("folder", help="the trim bench's run folder, holding code0, code8 and code15")
    keep.add_argument("out")
    keep.add_argument("--run", required=True, help="words that name the run")
    drawing = commands.add_parser("draw", help="draw the samples with the fitted recursion")
    drawing.add_argument("samples")
    drawing.add_argument("out")
    args = parser.parse_args(argv)
    if args.command == "collect":
        collect(args.folder, args.out, args.run)
    else:
        draw(read(args.samples), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
