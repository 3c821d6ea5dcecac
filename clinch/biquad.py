# ============================================================================
# biquad.py   z-domain solve of the switched-capacitor biquad
# ============================================================================

import itertools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import sympy as sp

from .fit import f0_and_q


class FilterError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

# Every entry of the design file, by table, with its type: a number, a whole
# number, a [least, most] range of whole numbers, a whole number or such a
# range, or text.
ENTRIES = {
    "": {"name": "text", "vdd": "number", "vcm": "number"},
    "target": {"f0_hz": "number", "q": "number", "dc_gain": "number", "fs_hz": "number",
               "f0_tolerance_pct": "number", "q_tolerance_pct": "number", "span_pct": "number"},
    "capacitor": {"unit_ff": "number", "least_units": "whole", "internal_peak": "number",
                  "integrating": "range", "coupling": "range", "damping": "range"},
    "trim": {"bits": "whole", "untrimmed_code": "whole", "fixed": "pinned", "lsb": "pinned"},
    "clock": {"half_period_ns": "number", "non_overlap_ns": "number", "edge_ns": "number"},
    "opamp": {"cell": "text", "ports": "text", "bits": "text", "code": "whole"},
    "switch": {"swing_v": "number", "tau_fraction": "number", "finger_w_um": "number", "pmos_ratio": "number"},
    "inverter": {"nmos_w_um": "number", "pmos_w_um": "number"},
}


