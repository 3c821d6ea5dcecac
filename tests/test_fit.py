# ============================================================================
# test_fit.py   f0 and Q fitted to synthetic step responses
# ============================================================================

import argparse
import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from clinch import fit

FS = 500e3
F0 = 10e3
SEED = 1
CASES = Path(__file__).parent / "cases"

# ----------------------------------------------------------------------------
# Step responses of a second-order low pass
# ----------------------------------------------------------------------------

def poles(f0_hz, q):
    w = 2 * math.pi * f0_hz / FS
    root = cmath.sqrt(1 / (4 * q * q) - 1)
    return cmath.exp(w * (-1 / (2 * q) + root)), cmath.exp(w * (-1 / (2 * q) - root))


def recursion(z1, z2, count, level=1.65, step=0.4, offset=3e-3, noise_v=20e-6, seed=SEED):
    """The step from level to level + step, each with an offset, run through the
    recursion of the two poles, with Gaussian noise on every sample."""
    a1, a2 = (z1 + z2).real, -(z1 * z2).real
    c = (level + step + offset) * (1 - a1 - a2)
    y = [level + offset] * 2
    for _ in range(count):
        y.append(a1 * y[-1] + a2 * y[-2] + c)
    return np.array(y[2:]) + np.random.default_rng(seed).normal(0, noise_v, count)


def response(q, count=120, f0_hz=F0, **options):
    return recursion(*poles(f0_hz, q), count, **options)


# ----------------------------------------------------------------------------
# Accuracy
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("q, count", [(0.707, 120), (0.4, 120), (5.0, 600)])
def test_f0_and_q_within_a_tenth_of_a_percent(q, count):
    found = fit.fit(response(q, count), FS)
    assert found.f0_hz == pytest.approx(F0, rel=1e-3)
    assert found.q == pytest.approx(q, rel=1e-3)
    assert found.count == count - 2 and found.start == 2


NOISE_MISS = "miss:fit_noise_seeds in signoff/pending"


@pytest.mark.xfail(strict=True, reason=NOISE_MISS)
@pytest.mark.parametrize("q, count", [(0.707, 120), (0.4, 120)])
def test_f0_and_q_within_a_tenth_of_a_percent_at_twenty_seeds(q, count):
    for seed in range(1, 21):
        found = fit.fit(response(q, count, seed=seed), FS)
        assert found.f0_hz == pytest.approx(F0, rel=1e-3), seed
        assert found.q == pytest.approx(q, rel=1e-3), seed


def test_noiseless_fit_returns_the_recursion():
    z1, z2 = poles(F0, 0.707)
    found = fit.fit(response(0.707, noise_v=0.0), FS)
    assert found.a1 == pytest.approx((z1 + z2).real, rel=1e-9)
    assert found.a2 == pytest.approx(-(z1 * z2).real, rel=1e-9)
    assert found.c == pytest.approx(2.053 * (1 - found.a1 - found.a2), rel=1e-6)
    assert found.poles[0] == pytest.approx(z1) and found.residual_v < 1e-9


def test_later_window_agrees():
    samples = response(0.707)
    early, late = fit.fit(samples, FS), fit.fit(samples, FS, skip=10)
    assert late.start == 12 and late.count == 108
    assert late.f0_hz == pytest.approx(early.f0_hz, rel=5e-3)
    assert late.q == pytest.approx(early.q, rel=5e-3)


def test_later_window_agrees_on_a_simulated_run():
    """The step bench around two op amp schematics at tt and 27 C, at reltol 1e-4."""
    samples = fit.read_samples(CASES / "biquad_step_tt.txt")
    early, late = fit.fit(samples, FS), fit.fit(samples, FS, skip=10)
    assert late.f0_hz == pytest.approx(early.f0_hz, rel=5e-3)
    assert late.q == pytest.approx(early.q, rel=5e-3)
    assert early.residual_v < fit.RESIDUAL_LIMIT_V


# ----------------------------------------------------------------------------
# Residual
# ----------------------------------------------------------------------------

def test_large_simulator_error_is_refused():
    with pytest.raises(fit.FitError, match="refused: the residual is .* uV rms, over the limit of 50 uV"):
        fit.fit(response(0.707, noise_v=150e-6), FS)


def test_residual_just_under_and_just_over_the_limit():
    samples = response(0.707)
    residual = fit.fit(samples, FS).residual_v
    assert fit.fit(samples, FS, limit_v=residual * 1.001).residual_v == residual
    with pytest.raises(fit.FitError, match="refused"):
        fit.fit(samples, FS, limit_v=residual * 0.999)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_too_few_samples():
    with pytest.raises(fit.FitError, match="holds 23 samples, and at least 24 are needed"):
        fit.fit(response(0.707, count=25), FS)
    with pytest.raises(fit.FitError, match="from sample 12 holds 0 samples"):
        fit.fit(response(0.707, count=10), FS, skip=10)


