# ============================================================================
# choice.py   choice of the compensation form and its Cc
# ============================================================================

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import size
from .loop import CompensationError, hand_zeros, model_zeros, named, predict, read_models, stage_inputs
from .points import label
from .screen import kick_screen
from .variants import variant_name

TEST_FORM = "mirror_tap"
HALF      = 0.5


def worst(results):
    """The result with the least phase margin, and the one with the least UGBW."""
    least_pm = min(results, key=lambda result: result["pm_deg"])
    least_ugbw = min(results, key=lambda result: result["ugbw_mhz"])
    return least_pm, least_ugbw


def at_every_point(models, compensation, form, cc_f):
    """Predictions at each point, with the MIM corner applied to Cc."""
    return [dict(predict(model["figures"], model["terminals"], compensation, form, cc_f * model["mim"]),
                 point=model["label"], site=label(model["point"]), code=model.get("code", 4),
                 vcm=model["point"].get("vcm")) for model in models]


def summary(results, cc_f):
    least_pm, least_ugbw = worst(results)
    return {"cc_pf": round(cc_f * 1e12, 4), "worst_pm_deg": least_pm["pm_deg"],
            "worst_pm_point": least_pm["point"], "worst_ugbw_mhz": least_ugbw["ugbw_mhz"],
            "worst_ugbw_point": least_ugbw["point"]}


def by_common_mode(results, cc_f):
    """The worst figures among the points of each common mode."""
    common_modes = sorted({result["vcm"] for result in results if result["vcm"] is not None})
    return {f"{vcm:g}": summary([result for result in results if result["vcm"] == vcm], cc_f)
            for vcm in common_modes}


def least_cc(worst_pm, count, target_pm):
    """The least step of a rising Cc grid at which worst_pm(step) keeps target_pm, by
    bisection, because the margin rises with Cc; None where even the last fails."""
    if worst_pm(count - 1) < target_pm:
        return None
    low, high = -1, count - 1
    while high - low > 1:
        middle = (low + high) // 2
        if worst_pm(middle) >= target_pm:
            high = middle
        else:
            low = middle
    return high


def preference(worst_ugbw_by_form):
    """The forms that some Cc in the grid makes stable (the others are None), most
    UGBW at their worst point first."""
    found = {form: ugbw for form, ugbw in worst_ugbw_by_form.items() if ugbw is not None}
    if not found:
        raise CompensationError("no Cc in the swept range keeps the target margin at every point in any form")
    return sorted(found, key=found.get, reverse=True)


def drawn_cc(cc_f):
    """Cc as a drawn MIM square gives it, in F."""
    return size.size_capacitor(SimpleNamespace(name="Cc", role="", nets={}), cc_f * 1e12)["drawn_pf"] * 1e-12


# ----------------------------------------------------------------------------
# Choice over the models
# ----------------------------------------------------------------------------

def typical(models, sizing):
    """The point at the sizing's corner and temperature, at mid-supply where the row
    names common modes."""
    for model in models:
        point = model["point"]
        if (model.get("code", 4) == 4 and point["process"] == sizing["corner"] and point["res"] == "typ"
                and point["cap"] == "typ" and float(point["temp"]) == float(sizing["temp"])
                and (point.get("vcm") is None or float(point["vcm"]) == float(sizing["vdd"]) / 2)):
            return model
    raise CompensationError("the row has no typical point at the sizing's corner and temperature")


def form_entry(models, base, compensation, form, cc_f):
    results = at_every_point(models, compensation, form, cc_f)
    half = at_every_point(models, compensation, form, cc_f * HALF)
    typical_cc = cc_f * base["mim"]
    return {"taps": compensation.forms[form], "netlist_cell": variant_name(compensation.cell, form),
            "cc_pf": round(cc_f * 1e12, 4), "at_cc": summary(results, cc_f),
            "by_common_mode": by_common_mode(results, cc_f), "at_half_cc": summary(half, cc_f * HALF),
            "typical": predict(base["figures"], base["terminals"], compensation, form, typical_cc),
            "typical_half_cc": predict(base["figures"], base["terminals"], compensation, form, typical_cc * HALF),
            "zeros_mhz": model_zeros(base["figures"], base["terminals"], compensation, form, typical_cc),
            "hand_zeros": hand_zeros(base["figures"], base["terminals"], compensation, form, typical_cc),
            "points": results, "points_half_cc": half}