def _entry(table, key, kind, where):
    if key not in table:
        raise FilterError(f"{where}: missing entry '{key}'")
    value = table[key]
    whole = isinstance(value, int) and not isinstance(value, bool)
    if kind == "text" and isinstance(value, str) and value.strip():
        return value
    if kind == "number" and (whole or isinstance(value, float)) and math.isfinite(value) and value > 0:
        return float(value)
    if kind in ("whole", "pinned") and whole and value >= 0:
        return (value, value) if kind == "pinned" else value
    if kind in ("range", "pinned") and isinstance(value, list) and len(value) == 2 \
            and all(isinstance(end, int) and not isinstance(end, bool) for end in value) \
            and 1 <= value[0] <= value[1]:
        return tuple(value)
    wanted = {"text": "text", "number": "a positive number", "whole": "a whole number",
              "range": "a range [least, most] of whole numbers from 1",
              "pinned": "a whole number or a range [least, most] of whole numbers from 1"}[kind]
    raise FilterError(f"{where}: entry '{key}' must be {wanted}, not {value!r}")


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise FilterError(f"cannot read the design file {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FilterError(f"garbled design file {path}: {error}") from None

    for name in ENTRIES:
        if name and not isinstance(data.get(name), dict):
            raise FilterError(f"{path}: missing table [{name}]")
    design = {}
    for name, entries in ENTRIES.items():
        table = data if not name else data[name]
        where = f"{path}" + (f" [{name}]" if name else "")
        known = set(entries) | (set(ENTRIES) - {""} if not name else set())
        unknown = sorted(set(table) - known)
        if unknown:
            raise FilterError(f"{where}: unknown entry '{unknown[0]}'")
        values = {key: _entry(table, key, kind, where) for key, kind in entries.items()}
        if name:
            design[name] = values
        else:
            design.update(values)

    trim = design["trim"]
    if not 0 <= trim["untrimmed_code"] < 2 ** trim["bits"]:
        raise FilterError(f"{path} [trim]: untrimmed_code {trim['untrimmed_code']} is no {trim['bits']}-bit code")
    opamp = design["opamp"]
    ports, bits = opamp["ports"].split(), opamp["bits"].split()
    for needed in ("VDD", "VSS", "INP", "INN", "OUT", *bits):
        if needed not in ports:
            raise FilterError(f"{path} [opamp]: the ports '{opamp['ports']}' hold no {needed}")
    if opamp["code"] >= 2 ** len(bits):
        raise FilterError(f"{path} [opamp]: code {opamp['code']} is no {len(bits)}-bit code")
    return design


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------
# Fleischer-Laker biquad, low-Q form. Each capacitor names the node of its top
# plate and of its bottom plate in PH1 and in PH2. X1 and X2 are the inverting
# inputs of the op amps, whose outputs are V1 and V2 (VOUT). The top plates of
# the switched capacitors face the virtual grounds; the bottom plates, which
# carry the larger stray capacitance, face driven nodes.

@dataclass(frozen=True)
class Capacitor:
    name: str
    role: str
    top: tuple
    bottom: tuple


NETWORK = (
    Capacitor("CIN", "input, inverting, delay-free in PH2",       ("VCM", "X1"), ("VCM", "VIN")),
    Capacitor("CFB", "feedback from VOUT, sampled in PH1",         ("VCM", "X1"), ("V2", "VCM")),
    Capacitor("CC",  "coupling from V1, inverting in PH1",         ("X2", "VCM"), ("V1", "VCM")),
    Capacitor("CD",  "damping of the second integrator",          ("X2", "VCM"), ("V2", "VCM")),
    Capacitor("CA",  "first integrating capacitor, with its trim", ("X1", "X1"),  ("V1", "V1")),
    Capacitor("CB",  "second integrating capacitor, with its trim", ("X2", "X2"), ("V2", "V2")),
)

AMPLIFIERS = (("X1", "V1"), ("X2", "V2"))
PHASES = ("PH1", "PH2")

# VOUT settles at the end of PH1 and holds through PH2.
OUTPUT_PHASE = "PH1"


def symbols():
    z = sp.Symbol("z")
    capacitors = {capacitor.name: sp.Symbol(capacitor.name, positive=True) for capacitor in NETWORK}
    outputs = {(output, phase): sp.Symbol(f"{output}_{phase}") for _, output in AMPLIFIERS for phase in PHASES}
    return z, capacitors, outputs, sp.Symbol("VIN")


def charge_equations():
    """Charge conservation at each virtual ground in each phase, in z. A period is
    PH1 then PH2; the end of PH2 of the period before precedes PH1, so it carries
    a factor 1/z. Ideal op amps hold X1 and X2 at the signal ground, as VCM is.
    VIN is taken as one value over the period, as it is after a step."""
    z, capacitors, outputs, vin = symbols()

    def voltage(node, phase):
        if node in ("VCM", "X1", "X2"):
            return sp.Integer(0)
        if node == "VIN":
            return vin
        return outputs[(node, phase)]

    equations = []
    for ground, _ in AMPLIFIERS:
        for index, phase in enumerate(PHASES):
            before = PHASES[index - 1]
            delay = 1 / z if index == 0 else 1
            held = 0
            for capacitor in NETWORK:
                value = capacitors[capacitor.name]
                for plate, other in ((capacitor.top, capacitor.bottom), (capacitor.bottom, capacitor.top)):
                    if plate[index] != ground:
                        continue
                    now = voltage(plate[index], phase) - voltage(other[index], phase)
                    then = voltage(plate[index - 1], before) - voltage(other[index - 1], before)
                    held += value * (now - delay * then)
            equations.append(sp.Eq(sp.expand(held), 0))
    return equations


def transfer(equations=None):
    """H(z) from VIN to each op amp output at the end of the output phase, as
    (numerator, denominator) polynomials in z."""
    z, _, outputs, vin = symbols()
    equations = equations or charge_equations()
    solution = sp.solve(equations, list(outputs.values()), dict=True)
    if len(solution) != 1:
        raise FilterError("the charge equations have no single solution")
    result = {}
    for _, output in AMPLIFIERS:
        ratio = sp.cancel(sp.together(solution[0][outputs[(output, OUTPUT_PHASE)]] / vin))
        numerator, denominator = sp.fraction(ratio)
        result[output] = (sp.Poly(numerator, z), sp.Poly(denominator, z))
    return result


@dataclass(frozen=True)
class Model:
    """H(z) of the network in numbers, for any set of capacitors."""
    output: tuple
    internal: tuple
    names: tuple

    @classmethod
    def build(cls):
        _, capacitors, _, _ = symbols()
        names = tuple(capacitor.name for capacitor in NETWORK)
        arguments = [capacitors[name] for name in names]
        found = transfer()

        def coefficients(pair):
            return tuple(sp.lambdify(arguments, [sp.simplify(c) for c in poly.all_coeffs()], "math")
                         for poly in pair)
        return cls(coefficients(found["V2"]), coefficients(found["V1"]), names)

    def polynomials(self, values, internal=False):
        arguments = [values[name] for name in self.names]
        numerator, denominator = self.internal if internal else self.output
        return np.array(numerator(*arguments), float), np.array(denominator(*arguments), float)

    def poles(self, values):
        return np.roots(self.polynomials(values)[1])

    def response(self, values, frequencies_hz, fs_hz, internal=False):
        numerator, denominator = self.polynomials(values, internal)
        z = np.exp(2j * np.pi * np.asarray(frequencies_hz) / fs_hz)
        return np.polyval(numerator, z) / np.polyval(denominator, z)

    def dc_gain(self, values):
        numerator, denominator = self.polynomials(values)
        return float(np.polyval(numerator, 1.0) / np.polyval(denominator, 1.0))


# ----------------------------------------------------------------------------
# Target
# ----------------------------------------------------------------------------

def target_poles(f0_hz, q, fs_hz):
    """The z-plane poles of a continuous pair at f0 and Q, mapped by z = exp(s / fs)."""
    w0 = 2 * math.pi * f0_hz
    root = complex(1 / (4 * q * q) - 1) ** 0.5
    return tuple(complex(np.exp(w0 * (-1 / (2 * q) + sign * root) / fs_hz)) for sign in (1, -1))


def solved_ratios(f0_hz, q, dc_gain, fs_hz):
    """The capacitor ratios that place the poles exactly, with CA = CB = C, as
    CD / C, CFB CC / C^2 and CIN / CFB, solved from H(z) in sympy."""
    z, capacitors, _, _ = symbols()
    c, damping, product = sp.symbols("C damping product", positive=True)
    numerator, denominator = transfer()["V2"]
    values = {capacitors["CA"]: c, capacitors["CB"]: c, capacitors["CD"]: damping * c,
              capacitors["CC"]: product * c * c / capacitors["CFB"]}
    denominator = sp.Poly(denominator.as_expr().subs(values), z)
    lead, middle, last = denominator.all_coeffs()

    first, second = target_poles(f0_hz, q, fs_hz)
    sum_target, product_target = (first + second).real, (first * second).real
    found = sp.solve([sp.Eq(-middle / lead, sum_target), sp.Eq(last / lead, product_target)],
                     [damping, product], dict=True)
    if len(found) != 1:
        raise FilterError(f"no single set of ratios places the poles at {f0_hz:g} Hz and Q {q:g}")

    # DC gain: H(1) against CIN / CFB
    gain = sp.symbols("gain", positive=True)
    at_one = sp.simplify((numerator.as_expr() / denominator.as_expr()).subs(values).subs(found[0]).subs(z, 1)
                         .subs(capacitors["CIN"], gain * capacitors["CFB"]))
    input_ratio = sp.solve(sp.Eq(at_one, dc_gain), gain)
    if len(input_ratio) != 1:
        raise FilterError(f"no input capacitor gives a DC gain of {dc_gain:g}")
    return {"damping": float(found[0][damping]), "product": float(found[0][product]),
            "input": float(input_ratio[0])}


# ----------------------------------------------------------------------------
# Whole units
# ----------------------------------------------------------------------------

def integrating(fixed, lsb, code, bits):
    return fixed + (2 ** bits - 1 - code) * lsb


def values_at(choice, code, bits):
    units = integrating(choice["fixed"], choice["lsb"], code, bits)
    return {"CIN": choice["input"], "CFB": choice["feedback"], "CC": choice["coupling"],
            "CD": choice["damping"], "CA": units, "CB": units}


def figures(model, values, fs_hz):
    poles = model.poles(values)
    f0_hz, q = f0_and_q(tuple(complex(pole) for pole in poles), fs_hz)
    return {"f0_hz": f0_hz, "q": q, "dc_gain": model.dc_gain(values), "poles": poles}


def span(model, choice, design):
    """f0 at the highest and lowest code against the untrimmed code, in percent."""
    trim, fs_hz = design["trim"], design["target"]["fs_hz"]
    bits, untrimmed = trim["bits"], trim["untrimmed_code"]
    f0 = {code: figures(model, values_at(choice, code, bits), fs_hz)["f0_hz"]
          for code in (0, untrimmed, 2 ** bits - 1)}
    return 100 * (f0[2 ** bits - 1] / f0[untrimmed] - 1), 100 * (1 - f0[0] / f0[untrimmed])


def estimated_span(choice, design):
    """The 1 / C estimate of the span, up and down, in percent."""
    bits, untrimmed = design["trim"]["bits"], design["trim"]["untrimmed_code"]
    units = {code: integrating(choice["fixed"], choice["lsb"], code, bits) for code in (0, untrimmed, 2 ** bits - 1)}
    return 100 * (units[untrimmed] / units[2 ** bits - 1] - 1), 100 * (1 - units[untrimmed] / units[0])


def internal_peak(model, values, fs_hz):
    """Peak gain to V1 over the peak gain to VOUT, from DC to half the clock."""
    frequencies = np.linspace(0, fs_hz / 2, 2001)
    return float(np.abs(model.response(values, frequencies, fs_hz, internal=True)).max()
                 / np.abs(model.response(values, frequencies, fs_hz)).max())


def total_units(choice, bits):
    return (2 * integrating(choice["fixed"], choice["lsb"], 0, bits)
            + choice["input"] + choice["feedback"] + choice["coupling"] + choice["damping"])


def choose(design, model=None):
    """The least total of units that meets the target within its tolerances and
    spans the trim, with the integrating capacitor at the untrimmed code, the
    coupling, damping and input capacitors and the LSB chosen together."""
    model = model or Model.build()
    target, capacitor, trim = design["target"], design["capacitor"], design["trim"]
    fs_hz, bits, untrimmed = target["fs_hz"], trim["bits"], trim["untrimmed_code"]
    ratios = solved_ratios(target["f0_hz"], target["q"], target["dc_gain"], fs_hz)
    smallest = capacitor["least_units"]

    def candidates(ideal, bounds):
        low, high = max(bounds[0], smallest), bounds[1]
        return [units for units in range(math.floor(ideal) - 1, math.ceil(ideal) + 2) if low <= units <= high]

    found, best_miss = [], None
    for units in range(capacitor["integrating"][0], capacitor["integrating"][1] + 1):
        for feedback in range(max(capacitor["coupling"][0], smallest), capacitor["coupling"][1] + 1):
            entry = ratios["input"] * feedback
            if abs(entry - round(entry)) > 1e-9 or round(entry) < smallest:
                continue
            for coupling, damping in itertools.product(
                    candidates(ratios["product"] * units * units / feedback, capacitor["coupling"]),
                    candidates(ratios["damping"] * units, capacitor["damping"])):
                # f0 and Q at the untrimmed code do not depend on the LSB
                choice = {"integrating": units, "input": int(round(entry)), "feedback": feedback,
                          "coupling": coupling, "damping": damping, "fixed": units, "lsb": 0}
                quick = judge(model, choice, design, quick=True)
                for lsb in range(trim["lsb"][0], trim["lsb"][1] + 1):
                    fixed = units - (2 ** bits - 1 - untrimmed) * lsb
                    if not trim["fixed"][0] <= fixed <= trim["fixed"][1]:
                        continue
                    choice = dict(choice, fixed=fixed, lsb=lsb)
                    judged = judge(model, choice, design) if not quick["misses"] else quick
                    if judged["meets"]:
                        found.append((total_units(choice, bits), judged["error_pct"], choice))
                    elif best_miss is None or judged["shortfall"] < best_miss[0]:
                        best_miss = (judged["shortfall"], choice, judged)
    if not found:
        if best_miss is None:
            raise FilterError("the design file's ranges hold no capacitor set to judge")
        _, choice, judged = best_miss
        raise FilterError(f"no set of whole units meets the target; the nearest, {describe(choice)}, "
                          f"{'; '.join(judged['misses'])}")
    return least(found)


def least(found):
    """The set of the least total of units, and of the least error among those."""
    return min(found, key=lambda entry: (entry[0], entry[1]))[2]


def judge(model, choice, design, quick=False):
    """Whether a set of whole units meets the design file's target, and by how much
    it misses where it does not. A quick judgement holds f0 and Q at the untrimmed
    code alone."""
    target, capacitor, trim = design["target"], design["capacitor"], design["trim"]
    fs_hz = target["fs_hz"]
    values = values_at(choice, trim["untrimmed_code"], trim["bits"])
    at = figures(model, values, fs_hz)
    f0_error = 100 * (at["f0_hz"] / target["f0_hz"] - 1)
    q_error = 100 * (at["q"] / target["q"] - 1)
    checks = [
        (abs(f0_error) <= target["f0_tolerance_pct"], f"f0 {at['f0_hz']:.1f} Hz is {f0_error:+.2f} % off",
         abs(f0_error) - target["f0_tolerance_pct"]),
        (abs(q_error) <= target["q_tolerance_pct"], f"Q {at['q']:.4f} is {q_error:+.2f} % off",
         abs(q_error) - target["q_tolerance_pct"]),
    ]
    up = down = peak = None
    if not quick:
        up, down = span(model, choice, design)
        peak = internal_peak(model, values, fs_hz)
        checks += [
            (up >= target["span_pct"], f"the trim spans only {up:+.2f} % up", target["span_pct"] - up),
            (down >= target["span_pct"], f"the trim spans only {-down:+.2f} % down", target["span_pct"] - down),
            (peak <= capacitor["internal_peak"] + 1e-9, f"V1 peaks {peak:.3f} times VOUT",
             100 * (peak - capacitor["internal_peak"])),
        ]
    misses, shortfall = [], 0.0
    for passed, text, amount in checks:
        if not passed:
            misses.append(text)
            shortfall += amount
    return {"meets": not misses, "misses": misses, "shortfall": shortfall,
            "error_pct": max(abs(f0_error), abs(q_error)), "f0_error_pct": f0_error, "q_error_pct": q_error,
            "up_pct": up, "down_pct": down, "internal_peak": peak}


def describe(choice):
    return (f"{choice['integrating']} units at the untrimmed code ({choice['fixed']} fixed, LSB {choice['lsb']}), "
            f"input {choice['input']}, feedback {choice['feedback']}, coupling {choice['coupling']}, "
            f"damping {choice['damping']}")


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def predict(design, choice, model=None):
    """f0, Q, DC gain and H(z) at every code, from the rounded capacitors."""
    model = model or Model.build()
    target, trim = design["target"], design["trim"]
    fs_hz, bits = target["fs_hz"], trim["bits"]
    codes = {}
    for code in range(2 ** bits):
        values = values_at(choice, code, bits)
        at = figures(model, values, fs_hz)
        numerator, denominator = model.polynomials(values)
        codes[str(code)] = {
            "integrating_units": values["CA"],
            "f0_hz": round(at["f0_hz"], 4), "q": round(at["q"], 6), "dc_gain": round(at["dc_gain"], 9),
            "poles": [[round(pole.real, 12), round(pole.imag, 12)] for pole in sorted(at["poles"], key=lambda p: -p.imag)],
            "numerator": [float(value) for value in numerator],
            "denominator": [float(value) for value in denominator],
        }
    judged = judge(model, choice, design)
    estimate_up, estimate_down = estimated_span(choice, design)
    return {
        "fs_hz": fs_hz,
        "target": {key: target[key] for key in ("f0_hz", "q", "dc_gain")},
        "unit_ff": design["capacitor"]["unit_ff"],
        "capacitors": dict(choice),
        "total_units": total_units(choice, bits),
        "untrimmed_code": trim["untrimmed_code"],
        "f0_error_pct": round(judged["f0_error_pct"], 4),
        "q_error_pct": round(judged["q_error_pct"], 4),
        "trim": {"up_pct": round(judged["up_pct"], 4), "down_pct": round(judged["down_pct"], 4),
                 "estimate_up_pct": round(estimate_up, 4), "estimate_down_pct": round(estimate_down, 4)},
        "internal_peak": round(judged["internal_peak"], 4),
        "codes": codes,
    }