def test_growing_oscillation():
    with pytest.raises(fit.FitError, match="outside the unit circle"):
        fit.fit(recursion(1.02 * cmath.exp(0.3j), 1.02 * cmath.exp(-0.3j), 60, noise_v=0.0), FS)


def test_sustained_sinusoid():
    samples = 1.65 + 0.1 * np.sin(2 * math.pi * F0 / FS * np.arange(200))
    with pytest.raises(fit.FitError, match="settl"):
        fit.fit(samples, FS)


def test_window_of_the_least_count_is_fitted():
    found = fit.fit(response(0.707, count=26, f0_hz=50e3), FS)
    assert found.count == fit.MINIMUM
    assert found.f0_hz == pytest.approx(50e3, rel=1e-2)


def test_transient_left_just_under_and_just_over_one_percent():
    bound = fit.SETTLED ** (1 / 100)
    fit.check_poles((cmath.rect(bound * 0.9999, 0.1), cmath.rect(bound * 0.9999, -0.1)), 100)
    with pytest.raises(fit.FitError, match="does not settle within the window"):
        fit.check_poles((complex(bound * 1.0001, 0.0), complex(0.5, 0.0)), 100)


def test_slow_transient_does_not_settle():
    with pytest.raises(fit.FitError, match="does not settle within the window"):
        fit.fit(response(5.0, count=300), FS)


def test_pole_on_the_negative_real_axis():
    with pytest.raises(fit.FitError, match="negative real axis"):
        fit.fit(recursion(-0.5 + 0j, 0.8 + 0j, 100, noise_v=0.0), FS)


def test_flat_samples():
    with pytest.raises(fit.FitError, match="singular"):
        fit.fit([2.05] * 100, FS)


@pytest.mark.parametrize("samples, message", [
    (None, "no samples"),
    ([2.05] * 7 + [None] + [2.05] * 100, "sample 7 is None"),
    ([2.05] * 30 + [math.nan] + [2.05] * 100, "sample 30 is nan"),
    ([2.05] * 3 + ["2.05"] + [2.05] * 100, "sample 3 is '2.05'"),
])
def test_missing_samples(samples, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit(samples, FS)


def test_slower_pole_sets_the_decay_in_both_orders():
    assert fit.remaining((0.97, 0.5), 100) == fit.remaining((0.5, 0.97), 100) == 0.97 ** 100
    for order in ((0.97 + 0j, 0.5 + 0j), (0.5 + 0j, 0.97 + 0j)):
        with pytest.raises(fit.FitError, match="does not settle"):
            fit.check_poles(order, 100)


def test_real_poles_give_the_same_f0_and_q_in_both_orders():
    slow, fast = poles(F0, 0.4)
    assert fit.f0_and_q((slow, fast), FS) == pytest.approx(fit.f0_and_q((fast, slow), FS))
    assert fit.f0_and_q((slow, fast), FS) == pytest.approx((F0, 0.4))


# ----------------------------------------------------------------------------
# Sample files and clinch fit
# ----------------------------------------------------------------------------

def test_sample_file_skips_comments_and_reads_names(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("* out after the step\n\n# volts\nv(out) = 2.05\n2.06\n  y[2]=2.07e0\n")
    assert fit.read_samples(path) == [2.05, 2.06, 2.07]


@pytest.mark.parametrize("text, message", [("2.05\n2.06\n2.0x\n", "line 3: '2.0x' is not a number"),
                                           ("2.05\nv(out) =\n", "line 2"), ("* none\n", "holds no samples")])
def test_garbled_sample_file(tmp_path, text, message):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError, match=message):
        fit.read_samples(path)


def test_missing_sample_file(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read the sample file .*absent.txt"):
        fit.read_samples(tmp_path / "absent.txt")


def test_command_prints_f0_q_and_the_residual(tmp_path, capsys):
    path = tmp_path / "samples.txt"
    path.write_text("".join(f"y[{index}] = {value:.9f}\n" for index, value in enumerate(response(0.707))))
    parser = argparse.ArgumentParser()
    fit.add_arguments(parser)
    assert fit.main(parser.parse_args([str(path), "--fs", "500e3", "--skip", "3"])) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    found = fit.fit(fit.read_samples(path), FS, skip=3)
    assert lines == {"f0_hz": f"{found.f0_hz:.6g}", "q": f"{found.q:.6g}", "residual_uv": f"{found.residual_v * 1e6:.4g}"}
    with pytest.raises(fit.FitError, match="refused"):
        fit.main(parser.parse_args([str(path), "--fs", "500e3", "--limit-uv", "10"]))