def run(design, sizing, models, folder, trim=None):
    compensation = design.compensation
    if compensation is None:
        raise CompensationError(f"{design.path} has no [compensation] section")
    base = typical(models, sizing)
    least, greatest, step = compensation.cc_pf
    grid = np.arange(least, greatest + step / 2, step) * 1e-12

    # Each stable form gets its own least Cc that keeps the target at every point.
    record = {"generator": "clinch compensate", "design": str(design.path),
              "target_pm_deg": compensation.target_pm, "capacitors": compensation.capacitors,
              "mim_factor": {model["point"]["cap"]: model["mim"] for model in models},
              "typical": base["label"], "points": len({label(model["point"]) for model in models}),
              "models": len(models), "trim": None if trim is None else str(trim), "forms": {},
              "named": {}}
    worst_ugbw = {}
    for form in compensation.forms:
        if form == TEST_FORM:
            continue
        cache = {}

        def worst_pm(index, form=form):
            if index not in cache:
                cache[index] = summary(at_every_point(models, compensation, form, grid[index]), grid[index])
            return cache[index]["worst_pm_deg"]

        # A form that misses the target even at the greatest Cc is written there,
        # marked, and never chosen; check-compensation fails it.
        index = least_cc(worst_pm, len(grid), compensation.target_pm)
        entry = form_entry(models, base, compensation, form, drawn_cc(grid[-1 if index is None else index]))
        entry["stable"] = index is not None
        record["forms"][form] = entry
        worst_ugbw[form] = entry["at_cc"]["worst_ugbw_mhz"] if entry["stable"] else None
    # Stable forms are screened in large signal, most worst-case UGBW first.
    if compensation.screen is None:
        raise CompensationError(f"{design.path} gives no [compensation.screen], and no form is chosen unscreened")
    order = preference(worst_ugbw)
    chosen, screens = kick_screen(sizing, compensation, order,
                                  {form: record["forms"][form]["cc_pf"] for form in order}, Path(folder) / "screen")
    for form, entry in record["forms"].items():
        entry["screen"] = screens.get(form)
    record["screen"] = {"bench": compensation.screen.bench, "row": compensation.screen.row,
                        "points": [f"{name} {temp:g} C" for name, temp in compensation.screen.points]}
    if chosen is None:
        raise CompensationError("no stable form settles at every point of the screen: " + "; ".join(
            f"{form} at {entry['worst']['point']}" for form, entry in screens.items()))
    record["form"] = chosen
    record["cc_pf"] = record["forms"][record["form"]]["cc_pf"]

    # The mirror-branch tap is kept as a test of the model, at the chosen Cc.
    if TEST_FORM in compensation.forms:
        entry = form_entry(models, base, compensation, TEST_FORM, record["cc_pf"] * 1e-12)
        entry["stable"] = entry["at_cc"]["worst_pm_deg"] > 0
        record["forms"][TEST_FORM] = entry
    record["named"] = named(base["figures"], base["terminals"], compensation, record["cc_pf"] * 1e-12 * base["mim"])
    return record


def zero_text(zero):
    real, imaginary = zero
    return f"{real:+.2f}{imaginary:+.2f}j" if abs(imaginary) > 1e-6 * max(1.0, abs(real)) else f"{real:+.2f}"


def taken(result):
    return f" (bar {result['bar_mv']:g} mV" + (f", taken from {result['reused']})" if result.get("reused") else ")")


