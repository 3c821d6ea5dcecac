# ============================================================================
# fit.py   f0 and Q from a sampled step response
# ============================================================================

import cmath
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The step still reaches the first two samples through the numerator of the
# filter, so the recursion holds with a constant c only from the third sample on.
FIRST = 2

MINIMUM = 24
RESIDUAL_LIMIT_V = 50e-6

# fraction of the transient that may be left at the end of the window
SETTLED = 0.01

# smallest singular value of the regression, relative to the greatest
SINGULAR = 1e-9


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    f0_hz: float
    q: float
    poles: tuple
    a1: float
    a2: float
    c: float
    residual_v: float
    count: int
    start: int


# ----------------------------------------------------------------------------
# Poles
# ----------------------------------------------------------------------------

def poles_of(a1, a2):
    """Roots of z^2 - a1 z - a2, the greater real root or the upper complex root first."""
    root = cmath.sqrt(a1 * a1 + 4 * a2)
    return (a1 + root) / 2, (a1 - root) / 2


def remaining(poles, count):
    """Part of the transient left after count samples, which the slower pole sets."""
    return max(abs(z) for z in poles) ** count


def check_poles(poles, count):
    for z in poles:
        if abs(z) >= 1:
            raise FitError(f"the pole z = {z:.6g} lies on or outside the unit circle (|z| = {abs(z):.6g}), "
                           "so the samples are not a settling low-pass response")
        if z.imag == 0 and z.real <= 0:
            raise FitError(f"the pole z = {z.real:.6g} lies on the negative real axis, so the samples are "
                           "not a settling low-pass response")
    left = remaining(poles, count)
    if left >= SETTLED:
        raise FitError(f"the response does not settle within the window: {100 * left:.3g} % of the transient "
                       f"is left after {count} samples, and less than {100 * SETTLED:g} % is needed")


def f0_and_q(poles, fs_hz):
    s1, s2 = (fs_hz * cmath.log(z) for z in poles)
    w0 = math.sqrt((s1 * s2).real)
    return w0 / (2 * math.pi), w0 / -(s1 + s2).real


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def checked(samples):
    if samples is None:
        raise FitError("no samples were given")
    try:
        values = list(samples)
    except TypeError:
        raise FitError(f"the samples ({samples!r}) are not a sequence") from None
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise FitError(f"sample {index} is {value!r}, not a finite number")
    return np.array(values, dtype=float)


def least_squares(rows, values):
    """The least-squares solution of rows against values and its rms residual, or
    None where the rows are singular."""
    singular = np.linalg.svd(rows, compute_uv=False)
    if singular[-1] <= SINGULAR * singular[0]:
        return None
    solution = np.linalg.lstsq(rows, values, rcond=None)[0]
    return solution, math.sqrt(np.mean((values - rows @ solution) ** 2))


def fit(samples, fs_hz, skip=0, limit_v=RESIDUAL_LIMIT_V):
    """a1, a2 and c of y[n] = a1 y[n-1] + a2 y[n-2] + c by least squares over the
    samples from FIRST + skip to the end, and f0 and Q of the two poles."""
    values = checked(samples)
    if not isinstance(fs_hz, numbers.Real) or not math.isfinite(fs_hz) or fs_hz <= 0:
        raise FitError(f"the clock frequency ({fs_hz!r} Hz) is not a positive number")
    if not isinstance(skip, numbers.Integral) or skip < 0:
        raise FitError(f"the skip ({skip!r} periods) is not a whole number of at least 0")
    if not isinstance(limit_v, numbers.Real) or not limit_v > 0:
        raise FitError(f"the residual limit ({limit_v!r} V) is not a positive number")
    start = FIRST + skip
    count = len(values) - start
    if count < MINIMUM:
        raise FitError(f"the window from sample {start} holds {max(count, 0)} samples, "
                       f"and at least {MINIMUM} are needed")

    # regression about the window mean
    middle = values[start - 2:].mean()
    y = values - middle
    now = y[start:]
    rows = np.column_stack([y[start - 1:-1], y[start - 2:-2], np.ones(count)])
    solved = least_squares(rows, now)
    if solved is None:
        raise FitError("the regression is singular, because the samples hold no second-order transient")
    solution, residual = solved
    a1, a2, shift = (float(value) for value in solution)

    # acceptance
    if residual > limit_v:
        raise FitError(f"fit refused: the residual is {residual * 1e6:.4g} uV rms, "
                       f"over the limit of {limit_v * 1e6:.4g} uV")
    poles = poles_of(a1, a2)
    check_poles(poles, count)
    f0_hz, q = f0_and_q(poles, fs_hz)
    return Fit(f0_hz, q, poles, a1, a2, float(shift + middle * (1 - a1 - a2)), residual, count, start)


# ----------------------------------------------------------------------------
# Sample files
# ----------------------------------------------------------------------------

def read_samples(path):
    """Samples of a text file, one number or 'name = number' a line. Blank lines
    and lines starting with '*' or '#' are skipped."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"cannot read the sample file {path} ({error})") from None
    samples = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith(("*", "#")):
            continue
        figure = text.partition("=")[2] if "=" in text else text
        try:
            value = float(figure)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FitError(f"{path}, line {number}: {text!r} is not a number or a 'name = number' line")
        samples.append(value)
    if not samples:
        raise FitError(f"{path} holds no samples")
    return samples


# ----------------------------------------------------------------------------
# clinch fit
# ----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("samples", help="a text file of the output samples, the first taken after the step")
    parser.add_argument("--fs", type=float, required=True, help="the clock frequency, in Hz")
    parser.add_argument("--skip", type=int, default=0,
                        help="clock periods by which the window starts later than the third sample")
    parser.add_argument("--limit-uv", type=float, default=RESIDUAL_LIMIT_V * 1e6,
                        help="the greatest rms residual accepted, in uV")


def main(args):
    found = fit(read_samples(args.samples), args.fs, skip=args.skip, limit_v=args.limit_uv * 1e-6)
    print(f"f0_hz = {found.f0_hz:.6g}")
    print(f"q = {found.q:.6g}")
    print(f"residual_uv = {found.residual_v * 1e6:.4g}")
    return 0
