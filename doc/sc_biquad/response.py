# ============================================================================
# response.py   |H(z)| of the biquad at three trim codes
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from clinch.check import read_object  # noqa: E402

CODES = ("0", "8", "15")


def read(path):
    record = read_object(path, "filter prediction", ("fs_hz", "codes"), SystemExit, "; run make filter")
    try:
        fs_hz = float(record["fs_hz"])
        codes = {code: (np.array(record["codes"][code]["numerator"], float),
                        np.array(record["codes"][code]["denominator"], float),
                        float(record["codes"][code]["f0_hz"]), float(record["codes"][code]["q"]))
                 for code in CODES}
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"garbled {path}: {error!r}") from None
    return fs_hz, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw |H(z)| of the biquad from 100 Hz to 250 kHz")
    parser.add_argument("prediction", help="prediction.json of make filter")
    parser.add_argument("out", help="PNG to write")
    args = parser.parse_args(argv)
    fs_hz, codes = read(args.prediction)

    frequencies = np.logspace(2, np.log10(250e3), 600)
    z = np.exp(2j * np.pi * frequencies / fs_hz)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for code, (numerator, denominator, f0_hz, q) in codes.items():
        gain = np.abs(np.polyval(numerator, z) / np.polyval(denominator, z))
        axis.semilogx(frequencies, 20 * np.log10(gain), linewidth=1.2,
                      label=f"code {code}: f0 {f0_hz / 1e3:.2f} kHz, Q {q:.3f}")
    axis.set_xlim(frequencies[0], frequencies[-1])
    axis.set_ylim(-60, 6)
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("|H(z)|, dB")
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title(f"z-domain prediction at fs = {fs_hz / 1e3:g} kHz, from the rounded capacitors", fontsize=10)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