def report(record):
    lines = [f"chosen: {record['form']} (most UGBW at its worst point of the forms that settle in the screen), "
             f"Cc {record['cc_pf']:.3f} pF on each of "
             f"{', '.join(record['capacitors'])}; each form at its own Cc for {record['target_pm_deg']:g} deg "
             f"at the worst of {record['points']} points",
             f"{'form':<13}{'taps':<10}{'Cc pF':>7}{'worst PM deg':>14}  {'at':<20}{'worst UGBW MHz':>16}  {'at':<20}"]
    for form, entry in record["forms"].items():
        taps = "/".join(entry["taps"])
        for key, scale in (("at_cc", 1.0), ("at_half_cc", HALF)):
            row = entry[key]
            lines.append(f"{form:<13}{taps:<10}{row['cc_pf']:>7.3f}{row['worst_pm_deg']:>14.1f}  "
                         f"{row['worst_pm_point']:<20}{row['worst_ugbw_mhz']:>16.2f}  {row['worst_ugbw_point']:<20}")
    def ring(run):
        if run["ring_mv"] is None:
            return f"{run['point']}, no ring measured ({run.get('reason', 'no reason given')})"
        return f"{run['point']}, ring {run['ring_mv']:.4g} mV"

    screen = record["screen"]
    lines.append(f"screen: {screen['bench']} at {len(screen['points'])} points ({', '.join(screen['points'])}), "
                 f"each form stopping at its first point that fails")
    for form, entry in record["forms"].items():
        result = entry.get("screen")
        if result is None:
            lines.append(f"  {form:<13}not screened")
        elif result["settled"]:
            lines.append(f"  {form:<13}settles at all {result['points']} points, worst {ring(result['worst'])}"
                         f"{taken(result)}")
        else:
            failed = [ring(run) for run in result["runs"] if run["ring_mv"] is None or run["ring_mv"] > result["bar_mv"]]
            lines.append(f"  {form:<13}fails at {'; '.join(failed)}{taken(result)}")
    lines.append("worst figures of each common mode:")
    for form, entry in record["forms"].items():
        for vcm, row in entry.get("by_common_mode", {}).items():
            lines.append(f"  {form:<13}{vcm:>5} V  PM {row['worst_pm_deg']:6.1f} deg ({row['worst_pm_point']}), "
                         f"UGBW {row['worst_ugbw_mhz']:6.2f} MHz ({row['worst_ugbw_point']})")
    lines.append(f"zeros at {record['typical']}, loop model against hand expressions, MHz:")
    for form, entry in record["forms"].items():
        model = entry["zeros_mhz"][:6]
        lines.append(f"  {form:<13}model {', '.join(zero_text(zero) for zero in model) or 'none'}")
        for row in entry["hand_zeros"]:
            inputs = ", ".join(f"{key.removesuffix('_us').removesuffix('_ff')} {row[key]:.1f} "
                               f"{'uS' if key.endswith('_us') else 'fF'}"
                               for key in ("g_tap_us", "gmc_us", "gm2_us", "cc_ff", "cx_ff", "c1_ff") if key in row)
            sign = "-" if form == "single_zero" else "+/-"
            lines.append(f"  {'':<13}hand {row['tap']}: {sign}{abs(row['zero_mhz']):.2f} "
                         f"({', '.join(row['followers'])}; {inputs})")
    lines.append(f"poles at {record['typical']}: " + ", ".join(
        f"{key.removesuffix('_mhz').replace('_', ' ')} {value:.1f} MHz" for key, value in record["named"].items()))
    return "\n".join(lines)


def main(args):
    design, sizing, folder = stage_inputs(args)
    work = folder / "compensate"
    models = read_models(work / "models.json")
    record = run(design, sizing, models["models"], work, models.get("trim"))
    record.update(sizing=str(args.sizing), netlist=str(models.get("netlist")))
    (folder / "compensation.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {folder / 'compensation.json'}")
    print(report(record))
